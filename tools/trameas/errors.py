"""The one error a measurement raises.

Every problem with the input (a missing, empty or garbled file, a NaN, a wrong
number of codes, an event that is not in the window) raises MeasurementError.
The command line prints its message on stderr, prints no figure and exits 1.
"""


class MeasurementError(Exception):
    """The figure cannot be measured from this input."""
