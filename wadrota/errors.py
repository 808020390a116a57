"""Measurement errors"""


class MeasurementError(Exception):
    """A record cannot give the figure that was asked for."""


class RawFileError(MeasurementError):
    """A raw file is missing, damaged or lacks what was asked for."""

    def __init__(self, path, problem):
        super().__init__(f"{path}: {problem}")
        self.path = path
        self.problem = problem


class NotLockedError(MeasurementError):
    """An output that should be locked to the injection is not."""
