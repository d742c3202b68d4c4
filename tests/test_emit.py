import copy
import itertools
import re

import pytest

from ringsizer import BUILD, ROOT, emit, kit, passive, size

DESIGN = ROOT / "designs" / "column.toml"

# role, gate, drain, source, body of each delay-cell device
DELAY_CELL = [
    ("inverter_p", "INP", "OUTN", "VOSC", "VOSC"),
    ("inverter_n", "INP", "OUTN", "VSS", "VSS"),
    ("inverter_p", "INN", "OUTP", "VOSC", "VOSC"),
    ("inverter_n", "INN", "OUTP", "VSS", "VSS"),
    ("feedforward_n", "VOSC", "OUTP", "INP", "VSS"),
    ("feedforward_p", "VSS", "OUTP", "INP", "VOSC"),
    ("feedforward_n", "VOSC", "OUTN", "INN", "VSS"),
    ("feedforward_p", "VSS", "OUTN", "INN", "VOSC"),
]
STAGE_PORTS = ["INP", "INN", "OUTP", "OUTN", "VOSC", "VSS"]


def parse(text):
    """Subcircuits of a SPICE netlist by name, each as its ports and its elements (lists of tokens)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)

    circuits = {}
    current = None
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = tokens[1]
            circuits[current] = (tokens[2:], [])
        elif keyword == ".ends":
            current = None
        else:
            assert current is not None, f"element outside a subcircuit: {line}"
            circuits[current][1].append(tokens)
    return circuits


def devices(elements):
    """Kit devices as (model, drain, gate, source, body, parameters)."""
    found = []
    for tokens in elements:
        nodes = [token for token in tokens[1:] if "=" not in token]
        parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        if nodes[-1].startswith("sky130_fd_pr__"):
            found.append((nodes[-1], *nodes[:4], parameters))
    return found


def instances(elements, cell):
    return {tokens[0]: tokens[1:-1] for tokens in elements if tokens[-1] == cell}


def flat_count(circuits, name):
    total = 0
    for tokens in circuits[name][1]:
        cell = [token for token in tokens if "=" not in token][-1]
        total += flat_count(circuits, cell) if cell in circuits else 1
    return total


def phases(stages):
    return [f"P{k}" for k in range(stages)] + [f"N{k}" for k in range(stages)]


def emitted(sizing, cells):
    written = emit.views(sizing, cells)
    netlist = cells / "cco_column.spice"
    assert netlist in written
    return netlist.read_text()


# the default design, emitted beside the stage's own views so that they are never rewritten here
COLUMN = BUILD / "test" / "emit_column"


@pytest.fixture(scope="module")
def column():
    sizing = size.size(DESIGN)
    return sizing, emitted(sizing, COLUMN)


@pytest.fixture(scope="module")
def variant():
    # every size and the stage count differ from the default design
    sizing = copy.deepcopy(size.size(DESIGN))
    sizing["stages"] = 5
    for scale, device in enumerate(sizing["devices"].values(), start=2):
        device["w"] = round(0.42 * scale * 2, 4)
        device["l"] = round(0.15 + 0.05 * scale, 4)
        device["nf"] = 2
    return sizing, emitted(sizing, BUILD / "test" / "emit_variant")


def check(sizing, text):
    stages = sizing["stages"]
    circuits = parse(text)
    assert set(circuits) == {"cco_column", "ring", "delay_cell"}

    # ports
    assert circuits["cco_column"][0] == ["VDDC", "VSS", "VBP", "IIN"] + phases(stages)
    assert circuits["ring"][0] == ["VOSC", "VSS"] + phases(stages)
    assert circuits["delay_cell"][0] == STAGE_PORTS

    # device count
    assert flat_count(circuits, "cco_column") == 8 * stages + 1

    # bias source and ring in the column
    column_elements = circuits["cco_column"][1]
    bias = sizing["devices"]["bias_p"]
    [(model, drain, gate, source, body, parameters)] = devices(column_elements)
    assert (model, drain, gate, source, body) == (bias["model"], "IIN", "VBP", "VDDC", "VDDC")
    assert (float(parameters["W"]), float(parameters["L"]), int(parameters["nf"])) == (bias["w"], bias["l"], bias["nf"])
    [ring] = instances(column_elements, "ring").values()
    assert ring == ["IIN", "VSS"] + phases(stages)

    # stage chain, crossed over at the last stage
    stage_nets = {tuple(nets) for nets in instances(circuits["ring"][1], "delay_cell").values()}
    last = stages - 1
    expected = {(f"N{last}", f"P{last}", "P0", "N0", "VOSC", "VSS")}
    expected |= {(f"P{k - 1}", f"N{k - 1}", f"P{k}", f"N{k}", "VOSC", "VSS") for k in range(1, stages)}
    assert stage_nets == expected

    # delay-cell devices and sizes
    found = sorted((model, drain, gate, source, body, float(parameters["W"]), float(parameters["L"]),
                    int(parameters["nf"]), parameters.get("m"))
                   for model, drain, gate, source, body, parameters in devices(circuits["delay_cell"][1]))
    wanted = []
    for role, gate, drain, source, body in DELAY_CELL:
        device = sizing["devices"][role]
        wanted.append((device["model"], drain, gate, source, body, device["w"], device["l"], device["nf"], "1"))
    assert found == sorted(wanted)


def test_column_netlist(column):
    check(*column)


def test_sizing_is_the_only_source(variant):
    check(*variant)


def test_netlist_names_no_checkout(column):
    _sizing, text = column
    lines = text.splitlines()
    assert lines[0] == f"** sch_path: {COLUMN.relative_to(ROOT)}/cco_column.sch"
    assert str(ROOT) not in text
    keywords = {line.split()[0].lower() for line in lines if line.startswith(".")}
    assert keywords == {".subckt", ".ends"}


def test_views_written(column):
    for name in ("delay_cell", "ring", "cco_column"):
        for suffix in (".sch", ".sym"):
            assert (COLUMN / f"{name}{suffix}").is_file()
    assert "libs.tech/xschem/xschemrc" in (COLUMN / "xschemrc").read_text()
    ring = (COLUMN / "ring.sch").read_text()
    assert ring.count("{delay_cell.sym}") == column[0]["stages"]


def test_missing_xschem_fails(monkeypatch):
    sizing = size.size(DESIGN)
    monkeypatch.setenv("PATH", str(BUILD / "test" / "empty_path"))
    with pytest.raises(emit.EmitError, match="xschem is not on PATH"):
        emit.views(sizing, BUILD / "test" / "emit_no_xschem")


def test_failed_xschem_is_one_line_naming_its_log(monkeypatch, tmp_path):
    sizing = size.size(DESIGN)
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "xschem").write_text("#!/bin/sh\necho 'planted fault of the netlister' >&2\nexit 3\n")
    (tools / "xschem").chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(emit.EmitError) as failure:
        emit.views(sizing, tmp_path / "cells")
    log = tmp_path / "cells" / "cco_column.log"
    assert str(failure.value) == f"xschem exited with 3 on cco_column.sch; see {log}"
    assert "planted fault of the netlister" in log.read_text()


def test_unknown_kit_fails(monkeypatch):
    sizing = size.size(DESIGN)
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        emit.views(sizing, BUILD / "test" / "emit_nokit")


# simulation netlist

def squeezed(text):
    """The netlist with the blanks inside quoted expressions removed, so that each parameter is one token."""
    return re.sub(r"'[^']*'", lambda found: found.group(0).replace(" ", ""), text)


def value(expression, parameters):
    """A kit area expression evaluated with the device's own W and nf."""
    names = {"W": float(parameters["W"]), "nf": int(parameters["nf"]), "int": int}
    return float(eval(expression.strip("'"), {"__builtins__": {}}, names))


@pytest.mark.parametrize("which", ["column", "variant"])
def test_simulation_netlist(which, request):
    sizing, _text = request.getfixturevalue(which)
    cells = COLUMN if which == "column" else BUILD / "test" / "emit_variant"
    text = (cells / emit.SIMULATION / "cco_column.spice").read_text()
    assert text.splitlines()[0] == f"** sch_path: {cells.relative_to(ROOT)}/cco_column.sch"
    assert str(ROOT) not in text
    check(sizing, squeezed(text))


def test_ring_devices_carry_drawn_areas(column):
    text = (COLUMN / emit.SIMULATION / "cco_column.spice").read_text()
    ring = devices(parse(squeezed(text))["delay_cell"][1])
    assert len(ring) == len(DELAY_CELL)
    for _model, *_nodes, parameters in ring:
        width = float(parameters["W"])
        for name in ("ad", "as"):
            assert value(parameters[name], parameters) == pytest.approx(0.29 * width, abs=1e-4)
        for name in ("pd", "ps"):
            assert value(parameters[name], parameters) == pytest.approx(2 * (width + 0.29), abs=1e-4)


def test_a_variant_leaves_the_bench_decks(tmp_path):
    before = {path.name: path.read_text() for path in emit.BENCHES.glob("*.sp")}
    assert before, f"{emit.BENCHES} holds no bench decks; run 'ringsizer emit' first"
    sizing = copy.deepcopy(size.size(DESIGN))
    sizing["stages"] = 12
    written = emit.views(sizing, tmp_path / "cells")
    assert all(path.is_relative_to(tmp_path) for path in written)
    assert {path.name: path.read_text() for path in emit.BENCHES.glob("*.sp")} == before


# the kit's passive devices

def test_resistor_and_capacitor_netlist(tmp_path):
    resistor = passive.resistor(19e3, 0.35)
    capacitor = passive.capacitor(10e-12, 30.0)
    emit.check_symbols({"filter_r": resistor, "filter_c": capacitor}, kit.xschemrc())

    labels = itertools.count(1)
    pins = [("CTRL", "inout"), ("VSS", "inout")]
    lines = emit.page() + emit.pins_column(pins)
    lines.append(emit.resistor(0, 0, "R1", resistor, "CTRL", "MID", "VSS", labels))
    lines.append(emit.capacitor(200, 0, "C1", capacitor, "MID", "VSS", labels))
    (tmp_path / "filter.sch").write_text("".join(lines))
    (tmp_path / "filter.sym").write_text(emit.symbol(pins, emit.outline(["CTRL"], [], [], ["VSS"])))
    (tmp_path / "xschemrc").write_text(emit.settings(kit.root().name))

    # the resistor's pins come out in the symbol's order, M and P, so P is the model's r1
    wanted = {
        "XR1": ["MID", "CTRL", "VSS", resistor["model"], f"W={resistor['w']:g}", f"L={resistor['l']:g}", "mult=1",
                "m=1"],
        "XC1": ["MID", "VSS", capacitor["model"], f"W={capacitor['w']:g}", f"L={capacitor['l']:g}",
                f"m={capacitor['mult']}"],
    }
    circuits = parse(emit.netlist(tmp_path, top="filter").read_text())
    assert circuits["filter"][0] == ["CTRL", "VSS"]
    assert {tokens[0]: tokens[1:] for tokens in circuits["filter"][1]} == wanted

    # the simulation netlist also carries the capacitor's count as MF
    wanted["XC1"][-1:-1] = [f"MF={capacitor['mult']}"]
    circuits = parse(emit.netlist(tmp_path, top="filter", simulation=True).read_text())
    assert {tokens[0]: tokens[1:] for tokens in circuits["filter"][1]} == wanted


def test_symbol_with_moved_pins_fails(tmp_path):
    symbols = tmp_path / "sky130_fd_pr"
    symbols.mkdir()
    original = kit.xschemrc().parent / "sky130_fd_pr" / "res_xhigh_po.sym"
    (symbols / "res_xhigh_po.sym").write_text(original.read_text().replace("B 5 -22.5 -2.5 -17.5 2.5 {name=B",
                                                                           "B 5 17.5 -2.5 22.5 2.5 {name=B"))
    with pytest.raises(emit.EmitError, match="not at the offsets"):
        emit.check_symbols({"filter_r": passive.resistor(19e3, 0.35)}, tmp_path / "xschemrc")


def test_model_without_a_placed_symbol_fails():
    device = {"model": "sky130_fd_pr__res_high_po", "w": 0.35, "l": 2.0, "mult": 1}
    with pytest.raises(emit.EmitError, match="no symbol is placed for model sky130_fd_pr__res_high_po"):
        emit.check_symbols({"bias_r": device}, kit.xschemrc())
