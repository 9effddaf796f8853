class MeasurementError(Exception):
    """Input that a measurement can't be taken from."""
