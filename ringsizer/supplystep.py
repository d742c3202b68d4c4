import math
import sys
from pathlib import Path

import numpy as np

from ringsizer import corners, kit, lock, transfer
from ringsizer.transfer import OPENING_CROSSING, print_figures, run_folder
from ringsizer.waves import MIN_CROSSINGS, falling_crossings, frequency_mhz, rising_crossings

DATA = "supply_step.txt"
BINS = "bins.txt"
TIME, SUPPLY, PHASE, VOSC, INPUT, FREF, FEEDBACK, VBP = (
    "time", "v(vddc)", "v(p0)", "v(iin)", "i(vsense)", "v(fref)", "v(xrep.fb)", "v(vbp)")
COLUMNS = (TIME, SUPPLY, PHASE, VOSC, INPUT, FREF, FEEDBACK, VBP)

# The settling time (us) before the window at full supply. The loop starts at the tool's own VBP and CTRL, so this
# is the lock time from there with a margin, not the lock time from a cold start.
SETTLE_US = 1.5

# schedule
WINDOW_US = 0.2
LOW_US = 0.4
DROP_V = 0.1
SUPPLY_EDGE_NS = 1
LEVEL_US = 0.2
EDGE_NS = 1

# the column's frequency is also written in bins of this length (us) about the step
BIN_US = 0.1

# a share of the drop
DROP_TOLERANCE = 0.1
# a share of the full-scale input
LEVEL_TOLERANCE = transfer.STEP_TOLERANCE

# finite and far above the shift limit, printed where the span is zero or negative, a window's ring stopped or the
# replica had not locked
NO_SPAN_SHIFT_PCT = 100.0
UNLOCKED_SHIFT_PCT = 100.0

MAX_STEP_PS = transfer.MAX_STEP_PS


class SupplyStepError(Exception):
    pass


def read(path):
    columns = kit.read_columns(path, COLUMNS, SupplyStepError)
    return {name: columns[name] for name in COLUMNS}


def supply_steps(time, supply):
    """Times (s) of the step down and of the return, where the supply crosses halfway to its low level."""
    start, low = float(supply[0]), float(np.min(supply))
    middle = (start + low) / 2
    downs = falling_crossings(time, supply, middle)
    ups = rising_crossings(time, supply, middle)
    if len(downs) != 1 or len(ups) != 1 or not ups[0] > downs[0]:
        raise SupplyStepError(f"v(vddc) steps down {len(downs)} and up {len(ups)} times, where the bench steps it "
                              "down once and then back up once")

    for what, size in (("down", start - low), ("back up", float(supply[-1]) - low)):
        if abs(size - DROP_V) > DROP_TOLERANCE * DROP_V:
            raise SupplyStepError(f"v(vddc) steps {what} by {size * 1e3:.4g} mV, not about {DROP_V * 1e3:g} mV")
    return float(downs[0]), float(ups[0])


def input_levels(time, current):
    """(start, end, level) of the mid-scale, zero and full-scale inputs, in that order."""
    try:
        found = transfer.plateaus(time, current)
    except transfer.TransferError as error:
        raise SupplyStepError(str(error)) from None
    if len(found) != 3:
        raise SupplyStepError(f"the input has {len(found)} levels, not the three of mid-scale, zero and full scale")

    mid, zero, full = (level for _, _, level in found)
    tolerance = LEVEL_TOLERANCE * full
    if not full > 0 or abs(zero) > tolerance or abs(mid - full / 2) > tolerance:
        raise SupplyStepError("the input levels are " + " ".join(f"{level * 1e6:.4g}" for level in (mid, zero, full))
                              + " uA, not mid-scale, zero and full scale")
    return found


def windows(down, up):
    """(start, end) of the windows before and after the step down, and before and after the return."""
    window = WINDOW_US * 1e-6
    return [(down - window, down), (down, down + window), (up - window, up), (up, up + window)]


def window_mhz(crossings, start, end):
    return frequency_mhz(crossings[(crossings >= start) & (crossings <= end)])


def level_mhz(crossings, start, end):
    """Frequency at one input level, counted from the first rising crossing after the level changes."""
    return frequency_mhz(crossings[(crossings > start) & (crossings <= end)][OPENING_CROSSING - 1:])


def shift(before, after, low, back, span):
    """The changes at the step down and at the return as percentages of the span, and the larger in size.

    A ring stopped in any window reads 0 MHz, and two stopped windows would show no change, so any stopped window
    gives the failing figure, as a span of zero or less does.
    """
    if not span > 0 or not min(before, after, low, back) > 0:
        return NO_SPAN_SHIFT_PCT, NO_SPAN_SHIFT_PCT, NO_SPAN_SHIFT_PCT
    down = 100 * (after - before) / span
    up = 100 * (back - low) / span
    return down, up, max(abs(down), abs(up))


def replica_error_pct(replica_mhz, fref_mhz):
    return 100 * abs(replica_mhz - fref_mhz) / fref_mhz


def bin_edges(down, up):
    """(start, end) of each bin from one window before the step down to one window after the return.

    Each stretch of constant supply is split into whole bins of about BIN_US, so that no bin holds an edge.
    """
    window = WINDOW_US * 1e-6
    found = []
    for start, end in ((down - window, down), (down, up), (up, up + window)):
        count = max(1, round((end - start) / (BIN_US * 1e-6)))
        edges = np.linspace(start, end, count + 1)
        found += list(zip(edges[:-1], edges[1:]))
    return found


def bins(crossings, edges):
    return [(float(start), window_mhz(crossings, start, end)) for start, end in edges]


def measure(folder):
    """The figures of a run folder and the column's frequency in bins about the step."""
    columns = read(Path(folder) / DATA)
    time, supply = columns[TIME], columns[SUPPLY]
    down, up = supply_steps(time, supply)
    mid, zero, full = input_levels(time, columns[INPUT])

    window = WINDOW_US * 1e-6
    if up - down < 2 * window:
        raise SupplyStepError(f"the low supply lasts {(up - down) * 1e6:.4g} us, too short for the two windows of "
                              f"{WINDOW_US:g} us in it")
    if mid[0] > down - window or mid[1] < up + window:
        raise SupplyStepError(f"the input is at mid-scale from {mid[0] * 1e6:.4g} to {mid[1] * 1e6:.4g} us, which "
                              f"does not hold the windows from {(down - window) * 1e6:.4g} to "
                              f"{(up + window) * 1e6:.4g} us")

    # the loop
    half = supply / 2
    reference = rising_crossings(time, columns[FREF] - half, 0.0)
    fref_mhz = window_mhz(reference, down - window, down)
    if not fref_mhz > 0:
        raise SupplyStepError(f"FREF has fewer than {MIN_CROSSINGS} rising crossings in the window before the step "
                              "down, so the lock cannot be checked")
    replica_mhz = window_mhz(rising_crossings(time, columns[FEEDBACK] - half, 0.0), down - window, down)
    error = replica_error_pct(replica_mhz, fref_mhz)
    locked = error <= 100 * lock.TOLERANCE

    # the column
    phase = rising_crossings(time, columns[PHASE] - columns[VOSC] / 2, 0.0)
    before, after, low, back = (window_mhz(phase, start, end) for start, end in windows(down, up))
    f_zero, f_full = (level_mhz(phase, start, end) for start, end, _ in (zero, full))
    span = f_full - f_zero
    shift_down, shift_up, larger = shift(before, after, low, back, span)

    figures = {"shift_pct": larger if locked else UNLOCKED_SHIFT_PCT, "shift_down_pct": shift_down,
               "shift_up_pct": shift_up, "span_mhz": span, "f_zero_mhz": f_zero, "f_full_mhz": f_full,
               "f_before_mhz": before, "f_after_mhz": after, "f_low_mhz": low, "f_return_mhz": back,
               "replica_err_pct": error}
    figures = {name: float(value) for name, value in figures.items()} | {"locked": int(locked)}
    if not all(math.isfinite(value) for value in figures.values()):
        raise SupplyStepError("a figure came out not finite: "
                              + ", ".join(name for name, value in figures.items() if not math.isfinite(value)))
    return figures, bins(phase, bin_edges(down, up))


def write_bins(path, found):
    try:
        Path(path).write_text("".join(f"{start * 1e6:.4f} {mhz:.4f}\n" for start, mhz in found))
    except OSError as problem:
        raise SupplyStepError(f"{path}: cannot be written ({problem})") from None


DECK = """column frequency across a 100 mV step of both supplies, the replica loop running
* generated by 'ringsizer replica' from the sizing of design {design}

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sim/cco_replica.spice

.param vdd=1.8
.param fref={fref_hz:.8g} fedge=100p
.param i_full_scale_ua={i_full_scale_ua:g}
.param i_mid={{i_full_scale_ua*0.5e-6}} i_full={{i_full_scale_ua*1e-6}}

* schedule: settling, a window (frame) at VDD, the low supply, a window after the return, then zero and full-scale
* input; the window is named frame because the replica has a cell named window
.param settle={settle_us:g}u frame={window_us:g}u low={low_us:g}u drop={drop_v:g} sedge={supply_edge_ns:g}n
.param level={level_us:g}u edge={edge_ns:g}n
.param down={{settle+frame}} up={{down+sedge+low}}
.param zero={{up+sedge+frame}} full={{zero+edge+level}} stop={{full+edge+level}}

* supplies, the replica's and the column's stepped together
VDDR VDDR 0 PWL(0 {{vdd}} {{down}} {{vdd}} {{down+sedge}} {{vdd-drop}} {{up}} {{vdd-drop}} {{up+sedge}} {{vdd}})
VDDC VDDC 0 PWL(0 {{vdd}} {{down}} {{vdd}} {{down+sedge}} {{vdd-drop}} {{up}} {{vdd-drop}} {{up+sedge}} {{vdd}})
VSS VSS 0 0

* reference clock
VFREF FREF 0 PULSE(0 {{vdd}} {{0.5/fref}} {{fedge}} {{fedge}} {{0.5/fref-fedge}} {{1/fref}})

xrep VDDR VSS VBP FREF cco_replica

* input, at mid-scale through the supply step
ISIG VDDC SENSE PWL(0 {{i_mid}} {{zero}} {{i_mid}} {{zero+edge}} 0 {{full}} 0 {{full+edge}} {{i_full}})
VSENSE SENSE IIN 0

* one column of the array on VBP, the same cell as the replica's own
xcol VDDC VSS VBP IIN
+ {p_phases}
+ {n_phases}
+ cco_column

* The line of the other {others} columns, split as one column's capacitance on VBP at tt is. Their share to VOSC
* returns to a copy of this column's VOSC, as if every column ran in phase with it.
CLINEC VBP VDDC {line_vddc:.6g}
CLINES VBP VSS {line_vss:.6g}
CLINEO VBP VOSCA {line_vosc:.6g}
EVOSCA VOSCA 0 IIN 0 1

* The loop starts at the tool's lock point at tt, with VBP one source-gate voltage below VDD, so that it settles
* well before the step. The column's ring is symmetric, so it is kicked on one phase pair.
.ic v(VBP)={{vdd-{vsg:.6g}}} v(xrep.CTRL)={ctrl_v:.6g} v(xrep.FLT)={ctrl_v:.6g} v(P0)={{vdd/2}} v(N0)=0

.save v(VDDC) v(P0) v(IIN) i(VSENSE) v(FREF) v(xrep.FB) v(VBP)
.tran {max_step_ps:g}p {{stop}} 0 {max_step_ps:g}p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata supply_step.txt v(vddc) v(p0) v(iin) i(vsense) v(fref) v(xrep.fb) v(vbp)
rusage time
.endc

.end
"""


def entry(tree, keys, what):
    value = tree
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise SupplyStepError(f"the {what} has no {'.'.join(keys[:depth + 1])}, which the supply-step bench "
                                  "needs")
        value = value[key]
    return value


def positive(tree, keys, what):
    # true and false load as bool, which Python counts as an int, so they are refused by name
    value = entry(tree, keys, what)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise SupplyStepError(f"the {what}'s {'.'.join(keys)} is {value!r}, not a positive finite number")
    return value


def deck(sizing, table, grid):
    """The supply-step bench for a sizing, its loop table and its grid table: the loop started at its tt lock
    point, and VBP carrying the line of the design's column count."""
    design = entry(sizing, ("design",), "sizing")
    if not isinstance(design, str) or not design:
        raise SupplyStepError(f"the sizing's design is {design!r}, not a name")
    i_full_scale_ua = float(positive(sizing, ("bias", "i_full_scale_ua"), "sizing"))
    stages = positive(sizing, ("stages",), "sizing")
    fref_hz = float(positive(table, ("fref_hz",), "loop table"))
    columns = positive(table, ("columns",), "loop table")
    ctrl_v = float(positive(table, ("corners", "tt", "ctrl_v"), "loop table"))
    vbp_v = float(positive(table, ("corners", "tt", "vbp_v"), "loop table"))
    if int(stages) != stages or int(columns) != columns:
        raise SupplyStepError(f"the stage count {stages!r} and the column count {columns!r} must be whole numbers")

    vsg = corners.named("tt").vdd - vbp_v
    if not vsg > 0:
        raise SupplyStepError(f"the loop table's VBP at tt, {vbp_v:g} V, is not below VDD")

    shares = entry(grid, ("corners", "tt", "vbp_column_f"), "grid table")
    per_column = {}
    for key in ("vddc", "vss", "vosc"):
        value = entry(shares, (key,), "grid table's vbp_column_f at tt")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value >= 0):
            raise SupplyStepError(f"the grid table's vbp_column_f.{key} at tt is {value!r}, not a finite capacitance "
                                  "of zero or more")
        per_column[key] = float(value)

    others = int(columns) - 1
    return DECK.format(design=design, fref_hz=fref_hz, i_full_scale_ua=i_full_scale_ua, settle_us=SETTLE_US,
                       window_us=WINDOW_US, low_us=LOW_US, drop_v=DROP_V, supply_edge_ns=SUPPLY_EDGE_NS,
                       level_us=LEVEL_US, edge_ns=EDGE_NS, others=others, line_vddc=others * per_column["vddc"],
                       line_vss=others * per_column["vss"], line_vosc=others * per_column["vosc"], vsg=vsg,
                       ctrl_v=ctrl_v, max_step_ps=MAX_STEP_PS, p_phases=" ".join(f"P{n}" for n in range(int(stages))),
                       n_phases=" ".join(f"N{n}" for n in range(int(stages))))


def main(argv=None):
    folder = run_folder(argv, "supply_step")
    if folder is None:
        return 2
    try:
        figures, binned = measure(folder)
        write_bins(Path(folder) / BINS, binned)
    except SupplyStepError as error:
        print(f"supply_step: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
