#!/usr/bin/env python3
"""Writes doc/linearity_full.md from a `make linearity_full` run folder: the transistor sweep's
DNL and INL at every corner and mismatch sample."""

import argparse
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "trasink.limits.toml"
BENCH = "linearity_sweep"
ERROR = re.compile(r"^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted)", re.I)


class RecordError(Exception):
    pass


def first_error(log):
    if not log.is_file():
        return "no run.log"
    lines = log.read_text(errors="replace").splitlines()
    return next((line.strip() for line in lines if ERROR.match(line)), "no error line in run.log")


def outcome(folder):
    """(dnl, inl) of one run, or the reason it has none."""
    if not folder.is_dir():
        return "no run folder"
    post = folder / "post.log"
    if not post.is_file():
        return f"the simulation failed ({first_error(folder / 'run.log')})"
    text = post.read_text(errors="replace")
    said = [line.strip() for line in text.splitlines() if "error:" in line]
    if said:
        return said[0]

    figures = {}
    for name in ("gate_faults", "dnl_lsb", "inl_lsb"):
        found = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(found) != 1:
            return f"{name} printed {len(found)} times in post.log"
        try:
            figures[name] = float(found[0])
        except ValueError:
            return f"{name} = {found[0].strip()!r} is not a number"
        if not math.isfinite(figures[name]):
            return f"{name} is not finite"
    if figures["gate_faults"] != 0:
        return f"{figures['gate_faults']:g} codes with a switch gate off its level"
    return figures["dnl_lsb"], figures["inl_lsb"]


def commit(root=ROOT, leave_out=()):
    """The short hash of HEAD, and whether the tree differs from it."""
    def git(*args):
        done = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        if done.returncode != 0:
            raise RecordError(f"git {' '.join(args)}: {done.stderr.strip()}")
        return done.stdout

    head = git("rev-parse", "--short", "HEAD").strip()
    changed = [line for line in git("status", "--porcelain").splitlines()
               if line[3:] not in leave_out]
    return head + " with uncommitted changes" * bool(changed)


def worst(results, index):
    measured = [(figures[index], sample) for sample, figures in results.items()
                if not isinstance(figures, str)]
    if not measured:
        return "none measured"
    value, sample = max(measured, key=lambda one: one[0])
    return f"{value:.3f} ({sample})"


def report(run, corners, samples, command, described):
    folder = Path(run) / "spec" / BENCH
    if not folder.is_dir():
        raise RecordError(f"{folder} is missing: the sweeps did not run")
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    dnl_max, inl_max = rows["dnl"]["max"], rows["inl"]["max"]
    results = {corner: {sample: outcome(folder / f"{corner}_sample_{sample}")
                        for sample in range(1, samples + 1)}
               for corner in corners}

    def paragraph(text):
        return textwrap.fill(text, 92, break_on_hyphens=False, break_long_words=False)

    intro = (f"The locked rows dnl and inl are judged in CI on the real-number model, with "
             f"parameters from block runs of the extracted array at each corner and sample "
             f"(bench linearity). This record holds the transistor sweep itself, the deck "
             f"benches/linearity.sp (bench {BENCH}) on the extracted array, with {samples} "
             f"mismatch samples at each of the corners {', '.join(corners)}. Sample k is drawn "
             f"with seed k, as in CI. DNL and INL take the endpoint fit (tools/trameas), and a "
             f"run counts only when every switch gate was at its level at every code. A run "
             f"that failed or printed no figure is listed as failed. The limits are {dnl_max} "
             f"LSB of DNL and {inl_max} LSB of INL.")
    made = f"Written by `make linearity_full`, which ran `{command}`, on commit {described}."
    out = ["# trasink: linearity of the transistors over the full mismatch run", "",
           paragraph(intro), "", paragraph(made), ""]

    out.append("| | " + " | ".join(f"{corner} DNL, LSB | {corner} INL, LSB" for corner in corners)
               + " |")
    out.append("|---" * (1 + 2 * len(corners)) + "|")
    out.append("| worst (sample) | " + " | ".join(
        f"{worst(results[corner], 0)} | {worst(results[corner], 1)}" for corner in corners) + " |")
    counts = []
    for corner in corners:
        measured = sum(not isinstance(figures, str) for figures in results[corner].values())
        counts += [f"{measured} of {samples}"] * 2
    out.append("| samples measured | " + " | ".join(counts) + " |")
    for sample in range(1, samples + 1):
        cells = []
        for corner in corners:
            figures = results[corner][sample]
            cells += (["failed"] * 2 if isinstance(figures, str)
                      else [f"{figures[0]:.3f}", f"{figures[1]:.3f}"])
        out.append(f"| sample {sample} | " + " | ".join(cells) + " |")
    out.append("")

    failed = [(corner, sample, figures) for corner in corners
              for sample, figures in results[corner].items() if isinstance(figures, str)]
    over = [(corner, sample) for corner in corners for sample, figures in results[corner].items()
            if not isinstance(figures, str) and (figures[0] > dnl_max or figures[1] > inl_max)]
    if failed:
        out.append("Failed runs:")
        out += [f"- {corner} sample {sample}: {reason}" for corner, sample, reason in failed]
        out.append("")
    if over:
        out.append("Over a limit: " + ", ".join(f"{corner} sample {sample}"
                                                for corner, sample in over) + ".")
    elif len(failed) == samples * len(corners):
        out.append("No run gave a figure.")
    else:
        out.append("Every measured sample is within both limits.")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the folder that signoff sim --out was given")
    parser.add_argument("--corners", default="typical,slow_cold,fast_hot")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--command", default=f"signoff sim signoff/trasink.toml {BENCH}",
                        help="the command that made the runs, as the record names it")
    parser.add_argument("--out", default=str(ROOT / "doc" / "linearity_full.md"))
    args = parser.parse_args(argv)
    try:
        out = Path(args.out).resolve()
        leave_out = [str(out.relative_to(ROOT))] if out.is_relative_to(ROOT) else []
        text = report(args.run, args.corners.split(","), args.samples, args.command,
                      commit(ROOT, leave_out))
    except (RecordError, OSError) as error:
        print(f"linearity_full: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
