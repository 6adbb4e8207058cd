"""Errors raised by the measurement and trim code."""


class MeasurementError(ValueError):
    """A simulation result that cannot be measured: missing, garbled or without the expected edge."""
