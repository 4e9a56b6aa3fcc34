#!/usr/bin/env python3
"""Writes the tables of doc/crossings.md from the folders of `make crossings`.

    crossings.py [RUN [BIAS_RUN]]    default build/crossings and build/crossings_bias
"""
import csv
import re
import sys
from pathlib import Path

CORNERS = ["ss_1v08_85c", "ff_1v08_85c", "ff_1v32_m20c", "slow_cold_bcs", "fast_hot_wcs"]
LABELS = {
    "ss_1v08_85c": "ss, 1.08 V, 85 C (wcs)",
    "ff_1v08_85c": "ff, 1.08 V, 85 C (bcs)",
    "ff_1v32_m20c": "ff, 1.32 V, -20 C (bcs)",
    "slow_cold_bcs": "ss, 1.08 V, -20 C, bcs",
    "fast_hot_wcs": "ff, 1.32 V, 85 C, wcs",
}
LIMITS = {
    "psrr_1mhz": "<= 0.25 LSB", "psrr_10mhz": "<= 0.25 LSB (stretch)", "settling": "<= 300 ns",
    "wakeup": "<= 3 us", "pd_current": "<= 1 uA", "pd_current_iref": "<= 1 uA (own)",
    "pm_code0": ">= 45 deg", "pm_full_scale": ">= 45 deg",
}
MARGINS = ["margin_unit7_code255_v", "margin_mc_code0_v", "margin_mp2_code0_v",
           "margin_mp2c_code0_v", "margin_moc_code255_v", "sum_vx_code0_mv",
           "sum_vx_code255_mv", "iout_code255_ua"]


def bias_figures(bias_run, corner):
    log = bias_run / "spec" / "bias" / corner / "run.log"
    if not log.exists():
        sys.exit(f"crossings: {log} is missing")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), flags=re.M))
    missing = [name for name in MARGINS if name not in figures]
    if missing:
        sys.exit(f"crossings: {log} lacks {', '.join(missing)}")
    return figures


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
    bias_run = Path(sys.argv[2] if len(sys.argv) > 2 else "build/crossings_bias")
    values = {}
    with open(run / "spec" / "values.csv") as f:
        for row in csv.DictReader(f):
            values[(row["row"], row["where"])] = row["value"]
    lines = ["| row | limit | " + " | ".join(LABELS[c] for c in CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for name, limit in LIMITS.items():
        cells = []
        for corner in CORNERS:
            if (name, corner) not in values:
                sys.exit(f"crossings: no value of {name} at {corner}")
            cells.append(f"{float(values[(name, corner)]):.3g}")
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
    lines.append("")
    lines.append("| bias bench figure | " + " | ".join(LABELS[c] for c in CORNERS) + " |")
    lines.append("|---|" + "---|" * len(CORNERS))
    figures = {c: bias_figures(bias_run, c) for c in CORNERS}
    for name in MARGINS:
        lines.append(f"| {name} | " + " | ".join(f"{float(figures[c][name]):.3g}" for c in CORNERS) + " |")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
