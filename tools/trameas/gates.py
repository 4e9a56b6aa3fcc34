"""Switch-gate levels against the code (DR-1): did each code reach the switches?

The linearity bench sets every code through the latches by a real strobe edge and,
at each code's sample time, records both gates of every bit and the two high levels:

    code go0 .. go7 gd0 .. gd7 vddf vdump

For bit b of code k the output-side gate go_b must sit within 10 % of vddf when the bit
is 1 and within 10 % of vddf above VSS when it is 0; the dump-side gate gd_b the other
way round against vdump. A gate between the two bands means a latch or driver left the
bit's current split between SUM and the dump, and the run fails.
"""

import numpy as np

from .errors import MeasurementError
from .table import read_table

BITS = 8
SHARE = 0.10
NAMES = (["code"] + [f"go{b}" for b in range(BITS)] + [f"gd{b}" for b in range(BITS)]
         + ["vddf", "vdump"])


def check(codes, go, gd, vddf, vdump, share=SHARE):
    """Return the list of (code, gate name, level, expected) that miss their band."""
    faults = []
    for row, code in enumerate(codes):
        if code != int(code) or not 0 <= code < 2 ** BITS:
            raise MeasurementError(f"row {row + 1}: code {code} is not a whole number 0..255")
        code = int(code)
        for b in range(BITS):
            on = (code >> b) & 1
            for name, level, high, want_high in (("go", go[row, b], vddf[row], on),
                                                 ("gd", gd[row, b], vdump[row], not on)):
                if high <= 0:
                    raise MeasurementError(f"code {code}: the {name} high level is {high:.4g} V")
                target = high if want_high else 0.0
                if abs(level - target) > share * high:
                    faults.append((code, f"{name}{b}", level, target))
    return faults


def read_gates(path):
    names, data = read_table(path, columns=(len(NAMES),), scale="code")
    if names != NAMES:
        raise MeasurementError(f"{path}:1: header {' '.join(names)}; expected {' '.join(NAMES)}")
    codes = data[:, 0]
    return (codes, data[:, 1:1 + BITS], data[:, 1 + BITS:1 + 2 * BITS],
            data[:, 1 + 2 * BITS], data[:, 2 + 2 * BITS])


def gates(path, share=SHARE, expect=None):
    """Check a gates table; raise MeasurementError on any miss; return the row count."""
    codes, go, gd, vddf, vdump = read_gates(path)
    if expect is not None and sorted(int(c) for c in codes) != sorted(expect):
        raise MeasurementError(f"{path}: the codes are not the {len(expect)} expected ones")
    faults = check(codes, go, gd, vddf, vdump, share)
    if faults:
        listed = "; ".join(f"code {c} {n} = {v:.3f} V (want {t:.3f})" for c, n, v, t in faults[:6])
        raise MeasurementError(f"{len(faults)} switch gates off their rails: {listed}")
    return len(codes)
