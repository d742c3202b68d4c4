import json
import math

import numpy as np
import pytest

from ringsizer import ROOT, characterise, corners, designfile, loop, size
from ringsizer.designfile import DesignError

DESIGN = ROOT / "designs" / "column.toml"
GIVEN = ROOT / "tests" / "cases" / "ff_column.toml"
PER_COLUMN_F = 98e-15

# a loop whose crossover sits well above the zero and below the buffer's pole
PUMP, RESISTANCE, CAPACITANCE = 10e-6, 20e3, 10e-12
BUFFER_RAD = 2 * math.pi * 40e6
GAIN = 150e6


@pytest.fixture(scope="module")
def sizing():
    return size.size(DESIGN)


@pytest.fixture(scope="module")
def grid(tmp_path_factory):
    path = tmp_path_factory.mktemp("grid") / "column.json"
    path.write_text(json.dumps(grid_table()))
    return path


def grid_table(per_column=PER_COLUMN_F):
    return {"corners": {corner.name: {"vbp_column_f": {"total": per_column}} for corner in corners.CORNERS}}


@pytest.fixture(scope="module")
def result(sizing, grid):
    return loop.loop(sizing, grid=grid)


# design keys

def test_default_targets():
    assert designfile.loop("x.toml", {}) == {key: entry[3] for key, entry in designfile.LOOP.items()}


@pytest.mark.parametrize("key", list(designfile.LOOP))
def test_targets_at_and_just_past_each_end(key):
    _kind, least, greatest, _default = designfile.LOOP[key]
    assert designfile.loop("x.toml", {"loop": {key: least}})[key] == least
    assert designfile.loop("x.toml", {"loop": {key: greatest}})[key] == greatest
    for value in (least - max(least * 1e-6, 1e-9), greatest * (1 + 1e-6)):
        with pytest.raises(DesignError, match=f"x.toml: loop.{key} must be a number"):
            designfile.loop("x.toml", {"loop": {key: value}})


@pytest.mark.parametrize("table, message", [
    ({"loop": {"phase_margin": 50}}, "loop has no key phase_margin"),
    ({"loop": 5}, "loop must be a table"),
    ({"loop": {"lock_time_us": True}}, "loop.lock_time_us must be a number"),
    ({"loop": {"filter_cap_pf": "10"}}, "loop.filter_cap_pf must be a number"),
])
def test_garbled_targets_fail(table, message):
    with pytest.raises(DesignError, match=message):
        designfile.loop("x.toml", table)


def test_design_file_states_the_loop(sizing):
    assert sizing["loop"] == designfile.loop(DESIGN, designfile.load(DESIGN))


# the linear model against hand calculations

def test_crossover_against_the_magnitude_and_phase_by_hand():
    omega, margin = loop.crossover(PUMP, RESISTANCE, CAPACITANCE, BUFFER_RAD, GAIN)
    magnitude = (PUMP * GAIN * math.hypot(1, omega * RESISTANCE * CAPACITANCE)
                 / (omega ** 2 * CAPACITANCE * math.hypot(1, omega / BUFFER_RAD)))
    assert magnitude == pytest.approx(1, rel=1e-9)
    hand = math.degrees(math.atan(omega * RESISTANCE * CAPACITANCE) - math.atan(omega / BUFFER_RAD))
    assert margin == pytest.approx(hand, abs=1e-6)


def test_crossover_is_pump_times_resistance_times_gain_between_zero_and_pole():
    # I R K is 3e7 rad/s, with the zero at 5e6 rad/s and the pole at 2.5e8 rad/s
    omega, _margin = loop.crossover(PUMP, RESISTANCE, CAPACITANCE, BUFFER_RAD, GAIN)
    assert omega == pytest.approx(PUMP * RESISTANCE * GAIN, rel=0.05)


def test_settle_time_against_a_step_by_step_integration():
    omega, _margin = loop.crossover(PUMP, RESISTANCE, CAPACITANCE, BUFFER_RAD, GAIN)
    fref = 30e6
    found = loop.settle_time(PUMP, RESISTANCE, CAPACITANCE, BUFFER_RAD, GAIN, fref)

    # forward Euler on a fine grid, in the circuit's own terms
    step = 2 * math.pi / omega / 20000
    phase, held, out, time, last = 2 * math.pi, 0.0, 0.0, 0.0, 0.0
    while time < 60 * 2 * math.pi / omega:
        current = PUMP * phase / (2 * math.pi)
        control = held + current * RESISTANCE
        phase, held, out = (phase - step * 2 * math.pi * GAIN * out, held + step * current / CAPACITANCE,
                            out + step * BUFFER_RAD * (control - out))
        time += step
        if abs(GAIN * out) > loop.LOCK_SHARE * fref:
            last = time
    assert found == pytest.approx(last, rel=0.01)


def test_slew_time_by_hand():
    assert loop.slew_time(10e-6, 20e3, 10e-12, 1.8, 0.4) == pytest.approx(10e-12 * (1.8 - 0.4 - 0.2) / 10e-6)
    assert loop.slew_time(10e-6, 200e3, 10e-12, 1.8, 0.4) == 0.0


def test_vco_gain_against_the_current_step_of_the_bias_source(sizing):
    corner = corners.named("tt")
    row = loop.zero_rows()["tt"]
    gain = loop.vco_gain(sizing, corner, row)

    entry = sizing["devices"]["bias_p"]
    table = characterise.load(entry["model"], corner.process, corner.temp)
    vsg, step = sizing["vbp"]["tt"]["vsg_v"], 5e-3
    currents = [entry["nf"] * float(table.lookup("id", w=entry["w"] / entry["nf"], l=entry["l"], vgs=vsg + sign * step,
                                                 vds=row["bias_vsd_v"])) for sign in (1, -1)]
    assert gain == pytest.approx(row["kcco_hz_per_a"] * (currents[0] - currents[1]) / (2 * step), rel=0.03)


# limits of a corner's figures

def figures_row(**changes):
    row = {"phase_margin_deg": 50.0, "reference_ratio": 8.0, "lock_us": 2.5}
    return row | changes


GOALS = {"reference_ratio": 8.0, "phase_margin_deg": 50.0, "filter_cap_pf": 10.0, "lock_time_us": 5.0,
         "lock_margin": 1.0}


@pytest.mark.parametrize("changes, missed", [
    ({}, []),
    ({"phase_margin_deg": 49.999}, ["phase_margin_deg"]),
    ({"reference_ratio": 7.99}, ["reference_ratio"]),
    ({"lock_us": 2.5001}, ["lock_time_us"]),
])
def test_each_target_just_past_its_limit(changes, missed):
    assert loop.meets(figures_row(**changes), GOALS) == missed


def test_sizing_takes_the_same_loop_whatever_the_corner_order():
    gains = {"slow": 100e6, "fast": 180e6}
    levels = {"slow": 0.3, "fast": 0.6}
    supplies = {"slow": 1.62, "fast": 1.98}
    lines = {"slow": 90e-12, "fast": 100e-12}
    forward, _ = loop.size_loop(GOALS, gains, levels, lines, 30e6, supplies)
    backward, _ = loop.size_loop(GOALS, dict(reversed(gains.items())), dict(reversed(levels.items())),
                                 dict(reversed(lines.items())), 30e6, dict(reversed(supplies.items())))
    assert forward is not None and backward is not None
    for key in ("pump_a", "resistance_ohm", "buffer_siemens", "worst_lock_us"):
        assert forward[key] == pytest.approx(backward[key])

    # the fastest corner carries the crossover at FREF over the reference ratio, the greatest line sets the
    # buffer, and the slowest lock is the one reported
    assert forward["corners"]["fast"]["reference_ratio"] == pytest.approx(8.0, rel=1e-3)
    assert forward["buffer_siemens"] == pytest.approx(forward["buffer_ratio"] * 2 * math.pi * 30e6 / 8 * 100e-12)
    assert forward["worst_lock_us"] == max(row["lock_us"] for row in forward["corners"].values())


def test_sizing_that_cannot_meet_its_lock_time_names_the_nearest():
    best, nearest = loop.size_loop(GOALS | {"lock_time_us": 0.2}, {"tt": 140e6}, {"tt": 0.44}, {"tt": 100e-12},
                                   30e6, {"tt": 1.8})
    assert best is None and nearest["missed"]["tt"] == ["lock_time_us"]


# the whole stage

def test_loop_meets_every_target_at_every_corner(result, sizing):
    assert set(result["corners"]) == {corner.name for corner in corners.CORNERS}
    for name, row in result["corners"].items():
        assert loop.meets(row, sizing["loop"]) == [], name
    assert result["line_f"] == pytest.approx(sizing["targets"]["columns"] * PER_COLUMN_F)
    assert all(row["line_f"] == result["line_f"] for row in result["corners"].values())
    assert result["most_columns"] >= sizing["targets"]["columns"]


def test_reach_is_the_last_count_that_holds(result, sizing):
    count = result["most_columns"]
    gains = {name: row["gain_hz_per_v"] for name, row in result["corners"].items()}
    levels = {name: sizing["vbp"][name]["vbp_v"] for name in gains}
    supplies = {name: corners.named(name).vdd for name in gains}

    def misses(columns):
        rows = [loop.figures(result["pump_a"], result["resistance_ohm"], result["capacitance_f"],
                             result["buffer_siemens"], columns * PER_COLUMN_F, gains[name], result["fref_hz"],
                             supplies[name], levels[name]) for name in gains]
        return any(loop.meets(row, sizing["loop"]) for row in rows)

    assert not misses(count) and misses(count + 1)


# bad inputs

def test_design_that_gives_its_devices_fails(grid):
    with pytest.raises(loop.LoopError, match="gives its devices"):
        loop.loop(size.size(GIVEN), grid=grid)


def test_missing_prediction_fails(sizing, grid, tmp_path):
    with pytest.raises(loop.LoopError, match="no prediction table"):
        loop.loop(sizing, prediction=tmp_path / "none.json", grid=grid)


def test_garbled_prediction_fails(sizing, grid, tmp_path):
    (tmp_path / "column.json").write_text('{"rows": [')
    with pytest.raises(loop.LoopError, match="garbled prediction table"):
        loop.loop(sizing, prediction=tmp_path / "column.json", grid=grid)


def test_prediction_without_a_corner_fails(tmp_path):
    table = json.loads(loop.PREDICTION.read_text())
    table["rows"] = [row for row in table["rows"] if row["corner"] != "ss_hot"]
    (tmp_path / "column.json").write_text(json.dumps(table))
    with pytest.raises(loop.LoopError, match="no zero-input row at ss_hot"):
        loop.zero_rows(tmp_path / "column.json")


def garbled(table, corner, value):
    table["corners"][corner]["vbp_column_f"]["total"] = value
    return json.dumps(table)


@pytest.mark.parametrize("text, message", [
    (json.dumps({"corners": {}}), "no VBP capacitance per column at tt"),
    (garbled(grid_table(), "ff_cold", -1e-15), "at ff_cold is -1e-15, not positive"),
    (garbled(grid_table(), "sf_cold", "many"), "no VBP capacitance per column at sf_cold"),
    ("not json", "garbled grid table"),
])
def test_garbled_grid_fails(tmp_path, text, message):
    (tmp_path / "column.json").write_text(text)
    with pytest.raises(loop.LoopError, match=message):
        loop.column_capacitance(tmp_path / "column.json")


def test_missing_grid_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="no grid table"):
        loop.column_capacitance(tmp_path / "column.json")


def test_report_names_every_corner(result, sizing):
    text = loop.format_table(result, sizing["loop"])
    for corner in corners.CORNERS:
        assert f"\n{corner.name} " in text
    assert np.isfinite(result["worst_lock_us"])
