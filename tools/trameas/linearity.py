"""Static linearity of the 8-bit DAC from its 256-code sweep, endpoint fit.

    LSB    = (I[255] - I[0]) / 255
    DNL[k] = (I[k] - I[k-1]) / LSB - 1        k = 1 .. 255
    INL[k] = (I[k] - I[0]) / LSB - k          k = 0 .. 255 (0 at both ends)

dnl_lsb = max |DNL|, inl_lsb = max |INL|; each worst code is the first code
where that maximum occurs. fs_ua is I[255], offset_ua is I[0], lsb_ua is LSB.
"""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .table import read_table

N_CODES = 256


@dataclass
class Linearity:
    dnl: np.ndarray      # DNL[k] at index k - 1, k = 1 .. 255
    inl: np.ndarray      # INL[k] at index k, k = 0 .. 255
    lsb: float           # A
    dnl_code: int        # code of the worst |DNL|
    inl_code: int        # code of the worst |INL|
    fs: float            # A, I[255]
    offset: float        # A, I[0]

    @property
    def dnl_lsb(self):
        return float(abs(self.dnl[self.dnl_code - 1]))

    @property
    def inl_lsb(self):
        return float(abs(self.inl[self.inl_code]))

    @property
    def dnl_worst(self):
        """Signed DNL at the worst code."""
        return float(self.dnl[self.dnl_code - 1])

    @property
    def inl_worst(self):
        """Signed INL at the worst code."""
        return float(self.inl[self.inl_code])


def linearity(current):
    """Endpoint DNL and INL of the currents I[0..255], one per code, in code order."""
    i = np.asarray(current, dtype=float)
    if i.shape != (N_CODES,):
        raise MeasurementError(f"{i.size} codes in the sweep, expected {N_CODES}")
    if not np.all(np.isfinite(i)):
        raise MeasurementError("a current in the sweep is not finite")
    lsb = (i[255] - i[0]) / 255
    if not lsb > 0:
        raise MeasurementError(f"I[255] - I[0] = {i[255] - i[0]:.6g} A: the sweep must "
                               "rise with the code (write the sunk current as positive)")
    k = np.arange(N_CODES)
    dnl = np.diff(i) / lsb - 1
    inl = (i - i[0]) / lsb - k
    return Linearity(dnl=dnl, inl=inl, lsb=lsb,
                     dnl_code=int(np.argmax(np.abs(dnl))) + 1,
                     inl_code=int(np.argmax(np.abs(inl))),
                     fs=float(i[255]), offset=float(i[0]))


def read_sweep(path):
    """Read the bench's table (code, current in A); return I[0..255] in code order.

    Rows may come in any order; each code 0 .. 255 must be there exactly once.
    """
    _, data = read_table(path, columns={2})
    code, current = data[:, 0], data[:, 1]
    if len(code) != N_CODES:
        raise MeasurementError(f"{path}: {len(code)} codes in the sweep, "
                               f"expected {N_CODES}")
    whole = np.round(code)
    if np.any(np.abs(code - whole) > 1e-6):
        bad = code[np.argmax(np.abs(code - whole))]
        raise MeasurementError(f"{path}: code {bad!r} is not a whole number")
    whole = whole.astype(int)
    if whole.min() < 0 or whole.max() > N_CODES - 1:
        raise MeasurementError(f"{path}: codes run from {whole.min()} to {whole.max()}, "
                               f"expected 0 to {N_CODES - 1}")
    counts = np.bincount(whole, minlength=N_CODES)
    if np.any(counts > 1):
        raise MeasurementError(f"{path}: code {int(np.argmax(counts > 1))} appears "
                               f"{int(counts.max())} times")
    if np.any(counts == 0):
        raise MeasurementError(f"{path}: code {int(np.argmax(counts == 0))} is missing")
    order = np.argsort(whole)
    return current[order]
