class HavicError(Exception):
    """A fault in a design, a pattern or the environment, reported in one line."""
