import json
import math
import re
import shutil
import subprocess
import sys
from collections import defaultdict

import klayout.db as db
import numpy as np
import pytest

from ringsizer import ROOT, corners, grid, kit, model, place, size, wirecap
from ringsizer.designfile import DesignError

CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "column.toml"
TT = corners.named("tt")


@pytest.fixture(scope="module")
def sizing():
    return size.size(DESIGN)


@pytest.fixture(scope="module")
def rows():
    return grid.prediction()


@pytest.fixture(scope="module")
def report():
    return grid.wire_report()


@pytest.fixture(scope="module")
def found(sizing, rows, report):
    return grid.analyse(sizing, rows, report)


@pytest.fixture
def design(tmp_path):
    text = DESIGN.read_text()

    def write(old, new):
        assert old in text, f"{old!r} is not in the design file"
        path = tmp_path / "column.toml"
        path.write_text(text.replace(old, new, 1))
        return path
    return write


def ngspice(folder, deck, values, names):
    """A committed deck run with its placeholders filled in, and the named figures it prints."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit.run_folder(folder)
    text = kit.runnable(deck)
    for key, value in values.items():
        text = text.replace(f"{{{key}}}", f"{value:.6g}")
    (folder / deck.name).write_text(text)
    kit.batch(folder, deck.name, "ngspice.log")
    log = (folder / "ngspice.log").read_text()
    printed = {}
    for name in names:
        line = re.search(rf"^{name} = (\S+)", log, re.MULTILINE)
        assert line, f"{folder / 'ngspice.log'}: no {name}"
        printed[name] = float(line[1])
    return printed


# the drop against a hand calculation

def test_bus_fed_at_both_ends_drops_a_total_current_times_its_resistance_over_8():
    count, pitch, current, resistance = 1024, 20.0, 16e-6, 2.9e-3
    drop, column = grid.largest_drop(np.full(count, current), pitch, [0, count * pitch], resistance)
    assert drop == pytest.approx(count * current * resistance * count * pitch / 8, rel=1e-9)
    assert column == 511


def test_bus_fed_at_one_end_drops_a_total_current_times_its_resistance_over_2():
    count, pitch, current, resistance = 1024, 20.0, 16e-6, 2.9e-3
    drop, column = grid.largest_drop(np.full(count, current), pitch, [0], resistance)
    assert drop == pytest.approx(count * current * resistance * count * pitch / 2, rel=1e-9)
    assert column == count - 1


def test_two_columns_as_a_ladder():
    # 1 A each, 1 um apart, 1 ohm/um: from one end, 2 A through 0.5 ohm then 1 A through 1 ohm
    assert grid.drops([0.5, 1.5], [0.5, 1.5], [1.0, 1.0], [0], 1.0) == pytest.approx([1.0, 2.0])
    assert grid.drops([0.5, 1.5], [0.5, 1.5], [1.0, 1.0], [0, 2], 1.0) == pytest.approx([0.5, 0.5])


def test_stage_drop_at_tt_by_hand(sizing, found):
    # met5 at 29 mohm/sq, the kit's tc1 and tc2 about its 30 C reference, 10 um wide, fed every 64 columns
    factor = 1 + 3.5e-3 * (27 - 30) - 7.5e-7 * (27 - 30) ** 2
    resistance = 0.029 * factor / 10
    count, pitch = 64, 20.0
    bias = sizing["bias"]
    images = found["figures"]["tt"]["images"]
    for image, current in (("dark", bias["i_zero_ua"]), ("full-scale", bias["i_zero_ua"] + bias["i_full_scale_ua"])):
        by_hand = current * 1e-6 * count * resistance * count * pitch / 8
        assert images[image]["drop_v"] == pytest.approx(by_hand, rel=1e-6), image


def test_spread_is_the_frequency_shift_over_the_mid_scale_frequency(found):
    figures = found["figures"]["ss_hot"]
    entry = figures["images"]["full-scale"]
    shift = entry["kcco_hz_per_a"] * (entry["gm_s"] + entry["gds_s"]) * entry["drop_v"]
    assert entry["spread_pct"] == pytest.approx(100 * shift / figures["f_mid_hz"], rel=1e-9)


def test_fed_groups_by_hand():
    count, pitch, current, resistance = 1024, 20.0, 36e-6, 2.9e-3
    for size_ in (1024, 128, 8):
        by_hand = resistance * pitch * current * size_ ** 2 / 8
        assert grid.fed_group_drop(count, pitch, size_, current, resistance) == pytest.approx(by_hand, rel=1e-9)


def test_regenerated_groups_by_hand():
    # the steepest group is the one beside a feed, and its two end columns set the range, on the bus's parabola
    # r j x (L - x) / 2
    count, pitch, current, resistance = 1024, 20.0, 36e-6, 2.9e-3
    length = count * pitch

    def parabola(x):
        return resistance * current / pitch * x * (length - x) / 2
    by_hand = parabola(7.5 * pitch) - parabola(0.5 * pitch)
    found = grid.regenerated_group_range(count, pitch, 8, current, resistance, [0, length])
    assert found == pytest.approx(by_hand, rel=0.01)


# the greatest drop and the worst corner, in both orders

@pytest.mark.parametrize("heavy_left", [True, False])
def test_greatest_drop_lies_on_the_heavier_half(heavy_left):
    count = 64
    heavy = np.arange(count) < count // 2
    currents = np.where(heavy if heavy_left else ~heavy, 2e-5, 1e-5)
    drop, column = grid.largest_drop(currents, 20.0, [0, count * 20.0], 1e-3)
    mirrored, other = grid.largest_drop(currents[::-1], 20.0, [0, count * 20.0], 1e-3)
    assert (column < count // 2) == heavy_left
    assert other == count - 1 - column and mirrored == pytest.approx(drop, rel=1e-12)


@pytest.mark.parametrize("feeds", [[0, 300, 1024], [0, 724, 1024]])
def test_greatest_drop_lies_in_the_longest_stretch(feeds):
    pitch, current, resistance = 20.0, 16e-6, 2.9e-3
    drop, column = grid.largest_drop(np.full(1024, current), pitch, np.array(feeds) * pitch, resistance)
    low, high = (300, 1024) if feeds[1] == 300 else (0, 724)
    assert low <= column < high
    assert drop == pytest.approx(resistance * pitch * current * 724 ** 2 / 8, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.0, 1.5), (1.5, 1.0)])
def test_worst_corner_is_the_largest_spread(first, second):
    figures = {"a": {"images": {"dark": {"spread_pct": first}, "full-scale": {"spread_pct": 0.1}}},
               "b": {"images": {"dark": {"spread_pct": 0.2}, "full-scale": {"spread_pct": second}}}}
    expected = ("a", "dark", 1.5) if first > second else ("b", "full-scale", 1.5)
    assert grid.worst(figures) == expected


# the limit

@pytest.mark.parametrize("factor, holds", [(1.001, True), (0.999, False)])
def test_bus_just_inside_and_just_past_the_limit(sizing, rows, report, found, factor, holds):
    # the spread goes as the bus's resistance, so as one over its width
    limit = sizing["grid"]["spread_pct"]
    width = sizing["grid"]["width_um"] * found["worst"]["spread_pct"] / limit
    changed = {**sizing, "grid": {**sizing["grid"], "width_um": width * factor}}
    again = grid.analyse(changed, rows, report)
    assert again["one_grid_holds"] is holds
    assert again["worst"]["spread_pct"] == pytest.approx(limit / factor, rel=1e-6)
    assert again["chosen"]["scheme"] == ("one grid" if holds else "VBP regenerated per group")


def group_spread(sizing, found, voltage_of):
    return max(100 * entry["hz_per_v"] * voltage_of(entry["current_a"], figures["ohm_per_um"]) / figures["f_mid_hz"]
               for figures in found["figures"].values() for entry in figures["images"].values())


@pytest.mark.parametrize("kind", ["fed", "regenerated"])
@pytest.mark.parametrize("factor", [1.001, 0.999])
def test_groups_just_inside_and_just_past_the_limit(sizing, found, kind, factor):
    # the limit at the spread of 128 columns fed at their own points, or of 8 with VBP regenerated
    count, pitch = sizing["targets"]["columns"], sizing["targets"]["pitch_um"]
    feeds = np.array(sizing["grid"]["feeds"]) * pitch
    if kind == "fed":
        spread = group_spread(sizing, found, lambda current, resistance: grid.fed_group_drop(
            count, pitch, 128, current, resistance))
        expected = 128 if factor > 1 else 64
    else:
        spread = group_spread(sizing, found, lambda current, resistance: grid.regenerated_group_range(
            count, pitch, 8, current, resistance, feeds))
        expected = 8 if factor > 1 else 4
    changed = {**sizing, "grid": {**sizing["grid"], "spread_pct": spread * factor}}
    sizes = dict(zip(("fed", "regenerated"), grid.groups(changed, found["figures"])))
    assert sizes[kind] == expected


def test_design_takes_one_grid(found):
    assert found["one_grid_holds"]
    assert found["fed_group_columns"] == 64
    assert found["chosen"] == {"scheme": "one grid", "group_columns": 1024}


def test_bus_fed_at_its_ends_takes_the_largest_regenerated_group(sizing, rows, report):
    ends = sizing | {"grid": sizing["grid"] | {"feeds": [0, 1024]}}
    found = grid.analyse(ends, rows, report)
    assert not found["one_grid_holds"]
    assert found["chosen"] == {"scheme": "VBP regenerated per group", "group_columns": found["regenerated_group_columns"]}
    assert found["regenerated_group_columns"] == 2


# the VBP shares

def test_shares_add_up_and_scale_with_the_column_count(sizing, found):
    table = json.loads(grid.table_json(sizing, found))
    for name, entry in table["corners"].items():
        column, line = entry["vbp_column_f"], entry["vbp_line_f"]
        assert column["vddc"] + column["vosc"] + column["vss"] == pytest.approx(column["total"], rel=1e-12), name
        for key in column:
            assert line[key] == pytest.approx(1024 * column[key], rel=1e-12), name
        gate, wiring = entry["vbp_gate_f"], entry["vbp_wiring_f"]
        assert column["vddc"] == pytest.approx(gate["vddc"] + wiring["vddc"], rel=1e-12), name
        assert column["vss"] == pytest.approx(wiring["vss"], rel=1e-12), name


def test_gate_shares_and_source_slope_against_ngspice(sizing, rows, found, tmp_path):
    device = sizing["devices"]["bias_p"]
    figures = found["figures"]["tt"]
    zero = grid.level_row(rows, TT, "zero")
    printed = ngspice(tmp_path, CASES / "vbp_split.sp",
                      {"vddc": TT.vdd, "vosc": zero["vosc_v"], "vbp": TT.vdd - figures["vbp_vsg_v"],
                       "l": device["l"], "w": device["w"], "nf": device["nf"]},
                      ("to_vddc", "to_vosc", "conductance"))
    gate = figures["vbp"]["gate"]
    dark = figures["images"]["dark"]
    assert gate["vddc"] == pytest.approx(printed["to_vddc"], rel=0.03)
    assert gate["vosc"] == pytest.approx(printed["to_vosc"], rel=0.1)
    assert dark["gm_s"] + dark["gds_s"] == pytest.approx(printed["conductance"], rel=0.03)


def magic_couplings(gds, top, folder):
    """{other net: farads} of VBP in Magic's extraction of the flattened strip, with coupling capacitances."""
    assert shutil.which("magic"), "Magic is not installed"
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().flatten(True)
    flat = folder / "flat.gds"
    layout.write(str(flat))
    script = folder / "extract.tcl"
    script.write_text(f"drc off\ngds read {flat}\nload {top}\nselect top cell\nexpand\nextract style ngspice()\n"
                      f"extract all\next2spice cthresh 0\next2spice -o {folder / top}.spice\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(script)], cwd=folder,
                   stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    netlist = folder / f"{top}.spice"
    assert netlist.exists(), f"Magic wrote no {netlist}"
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    couplings = defaultdict(float)
    for line in netlist.read_text().splitlines():
        if line[:1] in ("C", "c"):
            _name, first, second, value = line.split()[:4]
            value = float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
            if "VBP" in (first, second):
                couplings[second if first == "VBP" else first] += value
    assert couplings, f"{netlist}: no capacitance on VBP"
    return couplings


def test_wiring_shares_against_magic(report, tmp_path):
    ours = grid.vbp_wiring(report, wirecap.NOMINAL)
    magic = magic_couplings(model.WIRES.with_name(f"{place.TOP}.gds"), place.TOP, tmp_path)
    theirs = {"vddc": magic.pop("VDDC"), "vosc": magic.pop("IIN"), "vss": sum(magic.values())}
    for key in theirs:
        assert ours[key] == pytest.approx(theirs[key], rel=0.1), key
    assert sum(ours.values()) == pytest.approx(sum(theirs.values()), rel=0.05)


# the bus's resistance

def test_sheet_resistance_of_the_kit():
    assert [wirecap.sheet_resistance("met5", variant) for variant in ("nominal", "high", "low")] == [0.029, 0.036, 0.021]
    assert wirecap.sheet_resistance("met1") == 0.125


def test_temperature_factor_by_hand():
    assert grid.temperature_factor("met5", 30) == pytest.approx(1.0)
    assert grid.temperature_factor("met5", 85) == pytest.approx(1 + 3.5e-3 * 55 - 7.5e-7 * 55 ** 2)
    assert grid.temperature_factor("met5", -40) == pytest.approx(1 - 3.5e-3 * 70 - 7.5e-7 * 70 ** 2)


def test_bus_resistance_against_the_kits_resistor_in_ngspice(tmp_path):
    printed = ngspice(tmp_path, CASES / "met5_resistor.sp", {}, ("resistance",))
    probe = corners.Corner("probe", "tt", 1.8, 85)
    resistance = grid.ohm_per_um({"layer": "met5", "width_um": 10.0}, probe) * 1000
    assert resistance == pytest.approx(printed["resistance"], rel=0.1)


# bad input

@pytest.mark.parametrize("old, new, words", [
    ('layer = "met5"', 'layer = "met9"', "grid.layer must be one of met1, met2, met3, met4, met5, not 'met9'"),
    ('layer = "met5"\n', "", "grid.layer is missing"),
    ("width_um = 10.0", 'width_um = "ten"', "grid.width_um must be a number, not 'ten'"),
    ("width_um = 10.0", "width_um = 0.0", "grid.width_um = 0.0 lies outside 0.1 to 1000"),
    ("feeds = [0, 64, 128, 192, 256, 320, 384, 448, 512, 576, 640, 704, 768, 832, 896, 960, 1024]", "feeds = [0, 1025]", "grid.feeds holds 1025, outside the array's boundaries 0 to 1024"),
    ("feeds = [0, 64, 128, 192, 256, 320, 384, 448, 512, 576, 640, 704, 768, 832, 896, 960, 1024]", 'feeds = "ends"', "grid.feeds must be a list of whole column boundaries, not 'ends'"),
    ("feeds = [0, 64, 128, 192, 256, 320, 384, 448, 512, 576, 640, 704, 768, 832, 896, 960, 1024]", "feeds = [0, 0]", "grid.feeds names a boundary twice"),
    ("spread_pct = 2.0", "spread_pct = 2.0\nfeed = 3", "grid has no key 'feed'; the keys are layer, width_um, spread_pct, feeds"),
    ("[grid]", "[grids]", "no [grid] table with the array's VDDC bus"),
])
def test_bad_grid_key_fails_naming_it(design, old, new, words):
    path = design(old, new)
    with pytest.raises(DesignError) as failure:
        size.size(path)
    assert str(failure.value) == f"{path}: {words}"


def test_grid_takes_no_part_in_the_derivation(design, sizing, monkeypatch):
    monkeypatch.setattr(size, "_derive", lambda *_args: pytest.fail("a change of the grid derived the sizing again"))
    changed = size.size(design("width_um = 10.0", "width_um = 12.5"))
    assert changed["grid"] == {**sizing["grid"], "width_um": 12.5}
    assert {key: value for key, value in changed.items() if key != "grid"} == {
        key: value for key, value in sizing.items() if key != "grid"}


def test_bad_grid_key_stops_the_stage_with_one_line(design):
    path = design("width_um = 10.0", "width_um = true")
    finished = subprocess.run([sys.executable, "-m", "ringsizer.cli", "grid", str(path)], cwd=ROOT,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    assert finished.returncode == 2, finished.stderr[-2000:]
    assert finished.stderr.splitlines() == [f"ringsizer: {path}: grid.width_um must be a number, not True"]


def test_design_without_a_grid_stops_the_stage():
    with pytest.raises(grid.GridError, match="states no \\[targets\\] and \\[grid\\]"):
        grid.run({"design": "ff_column", "devices": {}, "bias": {}})


@pytest.mark.parametrize("text, words", [(None, "no wire report; run 'ringsizer place' first"),
                                         ("{ nets", "garbled wire report")])
def test_missing_or_garbled_wire_report_fails(tmp_path, text, words):
    path = tmp_path / "cco_column.wires.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(grid.GridError, match=rf"^{re.escape(str(path))}: {words}"):
        grid.wire_report(path)


@pytest.mark.parametrize("old, new, words", [('"VBP"', '"VBQ"', "no wiring for VBP"),
                                             ('"IIN"', '"VOUT"', "VBP couples to VOUT, which is none of"),
                                             ('"perimeter_um"', '"edges_um"', "malformed entry")])
def test_wire_report_without_the_vbp_nets_fails(tmp_path, old, new, words):
    path = tmp_path / "cco_column.wires.json"
    path.write_text(model.WIRES.read_text().replace(old, new))
    with pytest.raises(grid.GridError, match=rf"^{re.escape(str(path))}: .*{words}") as failure:
        grid.vbp_wiring(grid.wire_report(path), wirecap.NOMINAL, path)
    assert "\n" not in str(failure.value)


@pytest.mark.parametrize("text, words", [(None, "no prediction table; run 'ringsizer predict' first"),
                                         ('{"rows": [', "garbled prediction table"),
                                         ('{"lines": []}', "garbled prediction table")])
def test_missing_or_garbled_prediction_table_fails(tmp_path, text, words):
    path = tmp_path / "column.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(grid.GridError, match=rf"^{re.escape(str(path))}: {words}"):
        grid.prediction(path)


def test_prediction_without_a_row_fails(sizing, rows, report):
    kept = [row for row in rows if not (row["corner"] == "ss_hot" and row["level"] == "full")]
    with pytest.raises(grid.GridError, match="no row of ss_hot at 1.62 V and the full level"):
        grid.analyse(sizing, kept, report)


def test_garbled_prediction_row_fails(sizing, rows, report):
    garbled = [dict(row, f_hz="fast") if row["corner"] == "tt" and row["level"] == "mid" else row for row in rows]
    with pytest.raises(grid.GridError, match="garbled row of tt at mid"):
        grid.analyse(sizing, garbled, report)


def test_prediction_of_another_sizing_fails(sizing, rows, report):
    other = {**sizing, "bias": {**sizing["bias"], "i_zero_ua": sizing["bias"]["i_zero_ua"] + 1}}
    with pytest.raises(grid.GridError, match="run 'ringsizer predict' again"):
        grid.analyse(other, rows, report)


def test_missing_or_garbled_resistor_card_fails(tmp_path):
    with pytest.raises(grid.GridError, match="no resistor models in the kit"):
        grid.temperature_factor("met5", 27, tmp_path / "absent.spice")
    source = kit.root().joinpath(*grid.RESISTORS).read_text()
    garbled = tmp_path / "models_resistors.spice"
    anchor = "tc1sky130_fd_pr__res_generic_m5=   3.500e-3"
    assert anchor in source
    garbled.write_text(source.replace(anchor, "tc1sky130_fd_pr__res_generic_m5=   fast"))
    with pytest.raises(grid.GridError, match="the tc1 of sky130_fd_pr__res_generic_m5 is not a number"):
        grid.temperature_factor("met5", 27, garbled)


def test_kit_file_without_the_layers_resistance_fails(tmp_path):
    source = kit.tech_file().read_text()
    anchor = " resist (allm5)/metal5  \t    29\n"
    assert source.count(anchor) == 1
    garbled = tmp_path / "garbled.tech"
    garbled.write_text(source.replace(anchor, ""))
    with pytest.raises(wirecap.WirecapError, match="no resist line for met5 in the nominal variant"):
        wirecap.sheet_resistance("met5", path=garbled)


def test_made_up_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="no kit nokit under PDK_ROOT"):
        grid.temperature_factor("met5", 27)
