"""Measurement code of the deveddy benches: reads what a bench wrote and computes its figures.

wave    reads ngspice wrdata files (one time column, named vectors)
core    edges, cycle windows, the ratio D, INL, phase error, envelope, start-up time
post    the post scripts of the benches: `python3 -m meas.post BENCH` prints `name = number`
"""


class MeasureError(Exception):
    """A measurement that cannot be made: missing or garbled input, or a guard that failed."""


class Unsettled(MeasureError):
    """A ratio whose window halves differ by more than the settling test allows."""

    def __init__(self, message, d, change):
        super().__init__(message)
        self.d = d
        self.change = change
