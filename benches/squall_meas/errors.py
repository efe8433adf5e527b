class MeasurementError(ValueError):
    """A measurement that cannot give a trustworthy figure."""


class RawFileError(MeasurementError):
    """A raw file that is truncated, garbled or of an unknown format."""


class MissingVectorError(MeasurementError):
    """A vector that was asked for and is not in the plot."""


class NetlistError(MeasurementError):
    """A netlist line or structure that cannot be parsed."""
