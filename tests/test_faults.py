import glob
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def test_there_are_fault_patches():
    assert len(PATCHES) >= 3


@pytest.mark.parametrize("path", PATCHES, ids=os.path.basename)
def test_fault_patch_applies_exactly(path, tmp_path):
    # A patch that needs fuzz may land on the wrong line once its cell changes.
    with open(path) as handle:
        text = handle.read()
    assert text.lower().startswith("deliberate test bug")
    for target in sorted({line[6:].strip() for line in text.splitlines() if line.startswith("+++ b/")}):
        os.makedirs(tmp_path / os.path.dirname(target), exist_ok=True)
        shutil.copy(os.path.join(ROOT, target), tmp_path / target)
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "--dry-run", "-i", path], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
