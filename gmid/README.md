# gm/ID tables

`gmid.py` runs ngspice DC sweeps of the IHP SG13G2 low-voltage MOSFETs
(`sg13_lv_nmos`, `sg13_lv_pmos`) and writes gm/ID look-up tables. Use them to
size the DAC's current sources, switches and OTA. `lookup.py` reads the
tables. **Everything in `tables/` and the PNGs here is generated. Do not edit
them by hand; rebuild them.**

## Rebuild

    python3 gmid/gmid.py          # the Makefile's `make gmid` runs this

The rebuild takes about 5 s on 4 cores: 40 sweeps plus 2 check decks, at most
4 ngspice processes at once, each with one thread. Each worker runs in its own
folder under `/tmp`, and the folders are removed after a successful run.
Options are `--jobs N` (1 to 4), `--keep` (keep the run folders) and
`--no-plots`. You need ngspice 45 with OSDI, numpy, and the kit under
`$PDK_ROOT` (default `/opt/pdk`). Plots also need matplotlib. Without it the
script writes the tables only and prints a warning.

The script exits non-zero on any ngspice error or warning text (this covers
gmin or source stepping), a missing or short output, NaN or Inf, or a failed
self-check (see below). Tables are written only after every run has passed.

## Bias and set-up

| item | value |
| --- | --- |
| device | `XM1 d g s b sg13_lv_nmos w=10u l=L ng=1` (pmos likewise), one finger |
| VDS | 0.3 V (nmos), VSD = 0.3 V (pmos); plus 0.6 V at typical for L = 0.5, 1 um |
| VSB | 0 |
| VGS | 0 to 1.2 V in 10 mV steps (VSG for pmos) |
| typical | `mos_tt`, 27 C: L = 0.13, 0.25, 0.5, 1, 1.3, 2, 4, 8 um |
| slow_cold | `mos_ss`, -20 C: L = 0.13, 1, 1.3, 4, 8 um |
| fast_hot | `mos_ff`, 85 C: L = 0.13, 1, 1.3, 4, 8 um |

Models are loaded with `.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt`
(or `mos_ss`, `mos_ff`). The `.spiceinit` beside each deck sets `num_threads=1`
and `ng_nomodcheck` and loads the PSP, R3 and varactor OSDI libraries.

## Tables

Files are named `tables/{nmos,pmos}_{typical,slow_cold,fast_hot}_L{L}.csv`.
The 0.6 V tables are `tables/{dev}_typical_vds0.6_L{0.5,1}.csv`. Each file
starts with the generated-file comment and the bias, then these columns:

| column | unit | meaning |
| --- | --- | --- |
| `vgs` | V | VGS (VSG for pmos) |
| `id_per_w` | A/um | channel current / drawn W (10 um) |
| `gm_id` | 1/V | gm / ID |
| `ft_hz` | Hz | gm / (2 pi Cgg), Cgg = `cgg + cgsol + cgdol` |
| `gain` | V/V | gm / gds |
| `vdsat` | V | PSP drain saturation voltage `vdss` |

PMOS values are magnitudes.

The figures are PSP 103 operating-point variables of the inner instance
`n.xm1.nsg13_lv_nmos` (or `n.xm1.nsg13_lv_pmos`), read with
`@n.xm1.nsg13_lv_nmos[gm]` and the like: `ids`, `gm`, `gds`, `cgg`, `cgsol`,
`cgdol` and `vdss`. PSP's `cgg` is the intrinsic gate capacitance only. The
gate-source and gate-drain overlap and fringe capacitances (`cgsol`,
`cgdol`) are 13 % of the total at L = 1 um and 75 % at L = 0.13 um
(nmos, VGS = 0.6 V). fT therefore uses the sum.

Self-checks in `gmid.py`, with a 1 % tolerance:
- gm/ID against the finite difference d ln(ID)/dVGS at the peak and at
  gm/ID < 8, in every sweep.
- gm/ID falls strictly on the strong-inversion side of the peak, in every
  sweep.
- For each device at typical, L = 1 um, |VGS| = 0.6 V: gds against the
  finite difference dIds/dVDS, and `cgg + cgsol + cgdol` against the AC gate
  current at 1 MHz.

## Look-up

    python3 gmid/lookup.py nmos typical 4 --gm-id 10      # id_per_w, vgs, ft, gain, vdsat
    python3 gmid/lookup.py nmos typical 1 --gm-id 12 --vds 0.6
    python3 gmid/lookup.py pmos fast_hot 1 --peak         # peak gm/ID and its VSG

    import sys; sys.path.insert(0, "gmid")
    from lookup import lookup
    w = 20e-6 / lookup("nmos", "typical", 4, "id_per_w", gm_id=10)   # um for 20 uA

`lookup(dev, corner, L, want, gm_id=X, vds=0.3)` returns `want`, one of
`id_per_w`, `vgs`, `ft`, `gain` or `vdsat`. It interpolates on the branch
right of the gm/ID peak (moderate and strong inversion): ID/W, fT and gain
in log scale, VGS and vdsat linearly. It raises `ValueError` for a gm/ID
above the peak, below the table's end at |VGS| = 1.2 V, or for an untabled
length. There is no interpolation in L. The peak is the highest value for
|VGS| from 0 to 1.2 V. For nmos at fast_hot, L >= 1 um, the peak sits at
the table edge, VGS = 0. The true peak lies at VGS = -0.05 to -0.08 V and is
0.2 (L = 1 um) to 0.7 (L = 8 um) 1/V higher. That branch is of no use for
sizing.

## Plots

- `nmos_typical.png`, `pmos_typical.png`: gm/ID against ID/W, and fT and
  gm/gds against gm/ID, for every L at typical.
- `corners_L1.png`: gm/ID against ID/W, and fT against gm/ID, for both
  devices at L = 1 um across the three corners.
