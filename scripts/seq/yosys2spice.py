#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit.

Each instance lists its pins in the port order of the cell's own .subckt
line in the kit's transistor netlist (read here, never taken from Yosys),
with the power pins VDD and VSS tied to the subcircuit's VDD and VSS.

Usage:
    yosys2spice.py NETLIST.json CELLS.spice TOP SUBCKT_NAME PORTS OUT.spice

PORTS is the port list of the written subcircuit, space separated, in order;
every name but VDD and VSS must be a port of the Yosys module TOP.

The netlist must hold no constants (tie them to tiehi/tielo in Yosys) and no
port driven straight from another port: both are reported as errors.
"""

import json
import re
import sys

POWER = ("VDD", "VSS")


def read_subckt_ports(path):
    """Map each .subckt name of a SPICE file to its list of ports."""
    ports = {}
    with open(path) as f:
        lines = f.read().splitlines()
    # Join continuation lines ("+ ...") to the line they continue.
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins = [w for w in words[2:] if "=" not in w]
            ports[words[1]] = pins
    return ports


def spice_name(name):
    """A SPICE-safe node or instance name (letters, digits, underscores)."""
    name = name.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def main(argv):
    if len(argv) != 7:
        sys.exit(__doc__)
    json_path, cells_path, top, subckt, port_list, out_path = argv[1:]
    ports = port_list.split()
    cell_ports = read_subckt_ports(cells_path)

    with open(json_path) as f:
        design = json.load(f)
    try:
        mod = design["modules"][top]
    except KeyError:
        sys.exit(f"error: module {top} not in {json_path}")

    errors = []
    used = set()           # lower-case names taken (SPICE is case-blind)
    bit_name = {}          # Yosys bit id -> node name

    def take(name):
        base = name
        k = 1
        while name.lower() in used:
            name = f"{base}_{k}"
            k += 1
        used.add(name.lower())
        return name

    for p in POWER:
        take(p)

    # Module ports first: their bits get the port names.
    mod_ports = mod["ports"]
    for p in ports:
        if p in POWER:
            continue
        if p not in mod_ports:
            errors.append(f"port {p} is not a port of {top}")
            continue
        bits = mod_ports[p]["bits"]
        if len(bits) != 1:
            errors.append(f"port {p} is {len(bits)} bits wide; only 1-bit ports")
            continue
        b = bits[0]
        if isinstance(b, str):
            errors.append(f"port {p} is tied to the constant {b}: use a tie cell")
            continue
        if b in bit_name:
            errors.append(f"ports {bit_name[b]} and {p} are one net: "
                          "add a buffer in the netlist")
            continue
        bit_name[b] = take(p)
    for p in mod_ports:
        if p not in ports:
            errors.append(f"port {p} of {top} is missing from the port list")

    # Then the other nets, named after a public Yosys net name where there is one.
    for nname, net in sorted(mod["netnames"].items(),
                             key=lambda kv: kv[1].get("hide_name", 0)):
        bits = net["bits"]
        for i, b in enumerate(bits):
            if isinstance(b, str) or b in bit_name:
                continue
            label = nname if len(bits) == 1 else f"{nname}_{i}"
            if net.get("hide_name", 0):
                label = f"n{b}"
            bit_name[b] = take(spice_name(label))

    out = []
    out.append(f"* {subckt}: {top} synthesised onto sg13g2_stdcell")
    out.append("* written by scripts/seq/yosys2spice.py from the Yosys netlist;")
    out.append("* pins of each instance in the order of the cell's .subckt line.")
    out.append(f".subckt {subckt} {' '.join(ports)}")
    counts = {}
    def natural(kv):
        return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", kv[0])]

    for cname, cell in sorted(mod["cells"].items(), key=natural):
        ctype = cell["type"]
        if ctype not in cell_ports:
            errors.append(f"cell {cname}: type {ctype} has no .subckt in {cells_path}")
            continue
        counts[ctype] = counts.get(ctype, 0) + 1
        conns = cell["connections"]
        dirs = cell.get("port_directions", {})
        nodes = []
        for pin in cell_ports[ctype]:
            if pin in POWER:
                nodes.append(pin)
                continue
            bits = conns.get(pin)
            if not bits:
                if dirs.get(pin) == "input":
                    errors.append(f"cell {cname} ({ctype}): input {pin} open")
                # An open output (e.g. Q_N) gets a node of its own.
                nodes.append(take(spice_name(f"nc_{cname}_{pin}")))
                continue
            b = bits[0]
            if isinstance(b, str):
                errors.append(f"cell {cname} ({ctype}): pin {pin} on constant {b}")
                nodes.append("?")
                continue
            nodes.append(bit_name[b])
        for pin in conns:
            if pin not in cell_ports[ctype]:
                errors.append(f"cell {cname} ({ctype}): pin {pin} not in the .subckt")
        inst = "X" + spice_name(cname).lstrip("_")
        inst = take(inst)
        out.append(f"{inst} {' '.join(nodes)} {ctype}")
    out.append(f".ends {subckt}")
    total = sum(counts.values())
    out.insert(3, f"* {total} cells: " +
               ", ".join(f"{n} {t}" for t, n in sorted(counts.items())))

    if errors:
        for e in errors:
            print(f"yosys2spice: error: {e}", file=sys.stderr)
        sys.exit(1)
    with open(out_path, "w") as f:
        f.write("\n".join(out) + "\n")
    print(f"yosys2spice: {out_path}: {total} cells")


if __name__ == "__main__":
    main(sys.argv)
