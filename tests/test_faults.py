"""The planted faults' patches: each says what it is and applies to the committed files."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_a_patch_opens_by_saying_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().startswith(f"Deliberate test bug (planted fault {patch.stem})")


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_a_patch_applies_to_the_committed_files(patch):
    # a regenerated netlist moves the lines a patch edits
    if shutil.which("git") is None:
        pytest.fail("git is not on PATH", pytrace=False)
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
