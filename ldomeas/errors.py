class MeasurementError(ValueError):
    """A figure that cannot be measured from the data given."""


class RawFileError(MeasurementError):
    """A raw file that is missing, truncated, garbled or lacks a vector."""
