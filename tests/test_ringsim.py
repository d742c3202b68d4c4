import copy
import shutil

import numpy as np
import pytest

from ringsizer import BUILD, ROOT, emit, kit, ringsim, size, startup, waves

CASE = ROOT / "tests" / "cases" / "ring_ideal_current.toml"
DESIGN = ROOT / "designs" / "column.toml"


def ring_waves(stages, frequency, periods=12, edges=1, vosc=0.95, seed=3):
    """A ring with the given count of travelling edges, smooth edges and uneven time steps."""
    generator = np.random.default_rng(seed)
    time = np.cumsum(generator.uniform(10e-12, 30e-12, int(periods / frequency / 20e-12)))
    columns = {"time": time, ringsim.VOSC: vosc + 0.01 * np.sin(2 * np.pi * 2 * stages * frequency * time)}
    names = ringsim.cycle(stages)
    for index, name in enumerate(names):
        phase = 2 * np.pi * (frequency * time - edges * index / len(names))
        columns[name] = vosc * (0.5 + 0.5 * np.tanh(8 * np.sin(phase)))
    return columns


def write(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.10e",
               header=" ".join(names), comments="")


# measurement

@pytest.mark.parametrize("stages, frequency", [(24, 52.6e6), (12, 131.0e6), (48, 17.3e6)])
def test_frequency_of_known_ring(stages, frequency):
    figures = ringsim.measure(ring_waves(stages, frequency), stages)
    assert figures["f_mhz"] == pytest.approx(frequency / 1e6, rel=1e-3)
    assert figures["vosc_v"] == pytest.approx(0.95, abs=1e-3)
    assert figures["edges"] == 1
    assert figures["crossings"] >= 8


@pytest.mark.parametrize("edges", [1, 3])
def test_edges_agree_with_startup(edges):
    columns = ring_waves(startup.STAGES, 40e6, periods=6, edges=edges)
    assert ringsim.edges(columns, 0, startup.STAGES) == startup.edges(columns, 0) == edges


def test_window_of_three_crossings_is_measured():
    frequency = 60e6
    columns = ring_waves(24, frequency, periods=12)
    crossings = waves.rising_crossings(columns["time"], columns["v(p0)"], 0.475)
    stop = (crossings[ringsim.SETTLE_CROSSINGS + waves.MIN_CROSSINGS - 1]
            + crossings[ringsim.SETTLE_CROSSINGS + waves.MIN_CROSSINGS]) / 2
    short = {name: wave[columns["time"] <= stop] for name, wave in columns.items()}
    figures = ringsim.measure(short, 24)
    assert figures["crossings"] == waves.MIN_CROSSINGS
    assert figures["f_mhz"] == pytest.approx(60, rel=1e-3)


def test_window_of_two_crossings_fails():
    frequency = 60e6
    columns = ring_waves(24, frequency, periods=12)
    crossings = waves.rising_crossings(columns["time"], columns["v(p0)"], 0.475)
    stop = (crossings[ringsim.SETTLE_CROSSINGS + waves.MIN_CROSSINGS - 2]
            + crossings[ringsim.SETTLE_CROSSINGS + waves.MIN_CROSSINGS - 1]) / 2
    short = {name: wave[columns["time"] <= stop] for name, wave in columns.items()}
    with pytest.raises(ringsim.RingsimError, match="fewer than 3"):
        ringsim.measure(short, 24)


def test_stopped_ring_fails():
    columns = ring_waves(24, 60e6)
    columns["v(p0)"] = np.full_like(columns["time"], 0.3)
    with pytest.raises(ringsim.RingsimError, match="stopped"):
        ringsim.measure(columns, 24)


# data files

def test_data_file_round_trip(tmp_path):
    write(tmp_path / ringsim.DATA, ring_waves(12, 100e6))
    figures = ringsim.measure_folder(tmp_path, 12)
    assert figures["f_mhz"] == pytest.approx(100, rel=1e-3)


def test_missing_data_fails(tmp_path):
    with pytest.raises(ringsim.RingsimError, match="ring.txt: no such file"):
        ringsim.measure_folder(tmp_path, 24)


def test_garbled_data_fails(tmp_path):
    write(tmp_path / ringsim.DATA, ring_waves(12, 100e6, periods=4))
    lines = (tmp_path / ringsim.DATA).read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    (tmp_path / ringsim.DATA).write_text("\n".join(lines) + "\n")
    with pytest.raises(ringsim.RingsimError, match="ring.txt: line 21 is garbled"):
        ringsim.measure_folder(tmp_path, 12)


def test_truncated_data_fails(tmp_path):
    write(tmp_path / ringsim.DATA, ring_waves(12, 100e6, periods=4))
    text = (tmp_path / ringsim.DATA).read_text()
    (tmp_path / ringsim.DATA).write_text(text[:-40])
    with pytest.raises(ringsim.RingsimError, match="ring.txt: "):
        ringsim.measure_folder(tmp_path, 12)


def test_missing_phase_column_fails(tmp_path):
    columns = ring_waves(12, 100e6, periods=4)
    del columns["v(n11)"]
    write(tmp_path / ringsim.DATA, columns)
    with pytest.raises(ringsim.RingsimError, match="no column v\\(n11\\)"):
        ringsim.measure_folder(tmp_path, 12)


# kit and deck

def test_missing_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        ringsim.prepare(ringsim.Run(tmp_path / "ring.spice", 24, "tt", 27, 1.8, 30e-6, 1e-7), tmp_path)


def test_unknown_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        ringsim.prepare(ringsim.Run(tmp_path / "ring.spice", 24, "tt", 27, 1.8, 30e-6, 1e-7), tmp_path)


def test_deck(tmp_path):
    netlist = tmp_path / "cco_column.spice"
    netlist.write_text("* stand-in\n")
    run = ringsim.Run(netlist, 12, "ss", -40, 1.8, 30e-6, 200e-9)
    ringsim.prepare(run, tmp_path / "run")
    library, spinit = kit.models()
    text = (tmp_path / "run" / ringsim.DECK).read_text()
    lines = text.splitlines()
    assert lines[0].startswith("column ring of 12 stages on 30 uA")
    assert f".lib {library} ss" in lines
    assert f".include {netlist.resolve()}" in lines
    assert ".temp -40" in lines
    assert "IRING VDDC IIN 30u" in lines
    assert ".ic v(P0)=0.9 v(N0)=0" in lines
    assert lines[-1] == ".end"
    assert "v(n11)" in text and "v(p12)" not in text
    assert (tmp_path / "run" / ".spiceinit").read_text() == spinit.read_text().rstrip("\n") + "\nset num_threads=1\n"


def test_unknown_process_fails(tmp_path):
    netlist = tmp_path / "cco_column.spice"
    netlist.write_text("* stand-in\n")
    with pytest.raises(ringsim.RingsimError, match="no section 'xx'"):
        ringsim.prepare(ringsim.Run(netlist, 12, "xx", 27, 1.8, 30e-6, 200e-9), tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ringsim.RingsimError, match="no such netlist"):
        ringsim.prepare(ringsim.Run(tmp_path / "none.spice", 12, "tt", 27, 1.8, 30e-6, 200e-9), tmp_path / "run")


# the DR11 case

def test_case_has_every_point():
    ring, points = ringsim.load_case(CASE)
    assert ring["stages"] == 24
    assert len(points) == len(ringsim.case_points())
    for key, figures in points.items():
        assert figures["f_mhz"] > 0, key
        assert figures["edges"] == 1, key
    for process, temp, vdd, current, _kind in ringsim.case_points():
        with_areas = points[(process, temp, vdd, current, "sim")]["f_mhz"]
        without = points[(process, temp, vdd, current, "lvs")]["f_mhz"]
        assert with_areas < without


def test_missing_case_fails(tmp_path):
    with pytest.raises(ringsim.RingsimError, match="case.toml: no such case file"):
        ringsim.load_case(tmp_path / "case.toml")


def test_garbled_case_fails(tmp_path):
    (tmp_path / "case.toml").write_text(CASE.read_text().replace("f_mhz = ", "f_mhz = =", 1))
    with pytest.raises(ringsim.RingsimError, match="case.toml: garbled"):
        ringsim.load_case(tmp_path / "case.toml")


def test_case_without_a_point_fails(tmp_path):
    text = CASE.read_text()
    cut = text.rindex("[[point]]")
    (tmp_path / "case.toml").write_text(text[:cut])
    with pytest.raises(ringsim.RingsimError, match="case.toml: no point"):
        ringsim.load_case(tmp_path / "case.toml")


def test_ngspice_reproduces_a_case_point():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    ring, points = ringsim.load_case(CASE)
    key = ("tt", 27.0, 1.8, 30.0, "sim")
    committed = points[key]["f_mhz"]

    # the case's devices, whatever the design holds now
    sizing = copy.deepcopy(size.size(DESIGN))
    sizing["stages"] = ring["stages"]
    sizing["devices"].update({role: dict(device) for role, device in ring["devices"].items()})
    cells = BUILD / "test" / "ringsim" / "cells"
    emit.views(sizing, cells)

    # the shortest run that still holds a window of three crossings
    stop = (ringsim.SETTLE_CROSSINGS + waves.MIN_CROSSINGS + 1.5) / (committed * 1e6)
    run = ringsim.Run(ringsim.netlist(cells, "sim"), ring["stages"], "tt", 27, 1.8, 30e-6, stop)
    [figures] = ringsim.run_all([(run, BUILD / "test" / "ringsim" / "tt_30ua_sim")])
    assert figures["f_mhz"] == pytest.approx(committed, rel=0.005)
    assert figures["vosc_v"] == pytest.approx(points[key]["vosc_v"], rel=0.005)
    assert figures["edges"] == points[key]["edges"]
