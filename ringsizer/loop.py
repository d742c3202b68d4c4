import json
import math
import sys

import numpy as np

from ringsizer import BUILD, aside, characterise, corners, passive, transfer
from ringsizer.kit import MIN_L, MIN_W, NFET, PFET

FOLDER = BUILD / "loop"
REPORT = FOLDER / "column.txt"
TABLE = FOLDER / "column.json"
PREDICTION = transfer.PREDICTION
GRID = BUILD / "grid" / "column.json"

# lock is declared once the frequency error stays inside this share of FREF
LOCK_SHARE = 0.01
# searched: the master's current over one column's bias current, FREF over the crossover at the corner of greatest
# loop gain, and the crossover over the filter's zero
MASTER_RATIOS = (8, 12, 16, 24, 32, 48, 64, 80, 96, 128)
CROSSOVER_RATIOS = (8.0, 9.0, 10.0, 11.0, 12.0, 14.0, 16.0, 20.0, 24.0, 32.0)
ZERO_RATIOS = tuple(np.round(np.geomspace(1.5, 12.0, 22), 3))
# the linear settling run, in steps of this share of the crossover period, up to this many periods
STEPS_PER_PERIOD = 200
SETTLE_PERIODS = 60
# halvings of the crossover's search from 1 to 1e12 rad/s, which leave it within 1e-6 of itself
CROSSOVER_ROUNDS = 64
# greatest column count searched for the loop's reach
MOST_COLUMNS = 1 << 16
# rounds of sizing the pump and then its reference, whose current follows the supply and the corner
BIAS_ROUNDS = 6
BIAS_TOLERANCE = 1e-4

# the widest finger that the device tables hold
FINGER_MAX = 4.0
# the pump's mirrors: an nfet diode in moderate inversion and a pfet diode, each with an always-on copy of the
# pump's switch at its source
PUMP_N_L = 2.0
PUMP_N_GM_ID = 16.0
PUMP_P_L = 1.0
PUMP_P_GM_ID = 10.0
SWITCH_DROP_V = 0.02
# least drain-source voltage of the reference's devices that must stay saturated (the switches run in triode)
REFERENCE_ROOM_V = 0.1
# The pumps' reference current flows from VDDR through a resistor of the filter's kind into their nfet diodes, so
# the pump current times the filter's resistance keeps only the spread of the supply less the diode's voltage.
BIAS_RES_WIDTH = 0.35
# The master of the VBP line is the column's bias device repeated. The transconductor from CTRL onto it runs at a
# low gm/ID, so that its VDSAT leaves room at the lowest VBP, and at 1 um, because a longer gate on the filter's
# node puts a pole too close to the crossover.
TRANSCONDUCTOR_L = 1.0
TRANSCONDUCTOR_GM_ID = 8.0
# A second pump, the first repeated this many times, is switched by UP and DN only where each lasts longer than
# the delay of an inverter chain, which is longer than the detector's pulses in lock. It charges the filter's
# capacitor directly, so that its current gives CTRL no step through the resistor, lifts CTRL from a cold start
# and speeds the frequency acquisition, and takes no part in the linear loop.
FAST_RATIO = 8
# the supply step, and the least drain-source room of the transconductor with the supply that much low
SUPPLY_DROP_V = 0.1
ROOM_V = 0.1
# the filter's devices
FILTER_RES_WIDTH = 0.69
FILTER_CAP_WIDTH = 16.0
INITIAL_PUMP_A = 6e-6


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


# devices

def device(model, width, length):
    """A device of total width width (um), split into the fewest fingers the device tables hold."""
    fingers = max(1, math.ceil(round(width / FINGER_MAX, 6)))
    per_finger = max(MIN_W, math.ceil(width / fingers * 100 - 1e-6) / 100)
    return {"model": model, "w": round(per_finger * fingers, 2), "l": length, "nf": fingers}


def per_um(table, *, l, vgs, vds, vsb=0.0, quantity="id"):
    """A quantity per um of width, read at the tables' widest finger."""
    return float(table.lookup(quantity, w=FINGER_MAX, l=l, vgs=vgs, vds=vds, vsb=vsb)) / FINGER_MAX


def gate_voltage(density, target, low=0.0, high=2.0):
    """The gate voltage at which density(vgs), rising in vgs, reaches target."""
    if not density(low) < target < density(high):
        raise LoopError(f"a current of {target:.4g} A/um is not reached between {low:g} V and {high:g} V")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if density(middle) < target else (low, middle)
    return (low + high) / 2


def nfet_table(corner):
    return characterise.load(NFET, corner.process, corner.temp)


def reference_density(ctrl_v, corner="tt"):
    """Gate voltage and current per um (A) of the pump's reference diode at its gm/ID."""
    table = nfet_table(corners.named(corner))
    vgs = table.at_gm_id("vgs", PUMP_N_GM_ID, w=FINGER_MAX, l=PUMP_N_L, vds=ctrl_v)
    return vgs, per_um(table, l=PUMP_N_L, vgs=vgs, vds=vgs)


def pfet_table(corner):
    return characterise.load(PFET, corner.process, corner.temp)


def device_quantity(table, entry, quantity, **point):
    """A quantity of a sized device that scales with its width, finger by finger."""
    return entry["nf"] * float(table.lookup(quantity, w=entry["w"] / entry["nf"], l=entry["l"], **point))


def device_current(table, entry, **point):
    """Drain current (A) of a sized device."""
    return device_quantity(table, entry, "id", **point)


def bisect(function, low, high, rounds=60):
    """The root of function, rising from below zero at low to above it at high."""
    for _ in range(rounds):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) < 0 else (low, middle)
    return (low + high) / 2


# the pump's reference

def switch_widths(current):
    """The pump's switches and their always-on copies for a current (A), each dropping SWITCH_DROP_V at ss_hot,
    the lowest supply of the list."""
    weakest = corners.named("ss_hot")
    return {role: device(model, current / per_um(characterise.load(model, weakest.process, weakest.temp), l=MIN_L,
                                                 vgs=weakest.vdd, vds=SWITCH_DROP_V), MIN_L)
            for role, model in (("switch_n", NFET), ("switch_p", PFET))}


def rising_root(values, grid, target, what):
    """The grid point at which values, rising along grid, reach target, interpolated."""
    values = np.maximum.accumulate(np.asarray(values, float))
    if not values[0] <= target <= values[-1]:
        raise LoopError(f"{what}: {target:.4g} A lies outside {values[0]:.4g} to {values[-1]:.4g} A")
    return float(np.interp(target, values, grid))


def switch_drop(table, switch, current, vdd):
    """Drain-source voltage (V) of a switch, its gate at the full supply, carrying current (A)."""
    grid = np.linspace(0.0, vdd, 801)
    values = switch["nf"] * table.lookup("id", w=switch["w"] / switch["nf"], l=switch["l"], vgs=np.full_like(grid, vdd),
                                         vds=grid)
    return rising_root(values, grid, current, f"a {switch['w']:g} um switch")


def diode_voltage(table, diode, current, source):
    """Gate-source voltage (V) of a diode carrying current (A) with its source at source (V) above its body."""
    grid = np.linspace(0.1, 1.9, 721)
    values = diode["nf"] * table.lookup("id", w=diode["w"] / diode["nf"], l=diode["l"], vgs=grid, vds=grid,
                                        vsb=np.full_like(grid, source))
    return rising_root(values, grid, current, f"a {diode['w']:g} um diode")


def reference_point(reference, corner, body_tc=True):
    """The pump's reference current (A) at a corner, the voltage across each of its devices that must stay
    saturated and across the resistor, and the drops of its always-on switches (V).

    The current flows from VDDR through the resistor into the nfet diode and its switch. The nfet mirror of the
    diode feeds the pfet diode and its switch, which the pump's source mirrors.
    """
    nfet, pfet = nfet_table(corner), pfet_table(corner)
    resistance = passive.resistance(reference["bias_resistor"], corner, body_tc)

    def voltages(current):
        drop_n = switch_drop(nfet, reference["switch_n"], current, corner.vdd)
        return drop_n, diode_voltage(nfet, reference["reference_n"], current, drop_n)

    def excess(current):
        drop_n, vgs = voltages(current)
        return current * resistance + drop_n + vgs - corner.vdd

    high = corner.vdd / resistance
    current = bisect(excess, 1e-3 * high, high)
    drop_n, vgs_n = voltages(current)
    drop_p = switch_drop(pfet, reference["switch_p"], current, corner.vdd)
    vsg_p = diode_voltage(pfet, reference["reference_p"], current, drop_p)
    mirror_n = corner.vdd - drop_p - vsg_p - drop_n
    return current, {"resistor": current * resistance, "reference_n": vgs_n, "mirror_n": mirror_n,
                     "reference_p": vsg_p}, {"switch_n": drop_n, "switch_p": drop_p}


def scaled(entry, factor):
    """A device repeated factor times, finger for finger."""
    return entry | {"w": round(entry["w"] * factor, 2), "nf": entry["nf"] * factor}


def reference_devices(pump, ctrl_v):
    """The diodes and switches of both pumps together for a current of pump (A) in the first at tt, the second
    pump being the first repeated FAST_RATIO times, and the resistor that sets that current."""
    typical = corners.named("tt")
    _vgs, density = reference_density(ctrl_v)
    nfet, pfet = nfet_table(typical), pfet_table(typical)
    vsg_p = pfet.at_gm_id("vgs", PUMP_P_GM_ID, w=FINGER_MAX, l=PUMP_P_L, vds=typical.vdd - ctrl_v)
    first = {"reference_n": device(NFET, pump / density, PUMP_N_L),
             "reference_p": device(PFET, pump / per_um(pfet, l=PUMP_P_L, vgs=vsg_p, vds=vsg_p), PUMP_P_L)}
    first |= switch_widths(pump)
    found = {role: scaled(entry, 1 + FAST_RATIO) for role, entry in first.items()}
    both = pump * (1 + FAST_RATIO)
    drop = switch_drop(nfet, found["switch_n"], both, typical.vdd)
    vgs = diode_voltage(nfet, found["reference_n"], both, drop)
    found["bias_resistor"] = passive.resistor((typical.vdd - vgs - drop) / both, BIAS_RES_WIDTH)
    return found


# the master of the VBP line and its transconductor

def driver_point(sizing, corner, width_per_a):
    """The master's and the transconductor's operating point at a corner, for one column's bias device as the
    master (a share of one in the master ratio); the transconductor is width_per_a um wide per A of that current
    at tt."""
    bias = sizing["devices"]["bias_p"]
    vsg = sizing["vbp"][corner.name]["vsg_v"]
    vbp = sizing["vbp"][corner.name]["vbp_v"]
    pfet, nfet = pfet_table(corner), nfet_table(corner)
    master = {name: device_quantity(pfet, bias, name, vgs=vsg, vds=vsg) for name in ("id", "gm", "gds")}

    # the transconductor's width for one column's current at tt, at that corner's current
    width = width_per_a * master_current(sizing, corners.named("tt"))
    density = master["id"] / width
    vgs = gate_voltage(lambda v: per_um(nfet, l=TRANSCONDUCTOR_L, vgs=v, vds=vbp), density, 0.1, 1.9)
    at = {"l": TRANSCONDUCTOR_L, "vgs": vgs, "vds": vbp}
    gm, gds, cgg = (width * per_um(nfet, quantity=name, **at) for name in ("gm", "gds", "cgg"))
    low = vbp - SUPPLY_DROP_V
    vdsat = float(nfet.lookup("vdsat", w=FINGER_MAX, l=TRANSCONDUCTOR_L, vgs=vgs, vds=low))
    conductance = master["gm"] + master["gds"] + gds

    return {"master_a": master["id"], "conductance_s": conductance, "driver_gain": gm / conductance,
            "gate_f": cgg, "ctrl_v": vgs, "vbp_v": vbp, "room_v": low - vdsat,
            "step_v": gds * SUPPLY_DROP_V / conductance, "transconductor_width_per_master_a": width / master["id"]}


def master_current(sizing, corner):
    """Current (A) of one column's bias device as a diode at a corner's VBP."""
    bias = sizing["devices"]["bias_p"]
    vsg = sizing["vbp"][corner.name]["vsg_v"]
    return device_current(pfet_table(corner), bias, vgs=vsg, vds=vsg)


def transconductor_width_per_a(sizing):
    """Width (um) per A of the transconductor at its gm/ID at tt, with VBP on its drain."""
    typical = corners.named("tt")
    vbp = sizing["vbp"]["tt"]["vbp_v"]
    table = nfet_table(typical)
    vgs = table.at_gm_id("vgs", TRANSCONDUCTOR_GM_ID, w=FINGER_MAX, l=TRANSCONDUCTOR_L, vds=vbp)
    return 1 / per_um(table, l=TRANSCONDUCTOR_L, vgs=vgs, vds=vbp)


# the linear loop: pump into a series R-C to VSS with the transconductor's gate across it, the master's pole on
# the VBP line, the ring, and the detector's sampling delay of half a FREF period

def filter_impedance(s, resistance, capacitance, gate_f):
    """CTRL's impedance to VSS: the series R-C with the gate capacitance across it."""
    total = capacitance + gate_f
    return (1 + s * resistance * capacitance) / (s * total * (1 + s * resistance * capacitance * gate_f / total))


def loop_gain(omega, pump_a, resistance, capacitance, gate_f, pole_rad, gain_hz_v, fref_hz):
    """L(j omega) = I_cp Z(s) K_V e^(-s / 2 FREF) / (s (1 + s / omega_b)), K_V in Hz per V of CTRL."""
    s = 1j * np.asarray(omega, float)
    return (pump_a * gain_hz_v * filter_impedance(s, resistance, capacitance, gate_f) / (s * (1 + s / pole_rad))
            * np.exp(-s / (2 * fref_hz)))


def phase_margin(omega, resistance, capacitance, gate_f, pole_rad, fref_hz):
    """180 degrees plus the loop's phase at omega, summed term by term so that no wrap can hide a lag."""
    total = capacitance + gate_f
    lag = (math.atan(omega * resistance * capacitance) - math.atan(omega * resistance * capacitance * gate_f / total)
           - math.atan(omega / pole_rad) - omega / (2 * fref_hz))
    return math.degrees(lag)


def crossover(pump_a, resistance, capacitance, gate_f, pole_rad, gain_hz_v, fref_hz):
    """Crossover (rad/s) and phase margin (degrees); |L| falls monotonically, so the crossover is bisected."""
    low, high = 1.0, 1e12
    for _ in range(CROSSOVER_ROUNDS):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, pump_a, resistance, capacitance, gate_f, pole_rad, gain_hz_v, fref_hz)) > 1:
            low = middle
        else:
            high = middle
    omega = math.sqrt(low * high)
    return omega, phase_margin(omega, resistance, capacitance, gate_f, pole_rad, fref_hz)


def settle_time(pump_a, resistance, capacitance, gate_f, pole_rad, gain_hz_v, fref_hz, driver_gain):
    """Time (s) until the frequency error stays inside LOCK_SHARE of FREF, from a phase error of one cycle with
    the pump fully on, which is how the slew leaves the loop when the ring first reaches FREF.

    The states are the phase error, the sampling delay's first-order Pade state, CTRL, the filter capacitor and
    VBP; the linear loop's response is summed from its eigenvalues at every sample time. gain_hz_v is the gain
    from CTRL, driver_gain of it the share from CTRL to VBP.
    """
    omega, _margin = crossover(pump_a, resistance, capacitance, gate_f, pole_rad, gain_hz_v, fref_hz)
    ring = gain_hz_v / driver_gain
    delay = 1 / (2 * fref_hz)
    detector = pump_a / (2 * math.pi)
    system = np.array([
        [0.0, 0.0, 0.0, 0.0, 2 * math.pi * ring],
        [2 / delay, -2 / delay, 0.0, 0.0, 0.0],
        [-detector / gate_f, 2 * detector / gate_f, -1 / (resistance * gate_f), 1 / (resistance * gate_f), 0.0],
        [0.0, 0.0, 1 / (resistance * capacitance), -1 / (resistance * capacitance), 0.0],
        [0.0, 0.0, -pole_rad * driver_gain, 0.0, -pole_rad]])
    values, vectors = np.linalg.eig(system)
    weights = np.linalg.solve(vectors, np.array([2 * math.pi, 2 * math.pi, 0.0, 0.0, 0.0]))
    times = np.arange(1, STEPS_PER_PERIOD * SETTLE_PERIODS + 1) * (2 * math.pi / omega / STEPS_PER_PERIOD)
    vbp = np.real((vectors[4] * weights) @ np.exp(np.outer(values, times)))
    outside = np.nonzero(np.abs(ring * vbp) > LOCK_SHARE * fref_hz)[0]
    if len(outside) and outside[-1] >= len(times) - STEPS_PER_PERIOD:
        raise LoopError(f"the loop has not settled after {SETTLE_PERIODS} crossover periods")
    return float(times[outside[-1]]) if len(outside) else 0.0


def slew_time(pump_a, resistance, capacitance, ctrl, line_f, vdd, vbp, master_a):
    """Time (s) from CTRL at 0 V, with the master and every ring off: both pumps, fully on, take the filter's
    capacitor to the locked level of CTRL, where the settling starts, and the transconductor pulls the line from
    VDD to VBP at the master's current. The first pump's step through the resistor is left to the settling."""
    return capacitance * ctrl / (pump_a * (1 + FAST_RATIO)) + line_f * (vdd - vbp) / master_a


def figures(design, plant, fref_hz, line_f=None):
    """A corner's loop figures. The plant holds the corner's shares of the nominal pump current, resistance and
    capacitance, the loop's gain from CTRL to frequency (Hz/V), and the master's and the transconductor's
    figures for a master ratio of one."""
    line = plant["line_f"] if line_f is None else line_f
    ratio = design["master_ratio"]
    pump = design["pump_a"] * plant["pump_share"]
    resistance = design["resistance_ohm"] * plant["resistance_share"]
    capacitance = design["capacitance_f"] * plant["capacitance_share"]
    gate = ratio * plant["gate_f"]
    pole = ratio * plant["conductance_s"] / line
    master = ratio * plant["master_a"]
    omega, margin = crossover(pump, resistance, capacitance, gate, pole, plant["gain_hz_per_v"], fref_hz)
    slew = slew_time(pump, resistance, capacitance, plant["ctrl_v"], line, plant["vdd"], plant["vbp_v"], master)
    settle = settle_time(pump, resistance, capacitance, gate, pole, plant["gain_hz_per_v"], fref_hz,
                         plant["driver_gain"])
    return {"gain_hz_per_v": plant["gain_hz_per_v"], "crossover_hz": omega / (2 * math.pi),
            "phase_margin_deg": margin, "reference_ratio": fref_hz * 2 * math.pi / omega,
            "pole_hz": pole / (2 * math.pi), "gate_pole_hz": (capacitance + gate) / (resistance * capacitance * gate)
            / (2 * math.pi), "pump_a": pump, "master_a": master, "gate_f": gate, "line_f": line,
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

def size_loop(goals, plants, fref_hz):
    """The least master ratio whose pump and filter meet every target at every corner, and among those the least
    lock time.

    For each master ratio, the crossover of the corner with the greatest loop gain is put at FREF over a searched
    ratio of reference_ratio or more, and the filter's zero is searched as a ratio of it; the loop gain being
    proportional to the pump, the pump follows from the crossover.
    """
    capacitance = goals["filter_cap_pf"] * 1e-12
    best, nearest = None, None
    for ratio in MASTER_RATIOS:
        for crossover_ratio in (value for value in CROSSOVER_RATIOS if value >= goals["reference_ratio"]):
            target = 2 * math.pi * fref_hz / crossover_ratio
            for zero_ratio in ZERO_RATIOS:
                resistance = zero_ratio / (target * capacitance)
                pump = 1 / max(abs(loop_gain(target, plant["pump_share"], resistance * plant["resistance_share"],
                                             capacitance * plant["capacitance_share"], ratio * plant["gate_f"],
                                             ratio * plant["conductance_s"] / plant["line_f"],
                                             plant["gain_hz_per_v"], fref_hz))
                               for plant in plants.values())
                design = {"pump_a": pump, "resistance_ohm": resistance, "capacitance_f": capacitance,
                          "master_ratio": ratio}
                margins = {name: crossover(pump * plant["pump_share"], resistance * plant["resistance_share"],
                                           capacitance * plant["capacitance_share"], ratio * plant["gate_f"],
                                           ratio * plant["conductance_s"] / plant["line_f"], plant["gain_hz_per_v"],
                                           fref_hz)[1] for name, plant in plants.items()}
                if min(margins.values()) < goals["phase_margin_deg"]:
                    if nearest is None or (nearest["worst_lock_us"] == math.inf
                                           and min(margins.values()) > nearest["least_margin_deg"]):
                        nearest = design | {"missed": {name: ["phase_margin_deg"] for name, margin in margins.items()
                                                       if margin < goals["phase_margin_deg"]},
                                            "worst_lock_us": math.inf, "least_margin_deg": min(margins.values())}
                    continue
                rows = {name: figures(design, plant, fref_hz) for name, plant in plants.items()}
                worst = max(row["lock_us"] for row in rows.values())
                missed = {name: meets(row, goals) for name, row in rows.items()}
                entry = design | {"zero_ratio": zero_ratio, "crossover_ratio": crossover_ratio, "corners": rows,
                                  "missed": missed, "worst_lock_us": worst}
                if not any(missed.values()):
                    if best is None or worst < best["worst_lock_us"]:
                        best = entry
                elif nearest is None or worst < nearest["worst_lock_us"]:
                    nearest = entry | {"least_margin_deg": min(margins.values())}
        if best is not None:
            break
    return best, nearest


def reach(design, goals, plants, per_column, columns, fref_hz):
    """The greatest column count whose line the sized loop still locks within the targets at every corner."""

    def holds(count):
        return not any(meets(figures(design, plant, fref_hz, count * per_column[name]), goals)
                       for name, plant in plants.items())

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


def plants_for(sizing, rows, lines, reference, width_per_a):
    """Each corner's plant, with the pump's reference as sized for its current at tt."""
    nominal_filter = passive.resistor(20e3, FILTER_RES_WIDTH)
    nominal_cap = passive.capacitor(10e-12, FILTER_CAP_WIDTH)
    typical = corners.named("tt")
    pump_tt, _, _ = reference_point(reference, typical)
    found = {}
    for corner in corners.CORNERS:
        pump, voltages, drops = reference_point(reference, corner)
        simulated, _, _ = reference_point(reference, corner, body_tc=False)
        driver = driver_point(sizing, corner, width_per_a)
        vco = vco_gain(sizing, corner, rows[corner.name])
        found[corner.name] = driver | {
            "vco_gain_hz_per_v": vco,
            "gain_hz_per_v": vco * driver["driver_gain"],
            "pump_share": pump / pump_tt,
            "simulated_share": simulated / pump_tt,
            "reference_v": voltages, "switch_v": drops,
            "resistance_share": passive.resistance(nominal_filter, corner) / passive.resistance(nominal_filter,
                                                                                                typical),
            "capacitance_share": passive.capacitance(nominal_cap, corner) / passive.capacitance(nominal_cap,
                                                                                               typical),
            "line_f": lines[corner.name], "vdd": corner.vdd,
        }
    return found


def devices(sizing, design, reference, width_per_a):
    """The sized devices of the pumps' reference resistor, the driver and the filter; each pump cell sizes its own
    mirrors and switches."""
    ratio = design["master_ratio"]
    bias = sizing["devices"]["bias_p"]
    current = ratio * master_current(sizing, corners.named("tt"))
    return {
        "bias_resistor": reference["bias_resistor"],
        "master_p": {"model": bias["model"], "w": round(bias["w"] * ratio, 2), "l": bias["l"],
                     "nf": bias["nf"] * ratio},
        "transconductor_n": device(NFET, current * width_per_a, TRANSCONDUCTOR_L),
        "filter_resistor": passive.resistor(design["resistance_ohm"], FILTER_RES_WIDTH),
        "filter_capacitor": passive.capacitor(design["capacitance_f"], FILTER_CAP_WIDTH),
    }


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
    lines = {name: columns * value for name, value in per_column.items()}
    width_per_a = transconductor_width_per_a(sizing)
    ctrl_tt = driver_point(sizing, corners.named("tt"), width_per_a)["ctrl_v"]

    # the pump current sets its reference resistor, whose current at each corner sets the pump's
    pump = INITIAL_PUMP_A
    for _ in range(BIAS_ROUNDS):
        reference = reference_devices(pump, ctrl_tt)
        plants = plants_for(sizing, rows, lines, reference, width_per_a)
        best, nearest = size_loop(goals, plants, fref_hz)
        if best is None:
            misses = sorted({key for keys in nearest["missed"].values() for key in keys})
            if nearest["worst_lock_us"] == math.inf:
                raise LoopError(f"no master ratio up to {MASTER_RATIOS[-1]} gives the loop "
                                f"{goals['phase_margin_deg']:g} degrees of phase margin at every corner; at best "
                                f"{nearest['least_margin_deg']:.1f} degrees")
            raise LoopError(f"no master, pump and filter meet loop.{misses[0]} at every corner with "
                            f"{goals['filter_cap_pf']:g} pF; at best the slowest lock is "
                            f"{nearest['worst_lock_us']:.2f} us")
        converged = math.isclose(best["pump_a"], pump, rel_tol=BIAS_TOLERANCE)
        pump = best["pump_a"]
        if converged:
            break
    else:
        raise LoopError(f"the pump current and its reference did not agree within {BIAS_TOLERANCE:g} after "
                        f"{BIAS_ROUNDS} rounds")

    low = {name: plant["room_v"] for name, plant in plants.items() if plant["room_v"] < ROOM_V}
    if low:
        name = min(low, key=low.get)
        raise LoopError(f"the transconductor has {low[name]:.3f} V of room at {name} with the supply "
                        f"{SUPPLY_DROP_V * 1e3:.0f} mV low, less than {ROOM_V:g} V; VBP there is "
                        f"{plants[name]['vbp_v']:.3f} V")
    tight = {name: min(plant["reference_v"].values()) for name, plant in plants.items()
             if min(plant["reference_v"].values()) < REFERENCE_ROOM_V}
    if tight:
        name = min(tight, key=tight.get)
        raise LoopError(f"a device of the pump's reference has {tight[name]:.3f} V across it at {name}, less than "
                        f"{REFERENCE_ROOM_V:g} V")

    for name, row in best["corners"].items():
        plant = plants[name]
        row |= {key: plant[key] for key in ("vco_gain_hz_per_v", "driver_gain", "ctrl_v", "vbp_v", "room_v",
                                            "reference_v", "switch_v")}
        row["simulated_pump_a"] = best["pump_a"] * plant["simulated_share"]
        row["pump_fraction"] = 1 / (1 + FAST_RATIO)
        row["reference_sim_ohm"] = passive.resistance(reference["bias_resistor"], corners.named(name), body_tc=False)
        row["step_mv"] = plant["step_v"] * 1e3
        row["step_mhz"] = plant["step_v"] * plant["vco_gain_hz_per_v"] / 1e6
    best |= {"columns": columns, "line_f": max(lines.values()), "fref_hz": fref_hz, "plants": plants,
             "most_columns": reach(best, goals, plants, per_column, columns, fref_hz),
             "devices": devices(sizing, best, reference, width_per_a)}
    return best


# report

def format_table(result, goals):
    parts = result["devices"]
    lines = [f"FREF {result['fref_hz'] / 1e6:.3f} MHz, {result['columns']} columns on VBP, up to "
             f"{result['line_f'] * 1e12:.1f} pF",
             f"pump {result['pump_a'] * 1e6:.3f} uA at tt, filter {result['resistance_ohm'] / 1e3:.2f} kohm in series "
             f"with {result['capacitance_f'] * 1e12:.2f} pF to VSS, master {result['master_ratio']} times the column's "
             f"bias device",
             f"crossover at FREF/{result['crossover_ratio']:g} at the corner of greatest loop gain, zero at "
             f"1/{result['zero_ratio']:g} of it",
             "",
             "device              model                         w (um)   l (um)   nf/mult"]
    for role, entry in parts.items():
        if isinstance(entry, dict):
            count = entry.get("nf", entry.get("mult"))
            lines.append(f"{role:<20}{entry['model']:<30}{entry['w']:>7.2f}{entry['l']:>9.2f}{count:>9}")
    lines += ["",
              f"{'corner':<12}{'line pF':>8}{'KV MHz/V':>10}{'A':>6}{'pump uA':>9}{'CTRL V':>8}{'VBP V':>7}"
              f"{'room V':>8}{'fc MHz':>8}{'FREF/fc':>9}{'PM deg':>8}{'pole MHz':>10}{'gate MHz':>10}{'slew us':>9}"
              f"{'settle us':>10}{'lock us':>9}{'step mV':>9}{'ref V':>7}"]
    for name, row in result["corners"].items():
        lines.append(f"{name:<12}{row['line_f'] * 1e12:>8.2f}{row['vco_gain_hz_per_v'] / 1e6:>10.1f}"
                     f"{row['driver_gain']:>6.2f}{row['pump_a'] * 1e6:>9.3f}{row['ctrl_v']:>8.3f}{row['vbp_v']:>7.3f}"
                     f"{row['room_v']:>8.3f}{row['crossover_hz'] / 1e6:>8.3f}{row['reference_ratio']:>9.2f}"
                     f"{row['phase_margin_deg']:>8.1f}{row['pole_hz'] / 1e6:>10.3f}{row['gate_pole_hz'] / 1e6:>10.3f}"
                     f"{row['slew_us']:>9.3f}{row['settle_us']:>10.3f}{row['lock_us']:>9.3f}{row['step_mv']:>9.3f}"
                     f"{min(row['reference_v'].values()):>7.3f}")
    allowed = goals["lock_time_us"] / (1 + goals["lock_margin"])
    lines += ["", f"slowest lock {result['worst_lock_us']:.3f} us against {allowed:.3f} us "
              f"({goals['lock_time_us']:g} us with margin {goals['lock_margin']:g}), slew from CTRL at 0 V included",
              f"A is VBP's move per volt of CTRL; room is the transconductor's drain-source voltage above its VDSAT "
              f"with the supply {SUPPLY_DROP_V * 1e3:.0f} mV low",
              f"step is what a {SUPPLY_DROP_V * 1e3:.0f} mV supply step leaves on VDD less VBP before the loop acts; "
              "ref is the least drain-source voltage of the pump's reference",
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
