import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from ringsizer import ROOT, draw, place, size

DESIGN = ROOT / "designs" / "column.toml"
PORTS = ["VDDC", "VSS", "VBP", "IIN", *(f"P{k}" for k in range(24)), *(f"N{k}" for k in range(24))]


@pytest.fixture(scope="module")
def sizing():
    return size.size(DESIGN)


@pytest.fixture(scope="module")
def strip(sizing, tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(draw, "OUT", folder / "devices")
        patch.setattr(place, "OUT", folder / "gds")
        drawn = draw.run(sizing)
        placed = place.run(sizing)
    layout = db.Layout()
    layout.read(str(placed[0]))
    return {"drawn": drawn, "placed": placed, "layout": layout, "wires": json.loads(placed[1].read_text())}


def test_identical_shapes_share_one_generator_call(sizing):
    cells, roles = draw.shapes(sizing)
    assert len(cells) == 5

    same = copy.deepcopy(sizing)
    same["devices"]["feedforward_p"] = dict(same["devices"]["inverter_p"])
    cells, roles = draw.shapes(same)
    assert len(cells) == 4
    assert roles["feedforward_p"] == roles["inverter_p"]


def test_generator_takes_the_kit_defaults(sizing):
    cells, _roles = draw.shapes(sizing)
    text = draw.script(cells)
    for name, (model, _parameters) in cells.items():
        assert f"dict merge [sky130::{model}_defaults]" in text
        assert f"sky130::{model}_draw $parameters" in text
        # written in Magic's own folder, so the script names no folder that is put in place later
        assert f"gds write {name}.gds" in text


def test_generator_error_fails_the_stage(sizing, tmp_path, monkeypatch):
    last_good = tmp_path / "devices"
    last_good.mkdir()
    (last_good / "devices.json").write_text("{}\n")
    monkeypatch.setattr(draw, "OUT", last_good)
    monkeypatch.setattr(draw, "shapes", lambda sizing: ({"broken": ("sky130_fd_pr__nfet_nomodel", {"w": 1})}, {}))
    with pytest.raises(draw.DrawError, match="Magic stopped") as failure:
        draw.run(sizing)

    # the last good layouts stay, and the log that the error names is kept aside
    assert [path.name for path in last_good.iterdir()] == ["devices.json"]
    assert (last_good / "devices.json").read_text() == "{}\n"
    log = Path(str(failure.value).rsplit("see ", 1)[1])
    assert log.is_file() and log.parent != last_good


def test_every_device_is_drawn(strip, sizing):
    cells, _roles = draw.shapes(sizing)
    names = {path.stem for path in strip["drawn"] if path.suffix == ".gds"}
    assert names == set(cells)


def test_wire_report_gives_the_strip_width(strip):
    top = strip["layout"].cell(place.TOP)
    assert top is not None
    assert strip["wires"]["width_um"] == pytest.approx(top.dbbox().width(), abs=0.001)


def test_ports_labelled_once_on_met1(strip):
    layout = strip["layout"]
    top = layout.cell(place.TOP)
    texts = [shape.text_string for shape in top.shapes(layout.layer(*place.MET1_LABEL)).each() if shape.is_text()]
    assert sorted(texts) == sorted(PORTS)

    metal = db.Region(top.begin_shapes_rec(layout.layer(*place.LAYERS["met1"])))
    pins = db.Region(top.shapes(layout.layer(*place.MET1_PIN)))
    assert pins.count() == len(PORTS)
    assert (pins - metal).is_empty(), "a pin shape reaches beyond its met1"


def test_wire_report_covers_every_phase(strip):
    nets = strip["wires"]["nets"]
    for port in PORTS[4:]:
        assert nets[port]["met2"]["length_um"] > 0
        assert nets[port]["met1"]["area_um2"] > 0


def test_odd_stage_count_is_refused(sizing):
    odd = copy.deepcopy(sizing)
    odd["stages"] = 23
    with pytest.raises(ValueError, match="even stage count"):
        place.Floorplan(odd, {})


@pytest.mark.parametrize("index, words", [
    (None, "no device index; run 'ringsizer draw' first"),
    ("{ not json", "garbled device index"),
    ('{"roles": {}}', "garbled device index"),
    ('{"roles": {}, "cells": {"absent": {}}}', "absent.gds: no device layout"),
])
def test_missing_or_garbled_device_layouts_fail(sizing, tmp_path, monkeypatch, index, words):
    monkeypatch.setattr(draw, "OUT", tmp_path)
    if index is not None:
        (tmp_path / "devices.json").write_text(index)
    with pytest.raises(place.PlaceError, match=words):
        place.build(sizing)
