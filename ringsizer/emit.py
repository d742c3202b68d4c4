import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

from ringsizer import BUILD, ROOT, aside, kit, mismatch, passive, size, transfer

BENCHES = BUILD / "benches"
CELLS = BUILD / "cells"
# the simulation netlist has its own folder, so it stays out of the committed cells/*.spice
SIMULATION = "sim"
XSCHEM_HOME = BUILD / "xschem_home"
TOP = "cco_column"
HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"

# pin offsets of the kit's symbols that are placed
FET_PINS = {
    "nmos": {"G": (-20, 0), "D": (20, -30), "S": (20, 30), "B": (20, 0)},
    "pmos": {"G": (-20, 0), "S": (20, -30), "D": (20, 30), "B": (20, 0)},
}
RESISTOR_PINS = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}
CAPACITOR_PINS = {"c0": (0, -30), "c1": (0, 30)}

# name, role, gate, drain, source, body
DELAY_CELL = [
    ("MPA", "inverter_p", "INP", "OUTN", "VOSC", "VOSC"),
    ("MNA", "inverter_n", "INP", "OUTN", "VSS", "VSS"),
    ("MPB", "inverter_p", "INN", "OUTP", "VOSC", "VOSC"),
    ("MNB", "inverter_n", "INN", "OUTP", "VSS", "VSS"),
    ("MPC", "feedforward_p", "VSS", "OUTP", "INP", "VOSC"),
    ("MNC", "feedforward_n", "VOSC", "OUTP", "INP", "VSS"),
    ("MPD", "feedforward_p", "VSS", "OUTN", "INN", "VOSC"),
    ("MND", "feedforward_n", "VOSC", "OUTN", "INN", "VSS"),
]
DELAY_CELL_PINS = [("INP", "in"), ("INN", "in"), ("OUTP", "out"), ("OUTN", "out"), ("VOSC", "inout"), ("VSS", "inout")]


class EmitError(RuntimeError):
    pass


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def phases(stages):
    return [f"P{k}" for k in range(stages)] + [f"N{k}" for k in range(stages)]


def ring_pins(stages):
    return [("VOSC", "inout"), ("VSS", "inout")] + [(name, "out") for name in phases(stages)]


def column_pins(stages):
    return [("VDDC", "inout"), ("VSS", "inout"), ("VBP", "in"), ("IIN", "inout")] + [(name, "out") for name in phases(stages)]


def stage_nets(stages, k):
    """Nets on INP, INN, OUTP and OUTN of stage k. Stage 0 takes the last outputs crossed over."""
    last = stages - 1
    if k == 0:
        inputs = (f"N{last}", f"P{last}")
    else:
        inputs = (f"P{k - 1}", f"N{k - 1}")
    return inputs + (f"P{k}", f"N{k}")


# drawing primitives

def label(x, y, net, name, side):
    """A lab_pin at (x, y) whose text sits on the given side of the point."""
    rotation, flip = {"left": (0, 0), "right": (0, 1), "up": (1, 0), "down": (3, 0)}[side]
    return f"C {{lab_pin.sym}} {x} {y} {rotation} {flip} {{name={name} lab={net}}}\n"


def wire(x1, y1, x2, y2, net):
    return f"N {x1} {y1} {x2} {y2} {{lab={net}}}\n"


def pin(x, y, net, direction, index):
    kind = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
    return f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}\n"


def text(x, y, words, size=0.4):
    return f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}\n"


def fet(x, y, name, device, gate, drain, source, body, labels):
    model = device["model"].removeprefix("sky130_fd_pr__")
    kind = "pmos" if model.startswith("pfet") else "nmos"
    lines = [
        f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
        f"W={number(device['w'])}\n"
        f"L={number(device['l'])}\n"
        f"nf={device['nf']}\n"
        "mult=1\n"
        f"model={model}\n"
        "spiceprefix=X\n"
        "}\n"
    ]

    # gate to the left, drain and source up or down, body to the right
    lines += leads(x, y, FET_PINS[kind], {"G": gate, "D": drain, "S": source, "B": body}, labels)
    return "".join(lines)


def resistor(x, y, name, device, plus, minus, body, labels):
    """The kit's xhigh_po poly resistor, P above M and its body to the left."""
    model = device["model"].removeprefix("sky130_fd_pr__")
    lines = [
        f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
        f"W={number(device['w'])}\n"
        f"L={number(device['l'])}\n"
        f"model={model}\n"
        "spiceprefix=X\n"
        f"mult={device['mult']}\n"
        "}\n"
    ]
    lines += leads(x, y, RESISTOR_PINS, {"P": plus, "M": minus, "B": body}, labels)
    return "".join(lines)


def capacitor(x, y, name, device, top, bottom, labels):
    """The kit's MIM capacitor, its top plate c0 above its bottom plate c1. The symbol counts parallel devices in
    MF, which it also writes as m."""
    model = device["model"].removeprefix("sky130_fd_pr__")
    lines = [
        f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
        f"W={number(device['w'])}\n"
        f"L={number(device['l'])}\n"
        f"MF={device['mult']}\n"
        f"model={model}\n"
        "spiceprefix=X\n"
        "}\n"
    ]
    lines += leads(x, y, CAPACITOR_PINS, {"c0": top, "c1": bottom}, labels)
    return "".join(lines)


def leads(x, y, pins, nets, labels):
    """A wire and a label on each pin of a symbol at (x, y): out sideways from a pin level with the origin,
    otherwise up or down."""
    lines = []
    for terminal, (dx, dy) in pins.items():
        px, py = x + dx, y + dy
        if dy == 0 and dx < 0:
            end, side = (px - 40, py), "left"
        elif dy == 0:
            end, side = (px + 40, py), "right"
        elif dy < 0:
            end, side = (px, py - 30), "up"
        else:
            end, side = (px, py + 30), "down"
        lines.append(wire(px, py, *end, nets[terminal]))
        lines.append(label(*end, nets[terminal], f"l{next(labels)}", side))
    return lines


# schematics

def page():
    return [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n"]


def pins_column(pins):
    return [pin(-600, -300 + 30 * index, name, direction, index + 1) for index, (name, direction) in enumerate(pins)]


def delay_cell_schematic(devices):
    labels = itertools.count(1)
    lines = page() + pins_column(DELAY_CELL_PINS)

    # one column for each inverter and each transmission gate, pfet above nfet
    titles = ["inverter A", "inverter B", "feedforward C", "feedforward D"]
    for column, (title, pair) in enumerate(zip(titles, zip(DELAY_CELL[0::2], DELAY_CELL[1::2]))):
        x = -200 + 300 * column
        lines.append(text(x - 40, -340, title))
        for row, (name, role, gate, drain, source, body) in enumerate(pair):
            lines.append(fet(x, -150 + 250 * row, name, devices[role], gate, drain, source, body, labels))
    return "".join(lines)


def ring_schematic(stages):
    labels = itertools.count(1)
    lines = page() + pins_column(ring_pins(stages))

    # six stages to a row, nets joined by label
    shape = delay_cell_shape()
    for k in range(stages):
        nets = dict(zip(("INP", "INN", "OUTP", "OUTN"), stage_nets(stages, k)), VOSC="VOSC", VSS="VSS")
        lines.append(instance("delay_cell.sym", 400 * (k % 6), -200 + 300 * (k // 6), f"x{k}", shape, nets, labels))

    last = stages - 1
    lines.append(text(-200, -420, f"stage {last} drives stage 0 crossed over, P{last} to INN and N{last} to INP"))
    return "".join(lines)


def column_schematic(sizing):
    stages = sizing["stages"]
    labels = itertools.count(1)
    lines = page() + pins_column(column_pins(stages))

    lines.append(fet(-200, -300, "MBIAS", sizing["devices"]["bias_p"], "VBP", "IIN", "VDDC", "VDDC", labels))

    nets = {"VOSC": "IIN", "VSS": "VSS"} | {name: name for name in phases(stages)}
    lines.append(instance("ring.sym", 200, 0, "xring", ring_shape(stages), nets, labels))

    lines.append(text(-300, -420, "the ring supply VOSC is the signal input IIN"))
    return "".join(lines)


# symbols

def outline(left, right, top, bottom):
    """Half width, half height and the place of every pin of a box symbol."""
    half_width = 100
    half_height = 20 * max(len(left), len(right), 1) + 20
    places = {}
    for side, names in (("left", left), ("right", right)):
        x = -half_width - 20 if side == "left" else half_width + 20
        for index, name in enumerate(names):
            places[name] = (x, 40 * index - 20 * (len(names) - 1), side)
    for side, names in (("up", top), ("down", bottom)):
        y = -half_height - 20 if side == "up" else half_height + 20
        for index, name in enumerate(names):
            places[name] = (40 * index - 20 * (len(names) - 1), y, side)
    return half_width, half_height, places


def symbol(pins, shape):
    half_width, half_height, places = shape
    lines = [
        HEADER,
        "G {}\n",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
        "V {}\nS {}\nE {}\n",
        f"L 4 {-half_width} {-half_height} {half_width} {-half_height} {{}}\n",
        f"L 4 {half_width} {-half_height} {half_width} {half_height} {{}}\n",
        f"L 4 {half_width} {half_height} {-half_width} {half_height} {{}}\n",
        f"L 4 {-half_width} {half_height} {-half_width} {-half_height} {{}}\n",
    ]
    for name, direction in pins:
        x, y, side = places[name]
        if side == "left":
            lines.append(f"L 4 {x} {y} {-half_width} {y} {{}}\n")
            lines.append(f"T {{{name}}} {-half_width + 5} {y - 6} 0 0 0.2 0.2 {{}}\n")
        elif side == "right":
            lines.append(f"L 4 {half_width} {y} {x} {y} {{}}\n")
            lines.append(f"T {{{name}}} {half_width - 5} {y - 6} 0 1 0.2 0.2 {{}}\n")
        elif side == "up":
            lines.append(f"L 4 {x} {y} {x} {-half_height} {{}}\n")
            lines.append(f"T {{{name}}} {x} {-half_height + 5} 0 0 0.2 0.2 {{hcenter=true}}\n")
        else:
            lines.append(f"L 4 {x} {half_height} {x} {y} {{}}\n")
            lines.append(f"T {{{name}}} {x} {half_height - 17} 0 0 0.2 0.2 {{hcenter=true}}\n")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}\n")
    lines.append(f"T {{@symname}} 0 -10 0 0 0.3 0.3 {{hcenter=true}}\n")
    lines.append(f"T {{@name}} {half_width - 5} {-half_height - 20} 0 1 0.2 0.2 {{}}\n")
    return "".join(lines)


def delay_cell_shape():
    return outline(["INP", "INN"], ["OUTP", "OUTN"], ["VOSC"], ["VSS"])


def ring_shape(stages):
    return outline([], phases(stages), ["VOSC"], ["VSS"])


def column_shape(stages):
    return outline(["VBP", "IIN"], phases(stages), ["VDDC"], ["VSS"])


def instance(path, x, y, name, shape, nets, labels):
    """A symbol instance with a label on every pin, named as in nets."""
    _half_width, _half_height, places = shape
    lines = [f"C {{{path}}} {x} {y} 0 0 {{name={name}}}\n"]
    for pin_name, net in nets.items():
        dx, dy, side = places[pin_name]
        lines.append(label(x + dx, y + dy, net, f"l{next(labels)}", side))
    return "".join(lines)


# netlist

def placed_pins(model):
    """The pin offsets at which emit wires the symbol of a model."""
    short = model.removeprefix("sky130_fd_pr__")
    if model == passive.RESISTOR:
        return RESISTOR_PINS
    if model == passive.CAPACITOR:
        return CAPACITOR_PINS
    if short.startswith("pfet"):
        return FET_PINS["pmos"]
    if short.startswith("nfet"):
        return FET_PINS["nmos"]
    raise EmitError(f"no symbol is placed for model {model}")


SYMBOL_PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*?\bname=(\w+)", re.MULTILINE)


def check_symbols(devices, rcfile):
    """Every device's symbol is in the kit, with its pins where they are wired."""
    for role, device in devices.items():
        path = rcfile.parent / "sky130_fd_pr" / f"{device['model'].removeprefix('sky130_fd_pr__')}.sym"
        if not path.is_file():
            raise EmitError(f"device {role} has model {device['model']}, for which the kit has no symbol {path}")
        wired = placed_pins(device["model"])
        try:
            found = {name: ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
                     for x1, y1, x2, y2, name in SYMBOL_PIN.findall(path.read_text())}
        except ValueError:
            raise EmitError(f"{path}: a pin box does not parse") from None
        if found != {name: (float(dx), float(dy)) for name, (dx, dy) in wired.items()}:
            raise EmitError(f"{path}: pins {found} are not at the offsets {wired} that device {role} is wired to")


# xschem also reads this file when it is started in the folder, so the views open there as they are
def settings(pdk):
    return (
        f"source $env(PDK_ROOT)/{pdk}/libs.tech/xschem/xschemrc\n"
        "append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]\n"
    )


def netlist(cells, top=TOP, simulation=False, home=None):
    xschem = shutil.which("xschem")
    if xschem is None:
        raise EmitError("xschem is not on PATH")
    pdk = kit.root()

    # xschem keeps its settings in $HOME/.xschem, so HOME is pointed into build/ for an empty or read-only HOME
    (XSCHEM_HOME / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(XSCHEM_HOME), PDK_ROOT=str(pdk.parent), PDK=pdk.name)
    environment.pop("XSCHEM_USER_LIBRARY_PATH", None)
    environment.pop("DISPLAY", None)

    # lvs_netlist writes each device with W, L, nf and m alone, without the drain and source areas of the
    # simulation format, and makes the top level a .subckt in the pin order of its symbol. The simulation
    # format keeps the kit's area expressions and needs top_is_subckt for the same top level. Undo is kept
    # in memory, and the log written beside the netlist, because runs started together otherwise collide.
    if simulation:
        folder, mode = cells / SIMULATION, "set lvs_netlist 0; set top_is_subckt 1"
    else:
        folder, mode = cells, "set lvs_netlist 1"
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / f"{top}.log"
    out = folder / f"{top}.spice"
    out.unlink(missing_ok=True)
    log_path.unlink(missing_ok=True)
    command = [
        xschem, "-n", "-s", "-q", "-x",
        "--rcfile", str(cells / "xschemrc"),
        "--tcl", f"set undo_type memory; {mode}",
        "-l", str(log_path),
        "-o", str(folder), "-N", out.name,
        str(cells / f"{top}.sch"),
    ]
    result = subprocess.run(command, env=environment, cwd=ROOT, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    log = (result.stdout + result.stderr).strip()
    if log_path.is_file():
        log = "\n".join(part for part in (log, log_path.read_text().strip()) if part)
    log_path.write_text(log + "\n")
    if result.returncode != 0:
        raise EmitError(f"xschem exited with {result.returncode} on {top}.sch; see {log_path}")
    if not out.is_file():
        raise EmitError(f"xschem exited cleanly but wrote no {out}; see {log_path}")
    text = out.read_text()
    if not re.search(rf"^\.subckt {top} ", text, re.MULTILINE):
        raise EmitError(f"{out} holds no .subckt {top}; see {log_path}")

    out.write_text(relative(text, cells, home))
    return out


def relative(text, cells=None, home=None):
    """The netlist with paths relative to the project root, the same in every checkout, and those of a cells
    folder written aside named by the folder that it is put in."""
    if cells is not None and home is not None:
        for written in sorted({str(cells), os.path.realpath(cells)}, key=len, reverse=True):
            text = text.replace(written + "/", str(home) + "/")
    for root in sorted({str(ROOT), os.path.realpath(ROOT)}, key=len, reverse=True):
        text = text.replace(root + "/", "")
    return text


def views(sizing, cells=CELLS, home=None):
    """Schematics, symbols and both netlists of a sizing in a cells folder, without the bench decks, so that the
    variants of a study leave the stage's own decks as they are. home names the folder that the views are put in
    where cells is written aside."""
    stages = sizing["stages"]
    devices = sizing["devices"]
    rcfile = kit.xschemrc()
    check_symbols(devices, rcfile)

    views = {
        "delay_cell.sch": delay_cell_schematic(devices),
        "delay_cell.sym": symbol(DELAY_CELL_PINS, delay_cell_shape()),
        "ring.sch": ring_schematic(stages),
        "ring.sym": symbol(ring_pins(stages), ring_shape(stages)),
        f"{TOP}.sch": column_schematic(sizing),
        f"{TOP}.sym": symbol(column_pins(stages), column_shape(stages)),
        "xschemrc": settings(kit.root().name),
    }
    cells = Path(cells)
    cells.mkdir(parents=True, exist_ok=True)
    written = []
    for name, content in views.items():
        path = cells / name
        path.write_text(content)
        written.append(path)

    written.append(netlist(cells, home=home))
    written.append(netlist(cells, simulation=True, home=home))
    return written


def run(sizing):
    with aside.folder(CELLS) as cells, aside.folder(BENCHES) as decks:
        written = [(CELLS, cells, path) for path in views(sizing, cells, home=CELLS)]
        written += [(BENCHES, decks, path) for path in benches(sizing, decks)]
    return [final / path.relative_to(folder) for final, folder, path in written]


def benches(sizing, folder=BENCHES):
    """The bench decks that carry the sizing's currents, bias and VBP."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    decks = {"transfer.sp": transfer.deck(sizing, size.BENCH_STEP_S)}
    if "vbp" in sizing:
        generator = f"'ringsizer emit' from the sizing of design {sizing['design']}"
        decks["mismatch.sp"] = mismatch.deck(sizing["vbp"]["tt"]["vsg_v"], sizing["bias"]["i_full_scale_ua"] / 2,
                                             generator=generator)
    written = []
    for name, text in decks.items():
        (folder / name).write_text(text)
        written.append(folder / name)
    return written
