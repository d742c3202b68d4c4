import hashlib
import json
import math
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from ringsizer import BUILD, characterise, corners, device, kit, wirecap

WIRES = BUILD / "gds" / "cco_column.wires.json"
CURVES = BUILD / "size" / "curves.json"
JOBS = os.cpu_count() or 1

# the kit's capacitance variant for a corner's wiring corner
WIRE_VARIANTS = {"high": "high", "low": "low"}
# wiring of one phase node before the strip is placed, the placed first-cut strip's figures (3.48, 4.68 and 2.96 fF)
# rounded up; the predict stage reports a placed strip that carries more
WIRE_ALLOWANCE_F = {"nominal": 3.5e-15, "high": 4.7e-15, "low": 3.0e-15}

# solver steps
BISECTIONS = 36

# the curves of f and I over VOSC that every candidate of the size stage is judged on, and how many device sets
# stay cached beside the ones just asked for
VOSC_GRID = np.round(np.arange(0.40, 1.6001, 0.01), 4)
CACHED_CURVES = 20

# an edge's full swing in stage delays, and the points of the crowbar integral over it
RAMP_PER_DELAY = 2
RAMP_POINTS = 201


class ModelError(ValueError):
    pass


class Ring:
    """The delay model of one sizing at one corner, with a wire capacitance on every phase node."""

    def __init__(self, sizing, corner, wire_f=0.0, drawn=True, shapes=None):
        self.stages = sizing["stages"]
        self.corner = corner
        self.wire_f = wire_f
        shapes = shapes or device.diffusions(drawn)
        self.devices = {}
        for role in device.RING:
            entry = sizing["devices"][role]
            table = characterise.load(entry["model"], corner.process, corner.temp)
            self.devices[role] = device.Device(table, entry, shapes[role])
        self._known = {}

    def _at(self, v):
        """Charge, drive, delay and losses at one VOSC, kept for the solver's repeated visits."""
        key = round(float(v), 12)
        if key not in self._known:
            charge = self.node_charge(v)
            rise, fall = self.drive(v)
            delay = (charge / (2 * rise) + charge / (2 * fall)) / 2 if rise > 0 and fall > 0 else math.inf
            crowbar = self.crowbar(v, delay)
            self._known[key] = (charge, delay, crowbar, self.leakage(v))
        return self._known[key]

    # charge drawn from VOSC per node and cycle

    def node_charge(self, v):
        """Charge (C) that one phase node takes from VOSC in one cycle to swing from VSS to VOSC.

        The edges of neighbouring stages overlap, so the node's rise is taken with every neighbour switched
        along with it: the nodes of its own polarity in the previous and next stages rise too, and those of
        the other polarity fall. A coupling to a node that moves with it then carries no charge, and one to a
        node that moves against it carries twice the swing.
        """
        inv_n, inv_p = self.devices["inverter_n"], self.devices["inverter_p"]
        ff_n, ff_p = self.devices["feedforward_n"], self.devices["feedforward_p"]

        # low state first, then high, for the node, the previous node and its partner, the next partner and node
        x, previous, previous_bar = np.array([0.0, v]), np.array([0.0, v]), np.array([v, 0.0])
        next_bar, following = np.array([v, 0.0]), np.array([0.0, v])

        # driving inverter and the feedforward gate into the node
        stored = inv_n.charge("d", previous_bar, x, 0.0, 0.0) + inv_p.charge("d", previous_bar, x, v, v)
        stored = stored + ff_n.charge("d", v, x, previous, 0.0) + ff_p.charge("d", 0.0, x, previous, v)

        # next inverter's gates and the feedforward gate out of the node
        stored = stored + inv_n.charge("g", x, next_bar, 0.0, 0.0) + inv_p.charge("g", x, next_bar, v, v)
        stored = stored + ff_n.charge("s", v, following, x, 0.0) + ff_p.charge("s", 0.0, following, x, v)
        return float(stored[1] - stored[0]) + self.wire_f * v

    # drive and delay

    def drive(self, v):
        """Effective pull-up and pull-down currents (A) of the inverters.

        The effective-current method: the mean of the current with the input switched and the output at half
        swing, and with the input at half swing and the whole swing across the device. The feedforward gates
        add no drive of their own to a travelling edge, because each passes on to the next node what it takes
        from the previous one.
        """
        inv_n, inv_p = self.devices["inverter_n"], self.devices["inverter_p"]
        half = v / 2
        fall = (inv_n.current(v, half, 0.0, 0.0) + inv_n.current(half, v, 0.0, 0.0)) / 2
        rise = (inv_p.current(0.0, half, v, v) + inv_p.current(half, 0.0, v, v)) / 2
        return float(rise), float(fall)

    def delay(self, v):
        """Stage delay (s), the mean of the rising and falling delays to half swing."""
        return self._at(v)[1]

    def frequency(self, v):
        return 1 / (2 * self.stages * self.delay(v))

    # current that charges no node

    def crowbar(self, v, delay):
        """Charge (C) that passes from VOSC to VSS beside one node in one cycle.

        While the previous stage switches, the node's inverter still holds the old level, and the feedforward
        gate from the previous node and the inverter's other device push against it. Every edge ramps
        linearly over twice the stage delay, the time a constant current takes to swing a node fully, and the
        current is the lesser of the push and the hold.
        """
        if not math.isfinite(delay):
            return 0.0
        inv_n, inv_p = self.devices["inverter_n"], self.devices["inverter_p"]
        ff_n, ff_p = self.devices["feedforward_n"], self.devices["feedforward_p"]
        ramp = RAMP_PER_DELAY * delay
        time = np.linspace(-delay - ramp / 2, ramp / 2, RAMP_POINTS)
        rising = v * np.clip((time + delay) / ramp + 0.5, 0.0, 1.0)
        falling = v - rising
        half = v / 2

        # node held low while the previous node rises and its partner falls
        push = (ff_p.current(0.0, 0.0, rising, v) + ff_n.current(v, rising, 0.0, 0.0)
                + inv_p.current(falling, 0.0, v, v))
        hold = inv_n.current(falling, half, 0.0, 0.0)
        low = np.trapezoid(np.minimum(push, hold), time)

        # node held high while the previous node falls and its partner rises
        pull = (ff_n.current(v, v, falling, 0.0) + ff_p.current(0.0, falling, v, v)
                + inv_n.current(rising, v, 0.0, 0.0))
        hold = inv_p.current(rising, half, v, v)
        high = np.trapezoid(np.minimum(pull, hold), time)
        return float(low + high)

    def leakage(self, v):
        """Off current (A) of the ring's inverters, each with one device off."""
        inv_n, inv_p = self.devices["inverter_n"], self.devices["inverter_p"]
        off = (inv_n.current(0.0, v, 0.0, 0.0) + inv_p.current(v, 0.0, v, v)) / 2
        return 2 * self.stages * float(off)

    # ring current, I = 2 M f C V_OSC + I_short + I_leak

    def parts(self, v):
        """Frequency (Hz), node charge (C), crowbar current and leakage (A) at one VOSC."""
        charge, delay, crowbar, leakage = self._at(v)
        frequency = 1 / (2 * self.stages * delay)
        return frequency, charge, 2 * self.stages * frequency * crowbar, leakage

    def current(self, v):
        frequency, charge, short, leakage = self.parts(v)
        return 2 * self.stages * frequency * charge + short + leakage

    def supply_for(self, current):
        low, high = device.V_LOW, device.V_HIGH
        if not self.current(low) < current < self.current(high):
            raise ModelError(f"{current * 1e6:.4g} uA lies outside the ring's range at {self.corner.name} "
                               f"({self.current(low) * 1e6:.4g} to {self.current(high) * 1e6:.4g} uA)")
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            if self.current(middle) < current:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def point(self, current):
        """Operating point at one ring current (A)."""
        return self.at_supply(self.supply_for(current)) | {"current_a": current}

    def at_supply(self, v):
        """Operating point at one VOSC (V): f, ring current, node capacitance and losses."""
        frequency, charge, short, leakage = self.parts(v)
        return {"current_a": 2 * self.stages * frequency * charge + short + leakage, "vosc_v": v, "f_hz": frequency,
                "c_node_f": charge / v, "i_short_a": short, "i_leak_a": leakage}


# wire capacitance of the placed strip

def coupling_factor(name, other, stages):
    """How many swings a wire coupling from one phase node to another net carries per cycle.

    Around the ring the edge passes P0 to P23 and then N0 to N23. Rails and nodes farther along count once.
    The nodes one place before and after switch during the node's edge, in the same sense, and count not
    at all. Those half the ring away switch against it and count twice.
    """
    def place(net):
        if net[:1] not in ("P", "N") or not net[1:].isdigit() or int(net[1:]) >= stages:
            return None
        return int(net[1:]) + (stages if net[0] == "N" else 0)

    here, there = place(name), place(other)
    if here is None or there is None:
        return 1.0
    apart = (there - here) % (2 * stages)
    apart = min(apart, 2 * stages - apart)
    if apart == 1:
        return 0.0
    if abs(apart - stages) <= 1:
        return 2.0
    return 1.0


def wire_capacitance(sizing, corner, path=WIRES, variant=None):
    """Mean effective wire capacitance (F) of a phase node, each coupling weighted by coupling_factor.

    The kit's capacitance variant follows the corner's wiring corner unless one is named.
    """
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no wire report; run 'ringsizer place' first") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: garbled wire report ({error})") from None
    nets = wirecap.net_capacitance(report, variant=variant or WIRE_VARIANTS.get(corner.rc, "nominal"))
    stages = sizing["stages"]
    effective = []
    for name in (f"{polarity}{k}" for polarity in "PN" for k in range(stages)):
        if name not in nets:
            raise ModelError(f"{path}: no wiring for phase node {name}")
        effective.append(sum(farads * coupling_factor(name, other, stages) for other, farads in nets[name]["to"].items()))
    return float(np.mean(effective))


def placed(sizing, corner, wires=True, drawn=True, variant=None):
    """The delay model of a drawn sizing, with the placed strip's wiring on every phase node."""
    return Ring(sizing, corner, wire_capacitance(sizing, corner, variant=variant) if wires else 0.0, drawn)


def ring(sizing, corner, current, wires=True, drawn=True):
    """Operating point of the ring at one ring current (A): f, KCCO, V_OSC, node capacitance and losses."""
    return placed(sizing, corner, wires, drawn).point(current)


# curves of a sizing before it is drawn

def unplaced(sizing, corner, variant=None):
    """The delay model of a sizing before it is drawn: generated diffusions and the wiring allowance."""
    wiring = variant or WIRE_VARIANTS.get(corner.rc, "nominal")
    return Ring(sizing, corner, WIRE_ALLOWANCE_F[wiring], shapes=device.generated(sizing))


def _curve_job(arguments):
    devices, stages, corner_name = arguments
    ring = unplaced({"stages": stages, "devices": devices}, corners.named(corner_name))
    return {"vosc": VOSC_GRID.tolist(), "current": [ring.current(vosc) for vosc in VOSC_GRID],
            "frequency": [ring.frequency(vosc) for vosc in VOSC_GRID]}


def _source_stamp():
    modules = (__file__, device.__file__, characterise.__file__)
    return hashlib.sha256(b"".join(Path(name).read_bytes() for name in modules)).hexdigest()


def curves_key(devices, stages):
    """What a device set's curves depend on: the devices, the stages, the tables' stamps, the corners and the code."""
    stamps = []
    for process, temp in corners.device_corners():
        for name in kit.MODELS:
            stamps.append(characterise.stored_stamp(characterise.path(name, process, temp)))
    text = json.dumps({"devices": devices, "stages": stages, "stamps": stamps, "source": _source_stamp(),
                       "corners": [list(vars(corner).values()) for corner in corners.CORNERS]}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def curves(sets, stages, cache=None):
    """[{corner: curve}] for each device set, from the cache where nothing they depend on has changed; a set at a
    corner is one task of the process pool."""
    cache = Path(cache or CURVES)
    try:
        stored = json.loads(cache.read_text())
    except (FileNotFoundError, json.JSONDecodeError):
        stored = {}
    keys = [curves_key(devices, stages) for devices in sets]
    missing = {key: devices for devices, key in zip(sets, keys) if key not in stored}
    if missing:
        tasks = [(key, corner.name) for corner in corners.CORNERS for key in missing]
        with ProcessPoolExecutor(max_workers=max(1, min(JOBS, len(tasks)))) as pool:
            found = pool.map(_curve_job, [(missing[key], stages, name) for key, name in tasks])
            for (key, name), curve in zip(tasks, found):
                stored.setdefault(key, {})[name] = curve
        kept = [key for key in stored if key not in keys][-CACHED_CURVES:] + keys
        stored = {key: stored[key] for key in dict.fromkeys(kept)}

        # written aside and put in place whole, because other processes may read the cache meanwhile
        cache.parent.mkdir(parents=True, exist_ok=True)
        partial = cache.with_suffix(f".{os.getpid()}.partial")
        partial.write_text(json.dumps(stored) + "\n")
        partial.replace(cache)
    return [stored[key] for key in keys]
