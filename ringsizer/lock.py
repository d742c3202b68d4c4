import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from ringsizer import BUILD, kit, transfer
from ringsizer.transfer import print_figures, run_folder
from ringsizer.waves import MIN_CROSSINGS, frequency_mhz, mean_between, rising_crossings

# the loop stage's table, whose corners give the modelled lock time
MODEL = BUILD / "loop" / "column.json"

DATA = "lock.txt"
TIME, FREF, FEEDBACK, SUPPLY, PHASE, VOSC, VBP, CURRENT, REFERENCE = (
    "time", "v(fref)", "v(xrep.fb)", "v(vddr)", "v(p0)", "v(iin)", "v(vbp)", "i(vddr)", "v(xrep.ibn)")
COLUMNS = (TIME, FREF, FEEDBACK, SUPPLY, PHASE, VOSC, VBP, CURRENT, REFERENCE)

# a replica period is in lock within this share of the FREF period
TOLERANCE = 0.01
# least in-lock periods at the end of the run for the loop to count as locked
MIN_LOCKED_PERIODS = 10
# the replica supply must rise above this (V), or the bench never powered the loop
SUPPLY_PRESENT_V = 0.5
# a run that did not lock is shown over this last share of it
UNLOCKED_SHARE = 0.25

# finite and far above their limits (5 us, 0.5 %), printed where the loop did not lock
UNLOCKED_LOCK_US = 1000.0
UNLOCKED_ERR_PCT = 100.0

# The simulated lock time over the model's at tt. The runs came out 1.02 to 1.20 times the model at the CI corners,
# and a model out by a factor of two in either sense falls outside. The linear model leaves out the second pump's
# part in the frequency acquisition, so the crossings run from 0.71 to 1.27 and are not held to the band.
MODEL_RATIO = (0.9, 1.8)

# signoff's settings of the bench's corner, without which the model's row cannot be picked
CORNER_SETTINGS = ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD")


class LockError(Exception):
    pass


def read(path):
    columns = kit.read_columns(path, COLUMNS, LockError)
    return {name: columns[name] for name in COLUMNS}


def edges(columns, name, supply):
    """Rising crossings of a clock at half of the sampled replica supply."""
    return rising_crossings(columns[TIME], columns[name] - supply / 2, 0.0)


def lock_start(crossings, period, end):
    """Start (s) of the final unbroken run of in-lock replica periods, or None where the loop did not lock.

    The open stretch from the last crossing to the end of the data counts as one more period, so a replica that
    stops or slows past the tolerance near the end breaks the run.
    """
    if len(crossings) < 2:
        return None
    if end - crossings[-1] > (1 + TOLERANCE) * period:
        return None
    outside = np.nonzero(np.abs(np.diff(crossings) - period) > TOLERANCE * period)[0]
    first = outside[-1] + 1 if outside.size else 0
    if len(crossings) - 1 - first < MIN_LOCKED_PERIODS:
        return None
    return float(crossings[first])


def window_figures(columns, fref, replica, start, end):
    """Frequencies (MHz), replica current (uA), mean VBP (V) and mean voltage across the pumps' reference resistor
    (V) between start and end."""
    time = columns[TIME]
    fref_mhz = frequency_mhz(fref[(fref >= start) & (fref <= end)])
    if not fref_mhz > 0:
        raise LockError(f"FREF has fewer than {MIN_CROSSINGS} rising crossings from {start * 1e6:.4g} to "
                        f"{end * 1e6:.4g} us, so the loop cannot be measured there")
    replica_mhz = frequency_mhz(replica[(replica >= start) & (replica <= end)])

    phase = rising_crossings(time, columns[PHASE] - columns[VOSC] / 2, 0.0)
    column_mhz = frequency_mhz(phase[(phase >= start) & (phase <= end)])

    return {"fref_mhz": fref_mhz, "replica_mhz": replica_mhz, "column_mhz": column_mhz,
            "column_err_pct": 100 * (column_mhz - fref_mhz) / fref_mhz,
            "replica_ua": -mean_between(time, columns[CURRENT], start, end) * 1e6,
            "vbp_v": mean_between(time, columns[VBP], start, end),
            "reference_v": mean_between(time, columns[SUPPLY] - columns[REFERENCE], start, end)}


def measure(folder):
    columns = read(Path(folder) / DATA)
    time, supply = columns[TIME], columns[SUPPLY]
    if not np.max(supply) > SUPPLY_PRESENT_V:
        raise LockError(f"the replica supply v(vddr) never rises above {SUPPLY_PRESENT_V:g} V "
                        f"(at most {np.max(supply):.4g} V), so the loop was never powered")

    fref = edges(columns, FREF, supply)
    if len(fref) < MIN_CROSSINGS:
        raise LockError(f"FREF has {len(fref)} rising crossings, fewer than {MIN_CROSSINGS}")
    period = (fref[-1] - fref[0]) / (len(fref) - 1)
    replica = edges(columns, FEEDBACK, supply)

    end = float(time[-1])
    start = lock_start(replica, period, end)
    if start is None:
        shown = end - UNLOCKED_SHARE * (end - time[0])
        return {"lock_time_us": UNLOCKED_LOCK_US, "freq_err_pct": UNLOCKED_ERR_PCT, "locked": 0,
                **window_figures(columns, fref, replica, shown, end)}

    figures = window_figures(columns, fref, replica, start, end)
    error = 100 * abs(figures["replica_mhz"] - figures["fref_mhz"]) / figures["fref_mhz"]
    return {"lock_time_us": start * 1e6, "freq_err_pct": error, "locked": 1, **figures}


def model_rows(path):
    """The loop stage's corner rows, or None where the table is missing."""
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        return None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise LockError(f"{path}: garbled loop table ({problem})") from None
    rows = table.get("corners") if isinstance(table, dict) else None
    if not isinstance(rows, dict):
        raise LockError(f"{path}: garbled loop table (no corners table)")
    return rows


def model_value(path, rows, name, key="lock_us"):
    # true and false load as bool, which Python counts as an int, so they are refused by name
    row = rows[name]
    value = row.get(key) if isinstance(row, dict) else None
    if (isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0)
            or (key == "pump_fraction" and value > 1)):
        raise LockError(f"{path}: garbled loop table ({key} at {name} is {value!r}, "
                        "not a positive finite number" + (" of 1 or less)" if key == "pump_fraction" else ")"))
    return float(value)


def model_figures(path, environment):
    """The loop stage's modelled lock time (us), pump current (A, as ngspice computes the reference's resistor),
    that resistor (ohm) and the first pump's share of the reference current at the bench's corner, or None after
    saying why there are none."""
    rows = model_rows(path)
    if rows is None:
        print(f"lock: {path}: no loop table, so no model figures", file=sys.stderr)
        return None

    unset = [name for name in CORNER_SETTINGS if name not in environment]
    if unset:
        print(f"lock: {', '.join(unset)} not set, so the bench's corner and its model figures are unknown",
              file=sys.stderr)
        return None
    try:
        corner = transfer.bench_corner(environment)
    except transfer.TransferError as error:
        raise LockError(str(error)) from None

    if corner.name not in rows:
        print(f"lock: {path}: no row at corner {corner.name}, so no model figures", file=sys.stderr)
        return None
    return {key: model_value(path, rows, corner.name, key)
            for key in ("lock_us", "simulated_pump_a", "reference_sim_ohm", "pump_fraction")}


def against_model(folder, corner, path=None):
    """The simulated lock time over the loop model's at a corner, which must lie within MODEL_RATIO, outside which
    a model out by a factor of two falls."""
    path = MODEL if path is None else path
    figures = measure(folder)
    if not figures["locked"]:
        raise LockError(f"{folder}: the loop did not lock, so there is no lock time to compare")
    rows = model_rows(path)
    if rows is None:
        raise LockError(f"{path}: no loop table; run 'ringsizer loop' first")
    if corner not in rows:
        raise LockError(f"{path}: no row at corner {corner}")
    model = model_value(path, rows, corner)
    ratio = figures["lock_time_us"] / model
    low, high = MODEL_RATIO
    if not low <= ratio <= high:
        raise LockError(f"the lock time at {corner}, {figures['lock_time_us']:.3f} us, is {ratio:.2f} times the "
                        f"model's {model:.3f} us, outside {low:g} to {high:g}")
    return figures["lock_time_us"], model, ratio


DECK = """replica bias loop lock from a cold start
* generated by 'ringsizer replica' from the sizing of design {design}

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sim/cco_replica.spice

.param vdd=1.8
.param fref={fref_hz:.8g} edge=100p

* supplies, the replica's apart so that its current is printed alone
VDDR VDDR 0 {{vdd}}
VDDC VDDC 0 {{vdd}}
VSS VSS 0 0

* reference clock
VFREF FREF 0 PULSE(0 {{vdd}} {{0.5/fref}} {{edge}} {{edge}} {{0.5/fref-edge}} {{1/fref}})

xrep VDDR VSS VBP FREF cco_replica

* one column of the array on VBP at zero input, the same cell as the replica's own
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

* cold start: the filter at 0 V and the line at VDD, so that the master and every bias source are off; no ring has
* an initial condition
.ic v(VBP)={{vdd}} v(xrep.CTRL)=0 v(xrep.FLT)=0

.save v(FREF) v(xrep.FB) v(VDDR) v(P0) v(IIN) v(VBP) i(VDDR) v(xrep.IBN)
.tran {max_step_ps:g}p {stop_us:g}u 0 {max_step_ps:g}p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata lock.txt v(fref) v(xrep.fb) v(vddr) v(p0) v(iin) v(vbp) i(vddr) v(xrep.ibn)
rusage time
.endc

.end
"""
# simulated time (us) and the solver's largest step (ps)
STOP_US = 3.0
MAX_STEP_PS = transfer.MAX_STEP_PS


def deck(sizing, table, grid):
    """The lock bench for a sizing, its loop table and its grid table: FREF at the zero-input frequency, and VBP
    carrying the line of the design's column count."""
    try:
        shares = grid["corners"]["tt"]["vbp_column_f"]
        per_column = {key: float(shares[key]) for key in ("vddc", "vss", "vosc")}
        fref_hz = float(table["fref_hz"])
        columns = int(table["columns"])
    except (KeyError, TypeError, ValueError) as error:
        raise LockError(f"the grid or loop table lacks what the lock bench needs ({error!r})") from None
    if columns < 1 or not fref_hz > 0 or not all(value >= 0 for value in per_column.values()):
        raise LockError(f"the lock bench needs a column count of one or more and a positive FREF, not {columns} "
                        f"and {fref_hz!r} Hz")
    others = columns - 1
    stages = sizing["stages"]
    return DECK.format(design=sizing["design"], fref_hz=fref_hz, others=others,
                       line_vddc=others * per_column["vddc"], line_vss=others * per_column["vss"],
                       line_vosc=others * per_column["vosc"], max_step_ps=MAX_STEP_PS, stop_us=STOP_US,
                       p_phases=" ".join(f"P{n}" for n in range(stages)),
                       n_phases=" ".join(f"N{n}" for n in range(stages)))


def compare(argv):
    parser = argparse.ArgumentParser(prog="python -m ringsizer.lock compare",
                                     description="the lock bench's lock time against the loop model's")
    parser.add_argument("folder", help="the run folder of a lock bench, holding lock.txt")
    parser.add_argument("--corner", required=True, help="the corner that the run simulated")
    args = parser.parse_args(argv)
    try:
        simulated, model, ratio = against_model(args.folder, args.corner)
    except LockError as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1
    print(f"lock time at {args.corner}: {simulated:.3f} us simulated, {model:.3f} us modelled, ratio {ratio:.2f} "
          f"(allowed {MODEL_RATIO[0]:g} to {MODEL_RATIO[1]:g})")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["compare"]:
        return compare(argv[1:])
    folder = run_folder(argv, "lock")
    if folder is None:
        return 2
    try:
        figures = measure(folder)
        model = model_figures(MODEL, os.environ)
    except LockError as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1
    if model is not None:
        pump = figures["reference_v"] / model["reference_sim_ohm"] * model["pump_fraction"]
        figures |= {"model_lock_us": model["lock_us"], "model_ratio": figures["lock_time_us"] / model["lock_us"],
                    "pump_ua": pump * 1e6, "model_pump_ua": model["simulated_pump_a"] * 1e6,
                    "pump_err_pct": 100 * (pump - model["simulated_pump_a"]) / model["simulated_pump_a"]}
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
