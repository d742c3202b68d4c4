import cmath
import json
import math

import numpy as np
import pytest

from ringsizer import ROOT, characterise, corners, designfile, loop, passive, size
from ringsizer.designfile import DesignError

DESIGN = ROOT / "designs" / "column.toml"
GIVEN = ROOT / "tests" / "cases" / "ff_column.toml"
PER_COLUMN_F = 98e-15

# a loop near the sized one at tt, its crossover between the filter's zero and the line's pole
PUMP, RESISTANCE, CAPACITANCE, GATE = 1.5e-6, 28e3, 20e-12, 0.31e-12
POLE = 2 * math.pi * 7.5e6
GAIN, DRIVER_GAIN, FREF = 200e6, 0.65, 30e6

GOALS = {"reference_ratio": 8.0, "phase_margin_deg": 50.0, "filter_cap_pf": 20.0, "lock_time_us": 5.0,
         "lock_margin": 1.0}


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
    omega, margin = loop.crossover(PUMP, RESISTANCE, CAPACITANCE, GATE, POLE, GAIN, FREF)
    zero = omega * RESISTANCE * CAPACITANCE
    gate = zero * GATE / (CAPACITANCE + GATE)
    magnitude = (PUMP * GAIN * math.hypot(1, zero)
                 / (omega ** 2 * (CAPACITANCE + GATE) * math.hypot(1, gate) * math.hypot(1, omega / POLE)))
    assert magnitude == pytest.approx(1, rel=1e-6)

    terms = (math.atan(zero), -math.atan(gate), -math.atan(omega / POLE), -omega / (2 * FREF))
    assert margin == pytest.approx(math.degrees(sum(terms)), abs=1e-6)
    assert margin == pytest.approx(56.0, abs=1.0)

    # the same margin from the phase of the loop gain itself
    s = 1j * omega
    filter_z = 1 / (1 / (RESISTANCE + 1 / (s * CAPACITANCE)) + s * GATE)
    gain = PUMP * GAIN * filter_z / (s * (1 + s / POLE)) * cmath.exp(-s / (2 * FREF))
    assert 180 + math.degrees(cmath.phase(gain)) == pytest.approx(margin, abs=1e-6)


def test_crossover_is_pump_times_resistance_times_gain_between_zero_and_pole():
    # I R K C / (C + Cg) is 8.3e6 rad/s, with the zero at 1.8e6 rad/s and the line's pole at 4.7e7 rad/s
    omega, _margin = loop.crossover(PUMP, RESISTANCE, CAPACITANCE, GATE, POLE, GAIN, FREF)
    assert omega == pytest.approx(PUMP * RESISTANCE * GAIN * CAPACITANCE / (CAPACITANCE + GATE), rel=0.05)


@pytest.mark.parametrize("omega", [1e4, 1.8e6, 3e7, 1e9])
def test_filter_impedance_is_the_series_rc_across_the_gate(omega):
    s = 1j * omega
    series = RESISTANCE + 1 / (s * CAPACITANCE)
    gate = 1 / (s * GATE)
    found = complex(loop.filter_impedance(s, RESISTANCE, CAPACITANCE, GATE))
    assert found == pytest.approx(series * gate / (series + gate), rel=1e-9)


def test_settle_time_against_a_step_by_step_integration():
    omega, _margin = loop.crossover(PUMP, RESISTANCE, CAPACITANCE, GATE, POLE, GAIN, FREF)
    found = loop.settle_time(PUMP, RESISTANCE, CAPACITANCE, GATE, POLE, GAIN, FREF, DRIVER_GAIN)

    # Forward Euler on deviations from lock, the delay as (1 - sT/2) / (1 + sT/2) on the phase error. VBP
    # falling speeds the ring, which takes phase error away.
    ring = GAIN / DRIVER_GAIN
    delay = 1 / (2 * FREF)
    step = 2 * math.pi / omega / 4000
    phase, delayed, ctrl, flt, vbp = 2 * math.pi, 2 * math.pi, 0.0, 0.0, 0.0
    time, last = 0.0, 0.0
    while time < 10 * 2 * math.pi / omega:
        slip = 2 * math.pi * ring * vbp
        pump = PUMP * delayed / (2 * math.pi)
        through = (ctrl - flt) / RESISTANCE
        phase, delayed, ctrl, flt, vbp = (phase + step * slip, delayed + step * (2 / delay * (phase - delayed) - slip),
                                          ctrl + step * (pump - through) / GATE, flt + step * through / CAPACITANCE,
                                          vbp - step * POLE * (DRIVER_GAIN * ctrl + vbp))
        time += step
        if abs(ring * vbp) > loop.LOCK_SHARE * FREF:
            last = time
    assert last > 0
    assert found == pytest.approx(last, rel=0.02)


def test_slew_time_by_hand():
    # 0.944 us of both pumps, 18 uA taking 20 pF to 0.85 V, and 0.275 us of line from VDD down to VBP
    slew = loop.slew_time(2e-6, 25e3, 20e-12, 0.85, 100e-12, 1.8, 0.7, 400e-6)
    assert slew == pytest.approx(20e-12 * 0.85 / 18e-6 + 100e-12 * 1.1 / 400e-6, rel=1e-9)
    assert slew == pytest.approx(1.21944e-6, rel=1e-5)


@pytest.mark.parametrize("resistance", [25e3, 600e3])
def test_slew_time_leaves_the_step_across_the_resistor_to_the_settling(resistance):
    slew = loop.slew_time(2e-6, resistance, 20e-12, 0.85, 100e-12, 1.8, 0.7, 400e-6)
    assert slew == pytest.approx(20e-12 * 0.85 / 18e-6 + 100e-12 * 1.1 / 400e-6, rel=1e-9)


@pytest.mark.parametrize("ratio", [0, 3, 8, 15])
def test_slew_time_charges_the_filter_with_one_plus_the_fast_ratio(ratio, monkeypatch):
    # the first pump alone takes 8.5 us to lift 20 pF by 0.85 V
    monkeypatch.setattr(loop, "FAST_RATIO", ratio)
    slew = loop.slew_time(2e-6, 25e3, 20e-12, 0.85, 100e-12, 1.8, 0.7, 400e-6)
    assert slew - 100e-12 * 1.1 / 400e-6 == pytest.approx(8.5e-6 / (1 + ratio), rel=1e-9)


def test_vco_gain_against_the_current_step_of_the_bias_source(sizing):
    corner = corners.named("tt")
    row = loop.zero_rows()["tt"]
    gain = loop.vco_gain(sizing, corner, row)

    # Step a whole cell of the tables' voltage grid, because inside one cell the lookup is a straight line whose
    # slope can sit a few percent off gm.
    entry = sizing["devices"]["bias_p"]
    table = characterise.load(entry["model"], corner.process, corner.temp)
    vsg, step = sizing["vbp"]["tt"]["vsg_v"], characterise.VSTEP
    currents = [entry["nf"] * float(table.lookup("id", w=entry["w"] / entry["nf"], l=entry["l"], vgs=vsg + sign * step,
                                                 vds=row["bias_vsd_v"])) for sign in (1, -1)]
    assert gain == pytest.approx(row["kcco_hz_per_a"] * (currents[0] - currents[1]) / (2 * step), rel=0.03)


# a corner's figures

def plant(**changes):
    """A corner's plant for a master ratio of one, with its shares of the nominal pump, resistance and capacitance."""
    return {"gain_hz_per_v": 200e6, "driver_gain": 0.65, "pump_share": 1.0, "resistance_share": 1.0,
            "capacitance_share": 1.0, "gate_f": 13e-15, "conductance_s": 200e-6, "master_a": 16e-6,
            "line_f": 100e-12, "vdd": 1.8, "vbp_v": 0.68, "ctrl_v": 0.82} | changes


def test_corner_figures_scale_the_nominal_loop_by_its_shares():
    design = {"pump_a": 2e-6, "resistance_ohm": 25e3, "capacitance_f": 20e-12, "master_ratio": 24}
    shares = plant(pump_share=0.5, resistance_share=1.2, capacitance_share=0.9)
    row = loop.figures(design, shares, FREF)
    gate, pole = 24 * 13e-15, 24 * 200e-6 / 100e-12
    omega, margin = loop.crossover(1e-6, 30e3, 18e-12, gate, pole, 200e6, FREF)
    assert row["crossover_hz"] == pytest.approx(omega / (2 * math.pi))
    assert row["phase_margin_deg"] == pytest.approx(margin)
    assert row["reference_ratio"] == pytest.approx(2 * math.pi * FREF / omega)
    assert row["pump_a"] == pytest.approx(1e-6) and row["master_a"] == pytest.approx(24 * 16e-6)
    assert row["gate_f"] == pytest.approx(gate) and row["pole_hz"] == pytest.approx(pole / (2 * math.pi))
    assert row["gate_pole_hz"] == pytest.approx((18e-12 + gate) / (30e3 * 18e-12 * gate) / (2 * math.pi))

    slew = loop.slew_time(1e-6, 30e3, 18e-12, 0.82, 100e-12, 1.8, 0.68, 24 * 16e-6)
    settle = loop.settle_time(1e-6, 30e3, 18e-12, gate, pole, 200e6, FREF, 0.65)
    assert row["slew_us"] == pytest.approx(slew * 1e6) and row["settle_us"] == pytest.approx(settle * 1e6)
    assert row["lock_us"] == pytest.approx((slew + settle) * 1e6)


def test_master_ratio_scales_the_gate_and_the_pole_and_a_longer_line_lowers_it():
    design = {"pump_a": 2e-6, "resistance_ohm": 25e3, "capacitance_f": 20e-12, "master_ratio": 24}
    row = loop.figures(design, plant(), FREF)
    doubled = loop.figures(design | {"master_ratio": 48}, plant(), FREF)
    assert doubled["gate_f"] == pytest.approx(2 * row["gate_f"])
    assert doubled["pole_hz"] == pytest.approx(2 * row["pole_hz"])
    assert doubled["master_a"] == pytest.approx(2 * row["master_a"])
    assert loop.figures(design, plant(), FREF, line_f=200e-12)["pole_hz"] == pytest.approx(row["pole_hz"] / 2)


@pytest.mark.parametrize("changes, missed", [
    ({}, []),
    ({"phase_margin_deg": 49.999}, ["phase_margin_deg"]),
    ({"reference_ratio": 7.99}, ["reference_ratio"]),
    ({"lock_us": 2.5001}, ["lock_time_us"]),
])
def test_each_target_just_past_its_limit(changes, missed):
    row = {"phase_margin_deg": 50.0, "reference_ratio": 8.0, "lock_us": 2.5} | changes
    assert loop.meets(row, GOALS) == missed


# sizing on two made-up corners

PLANTS = {"slow": plant(gain_hz_per_v=170e6, pump_share=0.7, resistance_share=1.15, conductance_s=230e-6, vdd=1.62,
                        vbp_v=0.4, ctrl_v=0.86),
          "fast": plant(gain_hz_per_v=250e6, pump_share=1.15, resistance_share=0.9, capacitance_share=1.05, vdd=1.98,
                        vbp_v=0.78, ctrl_v=0.8)}


@pytest.fixture(scope="module")
def sized():
    best, _nearest = loop.size_loop(GOALS, PLANTS, FREF)
    assert best is not None
    return best


def test_sizing_takes_the_same_loop_whatever_the_corner_order(sized):
    backward, _ = loop.size_loop(GOALS, dict(reversed(PLANTS.items())), FREF)
    for key in ("master_ratio", "crossover_ratio", "zero_ratio", "pump_a", "resistance_ohm", "worst_lock_us"):
        assert backward[key] == pytest.approx(sized[key]), key

    # the corner of greatest loop gain carries the searched crossover, and the slowest lock is the one reported
    assert sized["corners"]["fast"]["reference_ratio"] == pytest.approx(sized["crossover_ratio"], rel=1e-6)
    assert sized["corners"]["slow"]["reference_ratio"] > sized["crossover_ratio"]
    assert sized["worst_lock_us"] == max(row["lock_us"] for row in sized["corners"].values())
    assert sized["resistance_ohm"] == pytest.approx(
        sized["zero_ratio"] * sized["crossover_ratio"] / (2 * math.pi * FREF * 20e-12))


def test_sizing_takes_the_least_master_ratio_that_meets_every_target(sized, monkeypatch):
    assert sized["master_ratio"] > loop.MASTER_RATIOS[0]
    assert all(not missed for missed in sized["missed"].values())
    monkeypatch.setattr(loop, "MASTER_RATIOS", tuple(ratio for ratio in loop.MASTER_RATIOS
                                                      if ratio < sized["master_ratio"]))
    best, _nearest = loop.size_loop(GOALS, PLANTS, FREF)
    assert best is None


def test_sizing_that_cannot_meet_its_lock_time_names_the_nearest(monkeypatch):
    # two master ratios are enough, and the full search takes seconds
    monkeypatch.setattr(loop, "MASTER_RATIOS", (24, 32))
    best, nearest = loop.size_loop(GOALS | {"lock_time_us": 0.5}, {"tt": plant()}, FREF)
    assert best is None
    assert nearest["missed"]["tt"] == ["lock_time_us"]
    assert 0.25 < nearest["worst_lock_us"] < math.inf


# the sized loop against the device tables

def test_loop_meets_every_target_at_every_corner(result, sizing):
    assert set(result["corners"]) == {corner.name for corner in corners.CORNERS}
    for name, row in result["corners"].items():
        assert loop.meets(row, sizing["loop"]) == [], name
    assert result["line_f"] == pytest.approx(sizing["targets"]["columns"] * PER_COLUMN_F)
    assert all(row["line_f"] == result["line_f"] for row in result["corners"].values())
    assert result["most_columns"] >= sizing["targets"]["columns"]


def test_vbp_leaves_the_transconductor_its_room_at_every_corner(result, sizing):
    for name, plant_row in result["plants"].items():
        assert sizing["vbp"][name]["vbp_v"] >= size.VBP_MIN_V, name
        assert plant_row["room_v"] >= loop.ROOM_V, name


@pytest.mark.parametrize("name", [corner.name for corner in corners.CORNERS])
def test_reference_has_room_at_every_corner(result, name):
    voltages = result["plants"][name]["reference_v"]
    assert min(voltages.values()) >= loop.REFERENCE_ROOM_V, voltages


def drain_current(entry, corner, **point):
    table = characterise.load(entry["model"], corner.process, corner.temp)
    return entry["nf"] * table.lookup("id", w=entry["w"] / entry["nf"], l=entry["l"], **point)


def reference(result):
    """The pumps' reference as the loop stage sizes it, for both pumps at tt."""
    return loop.reference_devices(result["pump_a"], result["plants"]["tt"]["ctrl_v"])


def test_table_holds_the_driver_the_filter_and_the_reference_resistor(result):
    assert set(result["devices"]) == {"bias_resistor", "master_p", "transconductor_n", "filter_resistor",
                                      "filter_capacitor"}
    assert result["devices"]["bias_resistor"] == reference(result)["bias_resistor"]


def test_reference_carries_both_pumps_and_closes_the_supply_at_tt(result):
    parts = reference(result)
    corner = corners.named("tt")
    current, voltages, drops = loop.reference_point(parts, corner)
    resistance = passive.resistance(parts["bias_resistor"], corner)
    vgs, drop = voltages["reference_n"], drops["switch_n"]
    assert current * resistance + vgs + drop == pytest.approx(corner.vdd, abs=1e-6)
    assert current == pytest.approx(result["pump_a"] * (1 + loop.FAST_RATIO), rel=0.01)
    assert drain_current(parts["reference_n"], corner, vgs=vgs, vds=vgs, vsb=drop) == pytest.approx(current, rel=0.01)


@pytest.mark.parametrize("name", [corner.name for corner in corners.CORNERS])
def test_simulated_pump_is_the_first_pumps_share_of_the_reference(result, name):
    row = result["corners"][name]
    assert row["pump_fraction"] == pytest.approx(1 / (1 + loop.FAST_RATIO))

    # the lock bench reads the first pump as the resistor's voltage over its resistance in ngspice
    _current, voltages, _drops = loop.reference_point(reference(result), corners.named(name), body_tc=False)
    simulated = voltages["resistor"] / row["reference_sim_ohm"] * row["pump_fraction"]
    assert row["simulated_pump_a"] == pytest.approx(simulated, rel=0.01)


def test_simulated_pump_current_at_ss_cold(result):
    row = result["corners"]["ss_cold"]
    assert math.isfinite(row["simulated_pump_a"]) and row["simulated_pump_a"] > 0


def test_reach_is_the_last_count_that_holds(result, sizing):
    count = result["most_columns"]

    def misses(columns):
        return any(loop.meets(loop.figures(result, plant_row, result["fref_hz"], columns * PER_COLUMN_F),
                              sizing["loop"]) for plant_row in result["plants"].values())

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
