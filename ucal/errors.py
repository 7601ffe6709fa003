class UcalError(Exception):
    """An error that stops a command with a message and no traceback."""


class Refused(UcalError):
    """A cell that Ucal does not characterise because of its kind: sequential, with no input, or with more than one output."""
