import json
import math
import sys
from functools import lru_cache

import klayout.db as db
import numpy as np

from ringsizer import BUILD, characterise, corners, draw

WIRES = BUILD / "gds" / "cco_column.wires.json"
REPORT = BUILD / "predict" / "column.txt"
TABLE = BUILD / "predict" / "column.json"

LAYER_DIFF = (65, 20)
LAYER_POLY = (66, 20)
# diffusion beside the gate of a one-finger device with one contact row, as Magic's generator draws it (um)
SOURCE_DRAIN_LENGTH = 0.29
RING = ("inverter_n", "inverter_p", "feedforward_n", "feedforward_p")

# the kit's capacitance variant for a corner's wiring corner
WIRE_VARIANTS = {"high": "high", "low": "low"}

# solver bounds (V), its steps, and the step of the numerical slopes
V_LOW, V_HIGH = 0.2, corners.SUPPLY_MAX - 0.05
BISECTIONS = 36
DV = 2e-3

# an edge's full swing in stage delays, and the points of the crowbar integral over it
RAMP_PER_DELAY = 2
RAMP_POINTS = 201


class PredictError(ValueError):
    pass


# drawn diffusions

@lru_cache(maxsize=None)
def _diffusion(path):
    """Area (um2) and perimeter (um) of one source or drain diffusion of a drawn one-finger device."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    diff = db.Region(top.begin_shapes_rec(layout.layer(*LAYER_DIFF))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*LAYER_POLY))).merged()
    pieces = list((diff - poly).each())
    if len(pieces) != 2:
        raise PredictError(f"{path}: {len(pieces)} diffusion pieces beside the gate, expected a source and a drain")
    largest = max(pieces, key=lambda piece: piece.area())
    return largest.area() * layout.dbu ** 2, largest.perimeter() * layout.dbu


def generated(sizing):
    """{role: (area, perimeter)} of each ring device's source and drain as Magic's generator draws one finger."""
    shapes = {}
    for role in RING:
        width = sizing["devices"][role]["w"] / sizing["devices"][role]["nf"]
        shapes[role] = (SOURCE_DRAIN_LENGTH * width, 2 * (width + SOURCE_DRAIN_LENGTH))
    return shapes


def diffusions(drawn=True):
    """{role: (area, perimeter)} of each ring device's source and drain, as drawn, or none given."""
    if not drawn:
        return {role: (0.0, 0.0) for role in RING}
    index = draw.OUT / "devices.json"
    try:
        roles = json.loads(index.read_text())["roles"]
    except FileNotFoundError:
        raise PredictError(f"{index}: no device index; run 'ringsizer draw' first") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise PredictError(f"{index}: garbled device index ({error})") from None
    shapes = {}
    for role in RING:
        path = draw.OUT / f"{roles.get(role)}.gds"
        if not path.is_file():
            raise PredictError(f"{path}: no device layout for {role}; run 'ringsizer draw' first")
        shapes[role] = _diffusion(path)
    return shapes


class Device:
    """One ring transistor: its currents and terminal charges at node voltages, from its table."""

    def __init__(self, table, entry, diffusion):
        self.table = table
        self.w = entry["w"] / entry["nf"]
        self.l = entry["l"]
        self.nf = entry["nf"]
        self.area, self.perimeter = diffusion
        self.sign = -1.0 if "pfet" in entry["model"] else 1.0
        # threshold shift (V), raising the magnitude of either polarity's threshold
        self.shift = 0.0
        self.overlap_source = self._sample("cgso", 0.0, 0.0, 0.0)
        self.overlap_drain = self._sample("cgdo", 0.0, 0.0, 0.0)

    def _sample(self, quantity, vgs, vds, vsb):
        return self.table.lookup(quantity, w=self.w, l=self.l, vgs=vgs, vds=vds, vsb=vsb) * self.nf

    def _bias(self, gate, drain, source, body):
        """Magnitudes referred to the conducting source, and where drain and source traded places."""
        g, d, s, b = (self.sign * np.asarray(value, float) for value in (gate, drain, source, body))
        swap = d < s
        d, s = np.where(swap, s, d), np.where(swap, d, s)
        return g - s, d - s, np.maximum(s - b, 0.0), swap

    def current(self, gate, drain, source, body):
        vgs, vds, vsb, _ = self._bias(gate, drain, source, body)
        if self.shift:
            vgs = np.clip(vgs - self.shift, self.table.axes["vgs"][0], None)
        return self._sample("id", vgs, vds, vsb)

    def charge(self, terminal, gate, drain, source, body):
        """Charge (C) on the gate ("g"), drain ("d") or source ("s"): channel, overlap and drawn junction."""
        vgs, vds, vsb, swap = self._bias(gate, drain, source, body)
        g, d, s = (np.asarray(value, float) for value in (gate, drain, source))
        if terminal == "g":
            channel = self._sample("qg", vgs, vds, vsb)
            return self.sign * channel + self.overlap_source * (g - s) + self.overlap_drain * (g - d)
        drain_side = self._sample("qd", vgs, vds, vsb)
        source_side = self._sample("qs", vgs, vds, vsb)
        channel = np.where(swap != (terminal == "d"), drain_side, source_side)
        if terminal == "d":
            return self.sign * channel + self.overlap_drain * (d - g) + self.junction(d, body)
        return self.sign * channel + self.overlap_source * (s - g) + self.junction(s, body)

    def junction(self, node, body):
        """Charge of one diffusion's junction, counted from zero bias.

        With no area and no perimeter given, the kit's models still keep the junction along the gate edge.
        """
        reverse = np.maximum(self.sign * (np.asarray(node, float) - np.asarray(body, float)), 0.0)
        biases = np.multiply.outer(reverse, np.linspace(0.0, 1.0, 21))
        caps = self.table.junction(biases, area=self.area, perimeter=self.perimeter, width=self.w) * self.nf
        return self.sign * np.trapezoid(caps, biases, axis=-1)


class Ring:
    """The delay model of one sizing at one corner, with a wire capacitance on every phase node."""

    def __init__(self, sizing, corner, wire_f=0.0, drawn=True, shapes=None):
        self.stages = sizing["stages"]
        self.corner = corner
        self.wire_f = wire_f
        shapes = shapes or diffusions(drawn)
        self.devices = {}
        for role in RING:
            entry = sizing["devices"][role]
            table = characterise.load(entry["model"], corner.process, corner.temp)
            self.devices[role] = Device(table, entry, shapes[role])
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
        low, high = V_LOW, V_HIGH
        if not self.current(low) < current < self.current(high):
            raise PredictError(f"{current * 1e6:.4g} uA lies outside the ring's range at {self.corner.name} "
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
        v = self.supply_for(current)
        frequency, charge, short, leakage = self.parts(v)

        # slopes along the ring's own current-voltage curve
        above, below = self.parts(v + DV), self.parts(v - DV)
        dv_di = 2 * DV / (self.current(v + DV) - self.current(v - DV))
        loss_slope = (above[2] + above[3] - below[2] - below[3]) / (2 * DV)
        charge_slope = (above[1] - below[1]) / (2 * DV)

        # KCCO from f = (I - I_short - I_leak) / (2 M C V_OSC), with dV_OSC/dI
        kcco = (1 - loss_slope * dv_di) / (2 * self.stages * charge) - frequency * charge_slope / charge * dv_di

        return {"current_a": current, "vosc_v": v, "f_hz": frequency, "kcco_hz_per_a": kcco,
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
    from ringsizer import wirecap
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise PredictError(f"{path}: no wire report; run 'ringsizer place' first") from None
    except json.JSONDecodeError as error:
        raise PredictError(f"{path}: garbled wire report ({error})") from None
    nets = wirecap.net_capacitance(report, variant=variant or WIRE_VARIANTS.get(corner.rc, "nominal"))
    stages = sizing["stages"]
    effective = []
    for name in (f"{polarity}{k}" for polarity in "PN" for k in range(stages)):
        if name not in nets:
            raise PredictError(f"{path}: no wiring for phase node {name}")
        effective.append(sum(farads * coupling_factor(name, other, stages) for other, farads in nets[name]["to"].items()))
    return float(np.mean(effective))


def model(sizing, corner, wires=True, drawn=True, variant=None):
    return Ring(sizing, corner, wire_capacitance(sizing, corner, variant=variant) if wires else 0.0, drawn)


def ring(sizing, corner, current, wires=True, drawn=True):
    """Operating point of the ring at one ring current (A): f, KCCO, V_OSC, node capacitance and losses."""
    return model(sizing, corner, wires, drawn).point(current)


def kcco(sizing, corner, currents, wires=True, drawn=True):
    """The model's KCCO (Hz/A) over a set of ring currents, the mean of its slope at each."""
    ring_model = model(sizing, corner, wires, drawn)
    return float(np.mean([ring_model.point(current)["kcco_hz_per_a"] for current in currents]))


# prediction table

def headroom(sizing, corner, vdd, vosc, current):
    """Source-drain voltage across the bias source at a supply, and its saturation voltage there."""
    entry = sizing["devices"]["bias_p"]
    table = characterise.load(entry["model"], corner.process, corner.temp)
    width = entry["w"] / entry["nf"]
    vsd = max(vdd - vosc, 0.0)
    gates = table.axes["vgs"]
    currents = table.lookup("id", w=width, l=entry["l"], vgs=gates, vds=np.full_like(gates, vsd)) * entry["nf"]
    if not currents[-1] > current:
        return vsd, math.inf
    vsg = float(np.interp(current, currents, gates))
    return vsd, float(table.lookup("vdsat", w=width, l=entry["l"], vgs=vsg, vds=vsd))


def levels(sizing):
    bias = sizing["bias"]
    return (("zero", bias["i_zero_ua"]), ("mid", bias["i_mid_ua"]),
            ("full", bias["i_zero_ua"] + bias["i_full_scale_ua"]))


def table(sizing, names=None):
    rows = []
    for corner in corners.CORNERS:
        if names and corner.name not in names:
            continue
        ring_model = model(sizing, corner)
        for level, current in levels(sizing):
            point = ring_model.point(current * 1e-6)
            for vdd in (corner.vdd, corner.vdd - 0.1):
                vsd, vdsat = headroom(sizing, corner, vdd, point["vosc_v"], current * 1e-6)
                rows.append((corner.name, vdd, level, point, vsd, vdsat))
    return rows


def format_table(rows):
    lines = [f"{'corner':<11}{'VDD':>6}{'input':>7}{'I uA':>8}{'f MHz':>9}{'KCCO MHz/uA':>13}{'VOSC V':>9}"
             f"{'C fF':>8}{'Ishort uA':>11}{'Ileak nA':>10}{'bias VSD':>10}{'VDSAT':>8}"]
    for name, vdd, level, point, vsd, vdsat in rows:
        lines.append(f"{name:<11}{vdd:>6.2f}{level:>7}{point['current_a'] * 1e6:>8.2f}{point['f_hz'] / 1e6:>9.2f}"
                     f"{point['kcco_hz_per_a'] / 1e12:>13.4f}{point['vosc_v']:>9.4f}{point['c_node_f'] * 1e15:>8.2f}"
                     f"{point['i_short_a'] * 1e6:>11.3f}{point['i_leak_a'] * 1e9:>10.3f}{vsd:>10.3f}{vdsat:>8.3f}")
    return "\n".join(lines) + "\n"


def table_json(rows):
    """The prediction table as JSON, a record a row; a VDSAT beyond the device table's reach is null."""
    def finite(value):
        return float(value) if math.isfinite(value) else None

    records = [{"corner": name, "vdd": round(vdd, 3), "level": level, **{key: float(value) for key, value in point.items()},
                "bias_vsd_v": finite(vsd), "bias_vdsat_v": finite(vdsat)}
               for name, vdd, level, point, vsd, vdsat in rows]
    return json.dumps({"rows": records}, indent=1, allow_nan=False) + "\n"


def placed_problems(sizing, path=WIRES):
    """Where the placed strip breaks what the size stage assumed: wider than the pitch, or a phase node wired
    beyond the allowance. Reported and not stopped on, because a planted fault must reach the benches."""
    from ringsizer import size
    if "targets" not in sizing:
        return []
    try:
        width = float(json.loads(path.read_text())["width_um"])
    except FileNotFoundError:
        raise PredictError(f"{path}: no wire report; run 'ringsizer place' first") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise PredictError(f"{path}: garbled wire report ({error})") from None
    problems = []
    pitch = sizing["targets"]["pitch_um"]
    if width > pitch:
        problems.append(f"the placed strip is {width:g} um wide, more than the pitch of {pitch:g} um")
    tt = corners.named("tt")
    for variant, allowance in size.WIRE_ALLOWANCE_F.items():
        placed = wire_capacitance(sizing, tt, path, variant)
        if placed > allowance:
            problems.append(f"a phase node carries {placed * 1e15:.2f} fF of {variant} wiring, more than the "
                            f"{allowance * 1e15:.2f} fF that the size stage allowed")
    return problems


def run(sizing):
    rows = table(sizing)
    text = format_table(rows) + "".join(f"beyond the sizing: {problem}\n" for problem in placed_problems(sizing))
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    TABLE.write_text(table_json(rows))
    sys.stdout.write(text)
    return [REPORT, TABLE]
