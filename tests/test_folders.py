"""The output and build folders: checked for writing before any work, one run a build folder."""

import fcntl
import os
import subprocess
import sys

import pytest

from chardrift import fileio, lock
from chardrift.errors import OptionError
from listed import require

# The machine runs the tests as root, which writes in a chmod 555 folder. A read-only bind mount in
# a mount namespace of its own (unshare -rm, which needs no privilege of the caller) fails for root
# too, with EROFS as on a read-only file system.
READ_ONLY = 'mount --bind -o ro "$0" "$0" || exit 97; exec "$@"'
NO_MOUNT = 97


def run_read_only(folder, argv, cwd):
    """argv with folder mounted read-only for it alone."""
    require(("unshare", "mount"), ())
    r = subprocess.run(["unshare", "-rm", "sh", "-c", READ_ONLY, str(folder), *map(str, argv)],
                       cwd=cwd, capture_output=True, text=True)
    assert r.returncode != NO_MOUNT, f"no read-only bind mount of {folder}: {r.stderr}"
    return r


HOLD = """
import fcntl, os, sys
fd = os.open(sys.argv[1], os.O_RDWR | os.O_CREAT, 0o666)
fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
if sys.argv[2] == "pid":
    os.write(fd, f"{os.getpid()}\\n".encode())
print("held", flush=True)
sys.stdin.read()
"""


def hold(path, pid=True):
    """Another process that holds the flock on path (with its pid written in it, or an empty file)
    until its stdin closes."""
    proc = subprocess.Popen([sys.executable, "-c", HOLD, str(path), "pid" if pid else "none"],
                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    assert proc.stdout.readline() == "held\n"
    return proc


def let_go(proc):
    proc.stdin.close()
    proc.wait()


# ---- check_folder --------------------------------------------------------------------------------

def test_a_writable_folder_passes_and_keeps_nothing(tmp_path):
    (tmp_path / "out").mkdir()
    fileio.check_folder(tmp_path / "out", "--out")
    fileio.check_folder(tmp_path / "new" / "deeper", "--out")
    assert [p.name for p in tmp_path.rglob("*")] == ["out"]
    assert not any((tmp_path / "out").iterdir())


def test_a_file_is_exit_2_naming_the_option(tmp_path):
    (tmp_path / "taken").write_text("a file\n")
    with pytest.raises(OptionError) as e:
        fileio.check_folder(tmp_path / "taken", "--out")
    assert str(e.value) == f"option --out: {tmp_path / 'taken'} is a file, not a folder"
    with pytest.raises(OptionError) as e:
        fileio.check_folder(tmp_path / "taken" / "out", "--build")
    assert str(e.value) == (f"option --build: {tmp_path / 'taken' / 'out'} cannot be made: "
                            f"{tmp_path / 'taken'} is a file, not a folder")


def test_a_dangling_link_is_not_a_folder(tmp_path):
    (tmp_path / "link").symlink_to(tmp_path / "gone")
    with pytest.raises(OptionError) as e:
        fileio.check_folder(tmp_path / "link", "--out")
    assert str(e.value) == f"option --out: {tmp_path / 'link'} is not a folder"


def test_a_failed_trial_write_is_exit_2(tmp_path, monkeypatch):
    def refused(path, flags, mode=0o777):
        raise PermissionError(13, "Permission denied", str(path))

    monkeypatch.setattr(fileio.os, "open", refused)
    with pytest.raises(OptionError) as e:
        fileio.check_folder(tmp_path, "--out")
    assert str(e.value) == f"option --out: {tmp_path} cannot be written: Permission denied"
    with pytest.raises(OptionError) as e:
        fileio.check_folder(tmp_path / "a" / "b", "--out")
    assert f"(in {tmp_path}, its nearest existing parent)" in str(e.value)


def test_a_read_only_mount_fails_the_check(tmp_path, root):
    ro = tmp_path / "ro"
    ro.mkdir()
    code = "import sys\nfrom chardrift import fileio\nfileio.check_folder(sys.argv[1], '--out')\n"
    r = run_read_only(ro, [sys.executable, "-c", code, ro / "out"], root)
    assert r.returncode == 1 and "Read-only file system" in r.stderr, r.stderr
    assert f"option --out: {ro / 'out'} cannot be written (in {ro}" in r.stderr, r.stderr
    r = run_read_only(ro, [sys.executable, "-c", code, tmp_path], root)
    assert r.returncode == 0, r.stderr


# ---- write_atomic's cleanup ------------------------------------------------------------------------

def test_write_atomic_on_a_read_only_mount_raises_the_open_s_error(tmp_path, root):
    """The error is the one os.open raised, with no cleanup error in front of it."""
    ro = tmp_path / "ro"
    ro.mkdir()
    code = ("import sys\nfrom chardrift.fileio import write_atomic\n"
            "try:\n    write_atomic(sys.argv[1], 'text')\n"
            "except OSError as e:\n    print(e.errno, e.__context__ is None, e.__cause__ is None)\n")
    r = run_read_only(ro, [sys.executable, "-c", code, ro / "v.lib"], root)
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() == [str(30), "True", "True"], r.stdout        # 30: EROFS


def test_a_failed_open_is_raised_past_a_failing_cleanup(tmp_path, monkeypatch):
    first = OSError(30, "Read-only file system")

    def open_fails(*args, **kwargs):
        raise first

    def unlink_fails(path):
        raise OSError(5, "cleanup")

    monkeypatch.setattr(fileio.os, "open", open_fails)
    monkeypatch.setattr(fileio.os, "unlink", unlink_fails)
    with pytest.raises(OSError) as e:
        fileio.write_atomic(tmp_path / "v.lib", "text\n")
    assert e.value is first


def test_write_atomic_takes_bytes_as_they_are(tmp_path):
    data = bytes(range(256))
    path = fileio.write_atomic(tmp_path / "t.bin", data)
    assert path.read_bytes() == data and [p.name for p in tmp_path.iterdir()] == ["t.bin"]


def test_a_failed_write_is_raised_past_a_failing_cleanup(tmp_path, monkeypatch):
    real_fdopen = fileio.os.fdopen
    first = OSError(28, "No space left on device")

    class FullDisk:
        def __init__(self, fh):
            self.fh = fh

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            self.fh.close()

        def write(self, text):
            raise first

    def unlink_fails(path):
        raise OSError(5, "cleanup")

    monkeypatch.setattr(fileio.os, "fdopen", lambda fd, mode: FullDisk(real_fdopen(fd, mode)))
    monkeypatch.setattr(fileio.os, "unlink", unlink_fails)
    with pytest.raises(OSError) as e:
        fileio.write_atomic(tmp_path / "v.lib", "text\n")
    assert e.value is first


# ---- the build lock --------------------------------------------------------------------------------

def test_the_lock_holds_our_pid_and_goes_with_the_run(tmp_path):
    build = tmp_path / "a" / "build"
    with lock.BuildLock(build):
        assert (build / lock.NAME).read_text() == f"{os.getpid()}\n"
    assert not (tmp_path / "a").exists()                    # made for the run, left empty: removed
    (tmp_path / "kept").mkdir()
    with lock.BuildLock(tmp_path / "kept"):
        (tmp_path / "kept" / "runs").mkdir()
    assert [p.name for p in (tmp_path / "kept").iterdir()] == ["runs"]


def test_a_held_build_folder_is_exit_2_naming_the_folder_and_the_holder(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    holder = hold(build / lock.NAME)
    try:
        with pytest.raises(OptionError) as e:
            lock.BuildLock(build).take()
        assert str(e.value) == (f"option --build: {build} is in use by another chardrift run "
                                f"(process {holder.pid}); a build folder holds one run at a time")
    finally:
        let_go(holder)
    with lock.BuildLock(build) as taken:
        assert taken.fd is not None


def test_a_holder_without_its_pid_written_is_named_so(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "HOLDER_POLLS", 2)
    holder = hold(tmp_path / lock.NAME, pid=False)
    try:
        with pytest.raises(OptionError) as e:
            lock.BuildLock(tmp_path).take()
        assert "(a process that has not yet written its id)" in str(e.value)
    finally:
        let_go(holder)


def test_a_killed_holder_leaves_the_folder_free(tmp_path):
    holder = hold(tmp_path / lock.NAME)
    holder.kill()
    holder.wait()
    assert (tmp_path / lock.NAME).read_text() == f"{holder.pid}\n"
    with lock.BuildLock(tmp_path):
        assert (tmp_path / lock.NAME).read_text() == f"{os.getpid()}\n"
    assert not (tmp_path / lock.NAME).exists()


def _replacing_flock(path, times):
    """An flock that, the first `times` calls, first replaces the lock file by a new one (as a run
    ending and another starting would)."""
    real = fcntl.flock
    calls = []

    def flock(fd, how):
        if len(calls) < times:
            path.unlink()
            path.write_text("")
        calls.append(fd)
        return real(fd, how)
    return flock, calls


@pytest.mark.parametrize("times", [1, lock.ATTEMPTS - 1])
def test_a_lock_file_replaced_while_locking_is_opened_again(tmp_path, monkeypatch, times):
    path = tmp_path / lock.NAME
    path.write_text("")
    flock, calls = _replacing_flock(path, times)
    monkeypatch.setattr(lock.fcntl, "flock", flock)
    with lock.BuildLock(tmp_path) as taken:
        assert os.fstat(taken.fd).st_ino == path.stat().st_ino
        assert path.read_text() == f"{os.getpid()}\n"
    assert len(calls) == times + 1


def test_a_lock_file_replaced_at_every_attempt_is_exit_2(tmp_path, monkeypatch):
    path = tmp_path / lock.NAME
    path.write_text("")
    flock, calls = _replacing_flock(path, lock.ATTEMPTS)
    monkeypatch.setattr(lock.fcntl, "flock", flock)
    with pytest.raises(OptionError) as e:
        lock.BuildLock(tmp_path).take()
    assert f"changed {lock.ATTEMPTS} times" in str(e.value)
    assert len(calls) == lock.ATTEMPTS


def test_a_read_only_build_folder_cannot_be_locked(tmp_path, root):
    ro = tmp_path / "ro"
    ro.mkdir()
    code = "import sys\nfrom chardrift import lock\nlock.BuildLock(sys.argv[1]).take()\n"
    r = run_read_only(ro, [sys.executable, "-c", code, ro], root)
    assert r.returncode == 1 and f"option --build: {ro}: cannot open {ro / lock.NAME}: Read-only" in r.stderr, \
        r.stderr
    r = run_read_only(ro, [sys.executable, "-c", code, ro / "build"], root)
    assert r.returncode == 1 and f"option --build: {ro / 'build'} cannot be made: Read-only" in r.stderr, \
        r.stderr
