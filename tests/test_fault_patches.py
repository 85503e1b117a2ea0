"""Every planted fault under tests/faults/ applies to a clean tree as it stands, without fuzz."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))
FIRST_LINE = "Deliberate test bug"


def apply_check(patch, root):
    git = shutil.which("git")
    if git is None:
        pytest.fail("git is not on PATH: the fault patches cannot be checked")
    return subprocess.run([git, "apply", "--check", str(patch)], cwd=root, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=60)


def test_there_are_fault_patches():
    assert len(PATCHES) >= 9


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.name for patch in PATCHES])
def test_each_patch_applies_to_the_tree_without_fuzz(patch):
    completed = apply_check(patch, ROOT)
    assert completed.returncode == 0, completed.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.name for patch in PATCHES])
def test_each_patch_says_first_that_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().startswith(FIRST_LINE)


def test_a_patch_whose_context_moved_is_refused(tmp_path):
    patch = FAULTS / "enable_disable_swapped.patch"
    target = tmp_path / "src" / "ubet" / "views"
    target.mkdir(parents=True)
    lines = (ROOT / "src" / "ubet" / "views" / "liberty.py").read_text().splitlines(keepends=True)
    at = next(number for number, line in enumerate(lines) if "is given twice" in line)
    moved = lines[:at + 1] + ["    # a line that the patch does not know\n"] + lines[at + 1:]
    (target / "liberty.py").write_text("".join(moved))
    completed = apply_check(patch, tmp_path)
    assert completed.returncode != 0


def test_a_garbled_patch_is_refused(tmp_path):
    patch = tmp_path / "garbled.patch"
    patch.write_text("Deliberate test bug\n--- a/src/ubet/views/liberty.py\n+++ b/src/ubet/views/liberty.py\n@@ -1,2 +1,3 @@\n"
                     "no such line\n")
    completed = apply_check(patch, ROOT)
    assert completed.returncode != 0
