"""Measurements of the quefold converter: transitions, linearity, code error and power."""

FULL_SCALE = 1.0
BITS = 6
CODES = 2 ** BITS
LSB = FULL_SCALE / CODES


class MeasurementError(ValueError):
    """A waveform or table that cannot give the figure asked for."""
