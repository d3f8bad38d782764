"""Output files appear whole or not at all: write to a temporary name in the same folder, rename."""

import os
import tempfile
from pathlib import Path


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix="." + path.name + ".", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(tmp, 0o666 & ~umask)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return path


def read_input(path, field, missing):
    """The text of an input file; a missing or unreadable one is an InputError naming it."""
    from .errors import InputError
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise InputError(path, 0, field, missing) from None
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(path, 0, field, f"cannot read: {e}") from None
