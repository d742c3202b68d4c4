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
# searched ratios of the crossover at the fastest corner to the filter's zero, and of the buffer's pole to it
ZERO_RATIOS = tuple(np.round(np.geomspace(1.5, 12.0, 22), 3))
BUFFER_RATIOS = (1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
# the linear settling run, in steps of this share of the crossover period, up to this many periods
STEPS_PER_PERIOD = 200
SETTLE_PERIODS = 60
# greatest column count searched for the loop's reach
MOST_COLUMNS = 1 << 16
# rounds of sizing the pump and then its bias resistor, whose current follows the supply and the corner
BIAS_ROUNDS = 6
BIAS_TOLERANCE = 1e-4

# the widest finger that the device tables hold
FINGER_MAX = 4.0
# pump reference: an nfet diode in moderate inversion with an always-on switch at its source
PUMP_N_L = 2.0
PUMP_N_GM_ID = 16.0
SWITCH_DROP_V = 0.02
# The pump's reference current comes from a source that puts an nfet's gate-source voltage across a resistor of
# the filter's kind, so the pump current times the filter's resistance keeps only that voltage's spread.
BIAS_RES_WIDTH = 0.35
BIAS_N_L = 2.0
BIAS_N_GM_ID = 20.0
# The upper nfet's drain sits a pfet's source-gate voltage below VDD and its source a gate-source voltage above
# VSS. The lower nfet runs near weak inversion and the pfet mirror at the least length, whose threshold is lowest,
# to leave it room at 1.62 V; a longer pfet in weak inversion needs millimetres of width. The start-up inverter
# pulls the mirror's gate down while the source carries no current.
BIAS_UPPER_L = 0.5
BIAS_UPPER_GM_ID = 20.0
BIAS_P_L = 0.5
BIAS_P_GM_ID = 16.0
BIAS_P_VDS = 0.4
STARTUP_P_L = 2.0
# MB1 and MB2 close a loop of high gain through MB1's drain BX, whose next pole is MB2's source BY on MB1's gate.
# Without a capacitor on BX the source oscillates (8.7 MHz at tt in the lock bench), so BX carries one that puts the
# loop's unity gain this many times below the pole on BY, at the corner that needs the most.
COMP_RATIO = 4.0
COMP_CAP_WIDTH = 16.0
# the tables' greatest drain-source voltage, and the lower nfet's drain, two gate-source voltages up, at tt
VDS_MAX = 2.0
BIAS_N_VDS = 1.5
# the VBP driver: an nfet source follower from the filter onto the line, its sink a mirror of the pump's reference
FOLLOWER_L = 0.5
FOLLOWER_GM_ID = 14.0
# the filter's devices
FILTER_RES_WIDTH = 0.69
FILTER_CAP_WIDTH = 16.0
# the filter's locked level below VDD at tt, where the pump's reference is sized, and the first pump current tried
CTRL_HEADROOM_V = 0.55
INITIAL_PUMP_A = 7.8e-6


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


def switch_width(current):
    """The always-on nfet switch that drops SWITCH_DROP_V at current, at ss_hot, the lowest supply of the list."""
    weakest = corners.named("ss_hot")
    return current / per_um(nfet_table(weakest), l=MIN_L, vgs=weakest.vdd, vds=SWITCH_DROP_V)


def device_quantity(table, entry, quantity, **point):
    """A quantity of a sized device that scales with its width, finger by finger."""
    return entry["nf"] * float(table.lookup(quantity, w=entry["w"] / entry["nf"], l=entry["l"], **point))


def device_current(table, entry, **point):
    """Drain current (A) of a sized device."""
    return device_quantity(table, entry, "id", **point)


def bias_current(lower, resistor, corner):
    """The bias source's current (A) at a corner, the gate-source voltage of its lower nfet across the resistor."""
    table = nfet_table(corner)
    resistance = passive.resistance(resistor, corner)

    def excess(vgs):
        return device_current(table, lower, vgs=vgs, vds=min(2 * vgs, VDS_MAX)) - vgs / resistance

    low, high = 0.3, corner.vdd / 2
    if not excess(low) < 0 < excess(high):
        raise LoopError(f"the bias source has no working point at {corner.name} between {low:g} V and {high:g} V")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return (low + high) / 2 / resistance


def bias_source(current):
    """The bias source's lower nfet for a current (A) at its gm/ID at tt, and the resistor that puts its
    gate-source voltage there."""
    table = nfet_table(corners.named("tt"))
    vgs = table.at_gm_id("vgs", BIAS_N_GM_ID, w=FINGER_MAX, l=BIAS_N_L, vds=BIAS_N_VDS)
    lower = device(NFET, current / per_um(table, l=BIAS_N_L, vgs=vgs, vds=min(2 * vgs, VDS_MAX)), BIAS_N_L)
    vgs = gate_voltage(lambda v: device_current(table, lower, vgs=v, vds=min(2 * v, VDS_MAX)) / lower["w"],
                       current / lower["w"], 0.3, 1.0)
    return lower, passive.resistor(vgs / current, BIAS_RES_WIDTH), vgs


def follower_point(corner, vbp, density):
    """Gate-source voltage and small-signal conductances per um of the follower at a current density (A/um) with
    its source on VBP and its drain on VDD."""
    table = nfet_table(corner)
    vds = corner.vdd - vbp
    vgs = gate_voltage(lambda v: per_um(table, l=FOLLOWER_L, vgs=v, vds=vds, vsb=vbp), density)
    gm, gmb, gds = (per_um(table, l=FOLLOWER_L, vgs=vgs, vds=vds, vsb=vbp, quantity=name)
                    for name in ("gm", "gmbs", "gds"))
    return vgs, gm, gmb, gds


def sink_conductance(corner, vbp, density):
    """Output conductance of the sink per A of its current, a mirror of the reference at the line's level, with
    the reference's current density (A/um) at the corner."""
    table = nfet_table(corner)
    vgs = gate_voltage(lambda v: per_um(table, l=PUMP_N_L, vgs=v, vds=v), density)
    return per_um(table, l=PUMP_N_L, vgs=vgs, vds=max(vbp - SWITCH_DROP_V, 0.0), quantity="gds") / (
        per_um(table, l=PUMP_N_L, vgs=vgs, vds=max(vbp - SWITCH_DROP_V, 0.0)))


# the linear loop: pump, series R-C to VDD, source follower with one pole on the VBP line, ring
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


def slew_time(pump_a, resistance, capacitance, vdd, ctrl):
    """Time (s) for the pump, fully on, to take the filter from VDD to its locked level."""
    return max(capacitance * (vdd - ctrl - pump_a * resistance) / pump_a, 0.0)


def figures(design, plant, fref_hz, line_f=None):
    """A corner's loop figures. The plant holds the corner's shares of the nominal pump current, resistance and
    capacitance, the loop's gain from the filter to frequency (Hz/V) and the driver's output conductance per A of
    the pump current."""
    line = plant["line_f"] if line_f is None else line_f
    pump = design["pump_a"] * plant["pump_share"]
    resistance = design["resistance_ohm"] * plant["resistance_share"]
    capacitance = design["capacitance_f"] * plant["capacitance_share"]
    sink = design["follower_ratio"] * pump
    buffer_rad = design["follower_ratio"] * design["pump_a"] * plant["conductance_per_a"] / line
    omega, margin = crossover(pump, resistance, capacitance, buffer_rad, plant["gain_hz_per_v"])

    # the line falls at the sink's current until the follower takes it over
    slew = max(slew_time(pump, resistance, capacitance, plant["vdd"], plant["ctrl_v"]),
               line * (plant["vdd"] - plant["vbp_v"]) / sink)
    settle = settle_time(pump, resistance, capacitance, buffer_rad, plant["gain_hz_per_v"], fref_hz)
    return {"gain_hz_per_v": plant["gain_hz_per_v"], "crossover_hz": omega / (2 * math.pi),
            "phase_margin_deg": margin, "reference_ratio": fref_hz * 2 * math.pi / omega,
            "buffer_pole_hz": buffer_rad / (2 * math.pi), "pump_a": pump, "sink_a": sink, "line_f": line,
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
    """Pump current, filter and follower current that meet every target at every corner with the least follower
    current, and among those the least lock time.

    The crossover of the corner with the greatest loop gain is put at FREF / reference_ratio, and the zero and
    the driver's pole on the line at the corner of least pole are searched as ratios of it. The follower's current
    mirrors the pump's reference, so both follow the bias resistor from corner to corner.
    """
    capacitance = goals["filter_cap_pf"] * 1e-12
    target = 2 * math.pi * fref_hz / goals["reference_ratio"]
    best, nearest = None, None
    for zero_ratio in ZERO_RATIOS:
        resistance = zero_ratio / (target * capacitance)
        for buffer_ratio in BUFFER_RATIOS:
            # the follower's current that puts every corner's pole at the ratio, and the pump that then puts the
            # greatest crossover on target, the loop gain being proportional to the pump
            follower = buffer_ratio * target * max(plant["line_f"] / plant["conductance_per_a"]
                                                   for plant in plants.values())
            pump = 1 / max(abs(loop_gain(target, plant["pump_share"], resistance * plant["resistance_share"],
                                         capacitance * plant["capacitance_share"],
                                         follower * plant["conductance_per_a"] / plant["line_f"],
                                         plant["gain_hz_per_v"]))
                           for plant in plants.values())
            design = {"pump_a": pump, "resistance_ohm": resistance, "capacitance_f": capacitance,
                      "follower_ratio": follower / pump}
            rows = {name: figures(design, plant, fref_hz) for name, plant in plants.items()}
            worst = max(row["lock_us"] for row in rows.values())
            missed = {name: meets(row, goals) for name, row in rows.items()}
            entry = design | {"zero_ratio": zero_ratio, "buffer_ratio": buffer_ratio, "follower_a": follower,
                              "corners": rows, "missed": missed, "worst_lock_us": worst}
            if not any(missed.values()):
                if best is None or (follower, worst) < (best["follower_a"], best["worst_lock_us"]):
                    best = entry
            elif nearest is None or worst < nearest["worst_lock_us"]:
                nearest = entry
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


def plants_for(sizing, rows, lines, resistor, lower, reference_um):
    """Each corner's plant for a pump current, with the bias resistor that gives it at tt."""
    nominal_filter = passive.resistor(20e3, FILTER_RES_WIDTH)
    nominal_cap = passive.capacitor(10e-12, FILTER_CAP_WIDTH)
    typical = corners.named("tt")
    follower_um = None
    found = {}
    bias_tt = bias_current(lower, resistor, typical)
    for corner in corners.CORNERS:
        vbp = sizing["vbp"][corner.name]["vbp_v"]
        bias = bias_current(lower, resistor, corner)
        if follower_um is None:
            # the follower's width per A of its current at tt, at its gm/ID there
            tt_vbp = sizing["vbp"]["tt"]["vbp_v"]
            table = nfet_table(typical)
            vgs = table.at_gm_id("vgs", FOLLOWER_GM_ID, w=FINGER_MAX, l=FOLLOWER_L, vds=typical.vdd - tt_vbp,
                                 vsb=tt_vbp)
            follower_um = 1 / per_um(table, l=FOLLOWER_L, vgs=vgs, vds=typical.vdd - tt_vbp, vsb=tt_vbp)
        vgs, gm, gmb, gds = follower_point(corner, vbp, bias / (bias_tt * follower_um))
        sink = sink_conductance(corner, vbp, reference_um * bias / bias_tt) * bias
        width = bias_tt * follower_um
        conductance = (gm + gmb + gds) * width + sink
        found[corner.name] = {
            "vco_gain_hz_per_v": vco_gain(sizing, corner, rows[corner.name]),
            "buffer_gain": gm * width / conductance,
            "pump_share": bias / bias_tt,
            "resistance_share": passive.resistance(nominal_filter, corner) / passive.resistance(nominal_filter,
                                                                                                typical),
            "capacitance_share": passive.capacitance(nominal_cap, corner) / passive.capacitance(nominal_cap,
                                                                                               typical),
            # per A of the follower's current at tt
            "conductance_per_a": conductance / bias_tt,
            "follower_width_per_a": follower_um,
            "line_f": lines[corner.name], "vdd": corner.vdd, "vbp_v": vbp, "ctrl_v": vbp + vgs,
            "bias_a": bias,
        }
        found[corner.name]["gain_hz_per_v"] = (found[corner.name]["vco_gain_hz_per_v"]
                                               * found[corner.name]["buffer_gain"])
    return found


def source_devices(pump, lower, source_vgs):
    """The bias source's devices for a current of pump (A), at tt."""
    typical = corners.named("tt")
    nfet = nfet_table(typical)
    pfet = characterise.load(PFET, typical.process, typical.temp)
    upper_vgs = nfet.at_gm_id("vgs", BIAS_UPPER_GM_ID, w=FINGER_MAX, l=BIAS_UPPER_L, vds=BIAS_P_VDS,
                              vsb=source_vgs)
    upper = pump / per_um(nfet, l=BIAS_UPPER_L, vgs=upper_vgs, vds=BIAS_P_VDS, vsb=source_vgs)
    mirror_vsg = pfet.at_gm_id("vgs", BIAS_P_GM_ID, w=FINGER_MAX, l=BIAS_P_L, vds=BIAS_P_VDS)
    mirror = pump / per_um(pfet, l=BIAS_P_L, vgs=mirror_vsg, vds=mirror_vsg)
    return {
        "source_lower_n": lower,
        "source_upper_n": device(NFET, upper, BIAS_UPPER_L),
        "source_p": device(PFET, mirror, BIAS_P_L),
        "startup_p": device(PFET, MIN_W, STARTUP_P_L),
        "startup_n": device(NFET, MIN_W, MIN_L),
        "kick_n": device(NFET, MIN_W, MIN_L),
    }


def source_headroom(source, resistor, corner):
    """Drain-source voltage (V) of the bias source's upper nfet at a corner: the pfet diode's drain less the
    lower nfet's gate-source voltage."""
    current = bias_current(source["source_lower_n"], resistor, corner)
    pfet = characterise.load(PFET, corner.process, corner.temp)
    mirror = source["source_p"]
    vsg = gate_voltage(lambda v: device_current(pfet, mirror, vgs=v, vds=v) / mirror["w"], current / mirror["w"])
    return corner.vdd - vsg - current * passive.resistance(resistor, corner)


def compensation(source, resistor):
    """The MIM capacitor on BX that puts the bias source's inner loop, MB1's transconductance into BX and MB2
    following BX onto BY, at its unity gain COMP_RATIO times below the pole on BY, at the corner that needs the
    most: C = COMP_RATIO gm1 a / omega_BY, with a = gm2 / (gm2 + gmb2 + 1/RB) and omega_BY = (gm2 + gmb2 + 1/RB)
    / cgg1."""
    lower, upper = source["source_lower_n"], source["source_upper_n"]
    needed = 0.0
    for corner in corners.CORNERS:
        table = nfet_table(corner)
        current = bias_current(lower, resistor, corner)
        conductance = 1 / passive.resistance(resistor, corner)
        lower_vgs = current / conductance
        point = {"vgs": lower_vgs, "vds": min(2 * lower_vgs, VDS_MAX)}
        gm1, cgg1 = (device_quantity(table, lower, name, **point) for name in ("gm", "cgg"))
        upper_vgs = gate_voltage(lambda v: device_current(table, upper, vgs=v, vds=BIAS_P_VDS, vsb=lower_vgs)
                                 / upper["w"], current / upper["w"])
        gm2, gmb2 = (device_quantity(table, upper, name, vgs=upper_vgs, vds=BIAS_P_VDS, vsb=lower_vgs)
                     for name in ("gm", "gmbs"))
        follower = gm2 + gmb2 + conductance
        needed = max(needed, COMP_RATIO * gm1 * (gm2 / follower) * cgg1 / follower)
    return passive.capacitor(needed, COMP_CAP_WIDTH)


def devices(design, reference_um, resistor, plants, source):
    """The sized devices of the pump's bias, the driver and the filter."""
    pump = design["pump_a"]
    follower = design["follower_ratio"] * pump
    return source | {
        "bias_resistor": resistor,
        "source_capacitor": compensation(source, resistor),
        "reference_n": device(NFET, pump / reference_um, PUMP_N_L),
        "switch_n": device(NFET, switch_width(pump), MIN_L),
        "follower_n": device(NFET, follower * plants["tt"]["follower_width_per_a"], FOLLOWER_L),
        "sink_n": device(NFET, follower / reference_um, PUMP_N_L),
        "sink_switch_n": device(NFET, switch_width(follower), MIN_L),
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
    typical = corners.named("tt")
    ctrl_tt = typical.vdd - CTRL_HEADROOM_V

    # the pump current sets its bias resistor, whose current at each corner sets the pump's and the sink's
    pump = INITIAL_PUMP_A
    reference_vgs, reference_um = reference_density(ctrl_tt)
    for _ in range(BIAS_ROUNDS):
        lower, resistor, source_vgs = bias_source(pump)
        plants = plants_for(sizing, rows, lines, resistor, lower, reference_um)
        best, nearest = size_loop(goals, plants, fref_hz)
        if best is None:
            misses = sorted({key for keys in nearest["missed"].values() for key in keys})
            raise LoopError(f"no pump, filter and follower meet loop.{misses[0]} at every corner with "
                            f"{goals['filter_cap_pf']:g} pF; at best the slowest lock is "
                            f"{nearest['worst_lock_us']:.2f} us")
        converged = math.isclose(best["pump_a"], pump, rel_tol=BIAS_TOLERANCE)
        pump = best["pump_a"]
        if converged:
            break
    else:
        raise LoopError(f"the pump current and its bias resistor did not agree within {BIAS_TOLERANCE:g} after "
                        f"{BIAS_ROUNDS} rounds")
    source = source_devices(best["pump_a"], lower, source_vgs)
    for name, row in best["corners"].items():
        row |= {key: plants[name][key] for key in ("vco_gain_hz_per_v", "buffer_gain", "ctrl_v", "vbp_v")}
        row["source_headroom_v"] = source_headroom(source, resistor, corners.named(name))
    best |= {"columns": columns, "line_f": max(lines.values()), "fref_hz": fref_hz, "plants": plants,
             "most_columns": reach(best, goals, plants, per_column, columns, fref_hz),
             "devices": devices(best, reference_um, resistor, plants, source)}
    return best


# report

def format_table(result, goals):
    parts = result["devices"]
    lines = [f"FREF {result['fref_hz'] / 1e6:.3f} MHz, {result['columns']} columns on VBP, up to "
             f"{result['line_f'] * 1e12:.1f} pF",
             f"pump {result['pump_a'] * 1e6:.3f} uA at tt, filter {result['resistance_ohm'] / 1e3:.2f} kohm in series "
             f"with {result['capacitance_f'] * 1e12:.2f} pF to VDD, follower {result['follower_a'] * 1e6:.1f} uA at tt",
             f"zero at 1/{result['zero_ratio']:g} and the follower's pole at {result['buffer_ratio']:g} times the "
             f"fastest corner's crossover or more",
             "",
             "device              model                         w (um)   l (um)   nf/mult"]
    for role, entry in parts.items():
        if isinstance(entry, dict):
            count = entry.get("nf", entry.get("mult"))
            lines.append(f"{role:<20}{entry['model']:<30}{entry['w']:>7.2f}{entry['l']:>9.2f}{count:>9}")
    lines += ["",
              f"{'corner':<12}{'line pF':>8}{'KV MHz/V':>10}{'A':>6}{'pump uA':>9}{'CTRL V':>8}{'fc MHz':>8}"
              f"{'FREF/fc':>9}{'PM deg':>8}{'pole MHz':>10}{'slew us':>9}{'settle us':>10}{'lock us':>9}{'room V':>8}"]
    for name, row in result["corners"].items():
        lines.append(f"{name:<12}{row['line_f'] * 1e12:>8.2f}{row['vco_gain_hz_per_v'] / 1e6:>10.1f}"
                     f"{row['buffer_gain']:>6.3f}{row['pump_a'] * 1e6:>9.3f}{row['ctrl_v']:>8.3f}"
                     f"{row['crossover_hz'] / 1e6:>8.3f}{row['reference_ratio']:>9.2f}{row['phase_margin_deg']:>8.1f}"
                     f"{row['buffer_pole_hz'] / 1e6:>10.3f}{row['slew_us']:>9.3f}{row['settle_us']:>10.3f}"
                     f"{row['lock_us']:>9.3f}{row['source_headroom_v']:>8.3f}")
    allowed = goals["lock_time_us"] / (1 + goals["lock_margin"])
    lines += ["", f"slowest lock {result['worst_lock_us']:.3f} us against {allowed:.3f} us "
              f"({goals['lock_time_us']:g} us with margin {goals['lock_margin']:g})",
              "room is the drain-source voltage of the bias source's upper nfet",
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
