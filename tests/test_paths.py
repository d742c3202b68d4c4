import importlib
import os
from pathlib import Path

from ringsizer import BUILD, ROOT, size
from ringsizer.cli import DEFAULT_DESIGN, STAGES

# caches that git, Python and pytest keep beside the sources
IGNORED = {".git", "__pycache__", ".pytest_cache"}


def snapshot():
    files = {}
    for folder, folders, names in os.walk(ROOT):
        here = Path(folder)
        folders[:] = [name for name in folders if name not in IGNORED and here / name != BUILD]
        for name in names:
            status = (here / name).lstat()
            files[here / name] = (status.st_mtime_ns, status.st_size)
    return files


def test_stages_write_only_under_build(monkeypatch):
    monkeypatch.chdir(ROOT)
    stages = [(name, importlib.import_module(module)) for name, module, _about in STAGES]
    names = [name for name, _module in stages]

    before = snapshot()
    sizing = size.size(DEFAULT_DESIGN)
    returned = {}
    for name, module in stages:
        returned[name] = [size.write(sizing)] if name == "size" else list(module.run(sizing))
    after = snapshot()

    changed = sorted(str(path.relative_to(ROOT)) for path in before.keys() | after.keys()
                     if before.get(path) != after.get(path))
    assert not changed, f"stages {names} changed files outside build/: {changed}"

    build = BUILD.resolve()
    for name, paths in returned.items():
        assert paths, f"stage {name} returned no paths"
        for path in paths:
            path = Path(path).resolve()
            assert path.is_relative_to(build), f"stage {name} wrote {path}, outside {build}"
            assert path.exists(), f"stage {name} returned {path}, which does not exist"
