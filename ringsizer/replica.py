import itertools
import json
import shutil
import sys
from pathlib import Path

from ringsizer import BUILD, aside, emit, kit, lock, loop, loopcells, supplystep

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
        ctrl_v = table["corners"]["tt"]["ctrl_v"]
    except (KeyError, TypeError) as error:
        raise ReplicaError(f"the loop table has no devices, pump current or CTRL at tt ({error!r}); run "
                           "'ringsizer loop' again") from None
    roles = [entry[1] for entry in DRIVER] + list(PASSIVES)
    missing = [role for role in roles if not isinstance(found.get(role), dict)]
    if missing:
        raise ReplicaError(f"the loop table has no {', '.join(missing)}; run 'ringsizer loop' again")
    return found, pump_ua, ctrl_v


# the loop table's resistors and capacitor that the strip draws
PASSIVES = ("bias_resistor", "filter_resistor", "filter_capacitor")

# (name, role, gate, drain, source, body) of the VBP master and its transconductor
DRIVER = [
    ("MM", "master_p", "VBP", "VBP", "VDDR", "VDDR"),
    ("MT", "transconductor_n", "CTRL", "VBP", "VSS", "VSS"),
]


def schematic(devices, stages):
    labels = itertools.count(1)
    lines = emit.page() + emit.pins_column(PINS)
    lines.append(emit.text(-600, -460, "replica of the column at zero input, locked to FREF; the master diode drives "
                                       "the array's VBP line"))

    # the column's own cell, its supply VOSC left without input
    nets = {"VDDC": "VDDR", "VSS": "VSS", "VBP": "VBP", "IIN": "VOSC"} | {name: name for name in emit.phases(stages)}
    lines.append(emit.instance("cco_column.sym", -200, 200, "xcolumn", emit.column_shape(stages), nets, labels))

    # shifter, detector, pump with UP sourcing into CTRL, and the second pump behind the acquisition window
    supplies = {"VDD": "VDDR", "VSS": "VSS"}
    cells = [
        ("level_shifter", "xshift", {"INP": "P0", "INN": "N0", "OUT": "FB", "OUTB": "FBB"}),
        ("pfd", "xpfd", {"REF": "FREF", "FB": "FB", "UP": "UP", "UPB": "UPB", "DN": "DN", "DNB": "DNB"}),
        ("charge_pump", "xpump", {"UPB": "UPB", "DN": "DN", "IBN": "IBN", "CTRL": "CTRL"}),
        ("window", "xwindow", {"UP": "UP", "DN": "DN", "UPBF": "UPBF", "DNF": "DNF"}),
        ("fast_pump", "xfast", {"UPB": "UPBF", "DN": "DNF", "IBN": "IBN", "CTRL": "FLT"}),
    ]
    for index, (cell, name, cell_nets) in enumerate(cells):
        shape = loopcells.shape(loopcells.CELL_PINS[cell])
        lines.append(emit.instance(f"{cell}.sym", 300 + 400 * (index % 3), -200 - 500 * (index // 3), name, shape,
                                   cell_nets | supplies, labels))

    # master and transconductor
    for index, (name, role, gate, drain, source, body) in enumerate(DRIVER):
        lines.append(emit.fet(300 + 260 * index, 200, name, devices[role], gate, drain, source, body, labels))

    # the pump's reference resistor and the filter returned to VSS
    lines.append(emit.resistor(300, 700, "RB", devices["bias_resistor"], "VDDR", "IBN", "VSS", labels))
    lines.append(emit.resistor(560, 700, "RF", devices["filter_resistor"], "CTRL", "FLT", "VSS", labels))
    lines.append(emit.capacitor(820, 700, "CF", devices["filter_capacitor"], "FLT", "VSS", labels))
    return "".join(lines)


def views(sizing, table, folder):
    """The replica's schematic with every cell that it instantiates, its symbol and both netlists."""
    devices, pump_ua, ctrl_v = loop_devices(table)
    rcfile = kit.xschemrc()
    emit.check_symbols({role: entry for role, entry in devices.items() if isinstance(entry, dict)}, rcfile)
    folder = Path(folder)
    written = emit.views(sizing, folder, home=FOLDER)
    written += loopcells.views(loopcells.sizes(pump_ua, ctrl_v), folder, home=FOLDER)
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
        for name, text in (("lock.sp", lock.deck(sizing, table, grid)),
                           ("supply_step.sp", supplystep.deck(sizing, table, grid))):
            (folder / name).write_text(text)
            written.append(folder / name)
    return [FOLDER / path.relative_to(folder) for path in written]


if __name__ == "__main__":
    sys.exit("run 'ringsizer replica'")
