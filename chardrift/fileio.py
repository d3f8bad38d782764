"""Output files appear whole or not at all: write to a temporary name in the same folder, rename.

An exception or an interrupt (KeyboardInterrupt) during the write removes the temporary file, so
nothing is left under the final name nor beside it.
"""

import os
import secrets
from pathlib import Path


def write_atomic(path, text):
    """Text, or bytes as given, under path whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = None
    try:
        while True:
            # the name is set before the file exists, so an interrupt at any point finds it
            tmp = path.parent / f".{path.name}.{secrets.token_hex(6)}.tmp"
            try:
                # O_EXCL: never another's file; mode 0o666 less the umask, as open() gives
                fd = os.open(tmp, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
            except FileExistsError:
                tmp = None
                continue
            except BaseException:
                tmp = None
                raise
            break
        with os.fdopen(fd, "wb" if isinstance(text, bytes) else "w") as fh:
            fh.write(text)
        os.replace(tmp, path)
    except BaseException:
        if tmp is not None:
            _remove(tmp)
        raise
    return path


def _remove(tmp):
    # An error here (EROFS, EIO) is dropped so that the error being cleaned up after is the one raised.
    try:
        os.unlink(tmp)
    except OSError:
        pass


def check_folder(folder, option):
    """Exit 2 (OptionError naming the option) unless folder is, or can be made, a folder we can
    write in. Nothing is created: a missing folder is tried in its nearest existing parent."""
    from .errors import OptionError
    folder = Path(folder)
    whole = place = Path(os.path.abspath(folder))
    while not os.path.lexists(place) and place != place.parent:
        place = place.parent
    if not place.is_dir():
        what = "a file, not a folder" if place.is_file() else "not a folder"
        if place == whole:
            raise OptionError(option, f"{folder} is {what}")
        raise OptionError(option, f"{folder} cannot be made: {place} is {what}")

    # We create a trial file because root passes os.access and ignores permission bits. Only a
    # read-only mount or an immutable folder stops root.
    trial = place / f".chardrift-trial.{secrets.token_hex(6)}"
    try:
        fd = os.open(trial, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o600)
    except OSError as e:
        where = "" if place == whole else f" (in {place}, its nearest existing parent)"
        raise OptionError(option, f"{folder} cannot be written{where}: {e.strerror}") from None
    os.close(fd)
    _remove(trial)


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
