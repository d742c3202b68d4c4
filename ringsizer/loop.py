import json
import math
import sys

import numpy as np

from ringsizer import BUILD, aside, characterise, corners, transfer

FOLDER = BUILD / "loop"
REPORT = FOLDER / "column.txt"
TABLE = FOLDER / "column.json"
PREDICTION = transfer.PREDICTION
GRID = BUILD / "grid" / "column.json"

# lock is declared once the frequency error stays inside this share of FREF
LOCK_SHARE = 0.01
# searched ratios of the crossover at the fastest corner to the filter's zero, and of the buffer's pole to it
ZERO_RATIOS = tuple(np.round(np.geomspace(1.5, 12.0, 22), 3))
BUFFER_RATIOS = (1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
# the linear settling run, in steps of this share of the crossover period, up to this many periods
STEPS_PER_PERIOD = 200
SETTLE_PERIODS = 60
# greatest column count searched for the loop's reach
MOST_COLUMNS = 1 << 16


class LoopError(ValueError):
    pass


# gains at each corner

def read_json(path, what):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise LoopError(f"{path}: no {what}; run the stage that writes it first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LoopError(f"{path}: garbled {what} ({error})") from None


def zero_rows(path=PREDICTION):
    """{corner: row} of the predict stage's zero-input rows at each corner's own supply."""
    table = read_json(path, "prediction table")
    try:
        rows = {row["corner"]: row for row in table["rows"]
                if row["level"] == "zero" and math.isclose(row["vdd"], corners.named(row["corner"]).vdd)}
    except (KeyError, TypeError, corners.CornerError) as error:
        raise LoopError(f"{path}: garbled prediction row ({error})") from None
    missing = [corner.name for corner in corners.CORNERS if corner.name not in rows]
    if missing:
        raise LoopError(f"{path}: no zero-input row at {', '.join(missing)}; run 'ringsizer predict' again")
    return rows


def column_capacitance(path=GRID):
    """{corner: capacitance (F)} that one column puts on VBP, whatever net it returns to, from the grid stage."""
    table = read_json(path, "grid table")
    found = {}
    for corner in corners.CORNERS:
        try:
            value = float(table["corners"][corner.name]["vbp_column_f"]["total"])
        except (KeyError, TypeError, ValueError) as error:
            raise LoopError(f"{path}: no VBP capacitance per column at {corner.name} ({error})") from None
        if not value > 0:
            raise LoopError(f"{path}: the VBP capacitance per column at {corner.name} is {value!r}, not positive")
        found[corner.name] = value
    return found


def vco_gain(sizing, corner, row):
    """Frequency per volt (Hz/V) that VBP moving down gives at the zero-input point: KCCO times the bias gm."""
    entry = sizing["devices"]["bias_p"]
    table = characterise.load(entry["model"], corner.process, corner.temp)
    vsg = sizing["vbp"][corner.name]["vsg_v"]
    gm = entry["nf"] * float(table.lookup("gm", w=entry["w"] / entry["nf"], l=entry["l"], vgs=vsg,
                                          vds=row["bias_vsd_v"]))
    gain = row["kcco_hz_per_a"] * gm
    if not (math.isfinite(gain) and gain > 0):
        raise LoopError(f"the VCO gain at {corner.name} is {gain!r} Hz/V, not positive")
    return gain


# the linear loop: pump, series R-C to VDD, unity buffer with one pole on the VBP line, ring

def loop_gain(omega, pump_a, resistance, capacitance, buffer_rad, gain_hz_v):
    """L(j omega) = I_cp K_V (1 + s R C) / (s^2 C (1 + s / omega_b)), K_V in Hz/V."""
    s = 1j * np.asarray(omega, float)
    return pump_a * gain_hz_v * (1 + s * resistance * capacitance) / (s ** 2 * capacitance * (1 + s / buffer_rad))


def crossover(pump_a, resistance, capacitance, buffer_rad, gain_hz_v):
    """Crossover (rad/s) and phase margin (degrees); |L| falls monotonically, so the crossover is bisected."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, pump_a, resistance, capacitance, buffer_rad, gain_hz_v)) > 1:
            low = middle
        else:
            high = middle
    omega = math.sqrt(low * high)
    phase = math.degrees(np.angle(loop_gain(omega, pump_a, resistance, capacitance, buffer_rad, gain_hz_v)))
    return omega, 180.0 + phase


def settle_time(pump_a, resistance, capacitance, buffer_rad, gain_hz_v, fref_hz):
    """Time (s) until the frequency error stays inside LOCK_SHARE of FREF, from a phase error of one cycle with
    the pump fully on, which is how the slew leaves the loop when the ring first reaches FREF.

    The states are the phase error, the filter capacitor's voltage and the buffer's output, and the linear loop's
    response is summed from its eigenvalues at every sample time.
    """
    omega, _margin = crossover(pump_a, resistance, capacitance, buffer_rad, gain_hz_v)
    pump = pump_a / (2 * math.pi)
    system = np.array([[0.0, 0.0, -2 * math.pi * gain_hz_v],
                       [pump / capacitance, 0.0, 0.0],
                       [buffer_rad * pump * resistance, buffer_rad, -buffer_rad]])
    values, vectors = np.linalg.eig(system)
    weights = np.linalg.solve(vectors, np.array([2 * math.pi, 0.0, 0.0]))
    times = np.arange(1, STEPS_PER_PERIOD * SETTLE_PERIODS + 1) * (2 * math.pi / omega / STEPS_PER_PERIOD)
    out = np.real((vectors[2] * weights) @ np.exp(np.outer(values, times)))
    outside = np.nonzero(np.abs(gain_hz_v * out) > LOCK_SHARE * fref_hz)[0]
    if len(outside) and outside[-1] >= len(times) - STEPS_PER_PERIOD:
        raise LoopError(f"the loop has not settled after {SETTLE_PERIODS} crossover periods")
    return float(times[outside[-1]]) if len(outside) else 0.0


def slew_time(pump_a, resistance, capacitance, vdd, vbp):
    """Time (s) for the filter to take VBP from VDD to its locked level with the pump fully on."""
    return max(capacitance * (vdd - vbp - pump_a * resistance) / pump_a, 0.0)


def figures(pump_a, resistance, capacitance, buffer_siemens, line_f, gain_hz_v, fref_hz, vdd, vbp):
    buffer_rad = buffer_siemens / line_f
    omega, margin = crossover(pump_a, resistance, capacitance, buffer_rad, gain_hz_v)
    slew = slew_time(pump_a, resistance, capacitance, vdd, vbp)
    settle = settle_time(pump_a, resistance, capacitance, buffer_rad, gain_hz_v, fref_hz)
    return {"gain_hz_per_v": gain_hz_v, "crossover_hz": omega / (2 * math.pi), "phase_margin_deg": margin,
            "reference_ratio": fref_hz * 2 * math.pi / omega, "buffer_pole_hz": buffer_rad / (2 * math.pi),
            "slew_us": slew * 1e6, "settle_us": settle * 1e6, "lock_us": (slew + settle) * 1e6}


def meets(row, goals):
    """The targets that a corner's figures miss, by key."""
    allowed = goals["lock_time_us"] / (1 + goals["lock_margin"])
    missed = []
    if row["phase_margin_deg"] < goals["phase_margin_deg"]:
        missed.append("phase_margin_deg")
    if row["reference_ratio"] < goals["reference_ratio"] * (1 - 1e-6):
        missed.append("reference_ratio")
    if row["lock_us"] > allowed:
        missed.append("lock_time_us")
    return missed


# sizing

def size_loop(goals, gains, levels, lines, fref_hz, vdd):
    """Pump current, filter and buffer gm that meet every target at every corner with the least buffer gm, and
    among those the least lock time.

    gains, levels and lines hold each corner's VCO gain (Hz/V), locked VBP (V) and VBP line (F). The crossover at
    the corner of greatest gain is put at FREF / reference_ratio, and the zero and the buffer's pole on the
    greatest line are searched as ratios of it.
    """
    capacitance = goals["filter_cap_pf"] * 1e-12
    fastest = max(gains, key=gains.get)
    target = 2 * math.pi * fref_hz / goals["reference_ratio"]
    best, nearest = None, None
    for zero_ratio in ZERO_RATIOS:
        resistance = zero_ratio / (target * capacitance)
        for buffer_ratio in BUFFER_RATIOS:
            buffer_siemens = buffer_ratio * target * max(lines.values())

            # the loop gain is proportional to the pump, so one evaluation puts the fastest crossover on target
            pump = 1 / abs(loop_gain(target, 1.0, resistance, capacitance, buffer_siemens / lines[fastest],
                                     gains[fastest]))
            rows = {name: figures(pump, resistance, capacitance, buffer_siemens, lines[name], gain, fref_hz,
                                  vdd[name], levels[name])
                    for name, gain in gains.items()}
            worst = max(rows.values(), key=lambda row: row["lock_us"])["lock_us"]
            missed = {name: meets(row, goals) for name, row in rows.items()}
            entry = {"pump_a": pump, "resistance_ohm": resistance, "capacitance_f": capacitance,
                     "buffer_siemens": buffer_siemens, "zero_ratio": zero_ratio, "buffer_ratio": buffer_ratio,
                     "corners": rows, "missed": missed, "worst_lock_us": worst}
            if not any(missed.values()):
                if best is None or (buffer_siemens, worst) < (best["buffer_siemens"], best["worst_lock_us"]):
                    best = entry
            elif nearest is None or worst < nearest["worst_lock_us"]:
                nearest = entry
    return best, nearest


def reach(design, goals, gains, levels, per_column, columns, fref_hz, vdd):
    """The greatest column count whose line the sized loop still locks within the targets at every corner."""

    def holds(count):
        rows = [figures(design["pump_a"], design["resistance_ohm"], design["capacitance_f"],
                        design["buffer_siemens"], count * per_column[name], gain, fref_hz, vdd[name], levels[name])
                for name, gain in gains.items()]
        return not any(meets(row, goals) for row in rows)

    if not holds(columns):
        return 0
    low, high = columns, columns
    while high < MOST_COLUMNS and holds(high):
        low, high = high, min(2 * high, MOST_COLUMNS)
    if holds(high):
        return high
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if holds(middle) else (low, middle)
    return low


def loop(sizing, prediction=PREDICTION, grid=GRID):
    """The sized loop of a design derived from its targets, with its figures at every corner."""
    if "vbp" not in sizing or "targets" not in sizing:
        raise LoopError(f"design {sizing['design']} gives its devices, so the tool has no VBP of its own at each "
                        "corner to size the loop from")
    rows = zero_rows(prediction)
    per_column = column_capacitance(grid)
    goals = sizing["loop"]
    columns = sizing["targets"]["columns"]
    fref_hz = sizing["targets"]["f_zero_mhz"] * 1e6
    gains, levels, supplies = {}, {}, {}
    for corner in corners.CORNERS:
        gains[corner.name] = vco_gain(sizing, corner, rows[corner.name])
        levels[corner.name] = sizing["vbp"][corner.name]["vbp_v"]
        supplies[corner.name] = corner.vdd
    lines = {name: columns * value for name, value in per_column.items()}
    best, nearest = size_loop(goals, gains, levels, lines, fref_hz, supplies)
    if best is None:
        misses = sorted({key for keys in nearest["missed"].values() for key in keys})
        raise LoopError(f"no pump, filter and buffer meet loop.{misses[0]} at every corner with "
                        f"{goals['filter_cap_pf']:g} pF; at best the slowest lock is "
                        f"{nearest['worst_lock_us']:.2f} us")
    for name, row in best["corners"].items():
        row["line_f"] = lines[name]
    best |= {"columns": columns, "line_f": max(lines.values()), "fref_hz": fref_hz,
             "most_columns": reach(best, goals, gains, levels, per_column, columns, fref_hz, supplies)}
    return best


# report

def format_table(result, goals):
    lines = [f"FREF {result['fref_hz'] / 1e6:.3f} MHz, {result['columns']} columns on VBP, up to "
             f"{result['line_f'] * 1e12:.1f} pF",
             f"pump {result['pump_a'] * 1e6:.3f} uA, filter {result['resistance_ohm'] / 1e3:.2f} kohm in series "
             f"with {result['capacitance_f'] * 1e12:.2f} pF to VDD, buffer gm {result['buffer_siemens'] * 1e3:.3f} mS",
             f"zero at 1/{result['zero_ratio']:g} and buffer pole at {result['buffer_ratio']:g} times the fastest "
             f"corner's crossover",
             "",
             f"{'corner':<12}{'line pF':>8}{'KV MHz/V':>10}{'fc MHz':>8}{'FREF/fc':>9}{'PM deg':>8}{'pole MHz':>10}"
             f"{'slew us':>9}{'settle us':>10}{'lock us':>9}"]
    for name, row in result["corners"].items():
        lines.append(f"{name:<12}{row['line_f'] * 1e12:>8.2f}{row['gain_hz_per_v'] / 1e6:>10.1f}{row['crossover_hz'] / 1e6:>8.3f}"
                     f"{row['reference_ratio']:>9.2f}{row['phase_margin_deg']:>8.1f}{row['buffer_pole_hz'] / 1e6:>10.3f}"
                     f"{row['slew_us']:>9.3f}{row['settle_us']:>10.3f}{row['lock_us']:>9.3f}")
    allowed = goals["lock_time_us"] / (1 + goals["lock_margin"])
    lines += ["", f"slowest lock {result['worst_lock_us']:.3f} us against {allowed:.3f} us "
              f"({goals['lock_time_us']:g} us with margin {goals['lock_margin']:g})",
              f"the loop meets its targets up to {result['most_columns']} columns"
              + (" or more" if result["most_columns"] >= MOST_COLUMNS else ""), ""]
    return "\n".join(lines)


def run(sizing):
    result = loop(sizing)
    text = format_table(result, sizing["loop"])
    with aside.folder(FOLDER) as folder:
        (folder / REPORT.name).write_text(text)
        (folder / TABLE.name).write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    sys.stdout.write(text)
    return [REPORT, TABLE]
