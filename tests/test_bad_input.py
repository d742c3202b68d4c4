import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ringsizer import BUILD, ROOT, kit
from ringsizer.cli import DEFAULT_DESIGN, STAGES

CASES = Path(__file__).parent / "cases"
COMMANDS = [name for name, _module, _about in STAGES] + ["all"]

# the folders of the last good build that a copy takes, and the caches and sizing among them that stay as they
# are, because every stage writes the sizing again before it runs where it differs
BUILT = ("size", "latchup", "cells", "benches", "devices", "gds", "predict", "grid")
UNMARKED = ("size/derived.json", "size/curves.json", "size/made", "size/column.json", "latchup/edges.json",
            "latchup/states.json")
# appended to each view of the copy, so that a view written again shows even where the run would write the same
MARK = b"\n* last good build\n"
# at most this many runs at once, beside the machine's other simulations
JOBS = 4
TIMEOUT_S = 600

# design file, environment changes (None unsets), and the one line that every command must print
BAD = {
    "odd stage count": ("tests/cases/odd_stages.toml", {},
                        "tests/cases/odd_stages.toml: stages = 23, but the folded strip needs an even stage count"),
    "odd stage count, devices given": (
        "tests/cases/odd_stages_given.toml", {},
        "tests/cases/odd_stages_given.toml: stages = 23, but the folded strip needs an even stage count"),
    "missing PDK_ROOT": (DEFAULT_DESIGN, {"PDK_ROOT": None}, "PDK_ROOT is not set, so the sky130 kit cannot be found"),
    "made-up kit": (DEFAULT_DESIGN, {"PDK": "nokit"}, "/nokit: no kit nokit under PDK_ROOT"),
    "garbled design file": ("tests/cases/garbled_design.toml", {},
                            "tests/cases/garbled_design.toml: Expected newline or end of document after a statement "
                            "(at line 12, column 17)"),
    "missing design file": ("tests/cases/no_such_design.toml", {},
                            "tests/cases/no_such_design.toml: no such design file"),
}


# a copy of the project with the last good build

def snapshot(build):
    """Every file under a build folder but the device tables and xschem's own settings, with its bytes."""
    found = {}
    for folder, folders, names in os.walk(build):
        here = Path(folder)
        folders[:] = [name for name in folders if here / name not in (build / "lut", build / "xschem_home")]
        for name in names:
            found[str((here / name).relative_to(build))] = (here / name).read_bytes()
    return found


def copy(tmp_path):
    """The sources, design files and cases beside the checkout's last good build, its device tables linked."""
    project = tmp_path / "project"
    for folder in ("ringsizer", "designs", "tests/cases"):
        shutil.copytree(ROOT / folder, project / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for folder in BUILT:
        assert (BUILD / folder).is_dir(), f"{BUILD / folder}: no last good build to compare with; run make first"
        shutil.copytree(BUILD / folder, project / "build" / folder)
    (project / "build" / "lut").mkdir()
    for table in (BUILD / "lut").glob("*.npz"):
        (project / "build" / "lut" / table.name).symlink_to(table)

    build = project / "build"
    for name in snapshot(build):
        if name not in UNMARKED and not name.endswith(".gds"):
            with open(build / name, "ab") as view:
                view.write(MARK)
    return project


def run(project, command, design=DEFAULT_DESIGN, changes=None, path=None):
    environment = dict(os.environ)
    for key, value in (changes or {}).items():
        if value is None:
            environment.pop(key, None)
        else:
            environment[key] = value
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run([sys.executable, "-m", "ringsizer.cli", command, design], cwd=project, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)


def one_line(finished, words):
    """The stage's error as one line naming its file and cause, with status 2 and no traceback."""
    lines = finished.stderr.splitlines()
    shown = f"status {finished.returncode}\n{finished.stdout[-2000:]}{finished.stderr[-2000:]}"
    assert finished.returncode == 2, shown
    assert len(lines) == 1 and lines[0].startswith("ringsizer: ") and words in lines[0], shown
    assert "Traceback" not in finished.stdout + finished.stderr, shown
    return lines[0]


def plant(project, module, old, new):
    path = project / "ringsizer" / f"{module}.py"
    text = path.read_text()
    assert text.count(old) == 1, f"{module}.py no longer holds the line that the fault is planted at"
    path.write_text(text.replace(old, new))


def aside_folders(before, after, *folders):
    """The files that a failed stage kept beside its own folders, and every other change of the build."""
    kept = {name for name in after.keys() - before.keys()
            if any(name.split("/")[0].startswith(f"{folder}.") and name.split("/")[0].endswith(".partial")
                   for folder in folders)}
    changed = sorted(name for name in before.keys() | after.keys()
                     if name not in kept and before.get(name) != after.get(name))
    return kept, changed


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return copy(tmp_path_factory.mktemp("bad_input"))


# bad input stops every stage before it writes

def test_missing_design_file_is_missing():
    assert not (ROOT / BAD["missing design file"][0]).exists()


@pytest.mark.parametrize("case", list(BAD))
def test_bad_input_stops_every_stage_with_one_line(project, case):
    design, changes, words = BAD[case]
    before = snapshot(project / "build")
    with ThreadPoolExecutor(JOBS) as pool:
        runs = list(pool.map(lambda command: run(project, command, design, changes), COMMANDS))
    for command, finished in zip(COMMANDS, runs):
        one_line(finished, words)
    after = snapshot(project / "build")
    assert sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name)) == []


# a stage that fails after the size stage passed

def test_failed_run_of_every_stage_puts_back_the_last_good_build(tmp_path):
    project = copy(tmp_path)
    plant(project, "place", "        # one line, because the fringe tables",
          '        raise PlaceError("planted fault after the strip was written")\n'
          "        # one line, because the fringe tables")
    before = snapshot(project / "build")
    one_line(run(project, "all"), "planted fault after the strip was written")
    kept, changed = aside_folders(before, snapshot(project / "build"), "gds")
    assert changed == []
    assert any(name.endswith("/cco_column.gds") for name in kept)


def test_failed_emit_stage_leaves_its_views(tmp_path):
    project = copy(tmp_path)
    plant(project, "emit", "        written += [(BENCHES, decks, path) for path in benches(sizing, decks)]",
          '        raise EmitError("planted fault after the schematics were written")')
    before = snapshot(project / "build")
    one_line(run(project, "emit"), "planted fault after the schematics were written")
    kept, changed = aside_folders(before, snapshot(project / "build"), "cells", "benches")
    assert changed == []
    assert any(name.endswith("/cco_column.spice") for name in kept)


def test_failed_draw_stage_leaves_its_views_and_names_its_log(tmp_path):
    project = copy(tmp_path)
    before = snapshot(project / "build")
    line = one_line(run(project, "draw", path=stand_in_magic(tmp_path)),
                    "Magic stopped: planted fault of the generator; see ")
    kept, changed = aside_folders(before, snapshot(project / "build"), "devices")
    assert changed == []
    log = Path(line.rsplit("see ", 1)[1])
    assert log.is_file() and str(log.relative_to(project / "build")) in kept


def stand_in_magic(tmp_path):
    """A Magic that stops on the first command, as with a kit whose generator fails."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "magic").write_text("#!/bin/sh\necho 'Error: planted fault of the generator'\nexit 1\n")
    (tools / "magic").chmod(0o755)
    return tools


@pytest.mark.xfail(strict=True, reason="under make each stage is a run of its own, so a later stage that fails for "
                                       "a cause that the size stage cannot see leaves the new views of the stages "
                                       "before it beside its own last good ones")
def test_stages_run_one_at_a_time_leave_no_mix(tmp_path):
    project = copy(tmp_path)
    before = snapshot(project / "build")
    design = "tests/cases/ff_column.toml"
    finished = run(project, "emit", design)
    assert finished.returncode == 0, finished.stderr[-2000:]
    one_line(run(project, "draw", design, path=stand_in_magic(tmp_path)), "Magic stopped")
    after = snapshot(project / "build")
    cells_new = after["cells/cco_column.spice"] != before["cells/cco_column.spice"]
    devices_new = after["devices/devices.json"] != before["devices/devices.json"]
    assert cells_new == devices_new


def test_build_that_cannot_be_written_fails(tmp_path):
    project = tmp_path / "project"
    for folder in ("ringsizer", "tests/cases"):
        shutil.copytree(ROOT / folder, project / folder, ignore=shutil.ignore_patterns("__pycache__"))
    # a file where the build folder belongs, and a design that gives its devices, so that no table is read
    (project / "build").write_text("not a folder\n")
    finished = run(project, "size", "tests/cases/ff_column.toml")
    one_line(finished, f"{project / 'build'}")
    assert (project / "build").read_text() == "not a folder\n"


# the kit's location

def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.check()


def test_pdk_root_that_is_no_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(kit.KitError, match="which is not a folder"):
        kit.root()


def test_made_up_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="no kit nokit under PDK_ROOT"):
        kit.check()


def test_kit_of_the_machine_has_every_file():
    kit.check()


@pytest.mark.parametrize("deck", [ROOT / "benches" / "transfer.sp", *sorted(CASES.glob("*.sp"))],
                         ids=lambda deck: deck.name)
def test_deck_names_the_library_under_pdk_root(deck):
    text = deck.read_text()
    assert "/opt/" not in text
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice " in text


def test_runnable_deck_takes_the_library_of_pdk_root(tmp_path):
    library, _spinit = kit.models()
    deck = CASES / "startup_tt_5ua.sp"
    lines = kit.runnable(deck).splitlines()
    assert f".lib {library} tt" in lines
    assert f".include {(ROOT / 'cells' / 'cco_column.spice').resolve()}" in lines
    assert "$PDK_ROOT" not in "\n".join(lines)


def test_runnable_deck_without_a_library_fails(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text("a deck with no models\nR1 a 0 1k\n.end\n")
    with pytest.raises(kit.KitError, match="no .lib line"):
        kit.runnable(deck)


def test_runnable_deck_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.runnable(CASES / "startup_tt_5ua.sp")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(kit.KitError, match="unreadable deck"):
        kit.runnable(tmp_path / "absent.sp")


def test_failed_ngspice_run_is_one_line(tmp_path):
    kit.run_folder(tmp_path)
    (tmp_path / "broken.sp").write_text("a deck that names a missing library\n.lib absent.lib tt\n.op\n.end\n")
    with pytest.raises(kit.KitError) as failure:
        kit.batch(tmp_path, "broken.sp", "broken.log")
    message = str(failure.value)
    assert "\n" not in message and "ngspice exited with 1" in message and "absent.lib" in message
    assert message.endswith(f"see {tmp_path / 'broken.log'}")
