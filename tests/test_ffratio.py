import copy
import json
import math
import shutil

import numpy as np
import pytest

from ringsizer import BUILD, ROOT, corners, emit, ffratio, kit, ringsim, size

DESIGN = ROOT / "tests" / "cases" / "ff_column.toml"
# made-up edges in the latch-up stage's format
EDGES = ROOT / "tests" / "cases" / "ff_edges.json"
STAGES = 24
VOSC = 0.9


@pytest.fixture
def sizing():
    return size.size(DESIGN)


def time_axis(stop=400e-9, seed=5):
    generator = np.random.default_rng(seed)
    return np.cumsum(generator.uniform(10e-12, 30e-12, int(stop / 20e-12)))


def oscillating(time, frequency=60e6, amplitude=1.0):
    columns = {"time": time, ringsim.VOSC: np.full_like(time, VOSC)}
    for index, name in enumerate(ringsim.cycle(STAGES)):
        phase = 2 * np.pi * (frequency * time - index / (2 * STAGES))
        columns[name] = VOSC * (0.5 + 0.5 * amplitude * np.tanh(8 * np.sin(phase)))
    return columns


def static(time, levels):
    columns = {"time": time, ringsim.VOSC: np.full_like(time, VOSC)}
    for name, level in zip(ringsim.cycle(STAGES), levels):
        columns[name] = np.full_like(time, level)
    return columns


def differential(shift=0):
    """P high and N low, with the two walls moved shift places along the cycle."""
    return np.roll([0.98 * VOSC] * STAGES + [0.02 * VOSC] * STAGES, shift)


def common():
    """P(k) equal to N(k), alternating along the ring."""
    half = [(0.97 if k % 2 == 0 else 0.03) * VOSC for k in range(STAGES)]
    return half + half


def judged(columns):
    return ringsim.verdict(columns, STAGES, columns["time"][-1] / 2)


# verdict

def test_oscillating_ring():
    figures = judged(oscillating(time_axis()))
    assert figures["verdict"] == "oscillating"
    assert figures["edges"] == 1
    assert figures["f_mhz"] == pytest.approx(60, rel=1e-3)


@pytest.mark.parametrize("shift", [0, 5, 30])
def test_differential_latch(shift):
    figures = judged(static(time_axis(), differential(shift)))
    assert figures["verdict"] == "latched_differential"
    assert figures["changes"] == 2


def test_common_latch():
    figures = judged(static(time_axis(), common()))
    assert figures["verdict"] == "latched_common"
    assert figures["changes"] == 2 * STAGES


def test_ring_still_moving_is_undecided():
    time = time_axis()
    columns = static(time, differential())
    # a wall that creeps along without a crossing of P0
    columns["v(p12)"] = VOSC * (0.98 - 0.9 * time / time[-1])
    figures = judged(columns)
    assert figures["crossings"] == 0
    assert figures["verdict"] == "undecided"


def test_ring_that_stops_in_the_window_is_undecided():
    time = time_axis()
    columns = oscillating(time)
    stop = time > 0.8 * time[-1]
    for name in ringsim.cycle(STAGES):
        columns[name][stop] = columns[name][np.argmax(stop)]
    assert judged(columns)["verdict"] == "undecided"


def test_nodes_at_the_midpoint_are_undecided():
    figures = judged(static(time_axis(), [0.52 * VOSC] * (2 * STAGES)))
    assert figures["changes"] == 0
    assert figures["verdict"] == "undecided"


@pytest.mark.parametrize("share, found", [(ringsim.STATIC_SHARE * 0.99, "latched_common"),
                                          (ringsim.STATIC_SHARE * 1.01, "undecided")])
def test_static_share(share, found):
    time = time_axis()
    columns = static(time, common())
    # the window is the second half of the run
    columns["v(n7)"] = columns["v(n7)"] + share * VOSC * np.clip(2 * time / time[-1] - 1, 0, 1)
    assert judged(columns)["verdict"] == found


@pytest.mark.parametrize("swing, found", [(ringsim.SWING_SHARE + 0.01, "oscillating"),
                                          (ringsim.SWING_SHARE - 0.01, "undecided")])
def test_swing_share(swing, found):
    figures = judged(oscillating(time_axis(), amplitude=swing))
    assert figures["swing"] == pytest.approx(swing, abs=1e-3)
    assert figures["verdict"] == found


def test_window_after_the_end_fails():
    columns = oscillating(time_axis())
    with pytest.raises(ringsim.RingsimError, match="before its window opens"):
        ringsim.verdict(columns, STAGES, columns["time"][-1] * 2)


# data files

def run_for(tmp_path, start="forced_common"):
    return ringsim.Run(tmp_path / "cco_column.spice", STAGES, "tt", 27, 1.8, 24e-6,
                       ringsim.verdict_stop(STAGES, 24e-6), start, 0.93)


def test_data_file_round_trip(tmp_path):
    run = run_for(tmp_path)
    columns = static(np.linspace(0, run.stop_s, 2000), common())
    names = list(columns)
    np.savetxt(tmp_path / ringsim.DATA, np.column_stack([columns[name] for name in names]), fmt="%.10e",
               header=" ".join(names), comments="")
    assert ringsim.judge_folder(run, tmp_path)["verdict"] == "latched_common"


def test_missing_data_fails(tmp_path):
    with pytest.raises(ringsim.RingsimError, match="ring.txt: no such file"):
        ringsim.judge_folder(run_for(tmp_path), tmp_path)


def test_garbled_data_fails(tmp_path):
    run = run_for(tmp_path)
    columns = static(np.linspace(0, run.stop_s, 200), common())
    names = list(columns)
    np.savetxt(tmp_path / ringsim.DATA, np.column_stack([columns[name] for name in names]), fmt="%.10e",
               header=" ".join(names), comments="")
    lines = (tmp_path / ringsim.DATA).read_text().splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    (tmp_path / ringsim.DATA).write_text("\n".join(lines) + "\n")
    with pytest.raises(ringsim.RingsimError, match="ring.txt: line 31 is garbled"):
        ringsim.judge_folder(run, tmp_path)


def test_edges_file():
    edges = ffratio.load_edges(EDGES)
    assert edges["tt"] == {"current_ua": 24.0, "lower_um": 0.07, "upper_um": None}
    assert ffratio.load_edges(EDGES, "full")["ss_hot"]["upper_um"] == 2.2


def test_missing_edges_file_fails(tmp_path):
    with pytest.raises(ffratio.FfratioError, match="column.json: no such edges file"):
        ffratio.load_edges(tmp_path / "column.json")


def test_garbled_edges_file_fails(tmp_path):
    (tmp_path / "column.json").write_text(EDGES.read_text().replace('"corners": {', '"corners": {{', 1))
    with pytest.raises(ffratio.FfratioError, match="column.json: garbled edges file"):
        ffratio.load_edges(tmp_path / "column.json")


@pytest.mark.parametrize("old, new, message", [('"upper_um": 2.0', '"upper_um": -2.0', "upper_um = -2.0"),
                                               ('"lower_um": 0.08', '"lower_um": "0.08"', "lower_um = '0.08'"),
                                               ('"ff_cold"', '"ff_hot"', "corner ff_cold has no zero edges")])
def test_edges_file_with_a_bad_entry_fails(tmp_path, old, new, message):
    (tmp_path / "column.json").write_text(EDGES.read_text().replace(old, new, 1))
    with pytest.raises(ffratio.FfratioError, match=f"column.json: .*{message}"):
        ffratio.load_edges(tmp_path / "column.json")


def test_edges_at_another_current_fail(sizing):
    edges = ffratio.load_edges(EDGES, "full")
    with pytest.raises(ffratio.FfratioError, match="predicted at 42 uA, not at the zero-input current of 24 uA"):
        ffratio.check_edges(sizing, edges)


# variants

def test_variant_above_the_kit_minimum(sizing):
    shaped, scale = ffratio.variant(sizing, 1.234)
    widths = {role: shaped["devices"][role]["w"] for role in ffratio.RING}
    assert scale == 1
    assert widths == {"feedforward_n": 1.23, "feedforward_p": 2.47, "inverter_n": 0.84, "inverter_p": 1.68}
    assert sizing["devices"]["feedforward_n"]["w"] == 0.42
    assert shaped["devices"]["bias_p"] == sizing["devices"]["bias_p"]


def test_variant_below_the_kit_minimum(sizing):
    shaped, scale = ffratio.variant(sizing, 0.2)
    widths = {role: shaped["devices"][role]["w"] for role in ffratio.RING}
    assert scale == pytest.approx(2.1)
    assert widths == {"feedforward_n": 0.42, "feedforward_p": 0.84, "inverter_n": 1.76, "inverter_p": 3.53}
    assert ffratio.ratio(shaped) == pytest.approx(0.84 / 0.2, rel=0.01)


@pytest.mark.parametrize("gate_n, gate_p, width, expected", [
    (0.42, 0.84, 0.3, {"feedforward_n": 0.42, "feedforward_p": 0.84, "inverter_n": 1.18, "inverter_p": 2.35}),
    (0.84, 0.42, 0.6, {"feedforward_n": 0.84, "feedforward_p": 0.42, "inverter_n": 1.18, "inverter_p": 2.35}),
    (0.84, 0.42, 0.9, {"feedforward_n": 0.9, "feedforward_p": 0.45, "inverter_n": 0.84, "inverter_p": 1.68}),
])
def test_variant_in_both_orders_of_the_gate(sizing, gate_n, gate_p, width, expected):
    sizing = copy.deepcopy(sizing)
    sizing["devices"]["feedforward_n"]["w"] = gate_n
    sizing["devices"]["feedforward_p"]["w"] = gate_p
    shaped, _scale = ffratio.variant(sizing, width)
    assert {role: shaped["devices"][role]["w"] for role in ffratio.RING} == expected
    assert min(shaped["devices"][role]["w"] for role in ffratio.GATE) >= kit.MIN_W


@pytest.mark.parametrize("width", [0, -0.5, math.nan])
def test_variant_of_no_width_fails(sizing, width):
    with pytest.raises(ffratio.FfratioError, match="not a positive number"):
        ffratio.variant(sizing, width)


# decks

def deck_lines(tmp_path, start, vosc0=None):
    netlist = tmp_path / "cco_column.spice"
    netlist.write_text("* stand-in\n")
    run = ringsim.Run(netlist, 12, "tt", 27, 1.8, 24e-6, 200e-9, start, vosc0)
    ringsim.prepare(run, tmp_path / start)
    return (tmp_path / start / ringsim.DECK).read_text().splitlines()


def ic_words(lines):
    """Every level of the .ic line and its continuation lines."""
    first = next(index for index, line in enumerate(lines) if line.startswith(".ic"))
    words = lines[first].split()[1:]
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        words += line.split()[1:]
    return dict(word.split("=") for word in words)


def test_deck_of_the_kick(tmp_path):
    lines = deck_lines(tmp_path, "kick")
    assert ".ic v(P0)=0.9 v(N0)=0" in lines
    assert "uic" not in " ".join(lines)


def test_deck_from_equal_nodes(tmp_path):
    lines = deck_lines(tmp_path, "equal")
    assert not any(line.startswith(".ic") for line in lines)
    assert "uic" not in " ".join(lines)


@pytest.mark.parametrize("start, forced", [
    ("forced_differential", {"v(P0)": "0.8", "v(P1)": "0.8", "v(N0)": "0", "v(N1)": "0"}),
    ("forced_common", {"v(P0)": "0.8", "v(N0)": "0.8", "v(P1)": "0", "v(N1)": "0"}),
])
def test_deck_of_a_forced_start(tmp_path, start, forced):
    lines = deck_lines(tmp_path, start, 0.8)
    levels = ic_words(lines)
    assert [line for line in lines if line.startswith(".tran")] == [".tran 1e-10 2e-07 0 1e-10 uic"]
    assert len(levels) == 3 + 2 * 12
    assert levels["v(VDDC)"] == "1.8" and levels["v(VSS)"] == "0" and levels["v(IIN)"] == "0.8"
    assert {name: levels[name] for name in forced} == forced
    others = {name: value for name, value in levels.items() if name not in forced and name[2] in "PN"}
    assert len(others) == 2 * 12 - 4 and set(others.values()) == {"0.4"}


def test_forced_start_without_a_voltage_fails(tmp_path):
    with pytest.raises(ringsim.RingsimError, match="needs a positive start voltage"):
        ringsim.Run(tmp_path / "cco_column.spice", 12, "tt", 27, 1.8, 24e-6, 2e-7, "forced_common")


def test_unknown_start_fails(tmp_path):
    with pytest.raises(ringsim.RingsimError, match="no start 'kicked'"):
        ringsim.Run(tmp_path / "cco_column.spice", 12, "tt", 27, 1.8, 24e-6, 2e-7, "kicked")


def test_forced_start_holds_in_ngspice(sizing):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    cells = BUILD / "test" / "ffratio" / "cells"
    emit.views(sizing, cells)
    jobs = []
    for start in ("forced_differential", "forced_common"):
        run = ringsim.Run(ringsim.netlist(cells, "sim"), STAGES, "tt", 27, 1.8, 24e-6, 1e-9, start, 0.93)
        jobs.append((run, BUILD / "test" / "ffratio" / start))
        ringsim.prepare(*jobs[-1])
    for run, folder in jobs:
        ringsim.simulate(run, folder)
        columns = ringsim.read(folder / ringsim.DATA, STAGES)
        # under uic the first point written is the first time step, not time zero
        first = {name: columns[name][0] for name in [ringsim.VOSC] + ringsim.cycle(STAGES)}
        wanted = ringsim.forced_levels(run)
        for name, value in first.items():
            assert value == pytest.approx(wanted[name[2:-1].upper()], abs=5e-3), (run.start, name)


# searches and the relation on a stand-in bench

def stand_in(monkeypatch, lower=0.07, upper=None, undecided=()):
    """Verdicts of a made-up window, the same at every corner unless an edge is given by corner, each run
    taking 2 s."""
    def verdict(self, width_um, corner, current_ua, start, section):
        low = lower.get(corner.name) if isinstance(lower, dict) else lower
        if any(abs(width_um - width) < 1e-9 for width in undecided):
            found = "undecided"
        elif low is not None and width_um < low:
            found = "latched_common" if start in ("forced_common", "kick") else "oscillating"
        elif upper is not None and width_um > upper:
            found = "latched_differential" if start in ("forced_differential", "kick") else "oscillating"
        else:
            found = "oscillating"
        record = {"verdict": found, "width_um": width_um, "scale": max(1.0, kit.MIN_W / width_um),
                  "corner": corner.name, "current_ua": current_ua, "start": start, "section": section,
                  "folder": str(self.folder / section), "f_mhz": 0.0, "f_nodes_mhz": 0.0, "crossings": 0,
                  "edges": 1, "spread": 0.0, "cpu_s": 2.0}
        self.records.append(record)
        return record
    monkeypatch.setattr(ffratio.Bench, "verdict", verdict)


def test_search_finds_the_edge(monkeypatch, sizing, tmp_path):
    stand_in(monkeypatch, upper=1.5)
    bench = ffratio.Bench(sizing, tmp_path)
    result = ffratio.search(bench, corners.named("tt"), 24, "forced_differential", 0.42, [2.52], "search")
    assert result["outcome"] == "edge"
    assert result["inside_um"] <= 1.5 < result["outside_um"]
    assert result["outside_um"] / result["inside_um"] == pytest.approx((2.52 / 0.42) ** (1 / 2 ** ffratio.BISECTIONS))
    assert len(result["probes"]) == 2 + ffratio.BISECTIONS


def test_search_widens_once(monkeypatch, sizing, tmp_path):
    stand_in(monkeypatch, lower=0.05)
    bench = ffratio.Bench(sizing, tmp_path)
    result = ffratio.search(bench, corners.named("tt"), 24, "forced_common", 0.42, [0.084, 0.025, 0.0084], "search")
    assert result["outcome"] == "edge"
    assert result["inside_um"] >= 0.05 > result["outside_um"] >= 0.025
    assert result["probes"][:3] == [(0.42, "oscillating"), (0.084, "oscillating"), (0.025, "latched_common")]
    assert len(result["probes"]) == 3 + ffratio.BISECTIONS


def test_search_without_an_edge(monkeypatch, sizing, tmp_path):
    stand_in(monkeypatch, lower=None)
    bench = ffratio.Bench(sizing, tmp_path)
    result = ffratio.search(bench, corners.named("tt"), 24, "forced_common", 0.42, [0.084, 0.042], "search")
    assert result["outcome"] == "none" and result["edge_um"] is None
    assert result["note"] == "oscillating out to 0.042 um"


def test_undecided_step_stops_the_search(monkeypatch, sizing, tmp_path):
    middle = math.sqrt(0.42 * 2.52)
    stand_in(monkeypatch, upper=1.5, undecided=(middle,))
    bench = ffratio.Bench(sizing, tmp_path)
    result = ffratio.search(bench, corners.named("tt"), 24, "forced_differential", 0.42, [2.52], "search")
    assert result["outcome"] == "undecided"
    assert result["inside_um"] == 0.42 and result["outside_um"] == 2.52
    assert len(result["probes"]) == 3


@pytest.mark.parametrize("error, met", [(ffratio.TOLERANCE - 1e-3, True), (ffratio.TOLERANCE + 1e-3, False),
                                        (-ffratio.TOLERANCE + 1e-3, True), (-ffratio.TOLERANCE - 1e-3, False)])
def test_tolerance_of_an_edge(sizing, error, met):
    runs = {position: {start: {"verdict": verdict} for start in ("equal", "forced_differential")}
            for position, verdict in (("inside", "oscillating"), ("outside", "latched_differential"))}
    searched = {"outcome": "edge", "edge_um": 1.5, "inside_um": 1.45, "outside_um": 1.55, "note": ""}
    row = ffratio.relation_row(sizing, corners.named("tt"), "upper", 1.5 * (1 + error), searched, runs)
    assert row["met"] is met


def test_outside_run_from_equal_nodes_is_shown_only(sizing):
    runs = {"inside": {"equal": {"verdict": "oscillating"}, "forced_common": {"verdict": "oscillating"}},
            "outside": {"equal": {"verdict": "oscillating"}, "forced_common": {"verdict": "latched_common"}}}
    searched = {"outcome": "edge", "edge_um": 0.07, "inside_um": 0.071, "outside_um": 0.069, "note": ""}
    assert ffratio.relation_row(sizing, corners.named("tt"), "lower", 0.07, searched, runs)["met"]
    runs["inside"]["equal"] = {"verdict": "undecided"}
    row = ffratio.relation_row(sizing, corners.named("tt"), "lower", 0.07, searched, runs)
    assert not row["met"] and row["reason"] == "inside from equal, undecided"


def test_relation_met(monkeypatch, sizing, tmp_path):
    stand_in(monkeypatch, lower=0.07, upper=None)
    edges = {name: {"current_ua": 24.0, "lower_um": 0.072, "upper_um": None} for name in corners.CI}
    result = ffratio.run(sizing, edges, tmp_path)
    assert result["met"]
    json.dumps(result["rows"])
    text = result["text"]
    assert text.startswith("## Feedforward window\n")
    assert text.count("| lower | 0.072 |") == 3
    assert text.count("| upper | none | none | none |") == 3
    assert ("The design's inverter-to-feedforward ratio of 2 and the reference ratio of 2 lie inside the window, "
            "which runs from a ratio of under 0.333 to 12 in simulation (under and over mark") in text
    assert f"The {result['runs']} ngspice runs took {2 * result['runs']} s of CPU time" in text


def test_relation_missed_does_not_raise(monkeypatch, sizing, tmp_path):
    stand_in(monkeypatch, lower=0.07, upper=0.6)
    edges = ffratio.load_edges(EDGES)
    result = ffratio.run(sizing, edges, tmp_path)
    assert not result["met"]
    rows = {(row["corner"], row["edge"]): row for row in result["rows"]}
    assert rows[("tt", "lower")]["met"]
    assert not rows[("tt", "upper")]["met"]
    assert rows[("tt", "upper")]["reason"].startswith("no edge predicted, but")
    assert not rows[("ss_hot", "upper")]["met"]
    assert "lies inside the window, and the reference ratio of 2" not in result["text"]
    assert "ratio of 2 and the reference ratio of 2 lie inside the window" in result["text"]


def test_design_that_latches_is_not_placed(monkeypatch, sizing, tmp_path):
    stand_in(monkeypatch, lower=0.07, upper=0.3)
    edges = {name: {"current_ua": 24.0, "lower_um": 0.07, "upper_um": 0.3} for name in corners.CI}
    result = ffratio.run(sizing, edges, tmp_path)
    assert not result["met"]
    assert result["text"].count("The ring does not oscillate at the design's own width of 0.42 um") == 3


@pytest.mark.parametrize("value, where", [(2.0, "inside"), (0.49, "below"), (10.1, "above"), (9.9, "inside")])
def test_place_against_the_window(value, where):
    assert ffratio.place(value, 0.5, 10.0).startswith(where)
    assert ffratio.place(value, None, None).startswith("inside")


# short form on a stand-in bench

NARROW, WIDE = 1 / (1 + ffratio.TOLERANCE), 1 / (1 - ffratio.TOLERANCE)
NUDGE = 1e-3


def predicted(lower=0.07, upper=None):
    return {name: {"current_ua": 24.0, "lower_um": lower, "upper_um": upper} for name in corners.CI}


def short_form(sizing, edges, folder):
    runs, finish = ffratio.short(sizing, edges, folder)
    return finish([work() for _length, work in runs])


def rows_of(result):
    return {(row["corner"], row["edge"]): row for row in result["rows"]}


def within(predicted_um, simulated_um):
    """The full form's rule on the distance between the predicted and the simulated edge."""
    return abs(predicted_um - simulated_um) <= ffratio.TOLERANCE * simulated_um


def test_short_form_runs(monkeypatch, sizing, tmp_path):
    stand_in(monkeypatch, lower=0.07, upper=None)
    runs, _finish = ffratio.short(sizing, predicted(0.07, None), tmp_path)
    length = STAGES * ringsim.verdict_stop(STAGES, 24e-6) / ringsim.TIME_STEP
    assert [entry[0] for entry in runs] == pytest.approx([length] * 4 * len(corners.CI))
    records = [work() for _length, work in runs]
    assert [(record["corner"], record["section"], record["start"], record["width_um"]) for record in records[:4]] == [
        ("tt", "lower", "equal", pytest.approx(0.07 * WIDE)),
        ("tt", "lower", "forced_common", pytest.approx(0.07 * WIDE)),
        ("tt", "lower", "forced_common", pytest.approx(0.07 * NARROW)),
        ("tt", "upper", "forced_differential", pytest.approx(3 * 0.84))]


# a simulated edge at share times the predicted edge
@pytest.mark.parametrize("edge, share, reason", [
    ("lower", WIDE * (1 - NUDGE), ""),
    ("lower", WIDE * (1 + NUDGE), "inner end from forced_common, latched_common"),
    ("lower", NARROW * (1 + NUDGE), ""),
    ("lower", NARROW * (1 - NUDGE), "outer end from forced_common, oscillating"),
    ("upper", NARROW * (1 + NUDGE), ""),
    ("upper", NARROW * (1 - NUDGE), "inner end from forced_differential, latched_differential"),
    ("upper", WIDE * (1 - NUDGE), ""),
    ("upper", WIDE * (1 + NUDGE), "outer end from forced_differential, oscillating"),
])
def test_short_form_at_the_ends_of_the_band(monkeypatch, sizing, tmp_path, edge, share, reason):
    edge_um = {"lower": 0.07, "upper": 1.5}[edge]
    window = {"lower": 0.07, "upper": None} | {edge: share * edge_um}
    stand_in(monkeypatch, **window)
    result = short_form(sizing, predicted(0.07, 1.5 if edge == "upper" else None), tmp_path)
    rows = rows_of(result)
    assert within(edge_um, share * edge_um) is (not reason)
    assert result["met"] is (not reason)
    for name in corners.CI:
        assert rows[(name, edge)]["reason"] == reason
        assert rows[(name, edge)]["met"] is (not reason)
        assert rows[(name, "upper" if edge == "lower" else "lower")]["met"]


@pytest.mark.parametrize("edge, share, met", [("upper", 1 + NUDGE, True), ("upper", 1 - NUDGE, False),
                                              ("lower", 1 - NUDGE, True), ("lower", 1 + NUDGE, False)])
def test_short_form_without_a_predicted_edge(monkeypatch, sizing, tmp_path, edge, share, met):
    far = ffratio.BRACKETS[edge][-1] * 0.84
    stand_in(monkeypatch, **({"lower": None, "upper": None} | {edge: share * far}))
    result = short_form(sizing, predicted(None, None), tmp_path)
    row = rows_of(result)[("ss_hot", edge)]
    [record] = row["runs"]
    assert (record["end"], record["start"]) == ("far", ffratio.EDGE_STARTS[edge])
    assert record["width_um"] == pytest.approx(far)
    assert row["met"] is met and result["met"] is met
    if not met:
        assert row["reason"] == f"far end from {record['start']}, latched_{record['start'].removeprefix('forced_')}"


def test_short_form_agrees_with_the_last_full_report(monkeypatch, sizing, tmp_path):
    """The lower edges of reports/relations.md, predicted and simulated, at the zero-input current."""
    predicted_um = {"tt": 0.0484, "ss_hot": 0.0699, "ff_cold": 0.0133}
    simulated_um = {"tt": 0.0491, "ss_hot": 0.0895, "ff_cold": 0.0102}
    stand_in(monkeypatch, lower=simulated_um, upper=None)
    edges = {name: {"current_ua": 24.0, "lower_um": value, "upper_um": None} for name, value in predicted_um.items()}
    rows = rows_of(short_form(sizing, edges, tmp_path))
    assert {name: rows[(name, "lower")]["met"] for name in corners.CI} == {
        name: within(predicted_um[name], simulated_um[name]) for name in corners.CI} == {
        "tt": True, "ss_hot": False, "ff_cold": False}
    assert rows[("ss_hot", "lower")]["reason"] == "inner end from forced_common, latched_common"
    assert rows[("ff_cold", "lower")]["reason"] == "outer end from forced_common, oscillating"
    assert rows[("ss_hot", "lower")]["band_um"] == pytest.approx((0.0699 / 1.2, 0.0699 / 0.8))


@pytest.mark.parametrize("name", ["tt", "ff_cold"])
def test_short_form_missed_at_one_corner(monkeypatch, sizing, tmp_path, name):
    stand_in(monkeypatch, lower={"tt": 0.07, "ss_hot": 0.07, "ff_cold": 0.07} | {name: 0.1}, upper=None)
    result = short_form(sizing, predicted(0.07, None), tmp_path)
    assert not result["met"]
    assert [(row["corner"], row["edge"]) for row in result["rows"] if not row["met"]] == [(name, "lower")]


@pytest.mark.parametrize("width, reason", [
    (0.07 * WIDE, "inner end from equal, undecided; inner end from forced_common, undecided"),
    (0.07 * NARROW, "outer end from forced_common, undecided"),
    (3 * 0.84, "far end from forced_differential, undecided"),
])
def test_undecided_run_misses_the_short_form(monkeypatch, sizing, tmp_path, width, reason):
    stand_in(monkeypatch, lower=0.07, upper=None, undecided=(width,))
    result = short_form(sizing, predicted(0.07, None), tmp_path)
    assert not result["met"]
    assert {row["reason"] for row in result["rows"] if not row["met"]} == {reason}
    assert sum(not row["met"] for row in result["rows"]) == 3


def test_short_form_text(monkeypatch, sizing, tmp_path):
    stand_in(monkeypatch, lower=0.07, upper=None)
    result = short_form(sizing, predicted(0.07, None), tmp_path)
    json.dumps(result["rows"])
    text = result["text"]
    assert text.startswith("## Feedforward window\n")
    assert "In this short form each edge is decided by runs at the two ends of that band" in text
    assert text.count(f"| lower | 0.07 | {0.07 * NARROW:.3g} to {0.07 * WIDE:.3g} | met |") == 3
    assert f"| tt | lower | outer | {0.07 * NARROW:.3g}* | forced_common | latched_common | latched_common |" in text
    assert "| ff_cold | upper | far | 2.52 | forced_differential | oscillating | oscillating |" in text
    assert "The 12 ngspice runs took 24 s of CPU time" in text


def test_record_without_a_verdict_fails(monkeypatch, sizing, tmp_path):
    monkeypatch.setattr(ffratio.Bench, "verdict", lambda self, width, corner, current, start, section:
                        {"start": start, "cpu_s": 2.0})
    with pytest.raises(ffratio.FfratioError, match="tt lower edge: the run at the inner end gave no verdict"):
        short_form(sizing, predicted(0.07, None), tmp_path)


def test_records_short_of_the_runs_fail(monkeypatch, sizing, tmp_path):
    stand_in(monkeypatch)
    runs, finish = ffratio.short(sizing, predicted(0.07, None), tmp_path)
    with pytest.raises(ffratio.FfratioError, match="11 records for the 12 runs"):
        finish([work() for _length, work in runs[:-1]])


@pytest.mark.parametrize("damage, message", [("missing", "ring.txt: no such file"),
                                             ("garbled", "ring.txt: line 31 is garbled")])
def test_missing_or_garbled_run_fails_the_short_form(monkeypatch, sizing, tmp_path, damage, message):
    netlist = tmp_path / "cco_column.spice"
    netlist.write_text("* stand-in\n")
    monkeypatch.setattr(ffratio.Bench, "netlist", lambda self, shaped: netlist)
    monkeypatch.setattr(ffratio, "start_voltage", lambda sizing, corner, current_ua: VOSC)

    def simulate(run, folder):
        if damage == "garbled":
            columns = static(np.linspace(0, run.stop_s, 200), common())
            names = list(columns)
            np.savetxt(folder / ringsim.DATA, np.column_stack([columns[name] for name in names]), fmt="%.10e",
                       header=" ".join(names), comments="")
            lines = (folder / ringsim.DATA).read_text().splitlines()
            lines[30] = lines[30].replace("e", "x", 1)
            (folder / ringsim.DATA).write_text("\n".join(lines) + "\n")
        return 2.0

    monkeypatch.setattr(ringsim, "simulate", simulate)
    runs, _finish = ffratio.short(sizing, predicted(0.07, None), tmp_path)
    with pytest.raises(ringsim.RingsimError, match=message):
        runs[0][1]()


# fault width

@pytest.mark.parametrize("stopped, width", [((1.0, 2.0, 1.5), 2.5), ((2.0, 1.0, 1.5), 2.5), ((1.5, 1.0, 2.0), 2.5),
                                            ((1.6, 1.2, 1.0), 2.0), ((1.61, 1.2, 1.0), 2.1)])
def test_fault_width(stopped, width):
    assert ffratio.fault_width(stopped) == width


def test_fault_width_is_confirmed(monkeypatch, sizing, tmp_path):
    stand_in(monkeypatch, upper=1.5)
    result = ffratio.fault(sizing, tmp_path)
    assert [searched["outcome"] for searched in result["searched"]] == ["edge"] * 3
    assert result["width_um"] == 2.0
    assert result["met"]
    assert [(record["corner"], record["current_ua"]) for record in result["confirmed"]] == [
        (name, current) for name in corners.CI for current in (24.0, 42.0)]
    text = ffratio.fault_text(sizing, result, "ngspice-45", "ffratio fault")
    assert "The fault width is 2 um, run at both currents." in text
    assert "Every confirming run stops the ring." in text


def test_fault_without_an_edge(monkeypatch, sizing, tmp_path):
    stand_in(monkeypatch, upper=None)
    result = ffratio.fault(sizing, tmp_path)
    assert result["width_um"] is None and not result["met"] and not result["confirmed"]
    text = ffratio.fault_text(sizing, result, "ngspice-45", "ffratio fault")
    assert "| tt | 16.8 | none | 3 | oscillating out to 16.8 um |" in text
    assert "No fault width was chosen" in text


# skewed crossings

def test_crossing_runs(sizing, tmp_path):
    netlist = tmp_path / "cco_column.spice"
    jobs, points = ffratio.crossing_jobs(sizing, netlist, tmp_path)
    assert len(jobs) == len(points) == 4 * 2 * 3
    assert [point[0].name for point in points[::6]] == ["sf_hot", "fs_hot", "sf_cold", "fs_cold"]
    for (run, folder), (corner, level, current, start, vosc0) in zip(jobs, points):
        assert (run.process, run.temp, run.vdd) == (corner.process, corner.temp, corner.vdd)
        assert run.current_a == pytest.approx(current * 1e-6)
        assert current == (24.0 if level == "zero" else 42.0)
        assert run.start == start and run.vosc0 == vosc0 and 0.5 < vosc0 < 1.5
        assert run.netlist == netlist and folder.parent.name == corner.name


@pytest.mark.parametrize("verdicts, line", [
    (["oscillating"] * 24, "Every run oscillates."),
    (["oscillating"] * 13 + ["latched_differential"] + ["oscillating"] * 10,
     "Runs that do not oscillate: sf_cold at 24 uA from forced_common (latched_differential)."),
])
def test_crossings_report(monkeypatch, sizing, tmp_path, verdicts, line):
    monkeypatch.setattr(ffratio, "start_voltage", lambda sizing, corner, current_ua: 0.9)
    _jobs, points = ffratio.crossing_jobs(sizing, tmp_path / "cco_column.spice", tmp_path)
    figures = [{"verdict": verdict, "f_mhz": 40.0, "edges": 1, "vosc_v": 0.9, "cpu_s": 60.0} for verdict in verdicts]
    text, met = ffratio.crossings_text(sizing, "cco_column.spice", points, figures, "ngspice-45", "ffratio crossings")
    assert line in text
    assert met is (line == "Every run oscillates.")
    assert "The 24 ngspice runs took 1440 s of CPU time" in text
