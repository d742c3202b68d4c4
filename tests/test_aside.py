import subprocess

import pytest

from ringsizer import aside


def contents(top):
    """Every file under a folder by its relative path, with its text."""
    return {str(path.relative_to(top)): path.read_text() for path in sorted(top.rglob("*")) if path.is_file()}


@pytest.fixture
def build(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ring.sch").write_text("last good ring\n")
    (tmp_path / "size").mkdir()
    (tmp_path / "size" / "column.json").write_text("last good sizing\n")
    return tmp_path


class Planted(Exception):
    pass


# one folder

def test_folder_is_put_in_place_when_the_block_finishes(build):
    with aside.folder(build / "cells") as folder:
        (folder / "ring.sch").write_text("new ring\n")
        assert (build / "cells" / "ring.sch").read_text() == "last good ring\n"
    assert contents(build / "cells") == {"ring.sch": "new ring\n"}
    assert sorted(path.name for path in build.iterdir()) == ["cells", "size"]


def test_failed_block_leaves_the_folder_and_keeps_its_own(build):
    with pytest.raises(Planted):
        with aside.folder(build / "cells") as folder:
            (folder / "ring.sch").write_text("half a ring\n")
            raise Planted
    assert contents(build / "cells") == {"ring.sch": "last good ring\n"}
    assert contents(folder) == {"ring.sch": "half a ring\n"}


def test_first_folder_is_made(build):
    with aside.folder(build / "gds") as folder:
        (folder / "cco_column.gds").write_text("strip\n")
    assert contents(build / "gds") == {"cco_column.gds": "strip\n"}


def test_folder_of_a_finished_run_is_removed(build):
    # a process that has exited and been reaped owns nothing, so its pid marks the folder stale
    process = subprocess.Popen(["true"])
    process.wait()
    stale = build / f"cells.{process.pid}.partial"
    stale.mkdir()
    (stale / "ring.sch").write_text("a ring from a run that stopped\n")
    with aside.folder(build / "cells"):
        pass
    assert not stale.exists()


# one file

def test_file_is_replaced_whole(build):
    aside.write_text(build / "size" / "column.json", "new sizing\n")
    assert contents(build / "size") == {"column.json": "new sizing\n"}


# a run of every stage

def test_failed_run_puts_back_every_view(build):
    before = contents(build)
    with pytest.raises(Planted):
        with aside.together():
            aside.write_text(build / "size" / "column.json", "new sizing\n")
            with aside.folder(build / "cells") as folder:
                (folder / "ring.sch").write_text("new ring\n")
            with aside.folder(build / "cells") as folder:
                (folder / "ring.sch").write_text("newer ring\n")
            with aside.folder(build / "gds") as folder:
                (folder / "cco_column.gds").write_text("strip\n")
            assert contents(build / "cells") == {"ring.sch": "newer ring\n"}
            raise Planted
    assert contents(build) == before
    assert sorted(path.name for path in build.iterdir()) == ["cells", "size"]


def test_finished_run_drops_what_it_replaced(build):
    with aside.together():
        aside.write_text(build / "size" / "column.json", "new sizing\n")
        with aside.folder(build / "cells") as folder:
            (folder / "ring.sch").write_text("new ring\n")
    assert contents(build) == {"cells/ring.sch": "new ring\n", "size/column.json": "new sizing\n"}
    assert sorted(path.name for path in build.iterdir()) == ["cells", "size"]


def test_run_inside_a_run_fails():
    with aside.together():
        with pytest.raises(RuntimeError, match="already open"):
            with aside.together():
                pass
