# ==============================================================================
# errors.py : errors that end a command with exit status 2
# ==============================================================================


class InputError(Exception):
    """An input that cannot be read: a missing file, a garbled line, an unknown name."""
