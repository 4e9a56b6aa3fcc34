#!/usr/bin/env python3
"""Look up the gm/ID tables written by gmid/gmid.py.

In the style of the gm/ID starter kit: give a device, corner, length and
gm/ID; get the current density, VGS, fT, intrinsic gain or saturation
voltage at that gm/ID.

    from lookup import lookup
    id_per_w = lookup("nmos", "typical", 4, "id_per_w", gm_id=10)   # A/um
    w_um = 20e-6 / id_per_w                                         # 20 uA

The look-up interpolates on the branch right of the gm/ID peak (moderate and
strong inversion, VGS above the peak), where gm/ID falls monotonically. A
gm/ID above the peak, or below the lowest tabled value (|VGS| = 1.2 V), is
refused with ValueError. Only tabled lengths are served: no interpolation in
L. ID/W, fT and gain are interpolated in log scale, VGS and vdsat linearly.
PMOS values are magnitudes (VSG, |ID|/W).

CLI: python3 gmid/lookup.py nmos typical 4 --gm-id 10 [--vds 0.6]
     python3 gmid/lookup.py pmos fast_hot 1 --peak
"""

import argparse
import functools
import math
import sys
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent / "tables"
DEVICES = ("nmos", "pmos")
CORNERS = ("typical", "slow_cold", "fast_hot")
ALIASES = {"tt": "typical", "ss": "slow_cold", "ff": "fast_hot"}
# want -> (table column, interpolate in log scale)
WANTS = {
    "id_per_w": ("id_per_w", True),
    "vgs": ("vgs", False),
    "ft": ("ft_hz", True),
    "ft_hz": ("ft_hz", True),
    "gain": ("gain", True),
    "vdsat": ("vdsat", False),
}
UNITS = {"id_per_w": "A/um", "vgs": "V", "ft": "Hz", "ft_hz": "Hz",
         "gain": "V/V", "vdsat": "V"}
VDS_DEFAULT = 0.3


def _path(dev, corner, L, vds):
    tag = "" if math.isclose(vds, VDS_DEFAULT) else f"_vds{vds:g}"
    return TABLES / f"{dev}_{corner}{tag}_L{L:g}.csv"


def tabled(dev=None, corner=None, vds=VDS_DEFAULT):
    """The (dev, corner, L) triples that have a table at this VDS."""
    out = []
    for p in sorted(TABLES.glob("*.csv")):
        stem = p.stem
        d, rest = stem.split("_", 1)
        rest, l_str = rest.rsplit("_L", 1)
        c, _, v = rest.partition("_vds")
        if not math.isclose(float(v or VDS_DEFAULT), vds):
            continue
        if (dev is None or d == dev) and (corner is None or c == corner):
            out.append((d, c, float(l_str)))
    return sorted(out)


@functools.lru_cache(maxsize=None)
def table(dev, corner, L, vds=VDS_DEFAULT):
    """The whole table as a numpy structured array (columns by name)."""
    dev, corner, L = _check_args(dev, corner, L)
    path = _path(dev, corner, L, vds)
    if not path.exists():
        have = ", ".join(f"{l:g}" for d, c, l in tabled(dev, corner, vds))
        raise ValueError(f"no table for {dev} {corner} L={L:g} um VDS={vds:g} V "
                         f"(tabled L: {have or 'none'}; run gmid/gmid.py)")
    rows = [ln for ln in path.read_text().splitlines()
            if ln.strip() and not ln.startswith("#")]
    names = rows[0].split(",")
    data = np.array([[float(x) for x in ln.split(",")] for ln in rows[1:]])
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 3:
        raise RuntimeError(f"{path}: malformed table; rerun gmid/gmid.py")
    return np.rec.fromarrays(data.T, names=names)


def _check_args(dev, corner, L):
    if dev not in DEVICES:
        raise ValueError(f"device {dev!r}: use one of {DEVICES}")
    corner = ALIASES.get(corner, corner)
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r}: use one of {CORNERS}")
    return dev, corner, float(L)


@functools.lru_cache(maxsize=None)
def _branch(dev, corner, L, vds):
    t = table(dev, corner, L, vds)
    k = int(np.argmax(t["gm_id"]))
    b = t[k:]
    # keep the monotonic part (gmid.py asserts it is all of it)
    falling = np.nonzero(np.diff(b["gm_id"]) >= 0)[0]
    if len(falling):
        b = b[: falling[0] + 1]
    return b[::-1]  # gm/ID rising, as np.interp needs


def peak_gm_id(dev, corner, L, vds=VDS_DEFAULT):
    """Highest gm/ID in the table (|VGS| 0..1.2 V) and the |VGS| where it is."""
    t = table(*_check_args(dev, corner, L), vds)
    k = int(np.argmax(t["gm_id"]))
    return float(t["gm_id"][k]), float(t["vgs"][k])


def lookup(dev, corner, L, want, gm_id, vds=VDS_DEFAULT):
    """Value of `want` (id_per_w, vgs, ft, gain or vdsat) at the given gm/ID.

    dev: "nmos" or "pmos"; corner: "typical", "slow_cold", "fast_hot" (or tt,
    ss, ff); L: a tabled length in um; gm_id in 1/V, a number or an array;
    vds: 0.3 V, or 0.6 V where tabled. Raises ValueError outside the branch
    right of the gm/ID peak.
    """
    dev, corner, L = _check_args(dev, corner, L)
    if want not in WANTS:
        raise ValueError(f"want {want!r}: use one of {tuple(WANTS)}")
    col, log = WANTS[want]
    b = _branch(dev, corner, L, vds)
    x = np.asarray(gm_id, dtype=float)
    lo, hi = float(b["gm_id"][0]), float(b["gm_id"][-1])
    if np.any(~np.isfinite(x)) or np.any(x < lo) or np.any(x > hi):
        raise ValueError(
            f"gm/ID = {gm_id} outside {lo:.3g}..{hi:.3g} 1/V for {dev} {corner} "
            f"L={L:g} um (peak {hi:.3g} 1/V; strong-inversion branch only)")
    y = b[col]
    if log:
        out = np.exp(np.interp(x, b["gm_id"], np.log(y)))
    else:
        out = np.interp(x, b["gm_id"], y)
    return float(out) if out.ndim == 0 else out


def main(argv=None):
    ap = argparse.ArgumentParser(description="gm/ID table look-up")
    ap.add_argument("dev", choices=DEVICES)
    ap.add_argument("corner", help="typical, slow_cold, fast_hot (or tt, ss, ff)")
    ap.add_argument("L", type=float, help="length in um (a tabled one)")
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--gm-id", type=float, help="gm/ID in 1/V")
    g.add_argument("--peak", action="store_true", help="print the peak gm/ID")
    ap.add_argument("--vds", type=float, default=VDS_DEFAULT,
                    help="|VDS| of the table in V (default 0.3)")
    args = ap.parse_args(argv)
    try:
        if args.peak:
            pk, v = peak_gm_id(args.dev, args.corner, args.L, args.vds)
            print(f"peak_gm_id {pk:.4g} 1/V at vgs {v:.2f} V")
            return 0
        vals = {w: lookup(args.dev, args.corner, args.L, w, args.gm_id, args.vds)
                for w in ("id_per_w", "vgs", "ft", "gain", "vdsat")}
    except ValueError as exc:
        print(f"lookup: {exc}", file=sys.stderr)
        return 2
    fmt = {"id_per_w": ".4e", "vgs": ".4f", "ft": ".4e", "gain": ".4g",
           "vdsat": ".4f"}
    for w, v in vals.items():
        print(f"{w:9s} {v:{fmt[w]}} {UNITS[w]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
