import itertools
import json
import re
import shutil

import numpy as np
import pytest

from ringsizer import BUILD, ROOT, characterise, corners, emit, kit, loop, loopcells
from ringsizer.loopcells import LoopCellsError
from ringsizer.waves import falling_crossings, rising_crossings

CASES = ROOT / "tests" / "cases"
VIEWS = BUILD / "test" / "loopcells"
RUNS = BUILD / "test" / "loopcells_runs"
WINDOW_RUN = BUILD / "test" / "loopcells_window"
VDD = 1.8


# synthetic waveforms

def trapezoid(time, rises, falls, low, high, edge):
    """A wave that ramps from low to high over edge at each rise, and back at each fall."""
    points = [(time[0], low)]
    for rise, fall in zip(rises, falls):
        points += [(rise, low), (rise + edge, high), (fall, high), (fall + edge, low)]
    points.append((time[-1], low))
    times, values = zip(*points)
    return np.interp(time, times, values)


def shifter_wave(high_ns=51.0, delay_ns=1.0, swing=VDD, vosc=0.77, stuck=False):
    """INP of 100 ns periods at VOSC, and OUT rising delay_ns after INP and staying high high_ns."""
    time = np.linspace(0, 500e-9, 50001)
    starts = np.arange(5) * 100e-9 + 10e-9
    inp = trapezoid(time, starts, starts + 49e-9, 0, vosc, 2e-9)
    if stuck:
        out = np.full_like(time, VDD)
    else:
        rises = starts + 1e-9 + delay_ns * 1e-9 - 0.1e-9
        out = trapezoid(time, rises, rises + high_ns * 1e-9, 0, swing, 0.2e-9)
    return {"time": time, "v(inp)": inp, "v(out)": out}


def detector_wave(lead_ns=2.0, least_ns=1.0, skip=None, longer=None):
    """REF and FB of 33 ns periods, REF leading by lead_ns, with the pulses that an ideal detector gives."""
    time = np.linspace(0, 200e-9, 40001)
    period = 1e-6 / loopcells.FREF_MHZ
    ref = np.arange(5) * period + 10e-9
    feedback = ref + lead_ns * 1e-9
    first, last = np.minimum(ref, feedback), np.maximum(ref, feedback)
    up_start, dn_start = ref, feedback
    up_end = dn_end = last + least_ns * 1e-9
    waves = {"time": time,
             "v(ref)": trapezoid(time, ref, ref + period / 2, 0, VDD, 0.1e-9),
             "v(fb)": trapezoid(time, feedback, feedback + period / 2, 0, VDD, 0.1e-9)}
    # the output named in longer stays high 0.5 ns past the other
    up = trapezoid(time, up_start, up_end + (0.5e-9 if longer == "up" else 0.0), 0, VDD, 0.05e-9)
    down = trapezoid(time, dn_start, dn_end + (0.5e-9 if longer == "dn" else 0.0), 0, VDD, 0.05e-9)
    if skip is not None:
        down = np.where((time > first[skip] - 1e-9) & (time < first[skip] + 10e-9), 0.0, down)
    return waves | {"v(up)": up, "v(dn)": down}


def pump_wave(currents, charge_fc=0.0, sense=1.0):
    """i(vctrl) of the pump bench: +up in each UP window, -down in each DN window, and zero-error cycles that each
    leave charge_fc (one value, or one for each pulse) on CTRL through a 1 ns pulse."""
    schedule = loopcells.pump_schedule()
    time = np.linspace(0, schedule["stop"], 200001)
    into = np.zeros_like(time)
    for (_level, (up_window, down_window)), (up, down) in zip(schedule["levels"], currents):
        into[(time >= up_window[0] - 10e-9) & (time <= up_window[1])] = sense * up * 1e-6
        into[(time >= down_window[0] - 10e-9) & (time <= down_window[1])] = -sense * down * 1e-6
    charges = np.broadcast_to(charge_fc, len(schedule["pulses"]))
    for start, charge in zip(schedule["pulses"], charges):
        into[(time >= start) & (time < start + 1e-9)] += charge * 1e-15 / 1e-9
    return {"time": time, "i(vctrl)": into}


# level shifter reader

def test_shifter_figures_against_hand():
    figures = loopcells.shifter_figures(shifter_wave(high_ns=51.0, delay_ns=1.0), 0.77, VDD, 150e-9)
    assert figures["toggles"]
    assert figures["duty_pct"] == pytest.approx(51.0, abs=0.05)
    assert figures["rise_delay_ns"] == pytest.approx(1.0, abs=0.02)
    # the output falls 2 ns after INP falls, because it stays high 51 ns against INP's 49 ns plus edges
    assert figures["fall_delay_ns"] == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("high_ns, passes", [(54.9, True), (55.1, False), (45.1, True), (44.9, False)])
def test_shifter_duty_limits(high_ns, passes):
    figures = loopcells.shifter_figures(shifter_wave(high_ns=high_ns), 0.77, VDD, 150e-9)
    assert loopcells.shifter_ok(figures) is passes


@pytest.mark.parametrize("swing_share, toggles", [(0.91, True), (0.89, False)])
def test_shifter_needs_full_swing(swing_share, toggles):
    figures = loopcells.shifter_figures(shifter_wave(swing=swing_share * VDD), 0.77, VDD, 150e-9)
    assert figures["toggles"] is toggles
    assert loopcells.shifter_ok(figures) is toggles


def test_stuck_shifter_does_not_toggle():
    figures = loopcells.shifter_figures(shifter_wave(stuck=True), 0.77, VDD, 150e-9)
    assert not figures["toggles"]
    assert not loopcells.shifter_ok(figures)


def test_window_past_the_run_fails():
    with pytest.raises(LoopCellsError, match="the run ends before"):
        loopcells.shifter_figures(shifter_wave(), 0.77, VDD, 600e-9)


# detector reader

@pytest.mark.parametrize("lead_ns", [2.0, -2.0, 0.0])
def test_detector_figures_against_hand(lead_ns):
    figures = loopcells.detector_figures(detector_wave(lead_ns=lead_ns), VDD, 40e-9, lead_ns * 1e-9)
    assert figures["up_ns"] == pytest.approx(1.0 + max(lead_ns, 0.0), abs=0.02)
    assert figures["dn_ns"] == pytest.approx(1.0 + max(-lead_ns, 0.0), abs=0.02)
    assert figures["difference_ns"] == pytest.approx(lead_ns, abs=0.02)
    assert figures["ok"]


def test_detector_with_swapped_sense_fails():
    # pulses of a detector that answers a REF lead with a wider DN
    waves = detector_wave(lead_ns=-2.0)
    waves["v(ref)"], waves["v(fb)"] = waves["v(fb)"], waves["v(ref)"]
    figures = loopcells.detector_figures(waves, VDD, 40e-9, 2e-9)
    assert figures["difference_ns"] == pytest.approx(-2.0, abs=0.02)
    assert not figures["ok"]


@pytest.mark.parametrize("least_ns, passes", [(0.27, True), (0.23, False)])
def test_detector_least_pulse(least_ns, passes):
    figures = loopcells.detector_figures(detector_wave(lead_ns=0.0, least_ns=least_ns), VDD, 40e-9, 0.0)
    assert figures["least_ns"] == pytest.approx(least_ns, abs=0.01)
    assert figures["ok"] is passes


@pytest.mark.parametrize("lead_ns, passes", [(2.24, True), (2.26, False), (1.76, True), (1.74, False)])
def test_detector_difference_tolerance(lead_ns, passes):
    figures = loopcells.detector_figures(detector_wave(lead_ns=lead_ns), VDD, 40e-9, 2e-9)
    assert figures["ok"] is passes


@pytest.mark.parametrize("longer", ["up", "dn"])
def test_detector_least_pulse_either_output(longer):
    figures = loopcells.detector_figures(detector_wave(lead_ns=0.0, least_ns=0.5, longer=longer), VDD, 40e-9, 0.0)
    assert figures["least_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["difference_ns"] == pytest.approx(0.5 if longer == "up" else -0.5, abs=0.01)


def test_detector_dead_zone_fails():
    figures = loopcells.detector_figures(detector_wave(lead_ns=0.0, skip=3), VDD, 40e-9, 0.0)
    assert figures["least_ns"] == 0.0
    assert not figures["ok"]


@pytest.mark.parametrize("first, second", [(1.0, 0.6), (0.6, 1.0)])
def test_pulse_widths_are_each_period_own(first, second):
    time = np.linspace(0, 100e-9, 10001)
    wave = trapezoid(time, [10e-9, 60e-9], [10e-9 + first * 1e-9, 60e-9 + second * 1e-9], 0, VDD, 0.01e-9)
    widths = loopcells.pulse_widths(time, wave, VDD / 2, [5e-9, 55e-9, 95e-9])
    assert widths == pytest.approx([first * 1e-9, second * 1e-9], abs=2e-11)


def test_unfinished_pulse_fails():
    time = np.linspace(0, 100e-9, 10001)
    wave = trapezoid(time, [90e-9], [120e-9], 0, VDD, 0.1e-9)
    with pytest.raises(LoopCellsError, match="does not end in the run"):
        loopcells.pulse_widths(time, wave, VDD / 2, [85e-9, 99e-9])


# pump reader

def test_pump_figures_against_hand():
    currents = [(7.5, 7.8), (7.8, 7.8), (8.1, 7.8)]
    figures = loopcells.pump_figures(pump_wave(currents, charge_fc=3.0), loopcells.pump_schedule())
    assert [row["up_ua"] for row in figures["rows"]] == pytest.approx([7.5, 7.8, 8.1], abs=1e-3)
    assert [row["dn_ua"] for row in figures["rows"]] == pytest.approx([7.8, 7.8, 7.8], abs=1e-3)
    assert figures["rows"][0]["mismatch_pct"] == pytest.approx(100 * -0.3 / 7.65, abs=0.02)
    assert figures["charge_fc"] == pytest.approx(3.0, abs=0.05)
    assert figures["swing_fc"] == pytest.approx(3.0, abs=0.05)
    assert loopcells.pump_ok(figures, 7.8)


@pytest.mark.parametrize("currents, worst", [
    ([(7.3, 7.8), (7.8, 7.8), (8.1, 7.8)], 100 * -0.5 / 7.55),
    ([(8.3, 7.8), (7.8, 7.8), (7.5, 7.8)], 100 * 0.5 / 8.05),
])
def test_pump_worst_mismatch_either_order(currents, worst):
    figures = loopcells.pump_figures(pump_wave(currents), loopcells.pump_schedule())
    assert figures["worst_mismatch_pct"] == pytest.approx(worst, abs=0.02)


@pytest.mark.parametrize("up, passes", [(8.6, True), (8.7, False), (7.1, True), (7.0, False)])
def test_pump_mismatch_limit(up, passes):
    # 8.6 and 7.1 uA against 7.8 uA are 9.8 % and -9.4 %, 8.7 and 7.0 uA are 10.9 % and -10.8 %
    figures = loopcells.pump_figures(pump_wave([(up, 7.8), (7.8, 7.8), (7.8, 7.8)]), loopcells.pump_schedule())
    assert loopcells.pump_ok(figures, 7.8) is passes


@pytest.mark.parametrize("charge_fc, passes", [(255.0, True), (262.0, False), (-255.0, True), (-262.0, False)])
def test_pump_charge_limit(charge_fc, passes):
    # 7.8 uA over one 30 MHz cycle is 260 fC
    assert loopcells.pump_charge_fc(7.8) == pytest.approx(260.0)
    figures = loopcells.pump_figures(pump_wave([(7.8, 7.8)] * 3, charge_fc=charge_fc), loopcells.pump_schedule())
    assert loopcells.pump_ok(figures, 7.8) is passes


@pytest.mark.parametrize("charges", [(0.0, 40.0, -90.0), (0.0, -90.0, 40.0)])
def test_pump_largest_cycle_charge_either_order(charges):
    # the first pulse opens the bench's cycles and is not counted
    figures = loopcells.pump_figures(pump_wave([(7.8, 7.8)] * 3, charge_fc=charges), loopcells.pump_schedule())
    assert figures["charge_fc"] == pytest.approx(-90.0, abs=0.5)
    assert figures["swing_fc"] == pytest.approx(90.0, abs=0.5)


def test_pump_with_swapped_sense_fails():
    # a pump whose UP sinks from CTRL and whose DN sources into it
    figures = loopcells.pump_figures(pump_wave([(7.8, 7.8)] * 3, sense=-1.0), loopcells.pump_schedule())
    assert [(row["up_ua"], row["dn_ua"]) for row in figures["rows"]] == [pytest.approx((-7.8, -7.8), abs=1e-3)] * 3
    assert not loopcells.pump_ok(figures, 7.8)


def test_pump_run_too_short_fails():
    waves = pump_wave([(7.8, 7.8)] * 3)
    short = waves["time"] < 300e-9
    with pytest.raises(LoopCellsError, match="does not hold the window"):
        loopcells.pump_figures({name: values[short] for name, values in waves.items()}, loopcells.pump_schedule())


# data files

def test_garbled_data_fails():
    with pytest.raises(LoopCellsError, match="line 3 is garbled"):
        loopcells.read(CASES / "loopcells_garbled.txt", ["v(inp0)", "v(out0)"])


def test_missing_column_fails():
    with pytest.raises(LoopCellsError, match=r"no column v\(up0\)"):
        loopcells.read(CASES / "loopcells_no_up.txt", ["v(ref0)", "v(fb0)", "v(up0)"])


def test_missing_data_fails(tmp_path):
    with pytest.raises(LoopCellsError, match="no such file"):
        loopcells.read(tmp_path / "data.txt", ["v(inp0)"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LoopCellsError, match="no such netlist"):
        loopcells.jobs(tmp_path / "cells", tmp_path / "runs", ("tt",))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="no corner 'nocorner'"):
        loopcells.jobs(tmp_path / "cells", tmp_path / "runs", ("nocorner",))


# sizing

def test_shifter_input_overpowers_series_pfet_at_every_corner():
    sizes = loopcells.shifter_sizes()
    nfet, pfet = sizes["input_n"], sizes["series_p"]
    low = loopcells.VOSC_RANGE[0]
    ratios = []
    for corner in map(corners.named, loopcells.CHECK_CORNERS):
        n_table = characterise.load(kit.NFET, corner.process, corner.temp)
        p_table = characterise.load(kit.PFET, corner.process, corner.temp)
        pull_down = nfet["nf"] * n_table.lookup("id", w=nfet["w"] / nfet["nf"], l=nfet["l"], vgs=low,
                                                 vds=corner.vdd / 2)
        pull_up = p_table.lookup("id", w=pfet["w"], l=pfet["l"], vgs=corner.vdd - low, vds=corner.vdd / 2)
        ratios.append(pull_down / pull_up)
    assert min(ratios) >= loopcells.SHIFTER_RATIO * 0.97
    assert min(ratios) <= loopcells.SHIFTER_RATIO * 1.1


def test_pump_devices_follow_the_current():
    small, large = loopcells.pump_sizes(7.8), loopcells.pump_sizes(15.6)
    for role in ("reference_n", "sink_n", "reference_p", "source_p"):
        assert large[role]["w"] == pytest.approx(2 * small[role]["w"], rel=0.03)
        assert large[role]["l"] == small[role]["l"]
    assert large["switch_p"]["w"] == pytest.approx(2 * small["switch_p"]["w"], rel=0.03)


def pump_diode(table, diode, current):
    """Gate-source voltage (V) at which a diode carries current (A)."""
    return loop.gate_voltage(lambda vgs: loop.device_current(table, diode, vgs=vgs, vds=vgs), current, 0.1, 1.9)


@pytest.mark.parametrize("ctrl_v", loopcells.CTRL_LEVELS)
def test_pump_copies_match_their_diodes_at_ctrl(ctrl_v):
    corner = corners.named("tt")
    nfet = characterise.load(kit.NFET, corner.process, corner.temp)
    pfet = characterise.load(kit.PFET, corner.process, corner.temp)
    sizes = loopcells.pump_sizes(7.8, ctrl_v=ctrl_v)

    # the sink's drain at CTRL, the source's drain VDD - CTRL below its source
    vgs = pump_diode(nfet, sizes["reference_n"], 7.8e-6)
    vsg = pump_diode(pfet, sizes["reference_p"], 7.8e-6)
    sink = loop.device_current(nfet, sizes["sink_n"], vgs=vgs, vds=ctrl_v)
    source = loop.device_current(pfet, sizes["source_p"], vgs=vsg, vds=corner.vdd - ctrl_v)
    # sized for a level 0.15 V away, the sink is 1.1 % or more off
    assert (sink, source) == (pytest.approx(7.8e-6, rel=0.006), pytest.approx(7.8e-6, rel=0.006))


def test_pump_copies_follow_ctrl():
    low, high = (loopcells.pump_sizes(7.8, ctrl_v=level) for level in (0.65, 0.95))

    def share(sizes, copy, diode):
        return sizes[copy]["w"] / sizes[diode]["w"]

    # a higher CTRL gives the sink more drain voltage than its diode and the source less
    assert share(high, "sink_n", "reference_n") < share(low, "sink_n", "reference_n")
    assert share(high, "source_p", "reference_p") > share(low, "source_p", "reference_p")
    assert loopcells.pump_sizes(7.8) == loopcells.pump_sizes(7.8, ctrl_v=loopcells.CTRL_V)
    assert loopcells.sizes(7.8, ctrl_v=0.95)["charge_pump"] == high


@pytest.mark.parametrize("current_ua", [1.5, 7.8, 40.0])
def test_pump_switches_are_the_loop_stage_switches(current_ua):
    sizes = loopcells.pump_sizes(current_ua)
    switches = loop.switch_widths(current_ua * 1e-6)
    assert (sizes["switch_n"], sizes["switch_p"]) == (switches["switch_n"], switches["switch_p"])
    assert (sizes["switch_n"]["model"], sizes["switch_p"]["model"]) == (kit.NFET, kit.PFET)


@pytest.mark.parametrize("current_ua, ctrl_v", [(loopcells.PUMP_UA, loopcells.CTRL_V), (2.887, 0.82)])
def test_fast_pump_is_the_pump_at_the_fast_ratio(current_ua, ctrl_v):
    sizes = loopcells.sizes(current_ua, ctrl_v=ctrl_v)
    assert sizes["charge_pump"] == loopcells.pump_sizes(current_ua, ctrl_v=ctrl_v)
    first = loopcells.pump_sizes(current_ua, ctrl_v=ctrl_v)
    assert sizes["fast_pump"] == {role: loop.scaled(entry, loop.FAST_RATIO) for role, entry in first.items()}
    for role in ("reference_n", "sink_n", "reference_p", "source_p"):
        assert sizes["fast_pump"][role]["w"] == pytest.approx(loop.FAST_RATIO * sizes["charge_pump"][role]["w"],
                                                              rel=0.03), role


def test_window_sizes():
    window, detector = loopcells.window_sizes(), loopcells.detector_sizes()
    assert set(window) == {"inverter_n", "inverter_p", "nand2_n", "nand2_p", "window_n", "window_p"}
    for role in ("inverter_n", "inverter_p", "nand2_n", "nand2_p"):
        assert window[role] == detector[role], role

    # the chain's inverters are the detector's, drawn long
    for role, model in (("n", kit.NFET), ("p", kit.PFET)):
        entry = window[f"window_{role}"]
        assert (entry["model"], entry["l"]) == (model, loopcells.WINDOW_L)
        assert (entry["w"], entry["nf"]) == (detector[f"inverter_{role}"]["w"], 1)


def test_every_cell_has_sizes_pins_and_a_title():
    cells = set(loopcells.CELL_DEVICES)
    assert set(loopcells.sizes()) == set(loopcells.CELL_PINS) == set(loopcells.TITLES) == cells
    assert {"window", "fast_pump"} <= cells
    assert loopcells.CELL_DEVICES["fast_pump"]() == loopcells.CELL_DEVICES["charge_pump"]()
    assert loopcells.CELL_PINS["fast_pump"] == loopcells.CELL_PINS["charge_pump"]


def test_pump_current_must_be_positive():
    with pytest.raises(LoopCellsError, match="must be positive"):
        loopcells.pump_sizes(0.0)


def test_device_fingers():
    assert loopcells.device(kit.NFET, 9.6, 0.15) == {"model": kit.NFET, "w": 9.6, "l": 0.15, "nf": 3}
    assert loopcells.device(kit.NFET, 4.0, 0.15)["nf"] == 1
    assert loopcells.device(kit.PFET, 0.1, 0.15)["w"] == kit.MIN_W


# netlists

def parse(text):
    """Kit devices of the one subcircuit of a netlist, as (name, model, drain, gate, source, body, parameters)."""
    text = re.sub(r"'[^']*'", lambda found: found.group(0).replace(" ", ""), text)
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    ports, found = None, []
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            ports = tokens[2:]
        elif tokens[0].lower() != ".ends":
            nodes = [token for token in tokens[1:] if "=" not in token]
            parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            found.append((tokens[0], nodes[4], *nodes[:4], parameters))
    return ports, found


@pytest.fixture(scope="module")
def emitted():
    sizes = loopcells.sizes()
    shutil.rmtree(VIEWS, ignore_errors=True)
    loopcells.views(sizes, VIEWS)
    return sizes


@pytest.mark.parametrize("cell", list(loopcells.CELL_DEVICES))
@pytest.mark.parametrize("kind", ["lvs", "sim"])
def test_netlist_matches_sizing(emitted, cell, kind):
    path = VIEWS / f"{cell}.spice" if kind == "lvs" else VIEWS / emit.SIMULATION / f"{cell}.spice"
    ports, found = parse(path.read_text())
    assert ports == [name for name, _direction in loopcells.CELL_PINS[cell]]

    wanted = sorted((f"X{name}", emitted[cell][role]["model"], drain, gate, source, body, emitted[cell][role]["w"],
                     emitted[cell][role]["l"], emitted[cell][role]["nf"])
                    for name, role, gate, drain, source, body in loopcells.CELL_DEVICES[cell]())
    got = sorted((name, model, drain, gate, source, body, float(parameters["W"]), float(parameters["L"]),
                  int(parameters["nf"])) for name, model, drain, gate, source, body, parameters in found)
    assert got == wanted
    assert len({entry[0] for entry in got}) == len(got)
    if kind == "sim":
        for *_nodes, parameters in found:
            assert {"ad", "as", "pd", "ps"} <= set(parameters)


def test_device_counts(emitted):
    counts = {cell: len(parse((VIEWS / f"{cell}.spice").read_text())[1]) for cell in loopcells.CELL_DEVICES}
    # six NAND gates a flip-flop, the reset NAND, the delay chain and four output inverters; for the window, two
    # chains, two NAND gates and DN's inverter
    assert counts == {"level_shifter": 10, "pfd": 2 * (3 * 4 + 3 * 6) + 4 + 2 * loopcells.DELAY_STAGES + 4 * 2,
                      "charge_pump": 10, "window": 2 * 2 * loopcells.WINDOW_STAGES + 2 * 4 + 2, "fast_pump": 10}


def settle(found, fixed):
    """Logic levels of a static CMOS netlist's nets with those of fixed held: a net is high where pfets whose gates
    are low join it to a high held net, and low where nfets whose gates are high join it to a low held net."""
    free = {net for entry in found for net in (entry[2], entry[4])} - set(fixed)
    levels = dict(fixed)
    for _round in range(len(free) + 1):
        found_levels = {}
        for net in free:
            reached = set()
            for level, model in ((1, kit.PFET), (0, kit.NFET)):
                seen, edge = {net}, [net]
                while edge:
                    here = edge.pop()
                    if here in fixed:
                        if fixed[here] == level:
                            reached.add(level)
                        continue
                    for _name, kind, drain, gate, source, _body, _p in found:
                        if kind == model and levels.get(gate) == 1 - level and here in (drain, source):
                            other = source if here == drain else drain
                            if other not in seen:
                                seen.add(other)
                                edge.append(other)
            assert len(reached) < 2, f"{net} is driven both ways with {fixed}"
            if reached:
                found_levels[net] = reached.pop()
        if found_levels.items() <= levels.items():
            return levels
        levels |= found_levels
    raise AssertionError(f"the levels do not settle with {fixed}")


def chain(found, start):
    """The nets of the inverter chain from start, each the output of the one inverter whose input is the net
    before."""
    nets = [start]
    while True:
        gated = {(kind, drain, source) for _name, kind, drain, gate, source, _body, _p in found if gate == nets[-1]}
        outputs = [drain for kind, drain, source in gated
                   if (kind, source) == (kit.PFET, "VDD") and (kit.NFET, drain, "VSS") in gated]
        if len(outputs) != 1:
            return nets
        nets += outputs


def test_window_netlist(emitted):
    ports, found = parse((VIEWS / "window.spice").read_text())
    assert ports == ["UP", "DN", "UPBF", "DNF", "VDD", "VSS"]

    # each input runs through WINDOW_STAGES long inverters, and only those devices are long
    long = emitted["window"]["window_n"]["l"]
    delayed = {}
    for signal in ("UP", "DN"):
        nets = chain(found, signal)
        assert len(nets) >= loopcells.WINDOW_STAGES + 1, signal
        delayed[signal] = nets[loopcells.WINDOW_STAGES]
        on_chain = [entry for entry in found if entry[3] in nets[:loopcells.WINDOW_STAGES]]
        assert len(on_chain) == 2 * loopcells.WINDOW_STAGES + 2, signal
    gates = [entry[3] for entry in found if float(entry[6]["L"]) == long]
    assert len(gates) == 2 * 2 * loopcells.WINDOW_STAGES
    assert set(gates) == {net for signal in ("UP", "DN") for net in chain(found, signal)[:loopcells.WINDOW_STAGES]}
    assert delayed == {"UP": "UPD", "DN": "DND"}

    # in steady state the outputs follow the inputs
    for up, down in itertools.product((0, 1), repeat=2):
        levels = settle(found, {"VDD": 1, "VSS": 0, "UP": up, "DN": down})
        assert (levels["UPD"], levels["DND"], levels["UPBF"], levels["DNF"]) == (up, down, 1 - up, down)

    # UPBF is low and DNF high only where both the input and its delayed copy are high
    for now, before in itertools.product((0, 1), repeat=2):
        levels = settle(found, {"VDD": 1, "VSS": 0, "UP": now, "UPD": before, "DN": now, "DND": before})
        assert (levels["UPBF"], levels["DNF"]) == (1 - (now and before), now and before), (now, before)


def test_pump_switches_have_the_right_sense(emitted):
    ports, found = parse((VIEWS / "charge_pump.spice").read_text())
    assert ports == ["UPB", "DN", "IBN", "CTRL", "VDD", "VSS"]
    by_name = {name: (model, drain, gate, source) for name, model, drain, gate, source, _body, _p in found}
    # UPB low turns on a pfet over the source into CTRL, DN high an nfet under the sink from CTRL
    assert by_name["XMPS"] == (kit.PFET, "PS", "UPB", "VDD")
    assert by_name["XMPK"][1:4:2] == ("CTRL", "PS")
    assert by_name["XMNS"] == (kit.NFET, "NS", "DN", "VSS")
    assert by_name["XMNK"][1:4:2] == ("CTRL", "NS")


def pwl_corners(text, name):
    """Times and values of a PWL source of a deck."""
    [line] = [line for line in text.splitlines() if line.split()[:1] == [name]]
    found = re.fullmatch(rf"{name} \S+ 0 PWL\((.*)\)", line)
    assert found, f"{name} is not a PWL source: {line}"
    values = [float(value) for value in found[1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_pump_deck_drives_each_switch_in_its_window():
    corner = corners.named("tt")
    text = loopcells.pump_deck(corner, "models.lib", "charge_pump.spice", 7.8)
    lines = text.splitlines()
    assert "XDUT UPB DN IBN CTRL VDD VSS charge_pump" in lines
    assert "IBIAS VDD IBN 7.8u" in lines
    waves = {name: pwl_corners(text, name) for name in ("VCTRL", "VUPB", "VDN")}

    def level(name, start, end):
        """The one value that a source holds from start to end."""
        values = np.interp(np.linspace(start, end, 41)[1:-1], *waves[name])
        assert np.ptp(values) == 0, f"{name} moves between {start * 1e9:.1f} and {end * 1e9:.1f} ns"
        return float(values[0])

    # UP on takes UPB low with DN low, DN on takes both high
    schedule = loopcells.pump_schedule(corner.vdd)
    for ctrl, (up_window, down_window) in schedule["levels"]:
        assert [level(name, *up_window) for name in waves] == [pytest.approx(ctrl), 0.0, 0.0]
        assert [level(name, *down_window) for name in waves] == [pytest.approx(ctrl), corner.vdd, corner.vdd]
        after = down_window[1] + 10e-9
        assert [level(name, after, after + 40e-9) for name in waves] == [pytest.approx(ctrl), corner.vdd, 0.0]

    # each zero-error pulse turns both on together at the locked level
    for start in schedule["pulses"]:
        on = start + loopcells.CLOCK_EDGE_S
        pulse = [level(name, on, on + loopcells.PUMP_PULSE_S) for name in waves]
        assert pulse == [pytest.approx(loopcells.CTRL_V), 0.0, corner.vdd]


def test_unknown_kit_fails(monkeypatch, emitted):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        loopcells.views(emitted, BUILD / "test" / "loopcells_nokit")


# ngspice at tt

SHIFTER_INDEX = loopcells.SHIFTER_CASES.index((1.14, 70.0))


def ngspice_measures():
    """ngspice's own measures of the fifth edges of the shifter copy at 1.14 V and 70 MHz, and its integral of
    the CTRL source's current over the pump's last zero-error cycle, added to the check's decks."""
    index = SHIFTER_INDEX
    start, end = loopcells.pump_schedule()["cycles"][-1]
    return {
        "level_shifter": (f".meas tran rise TRIG v(inp{index}) VAL=0.57 RISE=5 TARG v(out{index}) VAL=0.9 RISE=5\n"
                          f".meas tran fall TRIG v(inp{index}) VAL=0.57 FALL=5 TARG v(out{index}) VAL=0.9 FALL=5\n"
                          f".meas tran high TRIG v(out{index}) VAL=0.9 RISE=5 TARG v(out{index}) VAL=0.9 FALL=5\n"
                          f".meas tran period TRIG v(out{index}) VAL=0.9 RISE=5 TARG v(out{index}) VAL=0.9 RISE=6\n"),
        "charge_pump": f".meas tran charge INTEG i(vctrl) FROM={start:.6g} TO={end:.6g}\n",
    }


def measured(job, names):
    log = (job.folder / "ngspice.log").read_text()
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        assert match, f"{job.folder / 'ngspice.log'} has no measure {name}"
        found[name] = float(match[1])
    return found


@pytest.fixture(scope="module")
def simulated(emitted):
    shutil.rmtree(RUNS, ignore_errors=True)
    found = loopcells.jobs(VIEWS, RUNS, ("tt",))
    measures = ngspice_measures()
    for job in found:
        if job.cell in measures:
            deck = job.folder / "deck.sp"
            deck.write_text(deck.read_text().replace("\n.control", measures[job.cell] + "\n.control"))
    results = loopcells.run_jobs(found)
    return {job.cell: (job, figures) for job, (figures, _cpu) in zip(found, results)}


def test_shifter_at_tt(simulated):
    job, figures = simulated["level_shifter"]
    assert job.cases == loopcells.SHIFTER_CASES
    for result in figures:
        assert loopcells.shifter_ok(result)


def test_shifter_against_ngspice_measure(simulated):
    job, figures = simulated["level_shifter"]
    found = measured(job, ("rise", "fall", "high", "period"))
    result = figures[SHIFTER_INDEX]
    assert result["rise_delay_ns"] == pytest.approx(found["rise"] * 1e9, abs=0.02)
    assert result["fall_delay_ns"] == pytest.approx(found["fall"] * 1e9, abs=0.02)
    assert result["duty_pct"] == pytest.approx(100 * found["high"] / found["period"], abs=0.5)


def test_detector_at_tt(simulated):
    _job, figures = simulated["pfd"]
    zero, lead, lag = figures
    assert zero["least_ns"] >= loopcells.MIN_PULSE_NS
    assert lead["difference_ns"] == pytest.approx(2.0, abs=0.1)
    assert lag["difference_ns"] == pytest.approx(-2.0, abs=0.1)
    assert all(result["ok"] for result in figures)


def test_pump_charge_against_ngspice_measure(simulated):
    job, [figures] = simulated["charge_pump"]
    [cycle] = loopcells.pump_schedule()["cycles"][-1:]
    last = loopcells.pump_figures(loopcells.read(job.folder / "data.txt", ["i(vctrl)"]),
                                  {**loopcells.pump_schedule(), "cycles": [cycle]})
    assert last["charge_fc"] == pytest.approx(measured(job, ("charge",))["charge"] * 1e15, abs=0.3)
    # less than twice what the UP pulse alone would leave
    pulse_fc = loopcells.PUMP_UA * loopcells.PUMP_PULSE_S * 1e9
    assert abs(figures["charge_fc"]) < 2 * pulse_fc


def test_pump_at_tt(simulated):
    job, [figures] = simulated["charge_pump"]
    assert job.cases == (loopcells.PUMP_UA,)
    # the mirrors copy the bias into both the source and the sink, at every level of CTRL
    assert [row["ctrl_v"] for row in figures["rows"]] == list(loopcells.CTRL_LEVELS)
    for row in figures["rows"]:
        assert row["up_ua"] == pytest.approx(loopcells.PUMP_UA, rel=0.1), row["ctrl_v"]
        assert row["dn_ua"] == pytest.approx(loopcells.PUMP_UA, rel=0.1), row["ctrl_v"]
    assert loopcells.pump_ok(figures, loopcells.PUMP_UA)


# the window in ngspice at tt

WINDOW_SHORT_S = 2e-9
WINDOW_LONG_S = 20e-9
# input, output, active level of the output, and the starts of a short and a long pulse
WINDOW_CASES = [("UP", "UPBF", 0, 10e-9, 30e-9), ("DN", "DNF", 1, 70e-9, 90e-9)]
WINDOW_STOP_S = 130e-9
WINDOW_VECTORS = ("v(up)", "v(dn)", "v(upbf)", "v(dnf)")


def window_deck(corner, library, netlist):
    text = loopcells.header(f"acquisition window at {corner.name}, a short and a long pulse on UP, then on DN",
                            corner, library, netlist)
    edge, vdd = loopcells.CLOCK_EDGE_S, corner.vdd
    for signal, _output, _active, short, long in WINDOW_CASES:
        points = [(0, 0)]
        for start, length in ((short, WINDOW_SHORT_S), (long, WINDOW_LONG_S)):
            points += [(start, 0), (start + edge, vdd), (start + edge + length, vdd), (start + 2 * edge + length, 0)]
        text += f"V{signal} {signal} 0 PWL({loopcells.pwl(points)})\n"
    text += ("XDUT UP DN UPBF DNF VDD VSS window\n"
             + "".join(f"C{net} {net} 0 {loopcells.LOAD_F:g}\n" for net in ("UPBF", "DNF")))
    return text + loopcells.footer(20e-12, WINDOW_STOP_S, WINDOW_VECTORS)


@pytest.fixture(scope="module")
def window_run(emitted):
    shutil.rmtree(WINDOW_RUN, ignore_errors=True)
    library = kit.run_folder(WINDOW_RUN)
    corner = corners.named("tt")
    (WINDOW_RUN / "deck.sp").write_text(window_deck(corner, library, VIEWS / emit.SIMULATION / "window.spice"))
    kit.batch(WINDOW_RUN, "deck.sp", "ngspice.log", LoopCellsError)
    return loopcells.read(WINDOW_RUN / "data.txt", WINDOW_VECTORS), corner.vdd


def pulses(time, wave, threshold, start, end):
    """Starts and ends (s) of the pulses above threshold that begin between start and end."""
    rises, falls = rising_crossings(time, wave, threshold), falling_crossings(time, wave, threshold)
    rises = rises[(rises >= start) & (rises < end)]
    return [(rise, falls[falls > rise][0]) for rise in rises]


@pytest.mark.parametrize("signal, output, active, short, long", WINDOW_CASES, ids=["UP", "DN"])
def test_window_passes_only_pulses_longer_than_its_delay_at_tt(window_run, signal, output, active, short, long):
    columns, vdd = window_run
    time, given = columns["time"], columns[f"v({signal.lower()})"]
    # the output as a wave that is high while the window passes the input on
    passed = columns[f"v({output.lower()})"] if active else vdd - columns[f"v({output.lower()})"]

    # the short pulse leaves the output where it idles
    inside = (time > short - 1e-9) & (time < long - 1e-9)
    assert pulses(time, given, vdd / 2, short - 1e-9, long - 1e-9)
    assert passed[inside].max() < 0.1 * vdd

    [(rise, fall)] = pulses(time, given, vdd / 2, long - 1e-9, long + 1e-9)
    [(begin, end)] = pulses(time, passed, vdd / 2, long - 1e-9, WINDOW_STOP_S)
    delay = begin - rise
    assert 3e-9 <= delay <= 10e-9, f"{output} follows {signal} by {delay * 1e9:.2f} ns"
    assert delay > WINDOW_SHORT_S
    assert end - begin == pytest.approx(fall - rise - delay, abs=0.3e-9)
    assert end - fall < 0.3e-9


def test_window_outputs_stay_idle_while_the_other_input_pulses_at_tt(window_run):
    columns, vdd = window_run
    time = columns["time"]
    up_part = time < WINDOW_CASES[1][3] - 1e-9
    assert columns["v(dnf)"][up_part].max() < 0.1 * vdd
    assert columns["v(upbf)"][~up_part].min() > 0.9 * vdd


# the loop stage's pump current

def test_pump_current_from_the_loop_table(tmp_path):
    (tmp_path / "column.json").write_text(json.dumps({"pump_a": 7.758e-6}))
    assert loopcells.loop_pump_ua(tmp_path / "column.json") == pytest.approx(7.758)


@pytest.mark.parametrize("text, message", [
    (None, "no loop table; run 'ringsizer loop' first"),
    ("{", "garbled loop table"),
    ('{"pump": 7.8e-6}', "garbled loop table"),
    ('{"pump_a": 0}', "the pump current is 0, not a positive number"),
    ('{"pump_a": true}', "the pump current is True, not a positive number"),
])
def test_bad_loop_table_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "column.json").write_text(text)
    with pytest.raises(loopcells.LoopCellsError, match=message):
        loopcells.loop_pump_ua(tmp_path / "column.json")
