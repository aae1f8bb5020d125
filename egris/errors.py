class EgrisError(Exception):
    """A stage stopped on bad input or a failed run; nothing was written."""
