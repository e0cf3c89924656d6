"""Reading a run's text output for the measurement modules: one way to fail on a file
that is missing, unreadable or not text. Standard library only."""


def read_text(path, error, what='a text file', strict=False):
    """The text of `path`; raises `error` (a ValueError subclass) naming the path when the
    file cannot be read, or, with strict, when it is not ASCII text."""
    try:
        if strict:
            with open(path, encoding='ascii') as f:
                return f.read()
        with open(path, encoding='utf-8', errors='replace') as f:
            return f.read()
    except OSError as e:
        raise error(f"cannot read {path}: {e.strerror}") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not {what}") from None
