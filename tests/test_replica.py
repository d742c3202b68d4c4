import json
import re

import pytest

from ringsizer import ROOT, corners, emit, kit, lock, loop, replica, size

DESIGN = ROOT / "designs" / "column.toml"
LVS = replica.FOLDER / f"{replica.TOP}.spice"
SIMULATION = replica.FOLDER / emit.SIMULATION / f"{replica.TOP}.spice"
DECK = replica.FOLDER / "lock.sp"

# name, role, drain, gate, source, body of the bias source, its start-up and the VBP driver
FETS = [
    ("XMB1", "source_lower_n", "BX", "BY", "VSS", "VSS"),
    ("XMB2", "source_upper_n", "BP", "BX", "BY", "VSS"),
    ("XMB3", "source_p", "BP", "BP", "VDDR", "VDDR"),
    ("XMB4", "source_p", "BX", "BP", "VDDR", "VDDR"),
    ("XMB5", "source_p", "IBN", "BP", "VDDR", "VDDR"),
    ("XMSP", "startup_p", "SU", "BX", "VDDR", "VDDR"),
    ("XMSN", "startup_n", "SU", "BX", "VSS", "VSS"),
    ("XMK", "kick_n", "BP", "SU", "VSS", "VSS"),
    ("XMF", "follower_n", "VDDR", "CTRL", "VBP", "VSS"),
    ("XMSK", "sink_n", "VBP", "IBN", "SK", "VSS"),
    ("XMSW", "sink_switch_n", "SK", "VDDR", "VSS", "VSS"),
]
# the pump's reference mirror and its switches, which the loop table sizes beside the VBP sink
PUMP_FETS = [("XMNR", "reference_n"), ("XMNL", "reference_n"), ("XMNRS", "switch_n"), ("XMNLS", "switch_n"),
             ("XMNS", "switch_n")]
INSTANCES = {"xcolumn": "cco_column", "xshift": "level_shifter", "xpfd": "pfd", "xpump": "charge_pump"}

# devices that must be saturated at the loop's working point
SATURATED = ("XMB1", "XMB2", "XMB3", "XMB4", "XMB5", "XMF", "XMSK")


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
    for name, role, ends in (("XRB", "bias_resistor", {"BY", "VSS"}), ("XRF", "filter_resistor", {"CTRL", "FLT"})):
        entry = devices[role]
        (minus, plus, body, model), parameters = split(found[name])
        assert ({minus, plus}, body, model) == (ends, "VSS", entry["model"]), name
        assert sizes(parameters) == pytest.approx((entry["w"], entry["l"]), abs=5e-5), name
        assert int(parameters["mult"]) == entry["mult"], name
        sized.add(role)

    # the MIM's top plate c0 comes first
    capacitors = (("XCF", "filter_capacitor", ["FLT", "VDDR"]), ("XCB", "source_capacitor", ["BX", "VSS"]))
    for name, role, plates in capacitors:
        entry = devices[role]
        nodes, parameters = split(found[name])
        assert nodes == [*plates, entry["model"]], name
        assert sizes(parameters) == pytest.approx((entry["w"], entry["l"]), abs=5e-5), name
        assert int(parameters["m"]) == entry["mult"], name
        sized.add(role)

    pump = elements(circuits, "charge_pump")
    for name, role in PUMP_FETS:
        entry = devices[role]
        nodes, parameters = split(pump[name])
        assert nodes[-1] == entry["model"], name
        assert sizes(parameters) == pytest.approx((entry["w"], entry["l"]), abs=5e-5), name
        assert int(parameters["nf"]) == entry["nf"], name
        sized.add(role)

    assert sized == {role for role, entry in devices.items() if isinstance(entry, dict)}
    assert set(found) == {name for name, *_rest in FETS} | {"XRB", "XRF", "XCF", "XCB"} | set(INSTANCES)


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


@pytest.mark.xfail(strict=True, reason="the level shifter's inputs load the replica's P0 and N0, which no column "
                                       "carries, so the replica runs slower than a column on the same VBP; on the "
                                       "schematic at tt the locked column ran 4.6 % above FREF")
def test_replica_phases_carry_no_load_that_a_column_lacks(circuits):
    found = elements(circuits, replica.TOP)
    column = pins(circuits, found["xcolumn"])
    loaded = {net for name, tokens in found.items() if name != "xcolumn" for net in split(tokens)[0][:-1]}
    assert not loaded & {column[name] for name in column if name[0] in "PN" and name[1:].isdigit()}


def test_column_is_the_column_cell(circuits):
    column = parse((ROOT / "cells" / "cco_column.spice").read_text())
    for name in ("cco_column", "ring", "delay_cell"):
        assert circuits[name] == column[name], name


def test_detector_and_pump_close_the_loop(circuits):
    found = elements(circuits, replica.TOP)
    shifter, detector, pump = (pins(circuits, found[name]) for name in ("xshift", "xpfd", "xpump"))
    assert (detector["REF"], detector["FB"]) == ("FREF", shifter["OUT"])

    # UP sinks from CTRL, DNB low sources into it, and MB5 feeds the reference that the sink mirrors
    assert (pump["UP"], pump["DNB"], pump["CTRL"]) == (detector["UP"], detector["DNB"], "CTRL")
    assert pump["IBN"] == split(found["XMB5"])[0][0] == split(found["XMSK"])[0][1]
    for cell in (shifter, detector, pump):
        assert (cell["VDD"], cell["VSS"]) == ("VDDR", "VSS")


# committed views

@pytest.mark.parametrize("committed, rebuilt", [
    ("cells/cco_replica.spice", LVS), ("cells/sim/cco_replica.spice", SIMULATION), ("benches/lock.sp", DECK)],
    ids=["lvs", "simulation", "lock deck"])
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
    assert all(value(text, names) == pytest.approx(names["vdd"]) for text in settings.values())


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
    (folder / "lock.sp").write_text("earlier deck\n")
    monkeypatch.setattr(replica, "FOLDER", folder)
    monkeypatch.setattr(loop, "TABLE", tmp_path / "loop" / "column.json")
    monkeypatch.setattr(replica, "GRID", tmp_path / "grid" / "column.json")
    replica.GRID.parent.mkdir()
    replica.GRID.write_text(json.dumps(grid_table()))
    return folder


@pytest.mark.parametrize("text, message", [
    (None, "no loop table; run the stage that writes it first"),
    ("{ devices", "garbled loop table"),
    ("[]", "the loop table has no devices or pump current"),
    (json.dumps(loop_table(pump_a=6.2e-6)), "the loop table has no devices or pump current"),
], ids=["missing", "bad json", "a list", "no devices"])
def test_bad_loop_table_keeps_the_previous_build(sizing, previous, text, message):
    if text is not None:
        loop.TABLE.parent.mkdir()
        loop.TABLE.write_text(text)
    with pytest.raises(replica.ReplicaError, match=message) as failure:
        replica.run(sizing)
    assert "\n" not in str(failure.value)
    assert [path.name for path in previous.iterdir()] == ["lock.sp"]
    assert (previous / "lock.sp").read_text() == "earlier deck\n"


# ngspice runs of the bias source and the driver alone

def source_cards(drop=()):
    """The device lines of the built strip's bias source, start-up and driver, less those named in drop."""
    circuit = cards(built(SIMULATION).splitlines())
    top = circuit.index(next(line for line in circuit if line.split()[:2] == [".subckt", replica.TOP]))
    body = circuit[top + 1:circuit.index(".ends", top)]
    wanted = [name for name, *_rest in FETS] + ["XRB", "XCB"]
    copied = [line for line in body if line.split()[0] in wanted]
    assert [line.split()[0] for line in copied] == wanted
    return [line for line in copied if line.split()[0] not in drop]


def source_deck(library, corner, ctrl, supply, copied, control):
    """A deck of the copied lines with the pump idle, its reference fed by MB5 through VIBN, and CTRL held."""
    return (f"bias source and driver of cco_replica at {corner.name} with CTRL at {ctrl:.4f} V\n"
            f".lib {library} {corner.process}\n.include {SIMULATION}\n.temp {corner.temp:g}\n\n"
            f"VDDR VDDR 0 {supply}\nVSS VSS 0 0\nVCTRL CTRL 0 {ctrl:.9g}\n\n"
            f"VUP UP 0 0\nVDNB DNB 0 {corner.vdd:g}\nVIBN IBN IBNP 0\n"
            "xpump UP DNB IBNP CTRL VDDR VSS charge_pump\n\n"
            + "\n".join(copied)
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


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory, table):
    """Node voltages, the pump's reference current and the saturation of the bias source and driver at tt, from
    the device lines of the built simulation netlist with CTRL held at the loop table's level."""
    corner = corners.named("tt")
    devices = table["devices"]
    models = {name: devices[role]["model"] for name, role, *_nets in FETS}
    vectors = ["i(vibn)", "v(vbp)", "v(by)", "v(bx)", "v(bp)"]
    vectors += [f"@m.{name.lower()}.m{models[name]}[{quantity}]" for name in SATURATED for quantity in ("vds", "vdsat")]

    folder = tmp_path_factory.mktemp("replica_op")
    library = kit.run_folder(folder)
    control = f"op\nprint {' '.join(vectors)} > op.txt"
    deck = source_deck(library, corner, table["corners"]["tt"]["ctrl_v"], f"{corner.vdd:g}", source_cards(), control)
    (folder / "op.sp").write_text(deck)
    kit.batch(folder, "op.sp", "ngspice.log")
    return read_printed(folder / "op.txt", vectors), models


# The source starts from a supply ramped up from zero and must come to its operating point and stay there. The
# last window is long against the 115 ns period at which the source oscillated without its capacitor.
RAMP_NS = 100
RUN_NS = 1000
STEADY_NS = 400
SETTLE_SHARE = 0.02
RIPPLE_SHARE = 0.02


def start_up(folder, corner, ctrl, copied):
    """The reference current's DC value and its least and greatest over the last window after the ramp."""
    library = kit.run_folder(folder)
    supply = f"DC {corner.vdd:g} PWL(0 0 {RAMP_NS}n {corner.vdd:g})"
    start = (RUN_NS - STEADY_NS) * 1e-9
    control = (f"op\nprint i(vibn) > start.txt\ntran 0.2n {RUN_NS}n\n"
               f"meas tran low_ibn min i(vibn) from={start:g} to={RUN_NS}n\n"
               f"meas tran high_ibn max i(vibn) from={start:g} to={RUN_NS}n\n"
               "print low_ibn high_ibn >> start.txt")
    (folder / "start.sp").write_text(source_deck(library, corner, ctrl, supply, copied, control))
    kit.batch(folder, "start.sp", "ngspice.log")
    found = read_printed(folder / "start.txt", ["i(vibn)", "low_ibn", "high_ibn"])
    return found["i(vibn)"], found["low_ibn"], found["high_ibn"]


def held(dc, low, high):
    """Whether the current came to its DC value and holds it: None, or what it did instead."""
    if not dc > 0:
        return f"no current at the operating point ({dc:g} A)"
    if (high - low) / dc > RIPPLE_SHARE:
        return f"swings from {low * 1e6:.3g} uA to {high * 1e6:.3g} uA about {dc * 1e6:.3g} uA"
    if abs((low + high) / 2 / dc - 1) > SETTLE_SHARE:
        return f"holds {(low + high) / 2 * 1e6:.3g} uA, not its operating point's {dc * 1e6:.3g} uA"
    return None


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_bias_source_starts_and_settles(tmp_path, table, corner):
    found = start_up(tmp_path, corners.named(corner), table["corners"][corner]["ctrl_v"], source_cards())
    assert held(*found) is None, held(*found)


def test_bias_source_without_its_capacitor_oscillates(tmp_path, table):
    # the check just above, on a copy of the strip's lines without the capacitor on BX
    found = start_up(tmp_path, corners.named("tt"), table["corners"]["tt"]["ctrl_v"], source_cards(drop=["XCB"]))
    assert "swings" in (held(*found) or ""), found


@pytest.mark.parametrize("values, verdict", [
    ((5.9e-6, 5.9e-6 * 0.995, 5.9e-6 * 1.014), None),
    ((5.9e-6, 5.9e-6 * 0.995, 5.9e-6 * 1.016), "swings"),
    ((5.9e-6, 5.9e-6 * 1.016, 5.9e-6 * 1.0305), "holds"),
    ((5.9e-6, 5.9e-6 * 0.9695, 5.9e-6 * 0.984), "holds"),
    ((0.0, 0.0, 0.0), "no current"),
    ((float("nan"), 1e-6, 1e-6), "no current"),
], ids=["inside", "ripple past", "high past", "low past", "none", "garbled"])
def test_held_about_each_limit(values, verdict):
    found = held(*values)
    assert (found is None) if verdict is None else (verdict in found), found


def test_pump_reference_current_at_tt(operating_point, table):
    found, _models = operating_point
    assert found["i(vibn)"] == pytest.approx(table["corners"]["tt"]["pump_a"], rel=0.10, abs=0)


def test_follower_gives_the_tables_vbp_at_tt(operating_point, table):
    found, _models = operating_point
    assert found["v(vbp)"] == pytest.approx(table["corners"]["tt"]["vbp_v"], abs=0.030)


def test_bias_source_and_driver_saturated_at_tt(operating_point):
    found, models = operating_point
    quantity = {name: [abs(found[f"@m.{name.lower()}.m{models[name]}[{key}]"]) for key in ("vds", "vdsat")]
                for name in SATURATED}
    below = {name: f"VDS {vds * 1e3:.0f} mV, VDSAT {vdsat * 1e3:.0f} mV" for name, (vds, vdsat) in quantity.items()
             if not vds > vdsat}
    levels = ", ".join(f"{net} {found[f'v({net.lower()})']:.3f} V" for net in ("BP", "BY", "BX"))
    assert not below, f"not saturated: {below} ({levels})"


def test_bias_source_headroom_against_the_loop_table_at_tt(operating_point, table):
    found, _models = operating_point
    room = found["v(bp)"] - found["v(by)"]
    assert room == pytest.approx(table["corners"]["tt"]["source_headroom_v"], abs=0.05)
