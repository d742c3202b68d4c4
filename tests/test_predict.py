import json
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from ringsizer import characterise, corners, device, draw, kit, model, predict, size, transfer

CASES = Path(__file__).parent / "cases"
DESIGN = Path(__file__).parent.parent / "designs" / "column.toml"
TT = corners.named("tt")

# the specification's bound on a prediction
BOUND_PCT = 15


@pytest.fixture(scope="module")
def sizing():
    return size.size(DESIGN)


@pytest.fixture(scope="module")
def typical(sizing):
    return model.Ring(sizing, TT)


# the model against a hand calculation and a second simulation

def test_current_is_charge_per_cycle_plus_losses(typical):
    point = typical.point(30e-6)
    frequency, capacitance, vosc = point["f_hz"], point["c_node_f"], point["vosc_v"]
    by_hand = 2 * 24 * frequency * capacitance * vosc + point["i_short_a"] + point["i_leak_a"]
    assert by_hand == pytest.approx(30e-6, rel=1e-3)
    # the node and the losses both matter, so a lost factor of 2 in either shows
    assert 0.05 < point["i_short_a"] / 30e-6 < 0.5
    assert 5e-15 < capacitance < 12e-15


def test_kcco_equation_is_the_slope_of_frequency(typical):
    step = 0.5e-6
    above, below = typical.point(30e-6 + step), typical.point(30e-6 - step)
    slope = (above["f_hz"] - below["f_hz"]) / (2 * step)
    assert predict.operating_point(typical, 30e-6)["kcco_hz_per_a"] == pytest.approx(slope, rel=0.02)


def test_node_charge_against_ngspice(typical, tmp_path):
    """The charge between the ring's static states, from the tables, against an ngspice run of the node's devices."""
    vosc = 0.93
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit.run_folder(tmp_path)
    (tmp_path / "node_charge.sp").write_text(kit.runnable(CASES / "node_charge.sp").replace("{vosc}", str(vosc)))
    run = subprocess.run(["ngspice", "-b", "node_charge.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"^node_charge = (\S+)", run.stdout, re.M)
    assert run.returncode == 0 and found, run.stdout[-2000:] + run.stderr[-2000:]

    assert typical.node_charge(vosc) == pytest.approx(float(found[1]), rel=0.03)


# the first cut's ring on ideal currents, simulated with and without the drawn areas

def case_points():
    case = tomllib.loads((CASES / "ring_ideal_current.toml").read_text())
    return [pytest.param(point, id=f"{point['netlist']}-{point['process']}{point['temp']:g}-{point['current_ua']:g}ua")
            for point in case["point"]]


@pytest.fixture(scope="module")
def case_models(sizing):
    return {}


@pytest.mark.parametrize("point", case_points())
def test_first_cut_ring_without_wires(point, sizing, case_models):
    key = (point["process"], point["temp"], point["netlist"])
    if key not in case_models:
        corner = corners.Corner(f"{point['process']}_{point['temp']:g}", point["process"], point["vdd"], point["temp"])
        case_models[key] = model.Ring(sizing, corner, 0.0, drawn=point["netlist"] == "sim")
    predicted = case_models[key].point(point["current_ua"] * 1e-6)
    error = 100 * abs(predicted["f_hz"] / 1e6 - point["f_mhz"]) / point["f_mhz"]
    assert error <= BOUND_PCT, f"{predicted['f_hz'] / 1e6:.2f} MHz against {point['f_mhz']} MHz"
    assert predicted["vosc_v"] == pytest.approx(point["vosc_v"], rel=0.02)


def test_crowbar_against_the_first_cut_ring(sizing):
    """The charge per node and cycle that ngspice's ring draws beyond the node's own, against the crowbar term."""
    case = tomllib.loads((CASES / "ring_ideal_current.toml").read_text())
    point = next(point for point in case["point"]
                 if (point["netlist"], point["process"], point["current_ua"]) == ("sim", "tt", 20))
    ring_model = model.Ring(sizing, TT, 0.0)
    vosc, current = point["vosc_v"], point["current_ua"] * 1e-6
    drawn = current / (2 * 24 * point["f_mhz"] * 1e6)
    beyond = drawn - ring_model.node_charge(vosc)
    crowbar = ring_model.crowbar(vosc, ring_model.delay(vosc))
    assert crowbar == pytest.approx(beyond, rel=0.35)


# wire couplings

@pytest.mark.parametrize("other, factor", [
    ("P4", 0.0), ("P6", 0.0), ("N5", 2.0), ("N4", 2.0), ("N6", 2.0), ("P7", 1.0), ("N8", 1.0),
    ("VSS", 1.0), ("IIN", 1.0), ("P24", 1.0)])
def test_coupling_factor(other, factor):
    assert model.coupling_factor("P5", other, 24) == factor


@pytest.mark.parametrize("name, other, factor", [("P0", "N23", 0.0), ("N0", "P23", 0.0), ("P0", "P23", 2.0),
                                                 ("N23", "P0", 0.0), ("P23", "P0", 2.0)])
def test_coupling_factor_across_the_crossover(name, other, factor):
    assert model.coupling_factor(name, other, 24) == factor


# bad input

def test_current_outside_the_range_fails(typical):
    with pytest.raises(model.ModelError, match="outside the ring's range"):
        typical.point(1.0)


def test_missing_table_names_the_file(sizing, monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "LUT", tmp_path)
    characterise._CACHE.clear()
    with pytest.raises(characterise.TableError, match=str(tmp_path)):
        model.Ring(sizing, TT)
    characterise._CACHE.clear()


def test_missing_device_index_names_the_file(sizing, monkeypatch, tmp_path):
    monkeypatch.setattr(draw, "OUT", tmp_path)
    with pytest.raises(device.DeviceError, match="devices.json"):
        model.Ring(sizing, TT)


def test_garbled_device_index_names_the_file(sizing, monkeypatch, tmp_path):
    (tmp_path / "devices.json").write_text("{ roles")
    monkeypatch.setattr(draw, "OUT", tmp_path)
    with pytest.raises(device.DeviceError, match="garbled"):
        model.Ring(sizing, TT)


@pytest.mark.parametrize("text, words", [(None, "no wire report"), ("{ nets", "garbled")])
def test_bad_wire_report_names_the_file(sizing, tmp_path, text, words):
    path = tmp_path / "cco_column.wires.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(model.ModelError, match=words):
        model.wire_capacitance(sizing, TT, path)


def test_wire_report_without_a_phase_node_fails(sizing, tmp_path):
    path = tmp_path / "cco_column.wires.json"
    path.write_text(model.WIRES.read_text().replace('"P7"', '"Q7"'))
    with pytest.raises(model.ModelError, match="P7"):
        model.wire_capacitance(sizing, TT, path)


# the span with the kit's high wiring capacitance, which signoff does not simulate

def test_span_with_high_wiring_capacitance(sizing):
    ring_model = model.placed(sizing, corners.named("ss_hot"))
    zero, _mid, full = (ring_model.point(current * 1e-6)["f_hz"] for _level, current in predict.levels(sizing))
    assert (full - zero) / 1e6 >= 20


# the placed strip against what the size stage assumed

def test_placed_strip_keeps_to_the_sizing(sizing):
    assert predict.placed_problems(sizing) == []


@pytest.mark.parametrize("variant", list(model.WIRE_ALLOWANCE_F))
def test_wiring_just_past_the_allowance_is_reported(sizing, monkeypatch, variant):
    placed = model.wire_capacitance(sizing, TT, variant=variant)
    monkeypatch.setitem(model.WIRE_ALLOWANCE_F, variant, placed * 1.001)
    assert predict.placed_problems(sizing) == []
    monkeypatch.setitem(model.WIRE_ALLOWANCE_F, variant, placed * 0.999)
    problems = predict.placed_problems(sizing)
    assert len(problems) == 1 and f"of {variant} wiring" in problems[0]


def test_strip_just_wider_than_the_pitch_is_reported(sizing):
    width = json.loads(model.WIRES.read_text())["width_um"]
    narrow = {**sizing, "targets": {**sizing["targets"], "pitch_um": width - 0.01}}
    assert predict.placed_problems(narrow) == [f"the placed strip is {width:g} um wide, more than the pitch of "
                                               f"{width - 0.01:g} um"]


@pytest.mark.parametrize("text", [None, "{ not json", '{"cell": "cco_column"}'])
def test_missing_or_garbled_wire_report_fails(sizing, tmp_path, text):
    path = tmp_path / "wires.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(predict.PredictError, match="wire report"):
        predict.placed_problems(sizing, path)


def test_generated_diffusions_match_the_drawn_ones(sizing):
    drawn = device.diffusions()
    for role, (area, perimeter) in device.generated(sizing).items():
        assert area == pytest.approx(drawn[role][0], rel=1e-3), role
        assert perimeter == pytest.approx(drawn[role][1], rel=1e-3), role


# the bench's table against the model it was written from

def test_bench_table_against_the_model(sizing):
    """The curve that the transfer bench interpolates, read from the predict stage's table, against the model itself
    at a current between its points, at a corner whose own wiring is not the bench's."""
    corner = corners.named("ss_hot")
    current = (sizing["bias"]["i_zero_ua"] + 0.37 * sizing["bias"]["i_full_scale_ua"]) * 1e-6
    point = predict.operating_point(model.placed(sizing, corner, variant=predict.BENCH_WIRING), current)
    f_hz, kcco = transfer.bench_model(corner)(current)
    assert f_hz == pytest.approx(point["f_hz"], rel=1e-5)
    assert kcco == pytest.approx(point["kcco_hz_per_a"], rel=3e-4)
