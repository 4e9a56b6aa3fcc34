"""trameas: the measurements of the trasink benches, read from ngspice wrdata tables.

Modules: linearity (DNL, INL), settling (settling and wake-up time), ripple
(supply ripple on the output), loopgain (double injection, phase margin),
table (the strict wrdata reader), cli (python3 -m trameas). See README.md.
"""

from .errors import MeasurementError

__all__ = ["MeasurementError"]
