#!/usr/bin/env python3
"""The real-number model's linearity yield over the mismatch samples of every corner.

    model_yield.py sample            one sample, run by signoff as the command of the bench
                                     model_sample (benches/model_yield/model_yield.toml)
    model_yield.py report DIR N      the yield of seeds 1 to N at each corner from the runs
                                     under DIR, as Markdown on stdout

DIR holds nominal/ (signoff's nominal run of the model bench at each corner), samples/ (the
runs of model_sample) and model_transfer.vvp (the model with tb_transfer).
"""

import collections
import hashlib
import importlib.util
import os
import re
import sys
import tempfile
import textwrap
import tomllib

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from trameas.errors import MeasurementError  # noqa: E402
from trameas.linearity import linearity, read_sweep  # noqa: E402

# benches/model.py sits beside the folder benches/model/, so it is loaded by its path
loader = importlib.util.spec_from_file_location("model_bench",
                                                os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(loader)
loader.loader.exec_module(bench)

LIMITS = os.path.join(ROOT, "signoff", "trasink.limits.toml")
COMMAND = "make model_yield"


def folders(base):
    return {"nominal": os.path.join(base, "nominal", "spec", "model"),
            "samples": os.path.join(base, "samples", "spec", "model_sample"),
            "vvp": os.path.join(base, "model_transfer.vvp")}


def read(path):
    with open(path) as stream:
        return stream.read()


def nominal_terms(folder, corner):
    """The macro's codes and the load's table from the corner's nominal run."""
    codes = os.path.join(folder, corner, "codes.log")
    load = os.path.join(folder, corner, "load_table.txt")
    for path in (codes, load):
        if not os.path.isfile(path):
            raise bench.BenchError(f"no nominal model run at {corner}: {path} is missing")
    return bench.printed(read(codes), bench.CODE_FIGURES, "codes"), load


def sample():
    folder = bench.env("SIGNOFF_DIR")
    corner = bench.env("SIGNOFF_CORNER")
    if os.environ.get("SIGNOFF_SEED", "").strip() in ("", "none", "0"):
        raise bench.BenchError("model_sample runs mismatch samples only: give --samples")
    paths = folders(os.path.join(ROOT, os.environ.get("MODEL_YIELD_DIR", "build/model_yield")))

    codes, load = nominal_terms(paths["nominal"], corner)
    blocks = bench.printed(bench.simulate("blocks", "benches/model/blocks.sp", folder),
                           bench.BLOCK_FIGURES, "blocks")
    params = bench.model_parameters(blocks, codes)
    model = linearity(bench.run_model(params, folder, load, paths["vvp"]))
    print(f"dnl_model_lsb = {model.dnl_lsb:.6g}")
    print(f"inl_model_lsb = {model.inl_lsb:.6g}")


def digest(path):
    """The netlist's hash, less the title line that names the bench."""
    with open(path, "rb") as stream:
        text = stream.read()
    if text.startswith(b"*"):
        text = text.partition(b"\n")[2]
    return hashlib.sha256(text).hexdigest()


def runs(folder, corner):
    """The corner's sample folders by seed, from each run's own header."""
    found = {}
    if not os.path.isdir(folder):
        return found
    for name in os.listdir(folder):
        if not name.startswith(f"{corner}_sample_"):
            continue
        try:
            header = read(os.path.join(folder, name, "header.spice"))
        except OSError:
            continue
        seed = re.search(r"^\.option seed=(\d+)\b", header, re.M)
        if seed and "_mismatch" in header:
            found[int(seed[1])] = os.path.join(folder, name)
    return found


def outcome(folder, netlist):
    """(dnl, inl) of one sample, or the reason it has none."""
    if folder is None:
        return "no run folder"
    try:
        log = read(os.path.join(folder, "command.log"))
    except OSError:
        return "no command log"
    try:
        figures = bench.printed(log, ["dnl_model_lsb", "inl_model_lsb"], "model_sample")
    except bench.BenchError:
        said = [line for line in log.splitlines() if line.startswith("model yield:")]
        lines = [line for line in log.splitlines() if line.strip()]
        reason = (said or lines or ["no figures printed"])[-1].removeprefix("model yield:")
        return reason.replace(ROOT + os.sep, "").strip()
    if netlist is None:
        return "no nominal model run to compare the netlist with"
    if digest(os.path.join(folder, "cells.spice")) != netlist:
        return "netlist differs from the nominal model run's"
    return figures["dnl_model_lsb"], figures["inl_model_lsb"]


def transfer_check(nominal, vvp, corner):
    """Largest distance in LSB between the static transfer and the model bench's timed sweep,
    on the corner's nominal parameters."""
    folder = os.path.join(nominal, corner)
    params = {}
    for line in read(os.path.join(folder, "params.txt")).splitlines():
        name, value = line.split()
        params[name] = float(value)
    timed = read_sweep(os.path.join(folder, "model_sweep.txt"))
    with tempfile.TemporaryDirectory() as scratch:
        static = bench.run_model(params, scratch, os.path.join(folder, "load_table.txt"), vvp)
    return float(np.max(np.abs(static - timed)) / linearity(timed).lsb)


def listed(words):
    words = list(words)
    return " and ".join(filter(None, [", ".join(words[:-1]), words[-1]]))


def statistics(values, seeds):
    values = np.asarray(values)
    worst = int(np.argmax(values))
    return {"worst": values[worst], "seed": seeds[worst], "mean": values.mean(),
            "sigma": values.std(ddof=1) if len(values) > 1 else 0.0}


def report(base, count):
    limits = tomllib.loads(read(LIMITS))
    corners = limits["corner"]
    rows = {row["name"]: row for row in limits["spec"]}
    dnl_max, inl_max = rows["dnl"]["max"], rows["inl"]["max"]
    paths = folders(base)
    out = []

    def write(text):
        out.append(textwrap.fill(text, 92, break_on_hyphens=False) + "\n" * text.endswith("\n")
                   if not text.startswith(("|", "#", "-")) else text)

    write("# trasink: linearity yield of the real-number model\n")
    write(f"The real-number model (model/trasink_model.sv) is run over {count:,} mismatch samples "
          "at each corner, and its DNL and endpoint INL are held to the limits of the rows dnl "
          f"({dnl_max} LSB) and inl ({inl_max} LSB). A sample fails when either figure is "
          "over its limit or when its runs do not give both figures.\n")

    write("## How it is made\n")
    write(f"`{COMMAND}` writes this file from the project root. It first runs the model bench "
          "once at each corner without mismatch (`signoff sim signoff/trasink.toml model "
          "--samples 0`). The bench model_sample of benches/model_yield/model_yield.toml then "
          f"runs every sample (`signoff sim ... model_sample --samples {count}`), in "
          "`MODEL_YIELD_JOBS` parallel runs (6 unless given) of one ngspice thread each. "
          f"`MODEL_YIELD_SAMPLES` sets the number of samples, {count:,} in this record.\n")
    write("Sample k is drawn with seed k (`.option seed=k` in signoff's header, with the kit's "
          f"mismatch models), so the seeds run from 1 to {count:,} at every corner. Each "
          "sample's bit currents and output conductances come from its own run of the block "
          "deck (benches/model/blocks.sp) on the model bench's netlist, the drawn array's "
          "extraction with the other cells' schematics. Every sample's netlist is compared "
          "with that of the nominal run, and one that differs counts as a failure.\n")
    write("The other terms come from the nominal run at each corner: the pin current at code "
          "0 against the pin voltage, the gain and the summing node's offset from its one run "
          "of the macro's codes (benches/model/codes.sp), and the load's table from its run of "
          "benches/model/load.sp. The codes deck's transient is too costly to run for every "
          "sample. Its terms shift or scale the transfer, or move each bit current through its "
          "output conductance nearly in proportion to the bit's weight, so the endpoint fit "
          "removes almost all of a sample's own departure from them. For the same reason the "
          "block deck's gate line is not compared with the macro's, as the model bench does in "
          "its own mismatch runs.\n")
    write("The model's static transfer is evaluated in Icarus by model/tb_transfer.sv, compiled "
          "once and run with each sample's parameters as +params. It finds the pin voltage on "
          "the load as the model bench's sweep (model/tb_sweep.sv) does, but leaves out that "
          "sweep's time stepping of 500 ns a code, which costs about 4 s of CPU a sample and "
          "settles every code to the same current. DNL and INL are measured by tools/trameas "
          "(endpoint fit), as in benches/model.py.\n")

    checks = []
    for corner in corners:
        try:
            distance = transfer_check(paths["nominal"], paths["vvp"], corner["name"])
            checks.append(f"{distance:.2g}")
        except (OSError, ValueError, bench.BenchError, MeasurementError) as error:
            checks.append(f"not compared ({error})")
    names = listed(corner["name"] for corner in corners)
    if set(checks) == {"0"}:
        write(f"On the nominal parameters of {names}, the static transfer and the timed sweep "
              "write the same current at every code.\n")
    else:
        write("On the nominal parameters the static transfer and the timed sweep differ by at "
              f"most {listed(checks)} LSB at any code ({names}).\n")

    write("## Results\n")
    for corner in corners:
        name = corner["name"]
        write(f"### {name} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)\n")
        nominal = os.path.join(paths["nominal"], name, "cells.spice")
        netlist = digest(nominal) if os.path.isfile(nominal) else None
        found = runs(paths["samples"], name)

        figures, seeds, failures = [], [], collections.defaultdict(list)
        for seed in range(1, count + 1):
            result = outcome(found.get(seed), netlist)
            if isinstance(result, str):
                failures[result].append(seed)
            else:
                figures.append(result)
                seeds.append(seed)
        passed = sum(dnl <= dnl_max and inl <= inl_max for dnl, inl in figures)

        if figures:
            dnl = statistics([one[0] for one in figures], seeds)
            inl = statistics([one[1] for one in figures], seeds)
            over_dnl = sum(one[0] > dnl_max for one in figures)
            over_inl = sum(one[1] > inl_max for one in figures)
            write("| figure | DNL | INL |\n|---|---|---|")
            write(f"| limit (LSB) | {dnl_max} | {inl_max} |")
            write(f"| worst (LSB) | {dnl['worst']:.4f} (seed {dnl['seed']}) | "
                  f"{inl['worst']:.4f} (seed {inl['seed']}) |")
            write(f"| mean (LSB) | {dnl['mean']:.4f} | {inl['mean']:.4f} |")
            write(f"| sigma (LSB) | {dnl['sigma']:.4f} | {inl['sigma']:.4f} |")
            write(f"| samples over the limit | {over_dnl} | {over_inl} |\n")

        failed = sum(len(seeds) for seeds in failures.values())
        write(f"{count:,} samples were run and {failed} failed to simulate. The yield is "
              f"{100 * passed / count:.1f} % ({passed:,} of {count:,} samples within both limits).\n")
        for reason, which in failures.items():
            shown = ", ".join(map(str, which[:20])) + (" ..." if len(which) > 20 else "")
            write(f"- {len(which)} failed ({reason}): seeds {shown}")
        if failures:
            write("")
    return "\n".join(out).rstrip() + "\n"


def main():
    if sys.argv[1:] == ["sample"]:
        sample()
    elif len(sys.argv) == 4 and sys.argv[1] == "report":
        sys.stdout.write(report(os.path.abspath(sys.argv[2]), int(sys.argv[3])))
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, MeasurementError, OSError) as error:
        print(f"model yield: {error}", file=sys.stderr)
        sys.exit(1)
