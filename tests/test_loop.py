import json
import math

import numpy as np
import pytest

from ringsizer import ROOT, characterise, corners, designfile, loop, passive, size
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


def plant(**changes):
    """A corner's plant: the loop's gain from the filter, the shares of the nominal pump, resistance and
    capacitance, and the driver's conductance per A of its current."""
    return {"gain_hz_per_v": 120e6, "pump_share": 1.0, "resistance_share": 1.0, "capacitance_share": 1.0,
            "conductance_per_a": 20.0, "line_f": 95e-12, "vdd": 1.8, "vbp_v": 0.44, "ctrl_v": 1.25} | changes


def test_sizing_takes_the_same_loop_whatever_the_corner_order():
    plants = {"slow": plant(gain_hz_per_v=90e6, pump_share=0.8, line_f=90e-12, vdd=1.62, vbp_v=0.3, ctrl_v=1.1),
              "fast": plant(gain_hz_per_v=150e6, pump_share=1.2, line_f=100e-12, vdd=1.98, vbp_v=0.6,
                            ctrl_v=1.45, conductance_per_a=25.0)}
    forward, _ = loop.size_loop(GOALS, plants, 30e6)
    backward, _ = loop.size_loop(GOALS, dict(reversed(plants.items())), 30e6)
    assert forward is not None and backward is not None
    for key in ("pump_a", "resistance_ohm", "follower_a", "worst_lock_us"):
        assert forward[key] == pytest.approx(backward[key])

    # the corner of greatest loop gain carries the crossover at FREF over the reference ratio, the corner of least
    # pole sets the follower's current, and the slowest lock is the one reported
    assert forward["corners"]["fast"]["reference_ratio"] == pytest.approx(8.0, rel=1e-3)
    assert forward["corners"]["slow"]["reference_ratio"] > 8.0
    target = 2 * math.pi * 30e6 / 8
    assert forward["follower_a"] == pytest.approx(forward["buffer_ratio"] * target * 90e-12 / 20.0)
    assert forward["worst_lock_us"] == max(row["lock_us"] for row in forward["corners"].values())


def test_corner_figures_scale_the_nominal_loop_by_its_shares():
    design = {"pump_a": 8e-6, "resistance_ohm": 25e3, "capacitance_f": 10e-12, "follower_ratio": 100.0}
    shares = plant(pump_share=0.5, resistance_share=1.2, capacitance_share=0.9, conductance_per_a=20.0)
    row = loop.figures(design, shares, 30e6)
    buffer_rad = 100.0 * 8e-6 * 20.0 / 95e-12
    omega, margin = loop.crossover(4e-6, 30e3, 9e-12, buffer_rad, 120e6)
    assert row["crossover_hz"] == pytest.approx(omega / (2 * math.pi))
    assert row["phase_margin_deg"] == pytest.approx(margin)
    assert row["pump_a"] == pytest.approx(4e-6) and row["sink_a"] == pytest.approx(100 * 4e-6)
    assert row["buffer_pole_hz"] == pytest.approx(buffer_rad / (2 * math.pi))

    # the slew is the filter's, or the line's fall at the sink's current where that is longer
    filter_slew = loop.slew_time(4e-6, 30e3, 9e-12, 1.8, 1.25)
    assert row["slew_us"] == pytest.approx(filter_slew * 1e6)
    weak = loop.figures(design | {"follower_ratio": 5.0}, shares | {"conductance_per_a": 2000.0}, 30e6)
    assert weak["slew_us"] == pytest.approx(95e-12 * (1.8 - 0.44) / (5.0 * 4e-6) * 1e6)


def test_sizing_that_cannot_meet_its_lock_time_names_the_nearest():
    best, nearest = loop.size_loop(GOALS | {"lock_time_us": 0.2}, {"tt": plant()}, 30e6)
    assert best is None and nearest["missed"]["tt"] == ["lock_time_us"]


# the bias source and the driver against the device tables

def test_bias_current_puts_the_lower_nfet_gate_voltage_across_the_resistor(result):
    parts = result["devices"]
    lower, resistor = parts["source_lower_n"], parts["bias_resistor"]
    for name in ("tt", "ss_hot", "ff_cold"):
        corner = corners.named(name)
        current = loop.bias_current(lower, resistor, corner)
        table = characterise.load(lower["model"], corner.process, corner.temp)
        vgs = current * passive.resistance(resistor, corner)
        per_finger = table.lookup("id", w=lower["w"] / lower["nf"], l=lower["l"], vgs=vgs, vds=min(2 * vgs, 2.0))
        assert lower["nf"] * per_finger == pytest.approx(current, rel=1e-3), name
    assert loop.bias_current(lower, resistor, corners.named("tt")) == pytest.approx(result["pump_a"], rel=2e-3)


def test_follower_gain_and_pole_from_the_tables(result, sizing):
    corner = corners.named("tt")
    row = result["corners"]["tt"]
    follower = result["devices"]["follower_n"]
    table = characterise.load(follower["model"], corner.process, corner.temp)
    vbp = sizing["vbp"]["tt"]["vbp_v"]
    point = {"w": follower["w"] / follower["nf"], "l": follower["l"], "vgs": row["ctrl_v"] - vbp,
             "vds": corner.vdd - vbp, "vsb": vbp}
    current = follower["nf"] * table.lookup("id", **point)
    assert current == pytest.approx(result["follower_a"], rel=0.03)
    gm, gmb, gds = (follower["nf"] * table.lookup(name, **point) for name in ("gm", "gmbs", "gds"))
    # the sink's output conductance is small beside the follower's, so the gain is nearly gm over the sum
    assert row["buffer_gain"] == pytest.approx(gm / (gm + gmb + gds), rel=0.02)
    assert row["buffer_pole_hz"] == pytest.approx((gm + gmb + gds) / row["line_f"] / (2 * math.pi), rel=0.03)


def test_compensation_by_hand_at_tt(result, monkeypatch):
    # the source's inner loop at tt alone: C = ratio gm1 a cgg1 / (gm2 + gmb2 + 1/RB), a = gm2 / (gm2 + gmb2 + 1/RB)
    parts = result["devices"]
    lower, upper, resistor = parts["source_lower_n"], parts["source_upper_n"], parts["bias_resistor"]
    corner = corners.named("tt")
    table = characterise.load(lower["model"], corner.process, corner.temp)
    current = loop.bias_current(lower, resistor, corner)
    conductance = 1 / passive.resistance(resistor, corner)
    vgs = current / conductance
    at_lower = {"w": lower["w"] / lower["nf"], "l": lower["l"], "vgs": vgs, "vds": min(2 * vgs, 2.0)}
    gm1, cgg1 = (lower["nf"] * table.lookup(name, **at_lower) for name in ("gm", "cgg"))
    upper_vgs = loop.gate_voltage(lambda v: upper["nf"] * table.lookup("id", w=upper["w"] / upper["nf"], l=upper["l"],
                                                                       vgs=v, vds=loop.BIAS_P_VDS, vsb=vgs), current)
    at_upper = {"w": upper["w"] / upper["nf"], "l": upper["l"], "vgs": upper_vgs, "vds": loop.BIAS_P_VDS, "vsb": vgs}
    gm2, gmb2 = (upper["nf"] * table.lookup(name, **at_upper) for name in ("gm", "gmbs"))
    total = gm2 + gmb2 + conductance
    by_hand = loop.COMP_RATIO * gm1 * (gm2 / total) * cgg1 / total

    monkeypatch.setattr(loop.corners, "CORNERS", (corner,))
    sized = loop.compensation({"source_lower_n": lower, "source_upper_n": upper}, resistor)
    assert passive.capacitance(sized, corner) == pytest.approx(by_hand, rel=0.01)
    # the design takes the corner that needs the most, at least tt's
    assert passive.capacitance(parts["source_capacitor"], corner) >= passive.capacitance(sized, corner) * 0.99


# the whole stage

def test_loop_meets_every_target_at_every_corner(result, sizing):
    assert set(result["corners"]) == {corner.name for corner in corners.CORNERS}
    for name, row in result["corners"].items():
        assert loop.meets(row, sizing["loop"]) == [], name
    assert result["line_f"] == pytest.approx(sizing["targets"]["columns"] * PER_COLUMN_F)
    assert all(row["line_f"] == result["line_f"] for row in result["corners"].values())
    assert result["most_columns"] >= sizing["targets"]["columns"]


def test_bias_source_has_room_at_the_ci_corners(result):
    # the upper nfet runs near weak inversion, where 0.1 V keeps it saturated down to -40 C
    for name in corners.CI:
        assert result["corners"][name]["source_headroom_v"] > 0.1, name


@pytest.mark.xfail(strict=True, reason="at ss_cold (1.62 V, -40 C) the pfet diode's drain sits 0.15 V below the "
                                       "lower nfet's gate, where the upper nfet needs 0.1 V above it")
def test_bias_source_has_room_at_every_corner(result):
    for name, row in result["corners"].items():
        assert row["source_headroom_v"] > 0.1, name


def test_reach_is_the_last_count_that_holds(result, sizing):
    count = result["most_columns"]

    def misses(columns):
        return any(loop.meets(loop.figures(result, plant, result["fref_hz"], columns * PER_COLUMN_F),
                              sizing["loop"]) for plant in result["plants"].values())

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
