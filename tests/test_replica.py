import json
import re

import pytest

from ringsizer import ROOT, corners, emit, kit, lock, loop, loopcells, replica, size

DESIGN = ROOT / "designs" / "column.toml"
LVS = replica.FOLDER / f"{replica.TOP}.spice"
SIMULATION = replica.FOLDER / emit.SIMULATION / f"{replica.TOP}.spice"
DECK = replica.FOLDER / "lock.sp"

# name, role, drain, gate, source, body of the VBP master and its transconductor
FETS = [
    ("XMM", "master_p", "VBP", "VBP", "VDDR", "VDDR"),
    ("XMT", "transconductor_n", "VBP", "CTRL", "VSS", "VSS"),
]
INSTANCES = {"xcolumn": "cco_column", "xshift": "level_shifter", "xpfd": "pfd", "xpump": "charge_pump",
             "xwindow": "window", "xfast": "fast_pump"}


def built(path):
    assert path.is_file(), f"{path}: not built; run 'ringsizer loop' and 'ringsizer replica' first"
    return path.read_text()


@pytest.fixture(scope="module")
def sizing():
    return size.size(DESIGN)


@pytest.fixture(scope="module")
def table():
    return json.loads(built(loop.TABLE))


# netlists

def cards(lines):
    """SPICE lines with continuations joined and comments and blanks dropped."""
    found = []
    for line in lines:
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            found.append(line.strip())
    return found


def parse(text):
    """Subcircuits of a netlist by name, each as its ports and its elements (lists of tokens), with the blanks
    inside quoted expressions removed so that each parameter is one token."""
    text = re.sub(r"'[^']*'", lambda found: found.group(0).replace(" ", ""), text)
    circuits, current = {}, None
    for line in cards(text.splitlines()):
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


def split(tokens):
    """Nodes (with the model or cell last) and parameters of an element."""
    nodes = [token for token in tokens[1:] if "=" not in token]
    parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    return nodes, parameters


def elements(circuits, name):
    return {tokens[0]: tokens for tokens in circuits[name][1]}


def pins(circuits, tokens):
    """Port to net of a subcircuit instance."""
    nodes, _parameters = split(tokens)
    ports = circuits[nodes[-1]][0]
    assert len(ports) == len(nodes) - 1, f"{tokens[0]} has {len(nodes) - 1} nets for {len(ports)} ports"
    return dict(zip(ports, nodes[:-1]))


@pytest.fixture(scope="module")
def circuits():
    return parse(built(LVS))


def sizes(parameters):
    return float(parameters["W"]), float(parameters["L"])


def test_devices_carry_the_loop_table_sizes(circuits, table):
    devices = table["devices"]
    found = elements(circuits, replica.TOP)
    sized = set()

    for name, role, *nets in FETS:
        entry = devices[role]
        nodes, parameters = split(found[name])
        assert nodes == [*nets, entry["model"]], name
        assert sizes(parameters) == pytest.approx((entry["w"], entry["l"]), abs=5e-5), name
        assert (int(parameters["nf"]), parameters["m"]) == (entry["nf"], "1"), name
        sized.add(role)

    # the resistor's pins come out as M, P and body
    for name, role, ends in (("XRB", "bias_resistor", {"VDDR", "IBN"}), ("XRF", "filter_resistor", {"CTRL", "FLT"})):
        entry = devices[role]
        (minus, plus, body, model), parameters = split(found[name])
        assert ({minus, plus}, body, model) == (ends, "VSS", entry["model"]), name
        assert sizes(parameters) == pytest.approx((entry["w"], entry["l"]), abs=5e-5), name
        assert int(parameters["mult"]) == entry["mult"], name
        sized.add(role)

    # the MIM's top plate c0 comes first; the filter returns to VSS
    entry = devices["filter_capacitor"]
    nodes, parameters = split(found["XCF"])
    assert nodes == ["FLT", "VSS", entry["model"]]
    assert sizes(parameters) == pytest.approx((entry["w"], entry["l"]), abs=5e-5)
    assert int(parameters["m"]) == entry["mult"]
    sized.add("filter_capacitor")

    assert sized == {role for role, entry in devices.items() if isinstance(entry, dict)}
    assert set(found) == {name for name, *_rest in FETS} | {"XRB", "XRF", "XCF"} | set(INSTANCES)


def test_cells_carry_the_loop_cells_sizes(circuits, table):
    # the second pump is the first repeated FAST_RATIO times, both at the table's CTRL
    current, ctrl = table["pump_a"] * 1e6, table["corners"]["tt"]["ctrl_v"]
    wanted = {"level_shifter": loopcells.shifter_sizes(), "pfd": loopcells.detector_sizes(),
              "charge_pump": loopcells.pump_sizes(current, ctrl_v=ctrl), "window": loopcells.window_sizes(),
              "fast_pump": {role: loop.scaled(entry, loop.FAST_RATIO)
                            for role, entry in loopcells.pump_sizes(current, ctrl_v=ctrl).items()}}
    assert set(wanted) == set(loopcells.CELL_DEVICES)
    assert json.loads(built(replica.FOLDER / "sizes.json")) == wanted

    for cell, roles in wanted.items():
        assert circuits[cell][0] == [name for name, _direction in loopcells.CELL_PINS[cell]], cell
        found = elements(circuits, cell)
        devices = loopcells.CELL_DEVICES[cell]()
        assert set(found) == {f"X{name}" for name, *_rest in devices}, cell
        for name, role, gate, drain, source, body in devices:
            entry = roles[role]
            nodes, parameters = split(found[f"X{name}"])
            assert nodes == [drain, gate, source, body, entry["model"]], (cell, name)
            assert sizes(parameters) == pytest.approx((entry["w"], entry["l"]), abs=5e-5), (cell, name)
            assert int(parameters["nf"]) == entry["nf"], (cell, name)


def test_master_repeats_the_column_bias_device(circuits, table, sizing):
    bias = sizing["devices"]["bias_p"]
    ratio = table["master_ratio"]
    master = table["devices"]["master_p"]
    assert isinstance(ratio, int) and ratio > 1
    assert (master["model"], master["l"], master["nf"]) == (bias["model"], bias["l"], ratio * bias["nf"])
    assert master["w"] == pytest.approx(ratio * bias["w"], abs=0.005)

    # the emitted master's fingers are the emitted column's
    fingers = [split(elements(circuits, cell)[name])[1] for cell, name in (("cco_column", "XMBIAS"),
                                                                           (replica.TOP, "XMM"))]
    column, repeated = ((float(found["W"]) / int(found["nf"]), float(found["L"])) for found in fingers)
    assert repeated == pytest.approx(column, abs=5e-3)


def test_column_instance_at_zero_input(circuits, sizing):
    ports, replica_elements = circuits[replica.TOP]
    assert ports == [name for name, _direction in replica.PINS]
    found = elements(circuits, replica.TOP)
    assert {name: split(found[name])[0][-1] for name in INSTANCES} == INSTANCES

    column = pins(circuits, found["xcolumn"])
    assert list(column) == [name for name, _direction in emit.column_pins(sizing["stages"])]
    assert (column["VDDC"], column["VSS"], column["VBP"]) == ("VDDR", "VSS", "VBP")

    # the ring's supply goes nowhere but the column
    elsewhere = {net for tokens in replica_elements if tokens[0] != "xcolumn" for net in split(tokens)[0][:-1]}
    assert column["IIN"] not in elsewhere | set(ports)

    shifter = pins(circuits, found["xshift"])
    assert (shifter["INP"], shifter["INN"]) == (column["P0"], column["N0"])
    assert column["P0"] != column["N0"]


# the level shifter's inputs load the replica's P0 and N0, which no column carries, so the replica runs slower than
# a column on the same VBP
@pytest.mark.xfail(strict=True, reason="listed miss ringsizer:miss:replica_phase_load")
def test_replica_phases_carry_no_load_that_a_column_lacks(circuits):
    found = elements(circuits, replica.TOP)
    column = pins(circuits, found["xcolumn"])
    loaded = {net for name, tokens in found.items() if name != "xcolumn" for net in split(tokens)[0][:-1]}
    assert not loaded & {column[name] for name in column if name[0] in "PN" and name[1:].isdigit()}


def test_column_is_the_column_cell(circuits):
    column = parse((ROOT / "cells" / "cco_column.spice").read_text())
    for name in ("cco_column", "ring", "delay_cell"):
        assert circuits[name] == column[name], name


def nets_of(circuits, found):
    """Net to the names of the replica's elements on it."""
    on = {}
    for name, tokens in found.items():
        for net in split(tokens)[0][:-1]:
            on.setdefault(net, set()).add(name)
    return on


def test_detector_and_pump_close_the_loop(circuits):
    found = elements(circuits, replica.TOP)
    shifter, detector, pump, fast = (pins(circuits, found[name]) for name in ("xshift", "xpfd", "xpump", "xfast"))
    assert (detector["REF"], detector["FB"]) == ("FREF", shifter["OUT"])

    # UPB low sources into CTRL and DN high sinks from it, so a lagging FB lifts CTRL, which pulls VBP down
    assert (pump["UPB"], pump["DN"], pump["CTRL"]) == (detector["UPB"], detector["DN"], "CTRL")
    assert split(found["XMT"])[0][:4] == ["VBP", "CTRL", "VSS", "VSS"]
    for name in INSTANCES.keys() - {"xcolumn"}:
        cell = pins(circuits, found[name])
        assert (cell["VDD"], cell["VSS"]) == ("VDDR", "VSS"), name

    # RB's current goes into the two pumps' reference diodes and nowhere else
    resistor, _parameters = split(found["XRB"])
    assert set(resistor[:2]) == {"VDDR", pump["IBN"]}
    assert fast["IBN"] == pump["IBN"]
    assert nets_of(circuits, found)[pump["IBN"]] == {"XRB", "xpump", "xfast"}


def test_window_gates_the_fast_pump_into_the_capacitor(circuits):
    found = elements(circuits, replica.TOP)
    detector, window, fast = (pins(circuits, found[name]) for name in ("xpfd", "xwindow", "xfast"))
    assert (window["UP"], window["DN"]) == (detector["UP"], detector["DN"])
    assert (fast["UPB"], fast["DN"]) == (window["UPBF"], window["DNF"])
    on = nets_of(circuits, found)
    assert on[window["UPBF"]] == on[window["DNF"]] == {"xwindow", "xfast"}

    # The second pump works on the capacitor's plate, so its current takes no path through RF and gives CTRL no
    # step; the transconductor's gate stays on CTRL.
    plate = split(found["XCF"])[0][0]
    assert fast["CTRL"] == plate == "FLT"
    assert set(split(found["XRF"])[0][:2]) == {"CTRL", plate}
    assert on[plate] == {"XRF", "XCF", "xfast"}


# committed views

@pytest.mark.parametrize("committed, rebuilt", [
    ("cells/cco_replica.spice", LVS), ("cells/sim/cco_replica.spice", SIMULATION), ("benches/lock.sp", DECK),
    ("benches/supply_step.sp", replica.FOLDER / "supply_step.sp")],
    ids=["lvs", "simulation", "lock deck", "supply-step deck"])
def test_committed_equals_built(committed, rebuilt):
    assert (ROOT / committed).read_text() == built(rebuilt)


# lock deck

FREF_HZ = 27.5e6
COLUMNS = 512
SHARES = {"vddc": 90e-15, "vss": 0.5e-15, "vosc": 1.5e-15}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def loop_table(**changes):
    return {"fref_hz": FREF_HZ, "columns": COLUMNS} | changes


def grid_table(shares=SHARES):
    # ss_hot carries other shares, so that a deck built from the wrong corner shows
    return {"corners": {"tt": {"vbp_column_f": shares | {"total": sum(shares.values())}},
                        "ss_hot": {"vbp_column_f": {key: 2 * value for key, value in shares.items()}}}}


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    assert found, f"{text!r} is not a SPICE number"
    return float(found[1]) * SCALE.get(found[2], 1.0)


def value(text, parameters):
    """A number, or a braced expression of the deck's parameters."""
    if text.startswith("{") and text.endswith("}"):
        return float(eval(text[1:-1], {"__builtins__": {}}, parameters))
    return number(text)


def deck_cards(text):
    lines = text.splitlines()
    assert lines[0] and not lines[0].startswith((".", "*")), "the deck has no title line"
    return cards(lines[1:])


def card(found, first):
    matches = [line.split() for line in found if line.split()[0].lower() == first.lower()]
    assert len(matches) == 1, f"{len(matches)} cards begin with {first}"
    return matches[0]


def parameters(found):
    names = {}
    for line in found:
        tokens = line.split()
        if tokens[0].lower() == ".param":
            for token in tokens[1:]:
                name, _equals, text = token.partition("=")
                names[name] = value(text, names)
    return names


def line_capacitors(found):
    """Capacitance (F) from VBP to each other node, from every capacitor of the deck's top level."""
    line = {}
    for tokens in (line.split() for line in found):
        if tokens[0][0].upper() == "C":
            assert "VBP" in tokens[1:3], f"{tokens[0]} is not on VBP"
            [other] = set(tokens[1:3]) - {"VBP"}
            line[other] = number(tokens[3])
    return line


def test_reference_clock_period(sizing):
    found = deck_cards(lock.deck(sizing, loop_table(), grid_table()))
    names = parameters(found)
    tokens = card(found, "VFREF")
    assert tokens[1:3] == ["FREF", "0"]
    pulse = re.fullmatch(r"PULSE\((.*)\)", " ".join(tokens[3:]), re.IGNORECASE)
    assert pulse, f"VFREF is not a PULSE source: {' '.join(tokens)}"
    low, high, _delay, rise, _fall, width, period = (value(field, names) for field in pulse[1].split())
    assert period == pytest.approx(1 / FREF_HZ, rel=1e-9, abs=0)
    assert (low, high) == (0, pytest.approx(1.8))
    assert (width + rise) / period == pytest.approx(0.5)


def test_line_of_the_other_columns(sizing):
    found = deck_cards(lock.deck(sizing, loop_table(), grid_table()))
    column = card(found, "xcol")
    nets = dict(zip([name for name, _direction in emit.column_pins(sizing["stages"])], column[1:-1]))
    assert column[-1] == "cco_column" and len(nets) == len(column) - 2
    assert (nets["VDDC"], nets["VSS"], nets["VBP"]) == ("VDDC", "VSS", "VBP")

    line = line_capacitors(found)
    [returned] = set(line) - {"VDDC", "VSS"}
    others = COLUMNS - 1
    assert line == {"VDDC": pytest.approx(others * SHARES["vddc"], rel=1e-5, abs=0),
                    "VSS": pytest.approx(others * SHARES["vss"], rel=1e-5, abs=0),
                    returned: pytest.approx(others * SHARES["vosc"], rel=1e-5, abs=0)}

    # the share to VOSC returns to a unity copy of the column's own IIN
    [source] = [line.split() for line in found if line.split()[0][0].upper() == "E" and line.split()[1] == returned]
    assert source[2:5] == ["0", nets["IIN"], "0"] and number(source[5]) == 1


def test_cold_start_sets_no_ring_node(sizing):
    found = deck_cards(lock.deck(sizing, loop_table(), grid_table()))
    names = parameters(found)
    [initial] = [line for line in found if line.split()[0].lower() == ".ic"]
    settings = dict(re.findall(r"v\(([^)]+)\)\s*=\s*(\S+)", initial, re.IGNORECASE))
    assert len(settings) == len(initial.split()) - 1, f"an .ic entry does not parse: {initial}"
    assert set(settings) == {"VBP", "xrep.CTRL", "xrep.FLT"}

    # the filter empty and the line at VDD, so that the master, the transconductor and every column start off
    levels = {node: value(text, names) for node, text in settings.items()}
    assert levels == {"VBP": pytest.approx(names["vdd"]), "xrep.CTRL": 0.0, "xrep.FLT": 0.0}


def test_deck_names_nets_of_the_replica(sizing, circuits):
    text = lock.deck(sizing, loop_table(), grid_table())
    named = {node.upper() for node in re.findall(r"xrep\.(\w+)", text, re.IGNORECASE)}
    assert named == {"CTRL", "FLT", "FB", "IBN"}
    nets = {net for tokens in circuits[replica.TOP][1] for net in split(tokens)[0][:-1]}
    assert named <= nets


def test_run_length_and_step(sizing):
    found = deck_cards(lock.deck(sizing, loop_table(), grid_table()))
    names = parameters(found)
    _step, stop, start, largest = (value(token, names) for token in card(found, ".tran")[1:5])
    assert stop == pytest.approx(lock.STOP_US * 1e-6, abs=0)
    assert start == 0
    assert largest == pytest.approx(lock.MAX_STEP_PS * 1e-12, abs=0)


def test_run_holds_the_modelled_lock(table):
    needed = table["worst_lock_us"] * 1e-6 + lock.MIN_LOCKED_PERIODS / table["fref_hz"]
    assert lock.STOP_US * 1e-6 > needed


def test_written_columns_are_those_the_post_script_reads(sizing):
    found = deck_cards(lock.deck(sizing, loop_table(), grid_table()))
    [command] = [line.split() for line in found if line.split()[0].lower() == "wrdata"]
    assert command[1] == lock.DATA
    assert [name.lower() for name in command[2:]] == list(lock.COLUMNS[1:])
    assert sorted(name.lower() for name in card(found, ".save")[1:]) == sorted(lock.COLUMNS[1:])
    assert len(command) == 10 and command[-1].lower() == "v(xrep.ibn)"


def test_one_column_has_no_line(sizing):
    one = deck_cards(lock.deck(sizing, loop_table(columns=1), grid_table()))
    two = deck_cards(lock.deck(sizing, loop_table(columns=2), grid_table()))
    assert set(line_capacitors(one).values()) == {0.0}
    assert all(line_capacitors(two).values())

    # the same cards but for the capacitors' values
    assert [line.split()[:3] for line in one] == [line.split()[:3] for line in two]
    assert sum(first != second for first, second in zip(one, two)) == 3


@pytest.mark.parametrize("loop_input, grid_input", [
    ({"columns": COLUMNS}, grid_table()),
    (loop_table(fref_hz=0.0), grid_table()),
    (loop_table(columns=0), grid_table()),
    (loop_table(), {"corners": {"ss_hot": grid_table()["corners"]["ss_hot"]}}),
    (loop_table(), grid_table({"vddc": 90e-15, "vosc": 1.5e-15})),
], ids=["no fref", "zero fref", "no columns", "no tt shares", "no vss share"])
def test_missing_deck_inputs_fail(sizing, loop_input, grid_input):
    with pytest.raises(lock.LockError):
        lock.deck(sizing, loop_input, grid_input)


# stage failures

@pytest.fixture
def previous(tmp_path, monkeypatch):
    """A replica folder of an earlier run, with the stage pointed at it and at loop and grid tables of the test's
    own."""
    folder = tmp_path / "replica"
    folder.mkdir()
    for name in ("lock.sp", "supply_step.sp"):
        (folder / name).write_text("earlier deck\n")
    monkeypatch.setattr(replica, "FOLDER", folder)
    monkeypatch.setattr(loop, "TABLE", tmp_path / "loop" / "column.json")
    monkeypatch.setattr(replica, "GRID", tmp_path / "grid" / "column.json")
    replica.GRID.parent.mkdir()
    replica.GRID.write_text(json.dumps(grid_table()))
    return folder


NO_DEVICES = "the loop table has no devices, pump current or CTRL at tt"


@pytest.mark.parametrize("text, message", [
    (None, "no loop table; run the stage that writes it first"),
    ("{ devices", "garbled loop table"),
    ("[]", NO_DEVICES),
    (json.dumps(loop_table(pump_a=6.2e-6, corners={"tt": {"ctrl_v": 0.82}})), NO_DEVICES),
    (json.dumps(loop_table(devices={}, corners={"tt": {"ctrl_v": 0.82}})), NO_DEVICES),
    (json.dumps(loop_table(devices={}, pump_a=6.2e-6, corners={"ss_hot": {"ctrl_v": 0.82}})), NO_DEVICES),
    (json.dumps(loop_table(devices={}, pump_a=6.2e-6, corners={"tt": {"vbp_v": 0.68}})), NO_DEVICES),
    (json.dumps(loop_table(devices={}, pump_a=6.2e-6, corners={"tt": {"ctrl_v": 0.82}})),
     "the loop table has no master_p, transconductor_n, bias_resistor, filter_resistor, filter_capacitor"),
], ids=["missing", "bad json", "a list", "no devices", "no pump current", "no tt row", "no CTRL at tt", "no roles"])
def test_bad_loop_table_keeps_the_previous_build(sizing, previous, text, message):
    if text is not None:
        loop.TABLE.parent.mkdir()
        loop.TABLE.write_text(text)
    with pytest.raises(replica.ReplicaError, match=message) as failure:
        replica.run(sizing)
    assert "\n" not in str(failure.value)
    assert sorted(path.name for path in previous.iterdir()) == ["lock.sp", "supply_step.sp"]
    assert all((previous / name).read_text() == "earlier deck\n" for name in ("lock.sp", "supply_step.sp"))


# ngspice operating point of the driver and the pumps' reference

def driver_cards():
    """The pumps, the window and the device lines of the built simulation netlist's replica, all but its column,
    level shifter and phase detector, with a zero-volt source VRB in series with RB at its IBN end."""
    circuit = cards(built(SIMULATION).splitlines())
    top = circuit.index(next(line for line in circuit if line.split()[:2] == [".subckt", replica.TOP]))
    body = circuit[top + 1:circuit.index(".ends", top)]
    wanted = ["xpump", "xwindow", "xfast"] + [name for name, *_rest in FETS] + ["XRB", "XRF", "XCF"]
    copied = [line for line in body if line.split()[0] in wanted]
    assert sorted(line.split()[0] for line in copied) == sorted(wanted)

    [resistor] = [index for index, line in enumerate(copied) if line.split()[0] == "XRB"]
    tokens = copied[resistor].split()
    assert tokens[1:3].count("IBN") == 1, f"RB does not end on IBN: {copied[resistor]}"
    tokens[tokens.index("IBN", 1, 3)] = "IBNR"
    copied[resistor] = " ".join(tokens)
    return copied + ["VRB IBNR IBN 0"]


def driver_deck(library, corner, held, control):
    """A deck of the copied lines with both pumps idle and each node of held at its voltage."""
    sources = "".join(f"V{node} {node} 0 {level:.9g}\n" for node, level in held.items())
    return (f"driver and pump reference of cco_replica at {corner.name}\n"
            f".lib {library} {corner.process}\n.include {SIMULATION}\n.temp {corner.temp:g}\n\n"
            f"VDDR VDDR 0 {corner.vdd:g}\nVSS VSS 0 0\n{sources}VUPB UPB 0 {corner.vdd:g}\nVUP UP 0 0\n"
            "VDN DN 0 0\n\n"
            + "\n".join(driver_cards())
            + f"\n\n.control\n{control}\n.endc\n\n.end\n")


def read_printed(path, vectors):
    found = {}
    for line in path.read_text().splitlines():
        name, equals, text = line.partition(" = ")
        if equals:
            found[name.strip().lower()] = float(text)
    missing = [vector for vector in vectors if vector not in found]
    assert not missing, f"{path} has no {', '.join(missing)}"
    return found


def quantity(name, model, key):
    return f"@m.{name.lower()}.m{model}[{key}]"


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory, table):
    """Node voltages, RB's current, the pumps' reference diodes and the transconductor's operating point at tt from
    the built simulation netlist: in lock, with CTRL and VBP held at the loop table's levels, and with VBP left to
    the master and the transconductor."""
    corner = corners.named("tt")
    row = table["corners"]["tt"]
    models = {name: table["devices"][role]["model"] for name, role, *_nets in FETS}
    diode = loopcells.pump_sizes()["reference_n"]["model"]
    vectors = ["v(vddr)", "v(ibn)", "v(vbp)", "v(ctrl)", "v(flt)", "v(upbf)", "v(dnf)", "i(vrb)"]
    vectors += [quantity("XMT", models["XMT"], key) for key in ("vds", "vdsat", "id")]
    vectors += [quantity(f"{pump}.XMNR", diode, "id") for pump in ("xpump", "xfast")]

    found = {}
    cases = {"lock": {"CTRL": row["ctrl_v"], "VBP": row["vbp_v"]}, "free": {"CTRL": row["ctrl_v"]}}
    for case, held in cases.items():
        folder = tmp_path_factory.mktemp(f"replica_op_{case}")
        library = kit.run_folder(folder)
        control = f"op\nprint {' '.join(vectors)} > op.txt"
        (folder / "op.sp").write_text(driver_deck(library, corner, held, control))
        kit.batch(folder, "op.sp", "ngspice.log")
        found[case] = read_printed(folder / "op.txt", vectors)
    return found, models, diode


def test_pump_reference_current_at_tt(operating_point, table):
    # the lock post script's figure: the voltage across RB over its resistance as ngspice computes it, times the
    # first pump's share
    found, _models, _diode = operating_point
    row = table["corners"]["tt"]
    assert row["pump_fraction"] == pytest.approx(1 / (1 + loop.FAST_RATIO))
    current = (found["lock"]["v(vddr)"] - found["lock"]["v(ibn)"]) / row["reference_sim_ohm"] * row["pump_fraction"]
    assert current == pytest.approx(row["simulated_pump_a"], rel=0.10, abs=0)


def test_first_pump_takes_its_fraction_at_tt(operating_point, table):
    found, _models, diode = operating_point
    locked = found["lock"]
    first, fast = (locked[quantity(f"{pump}.XMNR", diode, "id")] for pump in ("xpump", "xfast"))
    assert first + fast == pytest.approx(locked["i(vrb)"], rel=1e-3, abs=0)
    assert first / locked["i(vrb)"] == pytest.approx(table["corners"]["tt"]["pump_fraction"], rel=0.10, abs=0)


def test_reference_resistance_is_what_ngspice_computes(operating_point, table):
    found, _models, _diode = operating_point
    locked = found["lock"]
    assert locked["i(vrb)"] > 0
    resistance = (locked["v(vddr)"] - locked["v(ibn)"]) / locked["i(vrb)"]
    assert resistance == pytest.approx(table["corners"]["tt"]["reference_sim_ohm"], rel=0.01, abs=0)


def test_transconductor_saturated_at_tt(operating_point, table):
    found, models, _diode = operating_point
    locked = found["lock"]
    row = table["corners"]["tt"]
    vds, vdsat = (abs(locked[quantity("XMT", models["XMT"], key)]) for key in ("vds", "vdsat"))
    assert (locked["v(ctrl)"], locked["v(vbp)"]) == (pytest.approx(row["ctrl_v"], abs=1e-6),
                                                     pytest.approx(row["vbp_v"], abs=1e-6))
    assert vds > vdsat, f"XMT: VDS {vds * 1e3:.0f} mV, VDSAT {vdsat * 1e3:.0f} mV"


def test_master_and_transconductor_give_the_tables_vbp_at_tt(operating_point, table):
    found, _models, _diode = operating_point
    assert found["free"]["v(vbp)"] == pytest.approx(table["corners"]["tt"]["vbp_v"], abs=0.030)


def test_idle_window_keeps_the_fast_pump_off_at_tt(operating_point):
    # With UP and DN low, a fast pump left on would draw its current through RF and part FLT from CTRL.
    found, _models, _diode = operating_point
    locked = found["lock"]
    assert (locked["v(upbf)"], locked["v(dnf)"]) == (pytest.approx(locked["v(vddr)"], abs=0.01),
                                                     pytest.approx(0.0, abs=0.01))
    assert locked["v(flt)"] == pytest.approx(locked["v(ctrl)"], abs=1e-3)
