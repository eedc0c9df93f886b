class Failure(Exception):
    """A step that cannot go on. Its message is one line and names what is wrong."""
