import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ringsizer import BUILD, ROOT
from ringsizer.cli import DEFAULT_DESIGN, STAGES

# caches that git, Python and pytest keep beside the sources
IGNORED = {".git", "__pycache__", ".pytest_cache", ".venv"}


def snapshot(top):
    files = {}
    for folder, folders, names in os.walk(top):
        here = Path(folder)
        folders[:] = [name for name in folders if name not in IGNORED and here / name != top / "build"]
        for name in names:
            status = (here / name).lstat()
            files[here / name] = (status.st_mtime_ns, status.st_size)
    return files


def copy(tmp_path):
    """The sources and design files in a folder of their own, with the built caches and device tables.

    The tables are linked, not copied, because a stage replaces a table whole and never writes into one.
    """
    project = tmp_path / "project"
    for folder in ("ringsizer", "designs"):
        shutil.copytree(ROOT / folder, project / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for folder in ("size", "latchup"):
        shutil.copytree(BUILD / folder, project / "build" / folder)
    (project / "build" / "lut").mkdir(parents=True)
    for table in (BUILD / "lut").glob("*.npz"):
        (project / "build" / "lut" / table.name).symlink_to(table)
    return project


def test_stages_write_only_under_build(tmp_path):
    project = copy(tmp_path)
    before = snapshot(project)
    run = subprocess.run([sys.executable, "-m", "ringsizer.cli", "all", DEFAULT_DESIGN], cwd=project,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    after = snapshot(project)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    changed = sorted(str(path.relative_to(project)) for path in before.keys() | after.keys()
                     if before.get(path) != after.get(path))
    assert not changed, f"the stages changed files outside build/: {changed}"

    # every path a stage names lies under build/ and exists
    returned = re.findall(r"^(\w+): (/\S+)$", run.stdout, re.MULTILINE)
    named = {stage for stage, _path in returned}
    assert named == {name for name, _module, _about in STAGES if name != "size"}
    build = (project / "build").resolve()
    for stage, path in returned:
        # the linked tables resolve into the checkout's own build/, so only the folder is resolved
        path = Path(path).parent.resolve() / Path(path).name
        assert path.is_relative_to(build), f"stage {stage} wrote {path}, outside {build}"
        assert path.exists(), f"stage {stage} named {path}, which does not exist"
