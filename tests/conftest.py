"""Shared helpers for the tests of tools/trameas (the measurement package)."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

from trameas.cli import main  # noqa: E402


def write_wrdata(path, names, columns):
    """Write a table the way ngspice 45 wrdata does with wr_singlescale and wr_vecnames."""
    rows = zip(*columns)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" " + "".join(f"{name:<15} " for name in names) + "\n")
        for row in rows:
            handle.write(" " + "".join(f"{value: .8e} " for value in row) + "\n")
    return path


@pytest.fixture
def wrdata():
    return write_wrdata


@pytest.fixture
def cli(capsys):
    """Run the command line in this process: returns (exit code, figures, stderr)."""
    def run(*argv):
        code = main([str(a) for a in argv])
        out, err = capsys.readouterr()
        figures = {}
        for line in out.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return code, figures, err
    return run


@pytest.fixture
def cli_process():
    """Run python3 -m trameas from the project root, as a bench's post script does."""
    def run(*argv):
        env = dict(os.environ, PYTHONPATH=str(ROOT / "tools"))
        return subprocess.run([sys.executable, "-m", "trameas", *map(str, argv)],
                              cwd=ROOT, env=env, capture_output=True, text=True,
                              timeout=60)
    return run


NGSPICE = shutil.which("ngspice") or ("/usr/local/bin/ngspice"
                                      if os.access("/usr/local/bin/ngspice", os.X_OK)
                                      else None)


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck in batch mode in tmp_path: returns the folder. A missing ngspice fails."""
    if NGSPICE is None:
        pytest.fail("ngspice is not installed: the measurement's ngspice tests cannot run")

    def run(deck_text, name="deck.cir"):
        (tmp_path / name).write_text(deck_text)
        done = subprocess.run([NGSPICE, "-b", name], cwd=tmp_path, capture_output=True,
                              text=True, timeout=60)
        assert done.returncode == 0, done.stdout + done.stderr
        assert "rror" not in done.stdout + done.stderr, done.stdout + done.stderr
        return tmp_path
    return run
