"""One run a build folder: an flock on <build>/chardrift.lock, which the kernel releases on any exit."""

import fcntl
import os
import time
from pathlib import Path

from .errors import OptionError

NAME = "chardrift.lock"
ATTEMPTS = 20              # a lock file removed under us by a run that just ended is opened again
HOLDER_POLLS = 20          # reads 0.01 s apart of a holder that has its lock but not yet its pid written


class BuildLock:
    def __init__(self, folder, option="--build"):
        self.folder = Path(folder)
        self.option = option
        self.path = self.folder / NAME
        self.fd = None
        self.made = []

    def __enter__(self):
        self.take()
        return self

    def __exit__(self, *exc):
        self.release()

    def take(self):
        for _ in range(ATTEMPTS):
            self._make_folder()
            try:
                fd = os.open(self.path, os.O_RDWR | os.O_CREAT, 0o666)
            except FileNotFoundError:
                continue
            except OSError as e:
                self._remove_made()
                raise OptionError(self.option, f"{self.folder}: cannot open {self.path}: {e.strerror}") from None
            try:
                fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                holder = _holder(fd)
                os.close(fd)
                self._remove_made()
                raise OptionError(self.option, f"{self.folder} is in use by another chardrift run ({holder}); "
                                  "a build folder holds one run at a time") from None
            except OSError as e:
                os.close(fd)
                self._remove_made()
                raise OptionError(self.option, f"{self.folder}: cannot lock {self.path}: {e.strerror}") from None

            # A run that ends unlinks its lock file before it lets go, so a lock on a file that is
            # no longer under the name locks nothing: open the name again.
            if _same_file(fd, self.path):
                os.ftruncate(fd, 0)
                os.write(fd, f"{os.getpid()}\n".encode())
                self.fd = fd
                return
            os.close(fd)
        self._remove_made()
        raise OptionError(self.option, f"{self.folder}: {self.path} changed {ATTEMPTS} times while "
                          "it was being locked")

    def release(self):
        if self.fd is None:
            return
        try:
            os.unlink(self.path)
        except OSError:
            pass
        os.close(self.fd)
        self.fd = None
        self._remove_made()

    def _make_folder(self):
        missing = []
        place = Path(os.path.abspath(self.folder))
        while not place.exists() and place != place.parent:
            missing.append(place)
            place = place.parent
        for folder in reversed(missing):
            try:
                folder.mkdir()
            except FileExistsError:
                continue
            except OSError as e:
                self._remove_made()
                raise OptionError(self.option, f"{self.folder} cannot be made: {e.strerror}") from None
            self.made.append(folder)

    def _remove_made(self):
        # only folders this run made, and only while empty: the run's own files stay
        while self.made:
            try:
                self.made[-1].rmdir()
            except OSError:
                break
            self.made.pop()
        self.made = []


def _holder(fd):
    for _ in range(HOLDER_POLLS):
        text = os.pread(fd, 32, 0).decode(errors="replace").strip()
        if text.isdigit():
            return f"process {text}"
        time.sleep(0.01)
    return "a process that has not yet written its id"


def _same_file(fd, path):
    try:
        named = os.stat(path)
    except FileNotFoundError:
        return False
    held = os.fstat(fd)
    return (named.st_dev, named.st_ino) == (held.st_dev, held.st_ino)
