import shutil
import subprocess

import pytest

from ringsizer import ROOT

FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_fault_says_what_it_is(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_fault_applies_to_the_sources(patch, tmp_path):
    assert shutil.which("patch"), "patch is not on PATH"
    for folder in ("ringsizer", "designs"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

