"""Planted faults: each patch says what it is and still applies to the cells, layout script or RTL it names."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_patch_applies_to_a_copy(tmp_path, patch):
    print(f"applying {patch.name} to a copy of cells/, layout/ and rtl/")
    assert patch.read_text().startswith("Deliberate test bug")
    for folder in ("cells", "layout", "rtl"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
