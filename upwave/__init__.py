"""Cell characterisation with ngspice."""

__version__ = "0.1.0"


class UpwaveError(Exception):
    """A step that cannot give a trustworthy result."""
