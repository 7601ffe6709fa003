class UcalError(Exception):
    """An error that stops a command with a message and no traceback."""
