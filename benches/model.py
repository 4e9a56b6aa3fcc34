#!/usr/bin/env python3
"""The model bench (no argument) and the linearity bench (argument linearity), run by signoff as
command benches from the project root with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set;
exit non-zero when a simulation or a check fails."""

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from trameas.errors import MeasurementError  # noqa: E402
from trameas.gates import gates  # noqa: E402
from trameas.linearity import linearity, read_sweep  # noqa: E402
from trameas.table import read_table  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                         "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
LSB = 200e-6 / 255

# the block deck and the macro must agree on the gate line, or their mismatch is out of step
VG_ALIGNMENT_MAX = 0.5e-3

# the block deck's second operating point raises every drain by this much
DRAIN_STEP = 10e-3

# steps of the pin voltage at code 0 in the codes deck
PIN_STEPS = 9

# what the block deck and the macro's codes print
BLOCK_FIGURES = (["block_vg_v", "block_vx_v"] + [f"i{k}" for k in range(8)]
                 + [f"iup{k}" for k in range(8)])
CODE_FIGURES = (["code0_a", "code255_a", "pin0_v", "pin255_v", "dv0_v", "dv255_v", "macro_vg_v"]
                + [f"pin_i{k}" for k in range(1, PIN_STEPS + 1)]
                + [f"pin_v{k}" for k in range(1, PIN_STEPS + 1)])


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def simulate(name, deck, folder):
    """Run one deck with the sign-off header and netlist; return its log."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as out:
        out.write(f"* model bench: {name}\n")
        out.write(f".include {env('SIGNOFF_HEADER')}\n")
        out.write(f".include {env('SIGNOFF_NETLIST')}\n")
        out.write(f".include {KIT_CELLS}\n")
        out.write(f".include {os.path.join(ROOT, deck)}\n")
        out.write(".end\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as out:
        out.write(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|doAnalyses|.*[Tt]imestep too small)", log, re.M):
        first = next((line for line in log.splitlines()
                      if re.search(r"error|too small|abort", line, re.I)), "no reason printed")
        raise BenchError(f"{name}: ngspice failed: {first.strip()}")
    return log


def printed(log, names, deck):
    """The values that a deck echoed as 'name = value'; every name must be there."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"{deck}: {name} printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{deck}: {name} = {found[0]!r} is not a number") from None
        if not np.isfinite(values[name]):
            raise BenchError(f"{deck}: {name} is not finite")
    return values


def model_parameters(blocks, codes):
    """Model parameters from the block runs (bit currents and conductances at VX) and the
    macro's short run (the pin current at code 0 against the pin voltage, full scale and the
    summing node's offset)."""
    i_bit = np.array([blocks[f"i{k}"] for k in range(8)])
    g_bit = np.array([(blocks[f"iup{k}"] - blocks[f"i{k}"]) / DRAIN_STEP for k in range(8)])
    if np.any(i_bit <= 0):
        raise BenchError("a bit current from the block deck is not positive")
    pin = sorted([(codes["pin0_v"], codes["code0_a"])]
                 + [(codes[f"pin_v{k}"], codes[f"pin_i{k}"]) for k in range(1, PIN_STEPS + 1)])
    pin_v = np.array([v for v, _ in pin])
    pin_i = np.array([i for _, i in pin])
    if np.any(np.diff(pin_v) <= 0):
        raise BenchError("the pin voltages of the code-0 steps do not rise one after another")
    dv0, dv255 = codes["dv0_v"], codes["dv255_v"]
    r_sum = (dv255 - dv0) / i_bit.sum()
    full = np.sum(i_bit + g_bit * dv255)
    gain = (codes["code255_a"] - np.interp(codes["pin255_v"], pin_v, pin_i)) / full
    params = {"gain": gain, "dv0": dv0, "r_sum": r_sum}
    params.update({f"i{k}": i_bit[k] for k in range(8)})
    params.update({f"g{k}": g_bit[k] for k in range(8)})
    params.update({f"pin_v{k}": pin_v[k] for k in range(len(pin_v))})
    params.update({f"pin_i{k}": pin_i[k] for k in range(len(pin_i))})
    return params


def load_table(folder):
    """The load's voltage against its current, from the load deck's DC sweep."""
    names, data = read_table(os.path.join(folder, "load.txt"), columns={2})
    current, voltage = data[:, 0], data[:, 1]
    if len(current) < 2 or np.any(np.diff(current) <= 0):
        raise BenchError("load.txt: the sweep's currents do not rise")
    path = os.path.join(folder, "load_table.txt")
    np.savetxt(path, np.column_stack([current, voltage]), fmt="%.9e")
    return path


def compile_model(folder):
    vvp = os.path.join(folder, "model_sweep.vvp")
    sources = [os.path.join(ROOT, "model", "trasink_model.sv"),
               os.path.join(ROOT, "model", "load_table.sv"),
               os.path.join(ROOT, "model", "tb_sweep.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", vvp] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {compiled.stderr.strip()}")
    return vvp


def run_model(params, folder, load, vvp=None):
    """The model over 256 codes in Icarus (the timed sweep unless vvp is given); the currents
    in code order."""
    with open(os.path.join(folder, "params.txt"), "w") as out:
        for name, value in params.items():
            out.write(f"{name} {value:.12e}\n")
    vvp = vvp or compile_model(folder)
    table = os.path.join(folder, "model_sweep.txt")
    ran = subprocess.run(["vvp", "-n", vvp, f"+params={folder}/params.txt", f"+out={table}",
                          f"+load={load}"],
                         capture_output=True, text=True)
    if ran.returncode != 0 or re.search(r"FATAL|ERROR", ran.stdout + ran.stderr):
        raise BenchError(f"vvp: {(ran.stdout + ran.stderr).strip()[-300:]}")
    return read_sweep(table)


def array_view():
    """Whether the unit array in the netlist is the extracted layout or the schematic."""
    with open(env("SIGNOFF_NETLIST")) as stream:
        netlist = stream.read()
    with open(os.path.join(ROOT, "spice", "unit_array.spice")) as stream:
        schematic = stream.read()
    return "schematic" if schematic.strip() in netlist else "extracted"


def model_linearity(folder):
    """The block runs of this corner and sample, then the model's 256-code sweep."""
    blocks = printed(simulate("blocks", "benches/model/blocks.sp", folder), BLOCK_FIGURES, "blocks")
    codes = printed(simulate("codes", "benches/model/codes.sp", folder), CODE_FIGURES, "codes")
    simulate("load", "benches/model/load.sp", folder)
    load = load_table(folder)
    alignment = abs(blocks["block_vg_v"] - codes["macro_vg_v"])
    print(f"vg_alignment_uv = {alignment * 1e6:.4g}")
    if alignment > VG_ALIGNMENT_MAX:
        raise BenchError(f"the gate line differs by {alignment * 1e3:.3g} mV between the block "
                         "deck and the macro: their mismatch draws are out of step")

    params = model_parameters(blocks, codes)
    print(f"gain = {params['gain']:.6g}")
    print(f"pin_code0_ua = {codes['code0_a'] * 1e6:.6g}")
    print(f"pin_code0_low_ua = {params['pin_i0'] * 1e6:.6g}")
    print(f"r_sum_ohm = {params['r_sum']:.6g}")
    for k in range(8):
        print(f"bit{k}_lsb = {params[f'i{k}'] / LSB:.6g}")
    return linearity(run_model(params, folder, load))


def model_bench(folder, mismatch):
    model = model_linearity(folder)
    print(f"model figures: model, block runs of the {array_view()} array")
    print(f"dnl_model_lsb = {model.dnl_lsb:.6g}")
    print(f"inl_model_lsb = {model.inl_lsb:.6g}")
    print(f"fs_model_ua = {model.fs * 1e6:.6g}")

    if not mismatch:
        return

    simulate("sweep", "benches/linearity.sp", folder)
    gates(os.path.join(folder, "gates.txt"), expect=range(256))
    transistors = linearity(read_sweep(os.path.join(folder, "lin.txt")))
    print(f"transistor figures: linearity deck, 256 codes on the {array_view()} array")
    print(f"dnl_transistors_lsb = {transistors.dnl_lsb:.6g}")
    print(f"inl_transistors_lsb = {transistors.inl_lsb:.6g}")
    print(f"inl_agreement_lsb = {np.max(np.abs(model.inl - transistors.inl)):.6g}")
    print(f"dnl_agreement_lsb = {np.max(np.abs(model.dnl - transistors.dnl)):.6g}")
    np.savetxt(os.path.join(folder, "inl.txt"),
               np.column_stack([np.arange(256), transistors.inl, model.inl]),
               header="code inl_transistors_lsb inl_model_lsb", fmt="%.6g")


def linearity_bench(folder):
    model = model_linearity(folder)
    print(f"linearity figures: model, block runs of the {array_view()} array, no transistor sweep")
    print(f"dnl_lsb = {model.dnl_lsb:.6g}")
    print(f"dnl_code = {model.dnl_code}")
    print(f"inl_lsb = {model.inl_lsb:.6g}")
    print(f"inl_code = {model.inl_code}")
    print(f"fs_ua = {model.fs * 1e6:.6g}")


def main(argv):
    folder = env("SIGNOFF_DIR")
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    if argv == ["linearity"]:
        linearity_bench(folder)
    elif not argv:
        model_bench(folder, mismatch=seed not in ("", "none", "0"))
    else:
        raise BenchError(f"unknown arguments {' '.join(argv)}: give none, or linearity")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, MeasurementError, OSError) as error:
        bench = "linearity" if sys.argv[1:] == ["linearity"] else "model"
        print(f"{bench} bench: {error}", file=sys.stderr)
        sys.exit(1)
