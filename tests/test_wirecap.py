import json
import math
import os
import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from ringsizer import ROOT, draw, kit, place, size, wirecap

PHASES = [f"{polarity}{k}" for polarity in "PN" for k in range(24)]
ATTO = 1e-18


def spread(mult, distance):
    return 0.6366 * math.atan(mult * distance)


def layout_of(boxes, labels=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for key, box in boxes:
        cell.shapes(layout.layer(*place.LAYERS[key])).insert(db.DBox(*box))
    for name, x, y in labels:
        cell.shapes(layout.layer(*place.MET1_LABEL)).insert(db.DText(name, x, y))
    return layout, cell


def extracted(boxes, labels=()):
    layout, cell = layout_of(boxes, labels)
    return wirecap.net_capacitance(wirecap.report(layout, cell, place.LAYERS, place.MET1_LABEL))


def farads(value):
    return pytest.approx(value * ATTO, rel=1e-4)


# the kit's coefficients

@pytest.fixture(scope="module")
def kit_file():
    return kit.tech_file()


def test_kit_coefficients():
    table = wirecap.coefficients()
    assert table["areacap"]["li1"] == 36.99
    assert table["sidewall"]["met2"] == (50.0, 0.3)
    assert table["halo_um"] == 8.0
    assert table["overlap"]["met1"]["li1"] == 114.2
    assert table["overlap"]["met3"]["gate"] == 14.2
    assert table["sideoverlap"]["met3"]["gate"] == pytest.approx(42.25 + 43.53)
    assert wirecap.coefficients("hrhc")["areacap"]["poly"] == 155.0
    assert wirecap.coefficients("lrlc")["sidewall"]["poly"] == (17.0, 0.21)
    assert wirecap.coefficients("high") == wirecap.coefficients("hrhc")
    assert wirecap.coefficients("low") == wirecap.coefficients("lrlc")


def test_unknown_variant_is_refused():
    with pytest.raises(ValueError, match="no variant nokit"):
        wirecap.coefficients("nokit")


def test_missing_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        wirecap.coefficients()


def test_wrong_kit_name_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="no kit nokit under PDK_ROOT"):
        wirecap.coefficients()


@pytest.mark.parametrize("old, new, message", [
    ("defaultsidewall    allm2 metal2      50\t0.3", "defaultsidewall    allm2 metal2      fifty\t0.3", "'fifty' is not a number"),
    ("defaultsidewall    allm2 metal2      50\t0.3", "", "no sidewall met2"),
    ("\nextract\n", "\nextracted\n", "no complete extract section"),
])
def test_garbled_kit_file_fails(kit_file, tmp_path, old, new, message):
    text = kit_file.read_text()
    assert old in text
    garbled = tmp_path / "garbled.tech"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(wirecap.WirecapError, match=rf"{re.escape(str(garbled))}.*{message}"):
        wirecap.coefficients(path=garbled)


@pytest.mark.parametrize("before", [True, False])
def test_first_overlap_value_of_a_pair_is_kept(kit_file, tmp_path, before):
    anchor = "defaultoverlap     allm3 metal3 allactive active 14.2"
    extra = "defaultoverlap     allm3 metal3 allpolynonres active 99.0"
    text = kit_file.read_text()
    assert text.count(anchor) == 1
    changed = tmp_path / "changed.tech"
    changed.write_text(text.replace(anchor, f"{extra}\n {anchor}" if before else f"{anchor}\n {extra}"))
    assert wirecap.coefficients(path=changed)["overlap"]["met3"]["gate"] == (99.0 if before else 14.2)


# small structures, against the formulas of Magic's 2.5-D model with the kit's nominal values

MET2 = {"area": 17.5, "perimeter": 37.76, "wall": 50.0, "offset": 0.3, "mult": 0.02 * 17.5}


def test_isolated_line():
    caps = extracted([("met2", (0, 0, 10, 0.14))])
    assert caps["net_0_0"]["total_f"] == farads(17.5 * 1.4 + 37.76 * 2 * 10.14)


@pytest.mark.parametrize("spacing", [0.21, 1.0])
def test_parallel_lines(spacing):
    caps = extracted([("met2", (0, 0, 10, 0.14)), ("met2", (0, 0.14 + spacing, 10, 0.28 + spacing))])
    other = f"net_0_{0.14 + spacing:g}"
    coupling = MET2["wall"] * 10 / (spacing + MET2["offset"])
    substrate = (MET2["area"] * 1.4 + MET2["perimeter"] * 2 * 10.14
                 - MET2["perimeter"] * 10 * (1 - spread(MET2["mult"], spacing)))
    assert caps["net_0_0"]["to"][other] == farads(coupling)
    assert caps["net_0_0"]["to"]["substrate"] == farads(substrate)
    assert caps[other]["to"]["substrate"] == farads(substrate)


def test_line_over_another_layer():
    caps = extracted([("met2", (0, 0, 10, 0.14)), ("met1", (-2, -3, 12, 3))], [("B", -1, 0)])
    overlap, side = 133.86, 67.05
    # met2 edges: length, distance to the far edge of the met1 below
    edges = [(10, 2.86), (10, 3.0), (0.14, 2.0), (0.14, 2.0)]
    coupling = overlap * 1.4 + sum(side * length * spread(0.02 * overlap, reach) for length, reach in edges)
    substrate = MET2["perimeter"] * 2 * 10.14 - sum(MET2["perimeter"] * length * spread(MET2["mult"], reach)
                                                    for length, reach in edges)
    assert caps["net_0_0"]["to"]["B"] == farads(coupling)
    assert caps["net_0_0"]["to"]["substrate"] == farads(substrate)


def test_contact_side_couples_through_its_own_diffusion():
    # Magic leaves out the shielding by the diffusion under the side of an li1 square that is exactly its contact.
    square = (0.915, 0.915, 1.085, 1.085)
    caps = extracted([("nwell", (-3, -3, 6, 6)), ("diff", (0, 0, 2, 2)), ("psdm", (-0.2, -0.2, 2.2, 2.2)),
                      ("li1", square), ("licon", square)])
    mult = 0.02 * 36.99
    reach = [6 - 1.085, 6 - 1.085, 0.915 + 3, 0.915 + 3]
    assert caps["net_0_0"]["to"]["net_-3_-3"] == farads(sum(40.70 * 0.17 * spread(mult, far) for far in reach))


@pytest.mark.parametrize("spacing, seen", [(7.99, True), (8.01, False)])
def test_neighbour_at_the_halo(spacing, seen):
    layout, cell = layout_of([("met2", (0, 0, 10, 0.14)), ("met2", (0, 0.14 + spacing, 10, 0.28 + spacing))])
    found = wirecap.report(layout, cell, place.LAYERS, place.MET1_LABEL)["nets"]["net_0_0"]["met2"]
    assert (f"net_0_{0.14 + spacing:g}" in found["sides"]) == seen
    assert found["open_um"] == pytest.approx(20.28 - 10 if seen else 20.28)


@pytest.mark.parametrize("short, long", [(0.3, 0.9), (0.9, 0.3)])
def test_nearest_neighbour_shields_the_farther(short, long):
    layout, cell = layout_of([("met2", (0, 0, 10, 0.14)), ("met2", (2, 0.14 + short, 8, 0.28 + short)),
                              ("met2", (0, 0.14 + long, 10, 0.28 + long))])
    sides = wirecap.report(layout, cell, place.LAYERS, place.MET1_LABEL)["nets"]["net_0_0"]["met2"]["sides"]
    short_name, long_name = f"net_2_{0.14 + short:g}", f"net_0_{0.14 + long:g}"
    if short < long:
        assert sides == {short_name: [[short, 6.0]], long_name: [[long, 4.0]]}
    else:
        assert sides == {long_name: [[long, 10.0]]}


def test_unlabelled_device_net_is_named_and_shorted_labels_fail():
    transistor = [("diff", (0, 0, 1, 0.42)), ("nsdm", (-0.2, -0.2, 1.2, 0.62)), ("poly", (0.425, -0.13, 0.575, 0.8)),
                  ("licon", (0.745, 0.125, 0.915, 0.295)), ("li1", (0.745, 0, 0.915, 0.42)),
                  ("mcon", (0.745, 0.125, 0.915, 0.295)), ("met1", (0.7, 0.05, 0.96, 0.37))]
    caps = extracted(transistor + [("met2", (0, 0, 0.3, 0.14))], [("D", 0.83, 0.2)])
    assert {"D", "net_0.425_-0.13", "net_0_0", "net_0_0_2"} <= set(caps)

    with pytest.raises(wirecap.WirecapError, match="the labels D, E sit on one net"):
        extracted(transistor, [("D", 0.83, 0.2), ("E", 0.83, 0.3)])


def test_slanted_shape_fails():
    layout, cell = layout_of([("met2", (0, 0, 1, 1))])
    cell.shapes(layout.layer(*place.LAYERS["met2"])).insert(db.DPolygon([db.DPoint(2, 0), db.DPoint(3, 0), db.DPoint(2, 1)]))
    with pytest.raises(wirecap.WirecapError, match="not Manhattan"):
        wirecap.report(layout, cell, place.LAYERS, place.MET1_LABEL)


# the report file

def test_report_file_errors(tmp_path):
    missing = tmp_path / "absent.wires.json"
    with pytest.raises(wirecap.WirecapError, match=re.escape(str(missing))):
        wirecap.net_capacitance(missing)

    garbled = tmp_path / "garbled.wires.json"
    garbled.write_text('{"halo_um": 8.0, "nets": {"P0": {"met2": {"perimeter_um": 1.0}}}}')
    with pytest.raises(wirecap.WirecapError, match=rf"{re.escape(str(garbled))}: malformed entry"):
        wirecap.net_capacitance(garbled)

    narrow = tmp_path / "narrow.wires.json"
    narrow.write_text('{"halo_um": 4.0, "nets": {}}')
    with pytest.raises(wirecap.WirecapError, match="halo of 4.0 um"):
        wirecap.net_capacitance(narrow)


# the column strip against Magic's extraction of the same layout

def magic_totals(gds, top, folder, variant):
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT is not set, so Magic cannot extract the strip"
    pdk = os.environ.get("PDK") or "sky130A"
    rcfile = Path(kit) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    assert rcfile.exists(), f"{rcfile}: no Magic start-up file"
    assert shutil.which("magic"), "Magic is not installed"
    script = folder / "extract.tcl"
    style = "ngspice()" if variant == wirecap.NOMINAL else f"ngspice({variant})"
    script.write_text(f"drc off\ngds read {gds}\nload {top}\nselect top cell\nexpand\nextract style {style}\n"
                      f"extract all\next2spice cthresh 0\next2spice -o {folder / top}.spice\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], cwd=folder,
                   stdin=subprocess.DEVNULL, capture_output=True, text=True)
    netlist = folder / f"{top}.spice"
    assert netlist.exists(), f"Magic wrote no {netlist}"
    totals = defaultdict(float)
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    for line in netlist.read_text().splitlines():
        if line[:1] in ("C", "c"):
            _name, a, b, value = line.split()[:4]
            value = float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
            totals[a] += value
            totals[b] += value
    return totals


@pytest.fixture(scope="module")
def strip(tmp_path_factory):
    folder = tmp_path_factory.mktemp("strip")
    sizing = size.size(ROOT / "designs" / "column.toml")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(draw, "OUT", folder / "devices")
        patch.setattr(place, "OUT", folder / "gds")
        draw.run(sizing)
        gds, wires = place.run(sizing)
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().flatten(True)
    flat = folder / "flat.gds"
    layout.write(str(flat))
    return {"report": json.loads(wires.read_text()), "gds": flat, "folder": folder}


def test_report_keeps_the_drawn_wires(strip):
    assert strip["report"]["halo_um"] == wirecap.HALO
    for phase in PHASES:
        met2 = strip["report"]["nets"][phase]["met2"]
        assert met2["length_um"] > 0
        assert met2["layout_area_um2"] >= met2["area_um2"] > 0
        assert "li1" in strip["report"]["nets"][phase]


@pytest.mark.parametrize("variant", [wirecap.NOMINAL, "hrhc", "lrlc"])
def test_phase_nodes_match_magic(strip, variant):
    ours = wirecap.net_capacitance(strip["report"], variant)
    folder = strip["folder"] / variant
    folder.mkdir()
    magic = magic_totals(strip["gds"], place.TOP, folder, variant)
    mean_ours = sum(ours[phase]["total_f"] for phase in PHASES) / len(PHASES)
    mean_magic = sum(magic[phase] for phase in PHASES) / len(PHASES)
    assert mean_ours == pytest.approx(mean_magic, rel=0.02)
    for phase in PHASES:
        assert ours[phase]["total_f"] == pytest.approx(magic[phase], rel=0.03), phase
