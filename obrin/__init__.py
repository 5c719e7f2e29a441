"""OBRIN: interpolating delay lines in IHP sg13g2, timed as interconnect."""

__version__ = "0.1.0"


class ObrinError(Exception):
    """An error a user can act on: it names the file, run or value at fault."""
