"""The record of the full transistor linearity run (doc/linearity_full.py)."""

import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))

import linearity_full  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]
COMMAND = "signoff sim signoff/trasink.toml linearity_sweep --samples 3"


def post_log(dnl, inl, faults=0):
    return (f"gate_codes = 256\ngate_faults = {faults}\ndnl_lsb = {dnl}\ndnl_code = 64\n"
            f"inl_lsb = {inl}\ninl_code = 70\nfs_ua = 200.1\n")


def run_folder(tmp_path, logs):
    """A signoff sim folder holding post.log (or run.log alone) of each (corner, sample)."""
    spec = tmp_path / "spec" / "linearity_sweep"
    spec.mkdir(parents=True)
    for (corner, sample), files in logs.items():
        folder = spec / f"{corner}_sample_{sample}"
        folder.mkdir()
        for name, text in files.items():
            (folder / name).write_text(text)
    return tmp_path


def table(text):
    """The record's table as {first cell: [other cells]}."""
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("|---"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells[1:]
    return rows


# the larger figure sits at sample 1 in one corner and at sample 3 in another
KNOWN = {("typical", 1): (0.366, 0.286), ("typical", 2): (0.092, 0.131),
         ("typical", 3): (0.210, 0.512),
         ("slow_cold", 1): (0.150, 0.700), ("slow_cold", 2): (0.250, 0.200),
         ("slow_cold", 3): (0.610, 0.100),
         ("fast_hot", 1): (0.120, 0.230), ("fast_hot", 2): (0.180, 0.220),
         ("fast_hot", 3): (0.170, 0.210)}


def known_run(tmp_path, drop=(), replace=None):
    logs = {key: {"post.log": post_log(*figures)} for key, figures in KNOWN.items()
            if key not in drop}
    logs.update(replace or {})
    return run_folder(tmp_path, logs)


def test_known_figures(tmp_path):
    text = linearity_full.report(known_run(tmp_path), CORNERS, 3, COMMAND, "abc1234")
    rows = table(text)
    assert rows["worst (sample)"] == ["0.366 (1)", "0.512 (3)", "0.610 (3)", "0.700 (1)",
                                      "0.180 (2)", "0.230 (1)"]
    assert rows["samples measured"] == ["3 of 3"] * 6
    assert rows["sample 2"] == ["0.092", "0.131", "0.250", "0.200", "0.180", "0.220"]
    assert f"`{COMMAND}`, on commit abc1234." in " ".join(text.split())
    assert "Every measured sample is within both limits." in text
    assert not any("failed" in cells for cells in rows.values())
    assert "Failed runs" not in text


def test_over_a_limit_is_named(tmp_path):
    run = known_run(tmp_path, replace={("fast_hot", 2): {"post.log": post_log(0.75, 0.3)}})
    text = linearity_full.report(run, CORNERS, 3, COMMAND, "abc1234")
    assert table(text)["worst (sample)"][4] == "0.750 (2)"
    assert "Over a limit: fast_hot sample 2." in text


def test_missing_run_is_failed_not_zero(tmp_path):
    run = known_run(tmp_path, drop=[("slow_cold", 3)])
    text = linearity_full.report(run, CORNERS, 3, COMMAND, "abc1234")
    rows = table(text)
    assert rows["sample 3"][2:4] == ["failed", "failed"]
    assert rows["samples measured"][2:4] == ["2 of 3", "2 of 3"]
    assert rows["worst (sample)"][2:4] == ["0.250 (2)", "0.700 (1)"]
    assert "- slow_cold sample 3: no run folder" in text


def test_failed_simulation(tmp_path):
    run = known_run(tmp_path, replace={("typical", 1): {
        "run.log": "Doing analysis at TEMP = 27\nError: timestep too small; time = 1.1e-4\n"}})
    text = linearity_full.report(run, CORNERS, 3, COMMAND, "abc1234")
    assert table(text)["sample 1"][:2] == ["failed", "failed"]
    assert table(text)["worst (sample)"][:2] == ["0.210 (3)", "0.512 (3)"]
    assert "typical sample 1: the simulation failed (Error: timestep too small" in text


@pytest.mark.parametrize("log, reason", [
    (post_log("0.1x3", 0.2), "dnl_lsb = '0.1x3' is not a number"),
    (post_log(0.1, "nan"), "inl_lsb is not finite"),
    ("gate_codes = 256\ngate_faults = 0\ndnl_lsb = 0.1\n", "inl_lsb printed 0 times"),
    (post_log(0.1, 0.2) + "dnl_lsb = 0.3\n", "dnl_lsb printed 2 times"),
    ("trameas gates: error: code 17: go3 at 0.61 V, not within 10 % of a level\n",
     "trameas gates: error: code 17"),
    (post_log(0.1, 0.2, faults=2), "2 codes with a switch gate off its level"),
    ("", "gate_faults printed 0 times")])
def test_garbled_log_is_failed(tmp_path, log, reason):
    run = known_run(tmp_path, replace={("fast_hot", 1): {"post.log": log}})
    text = linearity_full.report(run, CORNERS, 3, COMMAND, "abc1234")
    assert table(text)["sample 1"][4:] == ["failed", "failed"]
    assert table(text)["samples measured"][4:] == ["2 of 3", "2 of 3"]
    assert f"- fast_hot sample 1: {reason}" in text


def test_nothing_run_fails(tmp_path):
    with pytest.raises(linearity_full.RecordError):
        linearity_full.report(tmp_path, CORNERS, 3, COMMAND, "abc1234")


def test_commit_names_uncommitted_changes(tmp_path):
    def git(*args):
        subprocess.run(["git", "-c", "user.name=bench", "-c", "user.email=bench@localhost",
                        *args], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "deck.sp").write_text("* deck\n")
    git("add", "deck.sp")
    git("commit", "-q", "-m", "deck")
    clean = linearity_full.commit(tmp_path)
    assert " " not in clean and len(clean) >= 7

    (tmp_path / "record.md").write_text("old record\n")
    assert linearity_full.commit(tmp_path, leave_out=["record.md"]) == clean
    (tmp_path / "deck.sp").write_text("* deck, changed\n")
    assert linearity_full.commit(tmp_path) == clean + " with uncommitted changes"


def test_no_figure_at_all(tmp_path):
    text = linearity_full.report(run_folder(tmp_path, {}), CORNERS, 3, COMMAND, "abc1234")
    rows = table(text)
    assert rows["worst (sample)"] == ["none measured"] * 6
    assert rows["samples measured"] == ["0 of 3"] * 6
    assert "No run gave a figure." in text
