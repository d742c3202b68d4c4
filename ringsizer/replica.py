import itertools
import json
import shutil
import sys
from pathlib import Path

from ringsizer import BUILD, aside, emit, kit, lock, loop, loopcells

FOLDER = BUILD / "replica"
TOP = "cco_replica"
GRID = BUILD / "grid" / "column.json"
PINS = [("VDDR", "inout"), ("VSS", "inout"), ("VBP", "out"), ("FREF", "in")]


class ReplicaError(RuntimeError):
    pass


def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReplicaError(f"{path}: no {what}; run the stage that writes it first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReplicaError(f"{path}: garbled {what} ({error})") from None


def loop_devices(table):
    try:
        found = table["devices"]
        pump_ua = table["pump_a"] * 1e6
    except (KeyError, TypeError) as error:
        raise ReplicaError(f"the loop table has no devices or pump current ({error!r}); run 'ringsizer loop' "
                           "again") from None
    return found, pump_ua


# (name, role, gate, drain, source, body) of the bias source, its start-up and the VBP driver
BIAS = [
    ("MB1", "source_lower_n", "BY", "BX", "VSS", "VSS"),
    ("MB2", "source_upper_n", "BX", "BP", "BY", "VSS"),
    ("MB3", "source_p", "BP", "BP", "VDDR", "VDDR"),
    ("MB4", "source_p", "BP", "BX", "VDDR", "VDDR"),
    ("MB5", "source_p", "BP", "IBN", "VDDR", "VDDR"),
    ("MSP", "startup_p", "BX", "SU", "VDDR", "VDDR"),
    ("MSN", "startup_n", "BX", "SU", "VSS", "VSS"),
    ("MK", "kick_n", "SU", "BP", "VSS", "VSS"),
]
DRIVER = [
    ("MF", "follower_n", "CTRL", "VDDR", "VBP", "VSS"),
    ("MSK", "sink_n", "IBN", "VBP", "SK", "VSS"),
    ("MSW", "sink_switch_n", "VDDR", "SK", "VSS", "VSS"),
]


def schematic(devices, stages):
    labels = itertools.count(1)
    lines = emit.page() + emit.pins_column(PINS)
    lines.append(emit.text(-600, -460, "replica of the column at zero input, locked to FREF; the follower drives "
                                       "the array's VBP line"))

    # the column's own cell, its supply VOSC left without input
    nets = {"VDDC": "VDDR", "VSS": "VSS", "VBP": "VBP", "IIN": "VOSC"} | {name: name for name in emit.phases(stages)}
    lines.append(emit.instance("cco_column.sym", -200, 200, "xcolumn", emit.column_shape(stages), nets, labels))

    # shifter, detector and pump
    supplies = {"VDD": "VDDR", "VSS": "VSS"}
    cells = [
        ("level_shifter", "xshift", {"INP": "P0", "INN": "N0", "OUT": "FB", "OUTB": "FBB"}),
        ("pfd", "xpfd", {"REF": "FREF", "FB": "FB", "UP": "UP", "UPB": "UPB", "DN": "DN", "DNB": "DNB"}),
        ("charge_pump", "xpump", {"UP": "UP", "DNB": "DNB", "IBN": "IBN", "CTRL": "CTRL"}),
    ]
    for index, (cell, name, cell_nets) in enumerate(cells):
        shape = loopcells.shape(loopcells.CELL_PINS[cell])
        lines.append(emit.instance(f"{cell}.sym", 300 + 400 * index, -200, name, shape, cell_nets | supplies,
                                   labels))

    # bias source, start-up and driver
    for index, (name, role, gate, drain, source, body) in enumerate(BIAS + DRIVER):
        lines.append(emit.fet(300 + 260 * (index % 6), 200 + 220 * (index // 6), name, devices[role], gate, drain,
                              source, body, labels))
    lines.append(emit.resistor(300, 700, "RB", devices["bias_resistor"], "BY", "VSS", "VSS", labels))
    lines.append(emit.resistor(560, 700, "RF", devices["filter_resistor"], "CTRL", "FLT", "VSS", labels))
    lines.append(emit.capacitor(820, 700, "CF", devices["filter_capacitor"], "FLT", "VDDR", labels))
    lines.append(emit.capacitor(1080, 700, "CB", devices["source_capacitor"], "BX", "VSS", labels))
    return "".join(lines)


def views(sizing, table, folder):
    """The replica's schematic with every cell that it instantiates, its symbol and both netlists."""
    devices, pump_ua = loop_devices(table)
    rcfile = kit.xschemrc()
    emit.check_symbols({role: entry for role, entry in devices.items() if isinstance(entry, dict)}, rcfile)
    folder = Path(folder)
    written = emit.views(sizing, folder, home=FOLDER)
    written += loopcells.views(loopcells.sizes(pump_ua), folder, home=FOLDER)
    stages = sizing["stages"]
    for path, content in ((folder / f"{TOP}.sch", schematic(devices, stages)),
                          (folder / f"{TOP}.sym", emit.symbol(PINS, emit.outline(["FREF"], ["VBP"], ["VDDR"],
                                                                                  ["VSS"])))):
        path.write_text(content)
        written.append(path)
    written.append(emit.netlist(folder, top=TOP, home=FOLDER))
    written.append(emit.netlist(folder, top=TOP, simulation=True, home=FOLDER))
    return written


def run(sizing):
    table = read_json(loop.TABLE, "loop table")
    grid = read_json(GRID, "grid table")
    with aside.folder(FOLDER) as folder:
        written = views(sizing, table, folder)
        deck = folder / "lock.sp"
        deck.write_text(lock.deck(sizing, table, grid))
        written.append(deck)
    return [FOLDER / path.relative_to(folder) for path in written]


if __name__ == "__main__":
    sys.exit("run 'ringsizer replica'")
