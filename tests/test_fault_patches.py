"""The planted-fault patches stay in step with the code: regenerated from the working tree they equal
the committed ones, and each applies cleanly with `git apply --check` (third review round, T7)."""

import subprocess
import sys

import pytest

from listed import require

NAMES = ["arrhenius_sign", "shift_on_nmos", "duty_complement", "aged_from_fresh_netlists"]


def test_regenerated_patches_equal_the_committed_ones(root, tmp_path):
    r = subprocess.run([sys.executable, str(root / "tools/make_fault_patches.py"), "--out", str(tmp_path)],
                       cwd=root, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert sorted(p.stem for p in tmp_path.glob("*.patch")) == sorted(NAMES)
    for name in NAMES:
        committed = (root / "tests/faults" / f"{name}.patch").read_text()
        assert (tmp_path / f"{name}.patch").read_text() == committed, \
            f"{name}.patch differs from the code: run python3 tools/make_fault_patches.py"


@pytest.mark.parametrize("name", NAMES)
def test_each_patch_applies_with_git_apply_check(root, name):
    require(("git",), ())
    patch = root / "tests/faults" / f"{name}.patch"
    text = patch.read_text()
    assert text.splitlines()[0].startswith("This is a deliberate test bug"), text.splitlines()[0]
    r = subprocess.run(["git", "apply", "--check", str(patch)], cwd=root, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


def test_a_patch_whose_context_moved_fails_git_apply_check(root, tmp_path):
    require(("git",), ())
    text = (root / "tests/faults/duty_complement.patch").read_text()
    lines = text.splitlines(keepends=True)
    k = next(i for i, ln in enumerate(lines) if ln.startswith(" ") and ln.strip())
    lines[k] = " " + lines[k][1:].rstrip("\n") + "  # moved\n"
    bad = tmp_path / "moved.patch"
    bad.write_text("".join(lines))
    r = subprocess.run(["git", "apply", "--check", str(bad)], cwd=root, capture_output=True, text=True)
    assert r.returncode != 0
