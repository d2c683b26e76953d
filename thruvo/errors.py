class ThruvoError(Exception):
    """A plain error for the user: the command line prints it and exits non-zero."""
