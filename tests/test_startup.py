import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ringsizer import kit, startup

CASES = Path(__file__).parent / "cases"


def ring_waves(modes, periods=6, points=4000, frequency=50e6, vosc=0.9):
    time = np.linspace(0, periods / frequency, points)
    columns = {"time": time, startup.VOSC: np.full(points, vosc)}
    for index, name in enumerate(startup.CYCLE):
        phase = 2 * np.pi * (frequency * time - modes * index / len(startup.CYCLE))
        columns[name] = vosc * (np.sin(phase) > 0)
    return columns


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


@pytest.mark.parametrize("modes", [1, 3, 5])
def test_edges_counts_travelling_edges(modes):
    assert startup.edges(ring_waves(modes), 0) == modes


def test_frequency_of_one_edge_ring():
    figures = startup.measure(ring_waves(1, frequency=21.3e6), 0)
    assert figures["f_mhz"] == pytest.approx(21.3, rel=1e-3)
    assert figures["edges"] == 1


def test_run_that_ends_before_the_window_fails():
    with pytest.raises(startup.StartupError):
        startup.edges(ring_waves(1), 1.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(startup.StartupError):
        startup.read(tmp_path / startup.DATA)


def test_garbled_file_fails(tmp_path):
    columns = ring_waves(1, points=50)
    write(tmp_path / startup.DATA, columns)
    text = (tmp_path / startup.DATA).read_text().splitlines()
    text[10] = text[10].replace("0.", "x.", 1)
    (tmp_path / startup.DATA).write_text("\n".join(text) + "\n")
    with pytest.raises(startup.StartupError):
        startup.read(tmp_path / startup.DATA)


def test_missing_phase_column_fails(tmp_path):
    columns = ring_waves(1, points=50)
    del columns["v(n23)"]
    write(tmp_path / startup.DATA, columns)
    with pytest.raises(startup.StartupError):
        startup.read(tmp_path / startup.DATA)


# the design review's probe saw these points stay at their DC state for 200 ns
def test_ring_starts_from_equal_nodes_with_one_edge(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    runs = {}
    for deck in sorted(CASES.glob("startup_*.sp")):
        folder = tmp_path / deck.stem
        kit.run_folder(folder)
        (folder / deck.name).write_text(kit.runnable(deck))
        runs[deck.stem] = (folder, subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT))
    assert len(runs) == 2

    for name, (folder, run) in runs.items():
        log = run.communicate()[0].decode(errors="replace")
        assert run.returncode == 0, f"{name}: ngspice failed\n{log[-2000:]}"
        figures = startup.measure(startup.read(folder / startup.DATA), 150e-9)
        assert figures["f_mhz"] > 0, f"{name}: the ring did not start"
        assert figures["edges"] == 1, f"{name}: {figures['edges']} travelling edges"
