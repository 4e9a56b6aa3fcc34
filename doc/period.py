#!/usr/bin/env python3
"""Writes doc/period.md from a `make period` run folder (default build/period): the sampled
codes of each linearity run against the run of the same corner and sample at twice the code
period."""
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = {"fast_hot": "ff, 1.32 V, 85 C, bcs", "ff_1v08_85c": "ff, 1.08 V, 85 C, bcs"}
LIMIT_LSB = 0.02


def run_folder(run, corner, tc, sample):
    folder = run / "spec" / "linearity_sweep" / f"{corner}_tc_{tc}_sample_{sample}"
    if not (folder / "lin.txt").exists():
        sys.exit(f"period: {folder / 'lin.txt'} is missing")
    return folder


def figures(folder):
    post = folder / "post.log"
    if not post.exists():
        sys.exit(f"period: {post} is missing")
    found = dict(re.findall(r"^(\w+) = (\S+)$", post.read_text(), flags=re.M))
    for name in ("gate_faults", "dnl_lsb", "inl_lsb"):
        if name not in found:
            sys.exit(f"period: {post} lacks {name}")
    return found


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/period")
    samples = sorted({int(m.group(1)) for m in
                      (re.search(r"_sample_(\d+)$", p.name) for p in (run / "spec" / "linearity_sweep").iterdir())
                      if m})
    if not samples:
        sys.exit(f"period: no runs in {run}")
    lines = ["| corner | sample | max difference, LSB | at code | DNL 2 us / 4 us, LSB | "
             "INL 2 us / 4 us, LSB | within 0.02 LSB |",
             "|---|---|---|---|---|---|---|"]
    for corner, label in CORNERS.items():
        for sample in samples:
            short, long_ = run_folder(run, corner, "2u", sample), run_folder(run, corner, "4u", sample)
            a = np.loadtxt(short / "lin.txt", skiprows=1)
            b = np.loadtxt(long_ / "lin.txt", skiprows=1)
            if a.shape != (256, 2) or b.shape != (256, 2):
                sys.exit(f"period: {corner} sample {sample} has not 256 codes")
            lsb = (a[255, 1] - a[0, 1]) / 255
            diff = np.abs(a[:, 1] - b[:, 1]) / lsb
            code = int(np.argmax(diff))
            fa, fb = figures(short), figures(long_)
            if fa["gate_faults"] != "0" or fb["gate_faults"] != "0":
                sys.exit(f"period: {corner} sample {sample} latched a wrong code")
            lines.append(f"| {label} | {sample} | {diff[code]:.4f} | {code} | "
                         f"{float(fa['dnl_lsb']):.3f} / {float(fb['dnl_lsb']):.3f} | "
                         f"{float(fa['inl_lsb']):.3f} / {float(fb['inl_lsb']):.3f} | "
                         f"{'yes' if diff[code] <= LIMIT_LSB else 'no'} |")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
