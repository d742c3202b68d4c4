import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from ringsizer import BUILD, corners, kit
from ringsizer.waves import MIN_CROSSINGS, frequency_mhz, mean_between, rising_crossings

# what the predict stage writes for the benches: its table of rows, and f, KCCO and VOSC against the ring current
PREDICTION = BUILD / "predict" / "column.json"
BENCH_MODEL = BUILD / "predict" / "bench.json"

DATA = "transfer.txt"
TIME, PHASE, VOSC, SUPPLY, INPUT = "time", "v(p0)", "v(iin)", "i(vddc)", "i(vsense)"
COLUMNS = (TIME, PHASE, VOSC, SUPPLY, INPUT)

# counting opens at this rising crossing after every step change, which drops the cycle cut by the step
OPENING_CROSSING = 1
MIN_STEPS = 9

# a share of the full-scale input
LEVEL_TOLERANCE = 1e-4
# a share of one increment, or of one step's length
STEP_TOLERANCE = 0.01
# a share of the run's length
MIN_PLATEAU = 0.01

# The solver's largest step (ps). On the extracted strip at the CI corners, 100 ps kept every row within a tenth of
# its limit of the 20 ps runs and took a quarter of their CPU time.
MAX_STEP_PS = 100

# finite and above every linearity limit, printed where the span is zero or negative
NO_SPAN_LIN_ERR_PCT = 100.0
# finite and above every prediction limit, printed where the measured figure is zero or negative
NO_FIGURE_ERR_PCT = 100.0


class TransferError(Exception):
    pass


class StepError(TransferError):
    pass


def read(path):
    columns = kit.read_columns(path, COLUMNS, TransferError)
    return {name: columns[name] for name in COLUMNS}


def plateaus(time, current):
    """(start, end, level) of every stretch of constant input, in time order."""
    full_scale = np.max(np.abs(current))
    if full_scale <= 0:
        raise TransferError("the input current never leaves zero, so there is no staircase")
    moving = np.nonzero(np.abs(np.diff(current)) > LEVEL_TOLERANCE * full_scale)[0]
    firsts = np.concatenate(([0], moving + 1))
    lasts = np.concatenate((moving, [len(time) - 1]))

    # the solver's short steps inside an edge also look level, so short stretches are dropped
    shortest = MIN_PLATEAU * (time[-1] - time[0])
    found = [(time[first], time[last], float(np.mean(current[first:last + 1])))
             for first, last in zip(firsts, lasts) if time[last] - time[first] >= shortest]
    if not found or found[0][0] != time[0] or found[-1][1] != time[-1]:
        raise TransferError("the input is not level at the start and the end of the run, so the run is cut short")
    return found


def steps(time, current):
    """(start, end, level) of each step's window, checked to be an even staircase from zero."""
    found = plateaus(time, current)
    if len(found) < MIN_STEPS:
        raise TransferError(f"the input has {len(found)} levels, fewer than {MIN_STEPS}")

    levels = np.array([level for _, _, level in found])
    increments = np.diff(levels)
    increment = levels[-1] / (len(levels) - 1)
    if increment <= 0 or np.any(np.abs(increments - increment) > STEP_TOLERANCE * increment):
        raise TransferError("the input levels are not equal increments upward: "
                            + " ".join(f"{level * 1e6:.4g}" for level in levels) + " uA")
    if abs(levels[0]) > STEP_TOLERANCE * increment:
        raise TransferError(f"the first input level is {levels[0] * 1e6:.4g} uA, not zero")

    # the last step runs to the end of the data, so a cut run shows up as a short last step
    lengths = np.array([end - start for start, end, _ in found[1:]])
    length = float(np.median(lengths))
    if np.any(np.abs(lengths - length) > STEP_TOLERANCE * length):
        raise TransferError("the steps differ in length (" + " ".join(f"{value * 1e9:.4g}" for value in lengths)
                            + " ns), so the run is cut short or the staircase is uneven")
    settle_end, zero_end, _ = found[0]
    if zero_end - settle_end < 2 * length:
        raise TransferError(f"the zero-input level lasts {(zero_end - settle_end) * 1e9:.4g} ns, "
                            f"shorter than its settling time and one step ({2 * length * 1e9:.4g} ns)")
    return [(zero_end - length, zero_end, levels[0])] + found[1:]


def step_figures(columns, start, end):
    """Frequency in MHz, mean VOSC, mean ring current and the counting window of one step."""
    time = columns[TIME]
    vosc = mean_between(time, columns[VOSC], start, end)
    crossings = rising_crossings(time, columns[PHASE], vosc / 2)
    counted = crossings[(crossings > start) & (crossings <= end)][OPENING_CROSSING - 1:]
    frequency = frequency_mhz(counted)

    # a stopped ring has no counting window, so its current is taken over the whole step
    window = (counted[0], counted[-1]) if frequency > 0 else (start, end)
    current = -mean_between(time, columns[SUPPLY], *window)
    return frequency, vosc, current, window


def linearity(inputs, frequencies):
    """Span in MHz and the largest distance from the least-squares line as a percentage of it."""
    inputs, frequencies = np.asarray(inputs, float), np.asarray(frequencies, float)
    # any stopped step zeroes the span, because a stopped first step reads 0 MHz and would raise it
    if not np.all(frequencies > 0):
        return 0.0, NO_SPAN_LIN_ERR_PCT
    span = float(frequencies[-1] - frequencies[0])
    if not span > 0:
        return span, NO_SPAN_LIN_ERR_PCT
    slope, offset = np.polyfit(inputs, frequencies, 1)
    worst = float(np.max(np.abs(frequencies - (slope * inputs + offset))))
    return span, 100 * worst / span


def measure(folder):
    columns = read(Path(folder) / DATA)
    windows = steps(columns[TIME], columns[INPUT])
    levels = np.array([level for _, _, level in windows])
    results = [step_figures(columns, start, end) for start, end, _ in windows]
    frequencies = [frequency for frequency, _, _, _ in results]
    currents = np.array([current for _, _, current, _ in results]) * 1e6

    middle = [index for index, level in enumerate(levels) if abs(level - levels[-1] / 2) <= STEP_TOLERANCE * levels[1]]
    if not middle:
        raise TransferError(f"no input level lies at mid-scale ({levels[-1] / 2 * 1e6:.4g} uA)")

    span, lin_err = linearity(levels * 1e6, frequencies)
    figures = {"span_mhz": span, "lin_err_pct": lin_err, "i_col_mid_ua": currents[middle[0]],
               "f_mid_mhz": frequencies[middle[0]],
               "stopped_steps": sum(1 for frequency in frequencies if not frequency > 0),
               "step_ns": min(end - start for start, end, _ in windows) * 1e9,
               "kcco_mhz_per_ua": float(np.polyfit(levels * 1e6, frequencies, 1)[0]),
               "kcco_ring_mhz_per_ua": float(np.polyfit(currents, frequencies, 1)[0])}
    for index, (frequency, vosc, current, _) in enumerate(results):
        figures[f"f_step{index}_mhz"] = frequency
        figures[f"vosc_step{index}_v"] = vosc
        figures[f"i_step{index}_ua"] = current * 1e6
    if not all(math.isfinite(value) for value in figures.values()):
        raise TransferError("a figure came out not finite: " + ", ".join(name for name, value in figures.items() if not math.isfinite(value)))
    return figures


def error_pct(predicted, measured):
    """Distance of a prediction from the ngspice figure, as a share of the ngspice figure."""
    if not measured > 0 or not math.isfinite(predicted):
        return NO_FIGURE_ERR_PCT
    return 100 * abs(predicted - measured) / measured


def prediction(figures, model):
    """Prediction errors, with model(current in A) giving the model's f (Hz) and KCCO (Hz/A) at a ring current.

    The mid-scale error needs a running mid-scale step and the KCCO error a running ring at every step. A figure
    without them keeps the failing error, and the model is not asked, because a latched ring's current can lie
    outside the range that the model solves.
    """
    errors = {"f_pred_err_pct": NO_FIGURE_ERR_PCT, "kcco_pred_err_pct": NO_FIGURE_ERR_PCT}
    if figures["f_mid_mhz"] > 0:
        f_mid = model(figures["i_col_mid_ua"] * 1e-6)[0] / 1e6
        errors |= {"f_pred_mhz": f_mid, "f_pred_err_pct": error_pct(f_mid, figures["f_mid_mhz"])}
    if figures["stopped_steps"] == 0:
        steps = sorted(int(name[6:-3]) for name in figures if name.startswith("i_step"))
        currents = [figures[f"i_step{index}_ua"] * 1e-6 for index in steps]
        # the least-squares slope of a curve whose slope is linear in current is the mean slope at the steps
        kcco = float(np.mean([model(current)[1] for current in currents])) / 1e12
        errors |= {"kcco_pred_mhz_per_ua": kcco, "kcco_pred_err_pct": error_pct(kcco, figures["kcco_ring_mhz_per_ua"])}
    return errors


def predicted(path, what, pick):
    """pick() of what the predict stage wrote in a JSON file, with any fault of the file one TransferError naming it."""
    path = Path(path)
    try:
        return pick(json.loads(path.read_text()))
    except FileNotFoundError:
        raise TransferError(f"{path}: no {what}; run 'ringsizer predict' first") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise TransferError(f"{path}: unreadable ({problem})") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as problem:
        raise TransferError(f"{path}: garbled {what} ({type(problem).__name__}: {problem})") from None


def lowest_prediction(path):
    """(f in Hz, corner, VDD) of the lowest zero-input frequency in the predict stage's JSON table."""
    zero = predicted(path, "prediction table", lambda table: [
        (float(row["f_hz"]), str(row["corner"]), float(row["vdd"])) for row in table["rows"] if row["level"] == "zero"])
    if not all(math.isfinite(frequency) for frequency, _, _ in zero):
        raise TransferError(f"{path}: a zero-input frequency is not finite")

    # a table older than the corner list would hide its newest corners from the lowest frequency
    missing = [corner.name for corner in corners.CORNERS if corner.name not in {name for _, name, _ in zero}]
    if missing:
        raise TransferError(f"{path}: no zero-input row at {', '.join(missing)}; run 'ringsizer predict' again")
    return min(zero)


def check_step(length, lowest):
    """Fail unless a step of this length (s) holds enough counted crossings at the lowest predicted frequency."""
    frequency, corner, vdd = lowest
    count = math.floor(length * frequency)
    if count < MIN_CROSSINGS:
        raise StepError(f"a step of {length * 1e9:.4g} ns holds {count} crossings at {frequency / 1e6:.4g} MHz, "
                        f"the lowest zero-input prediction ({corner} at {vdd:.2f} V), fewer than {MIN_CROSSINGS}")


def bench_corner(environment):
    """The corner that signoff simulates, from its SIGNOFF_ variables."""
    try:
        process = environment["SIGNOFF_PROCESS"]
        temp = float(environment["SIGNOFF_TEMP"])
        vdd = float(environment["SIGNOFF_VDD"])
    except KeyError as error:
        raise TransferError(f"{error.args[0]} is not set, so the bench's corner is unknown") from None
    except ValueError as error:
        raise TransferError(f"garbled corner setting ({error})") from None
    name = environment.get("SIGNOFF_CORNER", process)
    try:
        known = corners.named(name)
    except corners.CornerError:
        return corners.Corner(name, process, vdd, temp)
    if (known.process, known.temp, known.vdd) != (process, temp, vdd):
        raise TransferError(f"corner {name} is {process}, {vdd} V, {temp} C here but "
                            f"{known.process}, {known.vdd} V, {known.temp} C in the tool's corner list")
    return known


def bench_model(corner, path=BENCH_MODEL):
    """The predict stage's curve at the bench's process and temperature, as (f in Hz, KCCO in Hz/A) at a ring
    current (A), interpolated between its points."""
    path = Path(path)

    def curve(table):
        entry = next((entry for entry in table["corners"]
                      if (entry["process"], float(entry["temp"])) == (corner.process, float(corner.temp))), None)
        if entry is None:
            raise TransferError(f"{path}: no curve at {corner.process} and {corner.temp:g} C, the corner "
                                f"{corner.name}; run 'ringsizer predict' again")
        return [np.asarray(entry[key], dtype=float) for key in ("current_a", "f_hz", "kcco_hz_per_a")]

    current, frequency, kcco = predicted(path, "bench table", curve)
    if not (current.ndim == 1 and current.size >= 2 and current.shape == frequency.shape == kcco.shape):
        raise TransferError(f"{path}: the curve at {corner.name} has columns of unequal or too few points")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(frequency)) and np.all(np.isfinite(kcco))):
        raise TransferError(f"{path}: the curve at {corner.name} holds values that are not finite")
    if not np.all(np.diff(current) > 0):
        raise TransferError(f"{path}: the ring current of the curve at {corner.name} does not rise")

    def at(ring_current):
        if not current[0] <= ring_current <= current[-1]:
            raise TransferError(f"{path}: {ring_current * 1e6:.4g} uA lies outside the curve at {corner.name} "
                                f"({current[0] * 1e6:.4g} to {current[-1] * 1e6:.4g} uA)")
        return float(np.interp(ring_current, current, frequency)), float(np.interp(ring_current, current, kcco))
    return at


DECK = """column ring transfer from zero to full-scale input current
* generated by 'ringsizer emit' from the sizing of design {design}

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cco_column.spice

.param vdd=1.8
.param i_zero_ua={i_zero_ua:g} i_full_scale_ua={i_full_scale_ua:g}
.param settle={step_us:g}u step={step_us:g}u edge=1n
.param i_step={{i_full_scale_ua*1e-6/8}}

* supplies
VDDC VDDC 0 {{vdd}}
VSS VSS 0 0

* bench bias, on its own supply so that only the column is measured in VDDC
.param bias_w={bias_w:g} bias_l={bias_l:g} bias_nf={bias_nf}
VDDB VDDB 0 {{vdd}}
XMBIAS VBP VBP VDDB VDDB sky130_fd_pr__pfet_01v8 L={{bias_l}} W={{bias_w}} nf={{bias_nf}}
IBIAS VBP 0 {{i_zero_ua*1e-6}}

* input staircase, nine levels of one step each after the settling time
ISIG VDDC SENSE PWL(0 0
{staircase})
VSENSE SENSE IIN 0

xdut VDDC VSS VBP IIN
+ {p_phases}
+ {n_phases}
+ cco_column

* the ring is symmetric, so it is kicked on one phase pair to start it
.ic v(P0)={{vdd/2}} v(N0)=0

.save v(P0) v(IIN) i(VDDC) i(VSENSE)
.tran {max_step_ps:g}p {{settle+9*step}} 0 {max_step_ps:g}p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata transfer.txt v(p0) v(iin) i(vddc) i(vsense)
rusage time
.endc

.end
"""


def deck(sizing, step_s):
    """The transfer bench for a sizing: its currents, its bias source and the step that the size stage set."""
    bias = sizing["bias"]
    device = sizing["devices"]["bias_p"]
    stages = sizing["stages"]
    staircase = "\n".join(f"+ {{settle+{n}*step}} {{{n - 1}*i_step}} {{settle+{n}*step+edge}} {{{n}*i_step}}"
                          for n in range(1, 9))
    return DECK.format(design=sizing["design"], i_zero_ua=bias["i_zero_ua"], i_full_scale_ua=bias["i_full_scale_ua"],
                       step_us=round(step_s * 1e6, 6), bias_w=device["w"], bias_l=device["l"], bias_nf=device["nf"],
                       staircase=staircase, max_step_ps=MAX_STEP_PS,
                       p_phases=" ".join(f"P{n}" for n in range(stages)),
                       n_phases=" ".join(f"N{n}" for n in range(stages)))


def run_folder(argv, name):
    """The run folder from the command line or from signoff's SIGNOFF_DIR, or None after saying what is missing."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return None
    return folder


def print_figures(figures):
    """Every figure as a "name = value" line for signoff; returns the post script's exit status."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    folder = run_folder(argv, "transfer")
    if folder is None:
        return 2
    try:
        figures = measure(folder)
        try:
            check_step(figures["step_ns"] * 1e-9, lowest_prediction(PREDICTION))
        except StepError as error:
            # a design too slow for the step at some corner fails the span, as a stopped step does
            print(f"transfer: {error}; the span is read as 0", file=sys.stderr)
            figures |= {"span_read_mhz": figures["span_mhz"], "span_mhz": 0.0, "lin_err_pct": NO_SPAN_LIN_ERR_PCT,
                        "short_step": 1}
        figures |= prediction(figures, bench_model(bench_corner(os.environ)))
    except TransferError as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
