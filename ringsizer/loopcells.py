import argparse
import itertools
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ringsizer import BUILD, ROOT, aside, characterise, corners, emit, kit, loop
from ringsizer.loop import FINGER_MAX, PUMP_N_L, PUMP_P_GM_ID, PUMP_P_L, SWITCH_DROP_V, device, per_um
from ringsizer.kit import MIN_L, MIN_W, NFET, PFET
from ringsizer.waves import falling_crossings, mean_between, rising_crossings

CELLS = BUILD / "loopcells"
RUNS = BUILD / "loopcheck"
COMMAND = ".venv/bin/python -m ringsizer.loopcells check"
JOBS = 3

# the check's corners: the CI corners and the four skewed crossings
CHECK_CORNERS = ("tt", "ss_hot", "ff_cold", "sf_hot", "fs_hot", "sf_cold", "fs_cold")

# the replica ring's swing at zero input over every corner, and the frequencies that the shifter must pass
VOSC_RANGE = (0.77, 1.14)
SHIFTER_MHZ = (10.0, 70.0)
FREF_MHZ = 30.0
PUMP_UA = 1.5
# the filter's level in lock, about the transconductor's gate voltage, and the levels at which the pump is checked
CTRL_V = 0.8
CTRL_LEVELS = (0.65, 0.8, 0.95)

# level shifter: the input nfet sinks this many times the current of one series pfet held on at the lowest VOSC
SHIFTER_RATIO = 2.0
# the series pfets are long, so that the input nfets stay small on the replica ring's phases
SERIES_L = 0.3

# detector: the reset path's inverters are long, to hold both outputs high for a while at zero phase error
DELAY_STAGES = 4
DELAY_L = 0.5

# acquisition window: UP and DN reach the second pump only past a chain of long inverters, longer than the
# detector's pulses in lock
WINDOW_STAGES = 4
WINDOW_L = 2.0

# limits of the check
DUTY_LIMITS_PCT = (45.0, 55.0)
MIN_PULSE_NS = 0.25
PHASE_STEP_NS = 2.0
PHASE_TOLERANCE_NS = 0.25
MISMATCH_LIMIT_PCT = 10.0
SWING_SHARE = 0.9

# bench loads and edges
LOAD_F = 5e-15
CLOCK_EDGE_S = 100e-12
# the shifter's input edges, as a share of a period
INPUT_EDGE_SHARE = 0.05
SHIFTER_PERIODS = 4
DETECTOR_PERIODS = 5
MEASURED_PERIODS = 2
PUMP_PULSE_S = 0.5e-9


class LoopCellsError(RuntimeError):
    pass


# sizing

def shifter_sizes(check=CHECK_CORNERS):
    """Level shifter devices: the latch pfets are least size, the input nfet from the tables."""
    latch = device(PFET, MIN_W, MIN_L)
    series = device(PFET, MIN_W, SERIES_L)
    low = VOSC_RANGE[0]
    width = MIN_W
    for corner in map(corners.named, check):
        nfet = characterise.load(NFET, corner.process, corner.temp)
        pfet = characterise.load(PFET, corner.process, corner.temp)
        pull_up = float(pfet.lookup("id", w=series["w"], l=series["l"], vgs=corner.vdd - low, vds=corner.vdd / 2))
        pull_down = per_um(nfet, l=MIN_L, vgs=low, vds=corner.vdd / 2)
        width = max(width, SHIFTER_RATIO * pull_up / pull_down)
    return {
        "input_n": device(NFET, width, MIN_L),
        "latch_p": latch,
        "series_p": series,
        "output_n": device(NFET, MIN_W, MIN_L),
        "output_p": device(PFET, 2 * MIN_W, MIN_L),
    }


def detector_sizes():
    """Detector devices. Series nfets are widened by their stack height, so each gate pulls down like an inverter."""
    return {
        "inverter_n": device(NFET, MIN_W, MIN_L),
        "inverter_p": device(PFET, 2 * MIN_W, MIN_L),
        "nand2_n": device(NFET, 2 * MIN_W, MIN_L),
        "nand2_p": device(PFET, 2 * MIN_W, MIN_L),
        "nand3_n": device(NFET, 3 * MIN_W, MIN_L),
        "nand3_p": device(PFET, 2 * MIN_W, MIN_L),
        "delay_n": device(NFET, MIN_W, DELAY_L),
        "delay_p": device(PFET, 2 * MIN_W, DELAY_L),
    }


def window_sizes():
    """Acquisition window devices: the detector's gates, and the long inverters of its delay chains."""
    return {role: entry for role, entry in detector_sizes().items() if not role.startswith(("delay", "nand3"))} | {
        "window_n": device(NFET, MIN_W, WINDOW_L),
        "window_p": device(PFET, 2 * MIN_W, WINDOW_L),
    }


def pump_sizes(current_ua=PUMP_UA, corner="tt", ctrl_v=CTRL_V):
    """Pump devices from its current: the mirrors at their gm/ID at the given corner with CTRL at ctrl_v, the
    switches for their drop at the weakest corner."""
    current = current_ua * 1e-6
    if not current > 0:
        raise LoopCellsError(f"the pump current must be positive, not {current_ua!r} uA")
    corner = corners.named(corner)
    nfet = characterise.load(NFET, corner.process, corner.temp)
    pfet = characterise.load(PFET, corner.process, corner.temp)

    # nfet mirror as the loop stage sizes it, the sink trimmed to match its diode at the filter's level
    vgs_n, density = loop.reference_density(ctrl_v, corner.name)
    reference_n = current / density
    sink_n = current / per_um(nfet, l=PUMP_N_L, vgs=vgs_n, vds=ctrl_v)

    # pfet mirror, the source trimmed to match its diode there
    vsd = corner.vdd - ctrl_v
    vsg_p = pfet.at_gm_id("vgs", PUMP_P_GM_ID, w=FINGER_MAX, l=PUMP_P_L, vds=vsd)
    reference_p = current / per_um(pfet, l=PUMP_P_L, vgs=vsg_p, vds=vsg_p)
    source_p = current / per_um(pfet, l=PUMP_P_L, vgs=vsg_p, vds=vsd)
    return {
        "reference_n": device(NFET, reference_n, PUMP_N_L),
        "sink_n": device(NFET, sink_n, PUMP_N_L),
        "reference_p": device(PFET, reference_p, PUMP_P_L),
        "source_p": device(PFET, source_p, PUMP_P_L),
    } | loop.switch_widths(current)


def sizes(current_ua=PUMP_UA, ctrl_v=CTRL_V):
    return {"level_shifter": shifter_sizes(), "pfd": detector_sizes(),
            "charge_pump": pump_sizes(current_ua, ctrl_v=ctrl_v), "window": window_sizes(),
            "fast_pump": {role: loop.scaled(entry, loop.FAST_RATIO)
                          for role, entry in pump_sizes(current_ua, ctrl_v=ctrl_v).items()}}


# cells: name, role, gate, drain, source, body

SHIFTER = [
    ("MN1", "input_n", "INP", "XB", "VSS", "VSS"),
    ("MN2", "input_n", "INN", "X", "VSS", "VSS"),
    ("MS1", "series_p", "INP", "S1", "VDD", "VDD"),
    ("MP1", "latch_p", "X", "XB", "S1", "VDD"),
    ("MS2", "series_p", "INN", "S2", "VDD", "VDD"),
    ("MP2", "latch_p", "XB", "X", "S2", "VDD"),
    ("MON", "output_n", "XB", "OUT", "VSS", "VSS"),
    ("MOP", "output_p", "XB", "OUT", "VDD", "VDD"),
    ("MOBN", "output_n", "X", "OUTB", "VSS", "VSS"),
    ("MOBP", "output_p", "X", "OUTB", "VDD", "VDD"),
]
SHIFTER_PINS = [("INP", "in"), ("INN", "in"), ("OUT", "out"), ("OUTB", "out"), ("VDD", "inout"), ("VSS", "inout")]

# The bias enters at IBN as a current into the nfet diode. Each switch sits at its mirror's source, and the
# reference branches carry an always-on copy of it.
PUMP = [
    ("MNR", "reference_n", "IBN", "IBN", "NR", "VSS"),
    ("MNRS", "switch_n", "VDD", "NR", "VSS", "VSS"),
    ("MNL", "reference_n", "IBN", "PB", "NL", "VSS"),
    ("MNLS", "switch_n", "VDD", "NL", "VSS", "VSS"),
    ("MPR", "reference_p", "PB", "PB", "PR", "VDD"),
    ("MPRS", "switch_p", "VSS", "PR", "VDD", "VDD"),
    ("MNK", "sink_n", "IBN", "CTRL", "NS", "VSS"),
    ("MNS", "switch_n", "DN", "NS", "VSS", "VSS"),
    ("MPK", "source_p", "PB", "CTRL", "PS", "VDD"),
    ("MPS", "switch_p", "UPB", "PS", "VDD", "VDD"),
]
PUMP_PINS = [("UPB", "in"), ("DN", "in"), ("IBN", "in"), ("CTRL", "inout"), ("VDD", "inout"), ("VSS", "inout")]

DETECTOR_PINS = [("REF", "in"), ("FB", "in"), ("UP", "out"), ("UPB", "out"), ("DN", "out"), ("DNB", "out"),
                 ("VDD", "inout"), ("VSS", "inout")]


def gate(kind, name, inputs, output, roles):
    """The devices of a static CMOS gate: pfets in parallel, nfets in series from the output down."""
    role_n, role_p = roles
    found = [(f"MP{name}{index}", role_p, net, output, "VDD", "VDD") for index, net in enumerate(inputs)]
    drain = output
    for index, net in enumerate(inputs):
        source = "VSS" if index == len(inputs) - 1 else f"{output}_{index + 1}"
        found.append((f"MN{name}{index}", role_n, net, drain, source, "VSS"))
        drain = source
    return kind, found


def flip_flop(clock, out, reset):
    """A rising-edge flip-flop with D tied high and an active-low clear, as six NAND gates."""
    nets = {key: f"{out}{key}" for key in ("A", "B", "C", "D", "QB")}
    nand2, nand3 = ("nand2_n", "nand2_p"), ("nand3_n", "nand3_p")
    return [
        gate("nand2", f"{out}A", [nets["D"], nets["B"]], nets["A"], nand2),
        gate("nand3", f"{out}B", [nets["A"], reset, clock], nets["B"], nand3),
        gate("nand3", f"{out}C", [nets["B"], clock, nets["D"]], nets["C"], nand3),
        gate("nand2", f"{out}D", [nets["C"], reset], nets["D"], nand2),
        gate("nand2", f"{out}Q", [nets["B"], nets["QB"]], out, nand2),
        gate("nand3", f"{out}QB", [out, nets["C"], reset], nets["QB"], nand3),
    ]


def detector_gates():
    """Gates of the detector, each as its kind and devices. UP is set by REF and DN by FB, and both are cleared
    together through the NAND of QU and QD and the delay chain to RSTB."""
    inverter, delay = ("inverter_n", "inverter_p"), ("delay_n", "delay_p")
    gates = flip_flop("REF", "QU", "RSTB") + flip_flop("FB", "QD", "RSTB")
    gates.append(gate("nand2", "R", ["QU", "QD"], "RST0", ("nand2_n", "nand2_p")))
    for index in range(DELAY_STAGES):
        end = "RSTB" if index == DELAY_STAGES - 1 else f"RST{index + 1}"
        gates.append(gate("inverter", f"D{index}", [f"RST{index}"], end, delay))
    gates += [
        gate("inverter", "UB", ["QU"], "UPB", inverter),
        gate("inverter", "U", ["UPB"], "UP", inverter),
        gate("inverter", "DB", ["QD"], "DNB", inverter),
        gate("inverter", "D", ["DNB"], "DN", inverter),
    ]
    return gates


def detector_devices():
    return [entry for _kind, devices in detector_gates() for entry in devices]


def window_gates():
    """UPBF is low while UP has been high for longer than the chain's delay, and DNF high while DN has."""
    window, nand2 = ("window_n", "window_p"), ("nand2_n", "nand2_p")
    gates = []
    for signal in ("UP", "DN"):
        for index in range(WINDOW_STAGES):
            start = signal if index == 0 else f"{signal}{index}"
            end = f"{signal}D" if index == WINDOW_STAGES - 1 else f"{signal}{index + 1}"
            gates.append(gate("inverter", f"W{signal}{index}", [start], end, window))
    gates.append(gate("nand2", "WU", ["UP", "UPD"], "UPBF", nand2))
    gates.append(gate("nand2", "WD", ["DN", "DND"], "DNBF", nand2))
    gates.append(gate("inverter", "WDI", ["DNBF"], "DNF", ("inverter_n", "inverter_p")))
    return gates


def window_devices():
    return [entry for _kind, devices in window_gates() for entry in devices]


WINDOW_PINS = [("UP", "in"), ("DN", "in"), ("UPBF", "out"), ("DNF", "out"), ("VDD", "inout"), ("VSS", "inout")]

CELL_DEVICES = {
    "level_shifter": lambda: SHIFTER,
    "pfd": detector_devices,
    "charge_pump": lambda: PUMP,
    "window": window_devices,
    "fast_pump": lambda: PUMP,
}
CELL_PINS = {"level_shifter": SHIFTER_PINS, "pfd": DETECTOR_PINS, "charge_pump": PUMP_PINS, "window": WINDOW_PINS,
             "fast_pump": PUMP_PINS}


# views

def schematic(devices, roles, pins, title, per_column=8):
    labels = itertools.count(1)
    lines = emit.page() + emit.pins_column(pins)
    lines.append(emit.text(-600, -420, title))
    for index, (name, role, gate_net, drain, source, body) in enumerate(devices):
        x = -200 + 260 * (index // per_column)
        y = -300 + 200 * (index % per_column)
        lines.append(emit.fet(x, y, name, roles[role], gate_net, drain, source, body, labels))
    return "".join(lines)


def shape(pins):
    inputs = [name for name, direction in pins if direction == "in"]
    outputs = [name for name, direction in pins if direction != "in" and name not in ("VDD", "VSS")]
    return emit.outline(inputs, outputs, ["VDD"], ["VSS"])


TITLES = {
    "level_shifter": "ring swing to VDD, cross-coupled pfets with series pfets on the inputs, output inverters",
    "pfd": "three-state detector, two NAND flip-flops cleared through a delay chain",
    "charge_pump": "source-switched pump, UP sources into CTRL and DN sinks from it, bias current into IBN",
    "window": "UP and DN passed on only where each outlasts a chain of long inverters",
    "fast_pump": "the second pump, switched by the window into the filter's capacitor, bias current into IBN",
}


def views(all_sizes, cells=CELLS, home=None):
    rcfile = kit.xschemrc()
    cells = Path(cells)
    cells.mkdir(parents=True, exist_ok=True)
    (cells / "xschemrc").write_text(emit.settings(kit.root().name))
    written = [cells / "xschemrc"]
    for name, devices in CELL_DEVICES.items():
        roles = all_sizes[name]
        emit.check_symbols(roles, rcfile)
        pins = CELL_PINS[name]
        for path, content in ((cells / f"{name}.sch", schematic(devices(), roles, pins, TITLES[name])),
                              (cells / f"{name}.sym", emit.symbol(pins, shape(pins)))):
            path.write_text(content)
            written.append(path)
        written.append(emit.netlist(cells, top=name, home=home))
        written.append(emit.netlist(cells, top=name, simulation=True, home=home))
    (cells / "sizes.json").write_text(json.dumps(all_sizes, indent=1) + "\n")
    written.append(cells / "sizes.json")
    return written


def run(all_sizes):
    with aside.folder(CELLS) as cells:
        written = views(all_sizes, cells, home=CELLS)
    return [CELLS / path.relative_to(cells) for path in written]


# readers

def read(path, names):
    return kit.read_columns(path, ["time", *names], LoopCellsError)


def window(columns, start):
    after = columns["time"] >= start
    if np.count_nonzero(after) < 2:
        raise LoopCellsError(f"the run ends before {start * 1e9:.1f} ns")
    return {name: values[after] for name, values in columns.items()}


def shifter_figures(columns, vosc, vdd, start):
    """Toggles, duty ratio (%) and delays (ns) of OUT against INP after start."""
    data = window(columns, start)
    time, inp, out = data["time"], data["v(inp)"], data["v(out)"]
    in_rise = rising_crossings(time, inp, vosc / 2)
    in_fall = falling_crossings(time, inp, vosc / 2)
    out_rise = rising_crossings(time, out, vdd / 2)
    out_fall = falling_crossings(time, out, vdd / 2)
    full = bool(out.max() >= SWING_SHARE * vdd and out.min() <= (1 - SWING_SHARE) * vdd)
    toggles = full and len(in_rise) >= 2 and len(out_rise) == len(in_rise) and len(out_fall) == len(in_fall)
    if not toggles:
        return {"toggles": False, "duty_pct": math.nan, "rise_delay_ns": math.nan, "fall_delay_ns": math.nan}

    # each output edge against the input edge before it, and the duty over whole output periods
    rise_delay = [edge - in_rise[in_rise < edge].max() for edge in out_rise if (in_rise < edge).any()]
    fall_delay = [edge - in_fall[in_fall < edge].max() for edge in out_fall if (in_fall < edge).any()]
    highs = [out_fall[out_fall > edge].min() - edge for edge in out_rise[:-1] if (out_fall > edge).any()]
    periods = np.diff(out_rise)
    if not (rise_delay and fall_delay and highs and len(periods)):
        raise LoopCellsError("the shifter's window holds too few whole periods")
    return {"toggles": True,
            "duty_pct": 100 * float(np.mean(highs[:len(periods)]) / np.mean(periods)),
            "rise_delay_ns": 1e9 * float(np.mean(rise_delay)),
            "fall_delay_ns": 1e9 * float(np.mean(fall_delay))}


def pulse_widths(time, wave, threshold, bounds):
    """Width (s) of the pulse that begins between each pair of neighbouring bounds; 0 where none does."""
    rises = rising_crossings(time, wave, threshold)
    falls = falling_crossings(time, wave, threshold)
    widths = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        inside = rises[(rises >= start) & (rises < end)]
        if not len(inside):
            widths.append(0.0)
            continue
        after = falls[falls > inside[0]]
        if not len(after):
            raise LoopCellsError(f"a pulse that starts at {inside[0] * 1e9:.2f} ns does not end in the run")
        widths.append(float(after[0] - inside[0]))
    return widths


def detector_figures(columns, vdd, start, lead_s):
    """Mean UP and DN widths (ns) over the periods after start, each period opened by the earlier clock edge."""
    data = window(columns, start)
    time = data["time"]
    ref = rising_crossings(time, data["v(ref)"], vdd / 2)
    feedback = rising_crossings(time, data["v(fb)"], vdd / 2)
    if len(ref) < 3 or len(feedback) < 3:
        raise LoopCellsError("the detector's window holds fewer than three edges of each clock")
    first = np.minimum(ref[:min(len(ref), len(feedback))], feedback[:min(len(ref), len(feedback))])
    # open each period a little before its first edge, so that a pulse that starts on that edge is counted
    bounds = first - 0.5e-9
    up = pulse_widths(time, data["v(up)"], vdd / 2, bounds)
    down = pulse_widths(time, data["v(dn)"], vdd / 2, bounds)
    up_ns, down_ns = 1e9 * float(np.mean(up)), 1e9 * float(np.mean(down))
    least = 1e9 * min(min(up), min(down))
    difference = up_ns - down_ns
    return {"up_ns": up_ns, "dn_ns": down_ns, "least_ns": least, "difference_ns": difference,
            "ok": bool(least >= MIN_PULSE_NS and abs(difference - 1e9 * lead_s) <= PHASE_TOLERANCE_NS)}


def mean_current(time, current, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise LoopCellsError(f"the run from {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns does not hold the window "
                             f"from {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    return float(mean_between(time, current, start, end))


def mismatch_pct(up, down):
    return 100 * (up - down) / ((up + down) / 2)


def pump_figures(columns, schedule):
    """Up and down currents (uA, positive when UP sources and DN sinks) at each CTRL, their mismatch, and the
    charge of the zero-error cycles (fC)."""
    time = columns["time"]
    # i(vctrl) flows from CTRL into the bench's source, so it is positive while the pump sources
    into_ctrl = columns["i(vctrl)"]
    rows = []
    for level, (up_window, down_window) in schedule["levels"]:
        up = 1e6 * mean_current(time, into_ctrl, *up_window)
        down = -1e6 * mean_current(time, into_ctrl, *down_window)
        rows.append({"ctrl_v": level, "up_ua": up, "dn_ua": down, "mismatch_pct": mismatch_pct(up, down)})

    # net charge of each zero-error cycle, and the largest swing of the running charge inside it
    charges, swings = [], []
    for start, end in schedule["cycles"]:
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise LoopCellsError(f"no samples in the cycle from {start * 1e9:.1f} ns")
        steps = np.diff(time[inside]) * (into_ctrl[inside][1:] + into_ctrl[inside][:-1]) / 2
        running = np.concatenate(([0.0], np.cumsum(steps)))
        charges.append(1e15 * running[-1])
        swings.append(1e15 * float(np.max(np.abs(running))))
    worst = max(rows, key=lambda row: abs(row["mismatch_pct"]))
    return {"rows": rows, "worst_mismatch_pct": worst["mismatch_pct"],
            "charge_fc": max(charges, key=abs), "swing_fc": max(swings)}


# decks

SHIFTER_CASES = tuple((vosc, frequency) for vosc in VOSC_RANGE for frequency in SHIFTER_MHZ)
DETECTOR_CASES = (0.0, PHASE_STEP_NS * 1e-9, -PHASE_STEP_NS * 1e-9)
SHIFTER_VECTORS = ("v(inp)", "v(inn)", "v(out)", "v(outb)")
DETECTOR_VECTORS = ("v(ref)", "v(fb)", "v(up)", "v(upb)", "v(dn)", "v(dnb)")
PUMP_VECTORS = ("v(ctrl)", "v(upb)", "v(dn)", "i(vctrl)")


@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    folder: Path
    cases: tuple


def header(title, corner, library, netlist):
    return (f"{title}\n\n.lib {library} {corner.process}\n.include {Path(netlist).resolve()}\n"
            f".temp {corner.temp:g}\n\nVDD VDD 0 {corner.vdd:g}\nVSS VSS 0 0\n")


def footer(step, stop, vectors):
    return (f"\n.tran {step:.4g} {stop:.6g} 0 {step:.4g}\n\n.control\nset wr_singlescale\nset wr_vecnames\n"
            f"set numdgt=10\nrun\nwrdata data.txt {' '.join(vectors)}\nrusage time\n.endc\n\n.end\n")


def numbered(vectors, index):
    """The vectors of the case with the given index, whose nets carry its number."""
    return [vector if vector.startswith("i(") else f"{vector[:-1]}{index})" for vector in vectors]


def shifter_stop(cases=SHIFTER_CASES):
    return SHIFTER_PERIODS * 1e-6 / min(frequency for _vosc, frequency in cases)


def shifter_deck(corner, library, netlist, cases=SHIFTER_CASES):
    """One shifter for each VOSC and frequency, side by side in one run."""
    text = header(f"level shifter at {corner.name}, VOSC and frequency of each copy as its sources give",
                  corner, library, netlist)
    for index, (vosc, frequency_mhz) in enumerate(cases):
        period = 1e-6 / frequency_mhz
        edge = INPUT_EDGE_SHARE * period
        high = period / 2 - edge
        timing = f"{period / 4:.6g} {edge:.6g} {edge:.6g} {high:.6g} {period:.6g}"
        text += (f"\n* VOSC {vosc:g} V at {frequency_mhz:g} MHz\n"
                 f"VINP{index} INP{index} 0 PULSE(0 {vosc:g} {timing})\n"
                 f"VINN{index} INN{index} 0 PULSE({vosc:g} 0 {timing})\n"
                 f"XDUT{index} INP{index} INN{index} OUT{index} OUTB{index} VDD VSS level_shifter\n"
                 f"COUT{index} OUT{index} 0 {LOAD_F:g}\nCOUTB{index} OUTB{index} 0 {LOAD_F:g}\n")
    step = 1e-6 / max(frequency for _vosc, frequency in cases) / 200
    vectors = [vector for index in range(len(cases)) for vector in numbered(SHIFTER_VECTORS, index)]
    return text + footer(step, shifter_stop(cases), vectors)


def detector_deck(corner, library, netlist, cases=DETECTOR_CASES):
    """One detector for each lead of REF over FB, side by side in one run."""
    period = 1e-6 / FREF_MHZ
    high = period / 2 - CLOCK_EDGE_S
    delay = period / 4
    clock = f"{CLOCK_EDGE_S:g} {CLOCK_EDGE_S:g} {high:.6g} {period:.6g}"
    text = header(f"phase-frequency detector at {corner.name}, REF leading FB by the lead of each copy", corner,
                  library, netlist)
    for index, lead in enumerate(cases):
        nets = [f"{net}{index}" for net in ("REF", "FB", "UP", "UPB", "DN", "DNB")]
        text += (f"\n* REF leads FB by {lead * 1e9:g} ns\n"
                 f"VREF{index} REF{index} 0 PULSE(0 {corner.vdd:g} {delay:.6g} {clock})\n"
                 f"VFB{index} FB{index} 0 PULSE(0 {corner.vdd:g} {delay + lead:.6g} {clock})\n"
                 f"XDUT{index} {' '.join(nets)} VDD VSS pfd\n"
                 + "".join(f"C{net} {net} 0 {LOAD_F:g}\n" for net in nets[2:]))
    vectors = [vector for index in range(len(cases)) for vector in numbered(DETECTOR_VECTORS, index)]
    return text + footer(50e-12, DETECTOR_PERIODS * period, vectors)


def pump_schedule(vdd=1.8):
    """Times of the pump bench: each CTRL level with UP on, then DN on, then zero-error cycles at the filter's
    locked level."""
    level_s, on_s, settle_s = 200e-9, 60e-9, 40e-9
    levels = []
    for index, level in enumerate(CTRL_LEVELS):
        begin = index * level_s + 20e-9
        levels.append((level, ((begin + settle_s, begin + on_s), (begin + on_s + settle_s, begin + 2 * on_s))))
    period = 1e-6 / FREF_MHZ
    first = len(CTRL_LEVELS) * level_s + period
    starts = [first + k * period for k in range(3)]
    cycles = [(start - 2e-9, start - 2e-9 + period) for start in starts[1:]]
    return {"levels": levels, "level_s": level_s, "on_s": on_s, "pulses": starts, "period": period,
            "cycles": cycles, "stop": starts[-1] + period}


def pwl(points):
    return " ".join(f"{time:.6g} {value:g}" for time, value in points)


def pump_deck(corner, library, netlist, current_ua):
    vdd, edge = corner.vdd, CLOCK_EDGE_S
    schedule = pump_schedule(vdd)
    levels = [level for level, _windows in schedule["levels"]]

    # CTRL steps between its levels while both switches are off, and sits at the locked level for the zero-error
    # cycles
    ctrl, up, dnb = [(0, levels[0])], [(0, 0)], [(0, vdd)]
    for index, (level, _windows) in enumerate(schedule["levels"]):
        begin = index * schedule["level_s"] + 20e-9
        if index:
            ctrl += [(begin - 10e-9 - edge, levels[index - 1]), (begin - 10e-9, level)]
        on = schedule["on_s"]
        up += [(begin, 0), (begin + edge, vdd), (begin + on, vdd), (begin + on + edge, 0)]
        dnb += [(begin + on, vdd), (begin + on + edge, 0), (begin + 2 * on, 0), (begin + 2 * on + edge, vdd)]
    last = len(levels) * schedule["level_s"]
    ctrl += [(last, levels[-1]), (last + edge, CTRL_V)]
    for start in schedule["pulses"]:
        end = start + edge + PUMP_PULSE_S
        up += [(start, 0), (start + edge, vdd), (end, vdd), (end + edge, 0)]
        dnb += [(start, vdd), (start + edge, 0), (end, 0), (end + edge, vdd)]
    # the pump takes UP low and DN high
    upb = [(time, vdd - value) for time, value in up]
    dn = [(time, vdd - value) for time, value in dnb]
    text = header(f"charge pump at {corner.name} on {current_ua:g} uA", corner, library, netlist)
    text += (f"VCTRL CTRL 0 PWL({pwl(ctrl)})\nVUPB UPB 0 PWL({pwl(upb)})\nVDN DN 0 PWL({pwl(dn)})\n"
             f"IBIAS VDD IBN {current_ua:g}u\n"
             "XDUT UPB DN IBN CTRL VDD VSS charge_pump\n")
    return text + footer(100e-12, schedule["stop"], PUMP_VECTORS)


CELL_NAMES = ("level_shifter", "pfd", "charge_pump")


def jobs(cells, folder, check=CHECK_CORNERS, current_ua=PUMP_UA):
    """A deck for each cell and corner, each in a run folder of its own."""
    library, _spinit = kit.models()
    found = []
    for name in check:
        corner = corners.named(name)
        for cell in CELL_NAMES:
            netlist = Path(cells) / emit.SIMULATION / f"{cell}.spice"
            if not netlist.is_file():
                raise LoopCellsError(f"{netlist}: no such netlist; run 'python -m ringsizer.loopcells emit' first")
            if cell == "level_shifter":
                deck, cases = shifter_deck(corner, library, netlist), SHIFTER_CASES
            elif cell == "pfd":
                deck, cases = detector_deck(corner, library, netlist), DETECTOR_CASES
            else:
                deck, cases = pump_deck(corner, library, netlist, current_ua), (current_ua,)
            run_folder = Path(folder) / f"{cell}_{name}"
            kit.run_folder(run_folder)
            (run_folder / "data.txt").unlink(missing_ok=True)
            (run_folder / "deck.sp").write_text(deck)
            found.append(Job(cell, name, run_folder, cases))
    return found


def case_columns(columns, vectors, index):
    return {"time": columns["time"]} | dict(zip(vectors, (columns[name] for name in numbered(vectors, index))))


def measure(job):
    """Figures of each case of a finished run."""
    corner = corners.named(job.corner)
    path = job.folder / "data.txt"
    if job.cell == "level_shifter":
        columns = read(path, [name for index in range(len(job.cases)) for name in numbered(SHIFTER_VECTORS, index)])
        stop = shifter_stop(job.cases)
        return [shifter_figures(case_columns(columns, SHIFTER_VECTORS, index), vosc, corner.vdd,
                                stop - (MEASURED_PERIODS + 0.75) / frequency * 1e-6)
                for index, (vosc, frequency) in enumerate(job.cases)]
    if job.cell == "pfd":
        columns = read(path, [name for index in range(len(job.cases)) for name in numbered(DETECTOR_VECTORS, index)])
        start = (DETECTOR_PERIODS - MEASURED_PERIODS - 0.9) / FREF_MHZ * 1e-6
        return [detector_figures(case_columns(columns, DETECTOR_VECTORS, index), corner.vdd, start, lead)
                for index, lead in enumerate(job.cases)]
    return [pump_figures(read(path, ["i(vctrl)"]), pump_schedule(corner.vdd))]


def simulate(job):
    cpu = kit.batch(job.folder, "deck.sp", "ngspice.log", LoopCellsError)
    return measure(job), cpu


def run_jobs(found, parallel=JOBS):
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        return list(pool.map(simulate, found))


# verdicts

def shifter_ok(figures):
    low, high = DUTY_LIMITS_PCT
    return bool(figures["toggles"] and low <= figures["duty_pct"] <= high)


def pump_charge_fc(current_ua):
    """The pump's charge in one FREF cycle (fC), the bound on the zero-error cycle's charge."""
    return current_ua * 1e-6 / (FREF_MHZ * 1e6) * 1e15


def pump_ok(figures, current_ua):
    bound = pump_charge_fc(current_ua)
    return bool(abs(figures["worst_mismatch_pct"]) <= MISMATCH_LIMIT_PCT
                and all(row["up_ua"] > 0 and row["dn_ua"] > 0 for row in figures["rows"])
                and abs(figures["charge_fc"]) <= bound and figures["swing_fc"] <= bound)


def verdict(cell, case, figures):
    if cell == "level_shifter":
        return shifter_ok(figures)
    if cell == "pfd":
        return figures["ok"]
    return pump_ok(figures, case)


# report

def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown"
    return found.stdout.strip() or "unknown"


def table(title, heads, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [heads] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def figure(value, digits=2):
    return "none" if not math.isfinite(value) else f"{value:.{digits}f}"


def rows_of(found, results, cell):
    for job, (figures, _cpu) in zip(found, results):
        if job.cell == cell:
            for case, result in zip(job.cases, figures):
                yield job.corner, case, result, "pass" if verdict(cell, case, result) else "MISS"


def report(found, results, current_ua):
    parts = []
    rows = [[corner, f"{vosc:g}", f"{frequency:g}", "yes" if result["toggles"] else "no",
             figure(result["duty_pct"], 1), figure(result["rise_delay_ns"], 3), figure(result["fall_delay_ns"], 3),
             mark]
            for corner, (vosc, frequency), result, mark in rows_of(found, results, "level_shifter")]
    if rows:
        parts.append(table("Level shifter", ["corner", "VOSC (V)", "f (MHz)", "toggles", "duty (%)",
                                             "rise delay (ns)", "fall delay (ns)", "verdict"], rows))
    rows = [[corner, f"{lead * 1e9:+g}", figure(result["up_ns"], 3), figure(result["dn_ns"], 3),
             figure(result["difference_ns"], 3), figure(result["least_ns"], 3), mark]
            for corner, lead, result, mark in rows_of(found, results, "pfd")]
    if rows:
        parts.append(table("Phase-frequency detector", ["corner", "REF lead (ns)", "UP (ns)", "DN (ns)",
                                                        "UP - DN (ns)", "least pulse (ns)", "verdict"], rows))
    rows = []
    for corner, _case, result, mark in rows_of(found, results, "charge_pump"):
        cells = [corner]
        for row in result["rows"]:
            cells.append(f"{row['up_ua']:.2f} / {row['dn_ua']:.2f} ({row['mismatch_pct']:+.1f} %)")
        rows.append(cells + [figure(result["charge_fc"], 2), figure(result["swing_fc"], 2), mark])
    if rows:
        heads = ["corner"] + [f"up / down at CTRL = {level:g} V (uA)" for level in CTRL_LEVELS]
        heads += ["zero-error charge (fC)", "largest running charge (fC)", "verdict"]
        parts.append(table(f"Charge pump at {current_ua:g} uA", heads, rows))
    cpu = sum(cpu for _figures, cpu in results)
    parts.append(f"The {len(found)} runs took {cpu:.0f} s of ngspice CPU time.\n")
    return "\n".join(parts)


def check(current_ua=PUMP_UA, corners_run=CHECK_CORNERS, folder=RUNS):
    all_sizes = sizes(current_ua)
    run(all_sizes)
    found = jobs(CELLS, folder, corners_run, current_ua)
    results = run_jobs(found)
    text = report(found, results, current_ua)
    passed = all(verdict(job.cell, case, result)
                 for job, (figures, _cpu) in zip(found, results) for case, result in zip(job.cases, figures))
    folder = Path(folder)
    (folder / "report.rst").write_text(f"``{COMMAND}`` at commit {commit()}\n\n" + text)
    (folder / "results.json").write_text(json.dumps(
        [{"cell": job.cell, "corner": job.corner, "cases": list(job.cases), "figures": figures, "cpu_s": cpu}
         for job, (figures, cpu) in zip(found, results)], indent=1) + "\n")
    return text, passed


def loop_pump_ua(path=loop.TABLE):
    """The pump current (uA) that the loop stage sized."""
    path = Path(path)
    try:
        value = json.loads(path.read_text())["pump_a"]
    except FileNotFoundError:
        raise LoopCellsError(f"{path}: no loop table; run 'ringsizer loop' first, or give --pump-ua") from None
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise LoopCellsError(f"{path}: garbled loop table ({error!r})") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise LoopCellsError(f"{path}: the pump current is {value!r}, not a positive number")
    return value * 1e6


def size_table(all_sizes):
    lines = []
    for cell, roles in all_sizes.items():
        for role, entry in roles.items():
            lines.append(f"{cell:14} {role:12} {kit.short(entry['model']):10} w {entry['w']:7.2f} um  "
                         f"l {entry['l']:5.2f} um  nf {entry['nf']}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ringsizer.loopcells",
                                     description="level shifter, detector and pump of the replica loop")
    parser.add_argument("command", choices=("size", "emit", "check"))
    parser.add_argument("--pump-ua", type=float, help="the pump current (uA); the loop stage's by default")
    args = parser.parse_args(argv)
    try:
        kit.check()
        if args.pump_ua is None:
            args.pump_ua = loop_pump_ua()
        if args.command == "size":
            print(size_table(sizes(args.pump_ua)))
        elif args.command == "emit":
            for path in run(sizes(args.pump_ua)):
                print(f"loopcells: {path}")
        else:
            text, passed = check(args.pump_ua)
            print(text)
            print(f"loopcells: {RUNS / 'report.rst'}")
            if not passed:
                print("loopcells: a figure misses its limit", file=sys.stderr)
                return 1
    except (LoopCellsError, kit.KitError, corners.CornerError, characterise.TableError, emit.EmitError) as error:
        print(f"ringsizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
