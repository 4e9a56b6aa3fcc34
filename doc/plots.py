"""Writes the datasheet's plots (doc/*.png) from the runs of a sign-off folder.

    python3 doc/plots.py build/signoff/trasink

doc/linearity_typical.png: DNL and INL against code, the transistor sweeps of the model
bench's mismatch samples at the typical corner, from each run's lin.txt (trameas.linearity,
endpoint fit). doc/function_typical.png: the function bench's code-to-current table at typical.
doc/model_inl.png: INL of the transistors and of the real-number model, the model bench's
mismatch samples at typical (inl.txt). doc/settling.png and doc/wakeup.png: the output
current of the settling and wakeup benches at the three corners. doc/ripple.png: the output
current's movement with 20 mV on the supply at 1 and 10 MHz, typical. doc/loop_gain.png: the
loop gain T(f) at codes 0 and 255, typical (trameas.txloop from the loop bench's records).
The PNGs are generated files; this script is their generator.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from trameas import linearity, settling, txloop  # noqa: E402
from trameas.table import read_waveform  # noqa: E402

OUT = Path(__file__).resolve().parent
CORNERS = ("typical", "slow_cold", "fast_hot")
LSB = 200e-6 / 255


def save(fig, axes, name, which="major"):
    for ax in axes:
        ax.grid(alpha=0.3, which=which)
    fig.tight_layout()
    fig.savefig(OUT / name, dpi=80)


def linearity_plot(folder):
    # a run that stopped early leaves a partial table, so only runs with a figure are drawn
    runs = sorted((folder / "spec" / "model").glob("typical_sample_*/lin.txt"),
                  key=lambda p: int(p.parent.name.rsplit("_", 1)[1]))
    runs = [p for p in runs if (p.parent / "command.log").exists()
            and "dnl_transistors_lsb = " in (p.parent / "command.log").read_text()]
    if not runs:
        raise SystemExit(f"plots: no measured transistor sweeps at typical under {folder}")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for path in runs:
        result = linearity.linearity(linearity.read_sweep(path))
        codes = np.arange(len(result.inl))
        top.plot(codes[1:], result.dnl, lw=0.6)
        bottom.plot(codes, result.inl, lw=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"trasink linearity, typical, {len(runs)} mismatch samples "
                  "(transistors, extracted array)",
                  fontsize=9)
    save(fig, (top, bottom), "linearity_typical.png")


def function_plot(folder):
    log = folder / "spec" / "function" / "typical" / "run.log"
    rows = [line.split()[1:] for line in log.read_text().splitlines()
            if line.startswith("table ")]
    if len(rows) != 10:
        raise SystemExit(f"plots: {log} has {len(rows)} table lines, expected 10")
    code, current, ideal, error = np.array(rows, dtype=float).T
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(code, current, "o-", ms=3, label="I(IOUT)")
    top.plot(code, ideal, "--", lw=0.8, label="code x 200 uA / 255")
    top.set_ylabel("current (uA)")
    top.legend(fontsize=8)
    bottom.plot(code, error, "o-", ms=3)
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("code")
    top.set_title("trasink function bench, typical (schematic)", fontsize=9)
    save(fig, (top, bottom), "function_typical.png")


def model_plot(folder):
    runs = sorted((folder / "spec" / "model").glob("typical_sample_*/inl.txt"))
    if not runs:
        raise SystemExit(f"plots: no model bench runs with inl.txt at typical under {folder}")
    fig, ax = plt.subplots(figsize=(6.4, 3.2))
    for k, path in enumerate(runs):
        data = np.loadtxt(path)
        ax.plot(data[:, 0], data[:, 1], lw=0.7, color=f"C{k}",
                label="transistors" if k == 0 else None)
        ax.plot(data[:, 0], data[:, 2], "--", lw=0.7, color=f"C{k}",
                label="model" if k == 0 else None)
    ax.set_xlabel("code")
    ax.set_ylabel("INL (LSB)")
    ax.set_title(f"INL of the transistors and of the model, typical, {len(runs)} samples",
                 fontsize=9)
    ax.legend(fontsize=8)
    save(fig, (ax,), "model_inl.png")


def waveform_plot(folder, bench, table, edge, title, name, window):
    fig, ax = plt.subplots(figsize=(6.4, 3.2))
    for corner in CORNERS:
        t, current, t0 = settling.read_step(folder / "spec" / bench / corner / table, edge=edge)
        keep = (t >= t0 + window[0]) & (t <= t0 + window[1])
        ax.plot((t[keep] - t0) * 1e6, current[keep] * 1e6, lw=0.8, label=corner)
    ax.set_xlabel("time from the edge (us)")
    ax.set_ylabel("I(IOUT) (uA)")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=8)
    save(fig, (ax,), name)


def ripple_plot(folder):
    values = {}
    for line in (folder / "spec" / "values.csv").read_text().splitlines()[1:]:
        row, where, value = line.split(",")[:3]
        values[(row, where)] = float(value)
    fig, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.2))
    for corner in CORNERS:
        freq = [1e6, 10e6]
        peak = [values[("psrr_1mhz", corner)], values[("psrr_10mhz", corner)]]
        left.semilogx(freq, peak, "o", ms=5, label=corner)
    left.axhline(0.25, color="k", lw=0.6, ls="--")
    left.set_xlabel("ripple frequency (Hz)")
    left.set_ylabel("peak movement (LSB)")
    left.set_title("20 mV peak on VDD at 1 and 10 MHz, full scale", fontsize=9)
    left.legend(fontsize=8)
    for table, freq in (("ripple1.txt", 1e6), ("ripple10.txt", 10e6)):
        names, data = read_waveform(folder / "spec" / "psrr" / "typical" / table, columns=(2,))
        t, current = data[:, 0], data[:, 1]
        delay = 4e-6
        keep = (t >= delay) & (t <= delay + 3 / freq)
        mean = np.mean(current[keep])
        right.plot((t[keep] - delay) * freq, (current[keep] - mean) / LSB, lw=0.8,
                   label=f"{freq / 1e6:g} MHz")
    right.set_xlabel("time (periods of the ripple)")
    right.set_ylabel("I(IOUT) - mean (LSB)")
    right.set_title("output at typical", fontsize=9)
    right.legend(fontsize=8)
    save(fig, (left, right), "ripple.png", which="both")


def loop_plot(folder):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for table, label in (("looptran_code0.txt", "code 0"), ("looptran_fs.txt", "code 255")):
        freq, t, _, _ = txloop.loop_gain(folder / "spec" / "loop" / "typical" / table)
        top.semilogx(freq, 20 * np.log10(np.abs(t)), lw=0.8, label=label)
        bottom.semilogx(freq, txloop.phase_deg(t), lw=0.8, label=label)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("loop gain, typical", fontsize=9)
    top.legend(fontsize=8)
    save(fig, (top, bottom), "loop_gain.png", which="both")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    where = Path(sys.argv[1])
    linearity_plot(where)
    function_plot(where)
    model_plot(where)
    waveform_plot(where, "settling", "settle.txt", "rise", "code 0 to 255 at the strobe edge",
                  "settling.png", (-0.05e-6, 0.4e-6))
    waveform_plot(where, "wakeup", "wake.txt", "fall", "wake-up at mid-scale from the power-down release",
                  "wakeup.png", (-0.2e-6, 3e-6))
    ripple_plot(where)
    loop_plot(where)
