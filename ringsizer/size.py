import hashlib
import inspect
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from ringsizer import BUILD, ROOT, aside, characterise, corners, designfile, device, kit, latchup, model
from ringsizer.designfile import DesignError
from ringsizer.kit import MIN_W, NFET, PFET

ROLES = ("inverter_n", "inverter_p", "feedforward_n", "feedforward_p", "bias_p")
RING = ROLES[:4]
FEEDFORWARD = ("feedforward_n", "feedforward_p")
OUT = BUILD / "size"

# ring devices are sized on the device tables' own widths, so that no sizing reshapes the tables
RING_N = (0.42, 0.84)
RING_P = (0.42, 0.84, 1.68)
RING_L = 0.15
BIAS_WIDTHS = (0.84, 1.68, 4.0)
BIAS_LENGTHS = (0.5, 1.0, 2.0)
# an even count, so that drains stand at both ends and their strap crosses the strip's centre
BIAS_FINGERS = (2, 4, 6, 8, 10, 12)

# the transfer bench's step, and the crossings that it must count at the slowest zero input, with a margin
BENCH_STEP_S = 0.25e-6
BENCH_CROSSINGS = 3
BENCH_MARGIN = 0.1

# the bias source, kept saturated with the supply 100 mV low, and its share of the supply-step row
SUPPLY_DROP = 0.1
HEADROOM_V = 0.1
# VBP is the drain of the loop's transconductor, which needs this much of it at every corner to stay saturated
# with the supply 100 mV low
VBP_MIN_V = 0.35
SUPPLY_STEP_PCT = 2.0
SUPPLY_STEP_SHARE = 0.25

# width of the generator's guarded pfet: fingers at L plus a contacted diffusion each, and the guard ring (um)
BIAS_FINGER_EXTRA = 0.56
BIAS_GUARD_EXTRA = 0.6
# the widest bias pfet that the strip's VSS rails leave room for above the ring: 9.96 um placed clean beside the
# 11.04 um ring of 0.84/1.68 um inverters, and 10.84 um put its guard ring on the rails
BIAS_ROOM_UM = 10.0

LINEARITY_POINTS = 9
# threshold step of the mismatch sensitivities (V)
VT_STEP = 0.005


def size(path):
    """The sizing of a design file: derived from its [targets], or as given in its [device] tables."""
    design = designfile.load(path)
    designfile.name(path, design)
    designfile.stages(path, design)
    if "targets" in design:
        if "device" in design or "bias" in design:
            raise DesignError(f"{path}: a design with [targets] has its devices and bias derived, so it gives no "
                              "[device] or [bias] table")
        # the grid and the loop are checked before the derivation, which they take no part in
        array = designfile.grid(path, design, designfile.targets(path, design)["columns"])
        goals = designfile.loop(path, design)
        return check_views(path, derive(path, design)) | {"grid": array, "loop": goals}
    return given(path, design) | {"loop": designfile.loop(path, design)}


def check_views(path, sizing):
    """What the views need of a sizing, so that a design they cannot draw stops here, before any view is written."""
    for role, entry in sizing["devices"].items():
        expected = PFET if role.endswith("_p") else NFET
        if entry["model"] != expected:
            raise DesignError(f"{path}: device.{role} must be a {kit.short(expected)}, not {kit.short(entry['model'])}")

    # the strip's rows hold one finger of each ring device, their bars lined up at one channel length
    length = sizing["devices"]["inverter_n"]["l"]
    for role in RING:
        entry = sizing["devices"][role]
        if entry["nf"] != 1:
            raise DesignError(f"{path}: device.{role} has nf = {entry['nf']}, but the strip draws each ring device "
                              "as one finger")
        if entry["l"] != length:
            raise DesignError(f"{path}: device.{role} has l = {entry['l']:g} um, but the strip needs every ring "
                              f"device at the length of inverter_n ({length:g} um)")

    bias = sizing["devices"]["bias_p"]
    if bias["nf"] % 2:
        raise DesignError(f"{path}: device.bias_p has nf = {bias['nf']}, but the strip needs an even finger count, "
                          "so that drains stand at both ends")
    if bias_width(bias) > BIAS_ROOM_UM:
        raise DesignError(f"{path}: device.bias_p is {bias_width(bias):.2f} um wide as drawn, wider than the "
                          f"{BIAS_ROOM_UM:g} um that the strip's rails leave for it")
    return sizing


# a design that gives its devices

def given(path, design):
    devices = designfile.table(path, design, "device")
    missing = [role for role in ROLES if role not in devices]
    if missing:
        raise DesignError(f"{path}: no [targets] and no device entry for {', '.join(missing)}")
    stages = designfile.stages(path, design)

    bias = designfile.table(path, design, "bias")
    try:
        i_zero = float(bias["i_zero_ua"])
        i_full = float(bias["i_full_scale_ua"])
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: bias needs i_zero_ua and i_full_scale_ua ({error})") from None
    if i_zero <= 0 or i_full <= 0:
        raise DesignError(f"{path}: bias currents must be positive")

    sizing = {
        "design": designfile.name(path, design),
        "stages": stages,
        "vdd": designfile.vdd(path, design),
        "bias": {"i_zero_ua": i_zero, "i_full_scale_ua": i_full, "i_mid_ua": i_zero + i_full / 2},
    }
    feedforward = design.get("feedforward")
    if feedforward is None:
        sizing["devices"] = {role: designfile.device(path, role, devices[role]) for role in ROLES}
        return check_views(path, sizing)
    feedforward = designfile.table(path, design, "feedforward")

    # the gate's width is placed inside the latch-free window
    given_widths = [role for role in FEEDFORWARD if isinstance(devices[role], dict) and "w" in devices[role]]
    if given_widths:
        raise DesignError(f"{path}: {', '.join(given_widths)} gives a width and [feedforward] asks for one to be "
                          "placed; give one or the other")
    margin = designfile.margin(path, feedforward)
    try:
        ratio = float(feedforward["p_to_n"])
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: [feedforward] needs a numeric p_to_n ({error})") from None
    if not ratio > 0:
        raise DesignError(f"{path}: [feedforward] p_to_n must be positive")
    widths = {"feedforward_n": MIN_W, "feedforward_p": round(MIN_W * ratio, 4)}
    sizing["devices"] = {role: designfile.device(path, role, devices[role], widths.get(role)) for role in ROLES}
    return place(check_views(path, sizing), margin, ratio)


def place(sizing, margin, ratio):
    """The sizing with the feedforward gate placed by the latch-up stage's window, at every corner."""
    characterise.run(sizing)
    width, _windows = latchup.place(sizing, margin)
    sizing["devices"]["feedforward_n"].update(w=width, nf=1)
    sizing["devices"]["feedforward_p"].update(w=round(width * ratio, 2), nf=1)
    sizing["feedforward"] = {"margin": margin, "p_to_n": ratio, "placed_um": width}
    return sizing


# a design that states targets

def candidates():
    """Ring device sets of the search, the feedforward gate at the kit's least width with the inverter's P/N."""
    found = []
    for width_n in RING_N:
        for width_p in RING_P:
            if width_p < width_n:
                continue
            ratio = width_p / width_n
            found.append({
                "inverter_n": {"model": NFET, "w": width_n, "l": RING_L, "nf": 1},
                "inverter_p": {"model": PFET, "w": width_p, "l": RING_L, "nf": 1},
                "feedforward_n": {"model": NFET, "w": MIN_W, "l": RING_L, "nf": 1},
                "feedforward_p": {"model": PFET, "w": round(MIN_W * ratio, 4), "l": RING_L, "nf": 1},
            })
    return found


class Curve:
    """f (Hz) and VOSC (V) of the ring at a ring current (A), between the points of the model's curve."""

    def __init__(self, curve, corner_name):
        self.corner = corner_name
        self.current = np.asarray(curve["current"], float)
        self.frequency = np.asarray(curve["frequency"], float)
        self.vosc = np.asarray(curve["vosc"], float)

        # below the devices' thresholds the ring stops and the curve starts where it runs
        running = self.frequency > 0
        self.current, self.frequency, self.vosc = self.current[running], self.frequency[running], self.vosc[running]
        if len(self.current) < 2 or not (np.all(np.diff(self.current) > 0) and np.all(np.diff(self.frequency) > 0)):
            raise DesignError(f"the ring's current and frequency do not rise with VOSC at {corner_name}")

    def reaches(self, current):
        return self.current[0] <= current <= self.current[-1]

    def f(self, current):
        return float(np.interp(current, self.current, self.frequency))

    def v(self, current):
        return float(np.interp(current, self.current, self.vosc))

    def at_frequency(self, frequency):
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            return math.nan
        return float(np.interp(frequency, self.frequency, self.current))


def linearity(inputs, frequencies):
    """Largest distance from the least-squares line, as a percentage of the span."""
    inputs, frequencies = np.asarray(inputs, float), np.asarray(frequencies, float)
    span = frequencies[-1] - frequencies[0]
    if not span > 0:
        return math.inf
    slope, offset = np.polyfit(inputs, frequencies, 1)
    return float(100 * np.max(np.abs(frequencies - (slope * inputs + offset))) / span)


def judge(ring, found, goals):
    """Currents and figures of one device set at every corner, or the target that it cannot reach.

    The zero-input current gives f_zero at tt and is held at every corner, as the transfer bench holds it. The
    full-scale current is the least that gives every corner the span with its margin.
    """
    curves_ = {name: Curve(curve, name) for name, curve in found.items()}
    result = {"devices": ring, "reason": None}
    zero = curves_["tt"].at_frequency(goals["f_zero_mhz"] * 1e6)
    if not math.isfinite(zero):
        result["reason"] = ("f_zero_mhz", f"{goals['f_zero_mhz']:g} MHz lies outside the ring's range at tt")
        return result

    slowest = min(curves_.values(), key=lambda curve: curve.f(zero) if curve.reaches(zero) else -1.0)
    floor = BENCH_CROSSINGS / BENCH_STEP_S * (1 + BENCH_MARGIN)
    low_f = slowest.f(zero) if slowest.reaches(zero) else 0.0
    if low_f < floor:
        result["reason"] = ("f_zero_mhz", f"the zero-input current of {zero * 1e6:.2f} uA runs {slowest.corner} at "
                                          f"{low_f / 1e6:.2f} MHz, below the {floor / 1e6:.1f} MHz that the transfer "
                                          f"bench's {BENCH_STEP_S * 1e9:g} ns step needs")
        return result

    # least full-scale current for the span
    wanted = goals["span_mhz"] * (1 + goals["span_margin"]) * 1e6
    top = min(curve.current[-1] for curve in curves_.values()) - zero

    def least_span(full):
        return min(curve.f(zero + full) - curve.f(zero) for curve in curves_.values())
    if not top > 0 or least_span(top) < wanted:
        result["reason"] = ("span_mhz", f"no full-scale current inside the model's range gives {wanted / 1e6:.1f} MHz")
        return result
    low, high = 0.0, top
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if least_span(middle) < wanted else (low, middle)
    full = high

    inputs = np.linspace(0.0, full, LINEARITY_POINTS)
    rows = {}
    for name, curve in curves_.items():
        frequencies = [curve.f(zero + value) for value in inputs]
        rows[name] = {"f_zero_mhz": frequencies[0] / 1e6, "f_mid_mhz": curve.f(zero + full / 2) / 1e6,
                      "f_full_mhz": frequencies[-1] / 1e6, "span_mhz": (frequencies[-1] - frequencies[0]) / 1e6,
                      "lin_err_pct": linearity(inputs, frequencies),
                      "vosc_zero_v": curve.v(zero), "vosc_mid_v": curve.v(zero + full / 2),
                      "vosc_full_v": curve.v(zero + full)}
    result |= {"i_zero_ua": zero * 1e6, "i_full_scale_ua": full * 1e6, "i_mid_ua": (zero + full / 2) * 1e6,
               "corners": rows}
    worst = max(rows, key=lambda name: rows[name]["lin_err_pct"])
    allowed = goals["linearity_pct"] / (1 + goals["linearity_margin"])
    if rows[worst]["lin_err_pct"] > allowed:
        result["reason"] = ("linearity_pct", f"{rows[worst]['lin_err_pct']:.2f} % at {worst}, above {allowed:.2f} %")
    elif result["i_mid_ua"] > goals["i_mid_ua"]:
        result["reason"] = ("i_mid_ua", f"{result['i_mid_ua']:.2f} uA at mid-scale")
    return result


def choose(judged):
    """The device set of least mid-scale current among those that meet every target, or None."""
    met = [entry for entry in judged if entry["reason"] is None]
    if met:
        return min(met, key=lambda entry: (entry["i_mid_ua"], _ring_area(entry["devices"])))
    return None


def _ring_area(devices):
    return sum(device["w"] * device["l"] for device in devices.values())


def unreachable(path, judged):
    """The error for a design whose targets no device set meets, naming the key that stops the nearest."""
    order = ("i_mid_ua", "linearity_pct", "span_mhz", "f_zero_mhz")
    nearest = min(judged, key=lambda entry: (order.index(entry["reason"][0]), entry.get("i_mid_ua", math.inf)))
    key, why = nearest["reason"]
    devices = nearest["devices"]
    ring = f"inverters {devices['inverter_n']['w']:g}/{devices['inverter_p']['w']:g} um"
    if key == "i_mid_ua":
        return DesignError(f"{path}: targets.i_mid_ua cannot be met; the least mid-scale current that meets the "
                           f"other targets is {nearest['i_mid_ua']:.2f} uA ({ring})")
    return DesignError(f"{path}: targets.{key} cannot be met; at best {why} ({ring})")


# the bias source

def bias_source(path, chosen, goals, vdd_of):
    """The bias pfet of least mismatch, then least gate area, that stays saturated, leaves VBP its room, holds its
    supply-step share and meets mismatch.

    gm/ID follows from the width, length and current. The source-drain voltage left at every corner with the
    supply 100 mV low and full-scale input bounds VDSAT, the source-gate voltage bounds VBP from below, the current
    change over a 100 mV supply step bounds gds, and the threshold mismatch over the gate area bounds the current's
    sigma.
    """
    zero = chosen["i_zero_ua"] * 1e-6
    full = chosen["i_full_scale_ua"] * 1e-6
    share = SUPPLY_STEP_PCT * SUPPLY_STEP_SHARE / 100
    ring_sigma = chosen["mismatch"]["ring_pct"] / 100
    allowed = goals["mismatch_pct"] / (1 + goals["mismatch_margin"]) / 100
    best, nearest = None, None
    for length in BIAS_LENGTHS:
        for finger in BIAS_WIDTHS:
            for count in BIAS_FINGERS:
                device = {"model": PFET, "w": round(finger * count, 4), "l": length, "nf": count}
                width = bias_width(device)
                if width > min(goals["pitch_um"], BIAS_ROOM_UM):
                    continue
                figures = bias_figures(device, chosen, vdd_of)
                if figures is None:
                    continue
                tt = figures["tt"]
                sigma_vt = kit.sigma_vt(PFET, device["w"], length)
                bias_sigma = tt["gm_id"] * sigma_vt * tt["kcco_mid"] * zero / tt["f_mid"]
                total = math.hypot(ring_sigma, bias_sigma)
                fits = all(entry["vsd_v"] - entry["vdsat_v"] >= HEADROOM_V and entry["step_ua"] * 1e-6 <= share * full
                           and entry["vbp_v"] >= VBP_MIN_V for entry in figures.values())
                entry = {"device": device, "corners": figures, "width_um": width, "sigma_vt_mv": sigma_vt * 1e3,
                         "bias_pct": 100 * bias_sigma, "total_pct": 100 * total}
                if fits and total <= allowed:
                    if best is None or rank(entry) < rank(best):
                        best = entry
                elif fits and (nearest is None or total < nearest["total_pct"] / 100):
                    nearest = entry
    if best is None:
        if nearest is not None:
            raise DesignError(f"{path}: targets.mismatch_pct cannot be met; the best bias source inside the pitch "
                              f"gives {nearest['total_pct']:.2f} % against {100 * allowed:.2f} %")
        raise DesignError(f"{path}: no bias source inside targets.pitch_um stays saturated at every corner with "
                          f"the supply {SUPPLY_DROP * 1e3:.0f} mV low, holds VBP at {VBP_MIN_V:g} V or more and "
                          "holds its supply-step share")
    return best


def rank(entry):
    device = entry["device"]
    return round(entry["total_pct"], 6), device["w"] * device["l"], device["nf"]


def bias_width(device):
    """The drawn width (um) of the guarded bias pfet."""
    return device["nf"] * (device["l"] + BIAS_FINGER_EXTRA) + BIAS_GUARD_EXTRA


def _gate_for(table, finger, length, current, vsd):
    """Source-gate voltage (V) at which one finger carries the current with vsd across it, or nan."""
    gates = table.axes["vgs"]
    currents = table.lookup("id", w=finger, l=length, vgs=gates, vds=np.full_like(gates, vsd))
    if not currents[-1] > current:
        return math.nan
    rising = np.maximum.accumulate(currents)
    return float(np.interp(current, rising, gates))


def bias_figures(device, chosen, vdd_of):
    """{corner: figures} of one bias pfet at the zero-input current, or None where it cannot carry it."""
    finger, length, count = device["w"] / device["nf"], device["l"], device["nf"]
    zero = chosen["i_zero_ua"] * 1e-6
    found = {}
    for corner in corners.CORNERS:
        table = characterise.load(PFET, corner.process, corner.temp)
        row = chosen["corners"][corner.name]
        vdd = vdd_of(corner)

        # worst headroom: supply 100 mV low at full scale
        vsd = vdd - SUPPLY_DROP - row["vosc_full_v"]
        if vsd <= 0.05:
            return None
        vsg = _gate_for(table, finger, length, zero / count, vsd)
        if not math.isfinite(vsg):
            return None
        vdsat = float(table.lookup("vdsat", w=finger, l=length, vgs=vsg, vds=vsd))

        # gate held against the supply at mid-scale; the step lowers vsd by 100 mV
        vsd_mid = vdd - row["vosc_mid_v"]
        vsg_mid = _gate_for(table, finger, length, zero / count, vsd_mid)
        if not math.isfinite(vsg_mid):
            return None
        after = float(table.lookup("id", w=finger, l=length, vgs=vsg_mid, vds=vsd_mid - SUPPLY_DROP)) * count
        gm_id = float(table.lookup("gm_id", w=finger, l=length, vgs=vsg_mid, vds=vsd_mid))
        found[corner.name] = {"vsd_v": vsd, "vdsat_v": vdsat, "vsg_v": vsg_mid, "vbp_v": vdd - vsg_mid,
                              "gm_id": gm_id, "step_ua": (zero - after) * 1e6,
                              "kcco_mid": row["kcco_mid_hz_per_a"], "f_mid": row["f_mid_mhz"] * 1e6}
    return found


# mismatch of the ring itself

def ring_mismatch(sizing, chosen):
    """Sigma over mean of the mid-scale frequency at tt from the ring devices' threshold mismatch (%).

    A shift of every device of one role moves f by S; the 2M devices of the role shift independently, so the
    role adds S sigma_VT / sqrt(2M).
    """
    tt = corners.named("tt")
    current = chosen["i_mid_ua"] * 1e-6
    base = model.unplaced(sizing, tt).point(current)["f_hz"]
    count = 2 * sizing["stages"]
    parts = {}
    for role in ("inverter_n", "inverter_p", "feedforward_n", "feedforward_p"):
        shifted = model.unplaced(sizing, tt)
        shifted.devices[role].shift = VT_STEP
        slope = (shifted.point(current)["f_hz"] - base) / VT_STEP / base
        device = sizing["devices"][role]
        sigma = kit.sigma_vt(device["model"], device["w"], device["l"])
        parts[role] = 100 * abs(slope) * sigma / math.sqrt(count)
    return {"ring_pct": math.sqrt(sum(value ** 2 for value in parts.values())), "roles_pct": parts}


def _slopes(chosen):
    """Each corner's df/dI at mid-scale (Hz/A), from the curve."""
    for corner in corners.CORNERS:
        row = chosen["corners"][corner.name]
        curve = Curve(chosen["curves"][corner.name], corner.name)
        middle = chosen["i_mid_ua"] * 1e-6
        step = 0.05 * chosen["i_full_scale_ua"] * 1e-6
        row["kcco_mid_hz_per_a"] = (curve.f(middle + step) - curve.f(middle - step)) / (2 * step)


# the derivation

_DERIVED = {}
CACHED_SIZINGS = 8


def _resting(module, found):
    """The package's modules that a module rests on, itself included, by the names it holds."""
    found[module.__name__] = module
    for value in vars(module).values():
        owner = value if inspect.ismodule(value) else sys.modules.get(getattr(value, "__module__", None) or "")
        if owner is not None and owner.__name__.split(".")[0] == "ringsizer" and owner.__name__ not in found:
            _resting(owner, found)
    return found


def _code_stamp():
    modules = _resting(sys.modules[__name__], {})
    text = b"".join(Path(modules[name].__file__).read_bytes() for name in sorted(modules))
    return hashlib.sha256(text).hexdigest()


def derive(path, design, cache=None):
    """The sizing of a target design, from the cache while the design, the tables and the code it rests on are
    unchanged."""
    base = {"design": "", "stages": 2, "vdd": 1.8, "devices": candidates()[0]}
    characterise.run(base)
    sized = {table: value for table, value in design.items() if table not in ("grid", "loop")}
    key = hashlib.sha256(json.dumps({"name": Path(path).stem, "design": sized, "code": _code_stamp(),
                                     "tables": model.curves_key(candidates()[0], 0)},
                                    sort_keys=True, default=str).encode()).hexdigest()
    if key not in _DERIVED:
        cache = Path(cache or OUT / "derived.json")
        try:
            stored = json.loads(cache.read_text())
        except (FileNotFoundError, json.JSONDecodeError):
            stored = {}
        if not isinstance(stored, dict) or not isinstance(stored.get(key), dict):
            stored = stored if isinstance(stored, dict) else {}
            stored[key] = _derive(path, design)
            kept = [name for name in stored if name != key][-(CACHED_SIZINGS - 1):] + [key]
            cache.parent.mkdir(parents=True, exist_ok=True)
            partial = cache.with_suffix(f".{os.getpid()}.partial")
            partial.write_text(json.dumps({name: stored[name] for name in kept}) + "\n")
            partial.replace(cache)
        _DERIVED[key] = stored[key]
    return json.loads(json.dumps(_DERIVED[key]))


def _derive(path, design):
    stages = designfile.stages(path, design)
    vdd = designfile.vdd(path, design)
    goals = designfile.targets(path, design)
    name = designfile.name(path, design)

    sets = candidates()
    judged = [judge(devices, found, goals) for devices, found in zip(sets, model.curves(sets, stages))]
    chosen = choose(judged)
    if chosen is None:
        raise unreachable(path, judged)

    # feedforward gate inside the latch-up window
    ring = chosen["devices"]
    sizing = {"design": name, "stages": stages, "vdd": vdd,
              "bias": {key: round(chosen[key], 3) for key in ("i_zero_ua", "i_full_scale_ua")},
              "devices": {role: dict(device) for role, device in ring.items()}}
    sizing["bias"]["i_mid_ua"] = round(sizing["bias"]["i_zero_ua"] + sizing["bias"]["i_full_scale_ua"] / 2, 3)
    ratio = ring["inverter_p"]["w"] / ring["inverter_n"]["w"]
    width, _windows = latchup.place(sizing, goals["feedforward_margin"])
    if width != ring["feedforward_n"]["w"]:
        ring = {**ring, "feedforward_n": {**ring["feedforward_n"], "w": width},
                "feedforward_p": {**ring["feedforward_p"], "w": round(width * ratio, 2)}}
        rejudged = judge(ring, model.curves([ring], stages)[0], goals)
        if rejudged["reason"] is not None:
            key, why = rejudged["reason"]
            raise DesignError(f"{path}: targets.{key} cannot be met with the feedforward gate at {width:g} um, "
                              f"where the latch-up margin places it; {why}")
        chosen = rejudged
    chosen["curves"] = model.curves([ring], stages)[0]
    _slopes(chosen)
    sizing["devices"].update({role: dict(device) for role, device in ring.items()})

    # bias source for headroom, supply step and mismatch
    chosen["mismatch"] = ring_mismatch(sizing, chosen)
    source = bias_source(path, chosen, goals, lambda corner: corner.vdd)
    sizing["devices"]["bias_p"] = source["device"]
    sizing["feedforward"] = {"margin": goals["feedforward_margin"], "p_to_n": round(ratio, 4), "placed_um": width}
    sizing["targets"] = goals
    sizing["vbp"] = {name_: {"vsg_v": round(entry["vsg_v"], 4), "vbp_v": round(entry["vbp_v"], 4)}
                     for name_, entry in source["corners"].items()}
    sizing["predicted"] = {
        "corners": {name_: {**{key: round(value, 4) for key, value in row.items()},
                            **{key: round(source["corners"][name_][key], 4)
                               for key in ("vsd_v", "vdsat_v", "gm_id", "step_ua")}}
                    for name_, row in chosen["corners"].items()},
        "mismatch": {"ring_pct": round(chosen["mismatch"]["ring_pct"], 4),
                     "roles_pct": {key: round(value, 4) for key, value in chosen["mismatch"]["roles_pct"].items()},
                     "bias_pct": round(source["bias_pct"], 4), "total_pct": round(source["total_pct"], 4),
                     "sigma_vt_bias_mv": round(source["sigma_vt_mv"], 4)},
        "bias_width_um": round(source["width_um"], 3),
        "candidates": [{"inverters_um": [entry["devices"]["inverter_n"]["w"], entry["devices"]["inverter_p"]["w"]],
                        "i_mid_ua": round(entry.get("i_mid_ua", math.nan), 3) if "i_mid_ua" in entry else None,
                        "reason": entry["reason"][1] if entry["reason"] else None} for entry in judged],
    }
    return sizing


# the sizing table

def table(sizing):
    """The derived sizes and each row's predicted figure and margin at every corner, as text."""
    lines = [f"design {sizing['design']}, {sizing['stages']} stages, derived by 'ringsizer size'", "",
             f"{'device':<15}{'model':<26}{'W um':>8}{'L um':>7}{'nf':>4}"]
    for role in ROLES:
        device = sizing["devices"][role]
        lines.append(f"{role:<15}{device['model']:<26}{device['w']:>8g}{device['l']:>7g}{device['nf']:>4}")
    bias = sizing["bias"]
    lines += ["", f"zero-input current {bias['i_zero_ua']:.3f} uA, full scale {bias['i_full_scale_ua']:.3f} uA, "
                  f"mid-scale {bias['i_mid_ua']:.3f} uA"]
    if "predicted" not in sizing:
        return "\n".join(lines) + "\n"

    goals = sizing["targets"]
    predicted = sizing["predicted"]
    span = goals["span_mhz"]
    lin = goals["linearity_pct"]
    lines += ["", f"{'corner':<11}{'f0 MHz':>8}{'span MHz':>10}{'margin':>8}{'lin %':>7}{'margin':>8}"
                  f"{'VOSC full':>10}{'VSD':>7}{'VDSAT':>7}{'gm/ID':>7}{'step %':>8}"]
    full = bias["i_full_scale_ua"]
    for name, row in predicted["corners"].items():
        step = 100 * row["step_ua"] / full
        lines.append(f"{name:<11}{row['f_zero_mhz']:>8.2f}{row['span_mhz']:>10.2f}{100 * (row['span_mhz'] / span - 1):>7.0f}%"
                     f"{row['lin_err_pct']:>7.2f}{100 * (lin / row['lin_err_pct'] - 1) if row['lin_err_pct'] > 0 else math.inf:>7.0f}%"
                     f"{row['vosc_full_v']:>10.3f}{row['vsd_v']:>7.3f}{row['vdsat_v']:>7.3f}{row['gm_id']:>7.2f}{step:>8.3f}")
    mismatch = predicted["mismatch"]
    lines += ["", f"mid-scale current {bias['i_mid_ua']:.2f} uA at every corner, target {goals['i_mid_ua']:g} uA",
              f"mismatch at tt {mismatch['total_pct']:.3f} % (ring {mismatch['ring_pct']:.3f} %, bias source "
              f"{mismatch['bias_pct']:.3f} % from sigma VT {mismatch['sigma_vt_bias_mv']:.3f} mV), "
              f"target {goals['mismatch_pct']:g} % with margin {goals['mismatch_margin']:g}",
              f"bias source {predicted['bias_width_um']:.2f} um wide as drawn, pitch {goals['pitch_um']:g} um",
              f"VBP at tt {sizing['vbp']['tt']['vbp_v']:.4f} V (source-gate {sizing['vbp']['tt']['vsg_v']:.4f} V)",
              "", "inverters n/p um   mid-scale uA   verdict"]
    for entry in predicted["candidates"]:
        current = f"{entry['i_mid_ua']:.2f}" if entry["i_mid_ua"] is not None else "-"
        lines.append(f"{entry['inverters_um'][0]:>5g}/{entry['inverters_um'][1]:<12g}{current:>10}   "
                     f"{entry['reason'] or 'meets every target'}")
    return "\n".join(lines) + "\n"


def run(sizing):
    text = table(sizing)
    path = aside.write_text(OUT / f"{sizing['design']}.txt", text)
    print(text, end="")
    return [path]


def write(sizing, out=None):
    """The sizing as JSON, left untouched where it holds the same, so that make sees no newer sizing."""
    out = Path(out) if out else OUT / f"{sizing['design']}.json"
    text = json.dumps(sizing, indent=2, sort_keys=True) + "\n"
    if not (out.is_file() and out.read_text() == text):
        aside.write_text(out, text)
    return out


def read(path=None):
    path = Path(path) if path else OUT / "column.json"
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no sizing; run 'ringsizer size' first") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: garbled sizing ({error})") from None
