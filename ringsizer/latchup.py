import copy
import hashlib
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ringsizer import BUILD, aside, characterise, corners, device, kit

REPORT = BUILD / "latchup" / "column.json"
SUMMARY = BUILD / "latchup" / "column.txt"
EDGES = BUILD / "latchup" / "edges.json"
STATES = BUILD / "latchup" / "states.json"

INVERTERS = ("inverter_n", "inverter_p")
FEEDFORWARD = ("feedforward_n", "feedforward_p")

# solver: its steps are counted, and its residual is a share of the ring current
NEWTON_STEPS = 150
# pseudo-transient steps (s) and the nominal node capacitance (F) that they act on
FIRST_STEP = 1e-13
MOST_MOVE = 0.2
LAST_STEP = 1.0
NODE_F = 5e-15
STEP_TOLERANCE = 1e-7
RESIDUAL_SHARE = 1e-6
DV = 1e-4
DQ = 1e-3
# how far past a rail (V) the solver may try a node, so that its slopes there are one-sided
BEYOND = 0.05
# the search for VOSC, down from the supply in steps (V) and then by halves
SUPPLY_STEP = 0.1
SUPPLY_STEPS = 20
SUPPLY_BISECTIONS = 14

# patterns, as shares of V_OSC
MIDPOINT_SPREAD = 0.1
SWING = 0.5
DIFFERENTIAL_STAGES = 0.75
COMMON_SPLIT = 0.25

# a state is stable when every eigenvalue lies left of this (1/s), far below the ring's rates of 1e8 to 1e10
STABLE_BELOW = -1e4

# two solutions closer than this (V) on every node are one state
SAME_STATE = 5e-3

# window search, from and to these many inverter widths, with the edges bisected to a factor of 1.003
NARROWEST = 1e-3
WIDEST = 8.0
BISECTIONS = 12
JOBS = os.cpu_count() or 1


class LatchupError(ValueError):
    pass


# devices at a fixed size

class Slice:
    """Drain current of one device of fixed width and length, over body, gate and drain bias."""

    def __init__(self, table, entry):
        self.table = table
        self.sign = -1.0 if "pfet" in entry["model"] else 1.0
        width = entry["w"] / entry["nf"]
        axes = table.axes
        values = table._values("id")
        for name, value in (("w", width), ("l", entry["l"])):
            grid = axes[name]
            if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
                raise LatchupError(f"{table.file}: {name} = {value:g} um is outside the grid "
                                   f"{grid[0]:g} .. {grid[-1]:g}")
        index_w, fraction_w = self._cell(axes["w"], width)
        index_l, fraction_l = self._cell(axes["l"], entry["l"])
        plane = sum(weight_w * weight_l * values[index_w + up_w, index_l + up_l]
                    for up_w, weight_w in ((0, 1 - fraction_w), (1, fraction_w))
                    for up_l, weight_l in ((0, 1 - fraction_l), (1, fraction_l)))
        self.values = plane * width * entry["nf"]
        self.vsb, self.vgs, self.vds = axes["vsb"], axes["vgs"], axes["vds"]
        self.scale = 1.0

    @staticmethod
    def _cell(grid, value):
        index = int(np.clip(np.searchsorted(grid, value, side="right") - 1, 0, grid.size - 2))
        return index, float(np.clip((value - grid[index]) / (grid[index + 1] - grid[index]), 0.0, 1.0))

    @staticmethod
    def _locate(grid, value):
        value = np.clip(value, grid[0], grid[-1])
        index = np.clip(np.searchsorted(grid, value, side="right") - 1, 0, grid.size - 2)
        return index, (value - grid[index]) / (grid[index + 1] - grid[index])

    def magnitude(self, vgs, vds, vsb):
        located = [self._locate(grid, value) for grid, value in ((self.vsb, vsb), (self.vgs, vgs), (self.vds, vds))]
        result = 0.0
        for corner in range(8):
            weight = 1.0
            indices = []
            for bit, (index, fraction) in enumerate(located):
                up = (corner >> bit) & 1
                weight = weight * (fraction if up else 1 - fraction)
                indices.append(index + up)
            result = result + weight * self.values[tuple(indices)]
        return result * self.scale

    def into_drain(self, gate, drain, source, body):
        """Current (A) into the drain terminal, either way round."""
        g, d, s, b = (self.sign * value for value in (gate, drain, source, body))
        forward = d >= s
        high, low = np.where(forward, d, s), np.where(forward, s, d)
        current = self.magnitude(np.maximum(g - low, 0.0), high - low, np.maximum(low - b, 0.0))
        return self.sign * np.where(forward, current, -current)


# the ring's static network

class Network:
    """The ring's 48 phase nodes in the order P0..P23, N0..N23, at one corner.

    In that order node c is driven by the inverter whose input is node c + 23 and joined to nodes c - 1 and
    c + 1 by feedforward gates, because the last stage's crossover closes both chains into one cycle.
    """

    def __init__(self, stages, devices, design_um, inverter_um, corner=None, charged=None):
        self.stages = stages
        self.corner = corner
        self.nodes = 2 * stages
        self._colour()
        self.devices = devices
        self.design_um = design_um
        self.inverter_um = inverter_um
        self.charged = charged
        self.set_feedforward(design_um)

    @classmethod
    def of(cls, sizing, corner):
        """The network of a sizing at a corner, with the node charges of the tables and no wiring."""
        devices, charged = {}, {}
        for role in INVERTERS + FEEDFORWARD:
            entry = sizing["devices"][role]
            table = characterise.load(entry["model"], corner.process, corner.temp)
            devices[role] = Slice(table, entry)
            charged[role] = device.Device(table, entry, (0.0, 0.0))
        return cls(sizing["stages"], devices, sizing["devices"]["feedforward_n"]["w"],
                   sizing["devices"]["inverter_n"]["w"], corner, charged)

    def set_feedforward(self, width_um):
        """Scales both gate devices from their drawn width; the gate's own pfet-to-nfet ratio is kept."""
        self.feedforward_um = float(width_um)
        for role in FEEDFORWARD:
            self.devices[role].scale = self.feedforward_um / self.design_um

    def _gate(self, a, b, v):
        """Current (A) through a feedforward gate from node a to node b."""
        n, p = self.devices["feedforward_n"], self.devices["feedforward_p"]
        return n.into_drain(v, a, b, 0.0) + p.into_drain(0.0, a, b, v)

    def currents(self, x, v):
        """Current (A) into every node, and the ring's supply current, for node voltages x (..., 48)."""
        n, p = self.devices["inverter_n"], self.devices["inverter_p"]
        driver = np.roll(x, -(self.stages - 1), axis=-1)
        pull_up = -p.into_drain(driver, x, v, v)
        pull_down = n.into_drain(driver, x, 0.0, 0.0)
        through = self._gate(np.roll(x, 1, axis=-1), x, v)
        return pull_up - pull_down + through - np.roll(through, -1, axis=-1), np.sum(pull_up, axis=-1)

    # states

    def jacobian(self, x, v):
        """Slopes of the node currents (S) and the currents, from one perturbed batch per colour of nodes."""
        batch = self.currents(np.vstack([x, x + DV * self._colours]), v)[0]
        matrix = np.zeros((x.size, x.size))
        rows, columns = self._pairs
        matrix[rows, columns] = (batch[1 + columns % self._period, rows] - batch[0, rows]) / DV
        return matrix, batch[0]

    def _colour(self):
        """Nodes that share no neighbour are perturbed together: node c depends on c - 1, c, c + 1 and c + 23."""
        size = self.nodes
        offsets = np.unique(np.array([-1, 0, 1, self.stages - 1]) % size)
        period = next(period for period in range(offsets.size, size + 1) if size % period == 0
                      and len(set(offsets % period)) == offsets.size)
        order = np.arange(size)
        self._period = period
        self._colours = np.array([(order % period == colour) for colour in range(period)], float)
        rows = np.repeat(order, offsets.size)
        self._pairs = (rows, (rows + np.tile(offsets, size)) % size)

    def solve(self, seed, current, vdd):
        """A static state from a seed (node voltages as shares of VOSC). Returns (x, v) or None.

        The nodes are solved at a fixed VOSC, and VOSC is then searched for the ring current, following the state
        down from the supply. The bias source cannot lift VOSC above the supply, so a state that draws less than
        the current there stays at the supply.
        """
        x = self._newton(seed * vdd, vdd, current)
        if x is None:
            return None
        if self.currents(x, vdd)[1] <= current:
            return x, float(vdd)

        # step down until the state draws less than the current, then bisect
        high, low, x_high, x_low = vdd, None, x, None
        v = vdd
        for _ in range(SUPPLY_STEPS):
            v = max(v - SUPPLY_STEP, device.V_LOW)
            trial = self._newton(x_high * (v / high), v, current)
            if trial is None:
                return None
            if self.currents(trial, v)[1] <= current:
                low, x_low = v, trial
                break
            high, x_high = v, trial
            if v <= device.V_LOW:
                return None
        if low is None:
            return None
        for _ in range(SUPPLY_BISECTIONS):
            middle = (low + high) / 2
            trial = self._newton(x_high * (middle / high), middle, current)
            if trial is None:
                return None
            if self.currents(trial, middle)[1] <= current:
                low, x_low = middle, trial
            else:
                high, x_high = middle, trial
        return x_low, float(low)

    def _newton(self, x, v, current):
        """Newton's method with a backward-Euler term (pseudo-transient continuation).

        Each step is a time step of C dx/dt = i(x) with a nominal node capacitance. A step that moves a node by
        more than MOST_MOVE is taken again four times shorter, and the step doubles while the nodes move little,
        so that far from a state the nodes move as the circuit would and near it the step is Newton's. Plain
        Newton stalls on the kinks of the piecewise-linear tables.
        """
        tolerance = RESIDUAL_SHARE * current
        step_s = FIRST_STEP
        matrix, value = self.jacobian(x, v)
        for _ in range(NEWTON_STEPS):
            try:
                move = np.linalg.solve(NODE_F / step_s * np.eye(x.size) - matrix, value)
            except np.linalg.LinAlgError:
                return None
            largest = np.max(np.abs(move))
            if largest > MOST_MOVE and step_s > FIRST_STEP:
                step_s = max(step_s / 4, FIRST_STEP)
                continue
            x = np.clip(x + move, -BEYOND, v + BEYOND)
            matrix, value = self.jacobian(x, v)
            if largest < STEP_TOLERANCE and np.max(np.abs(value)) < tolerance:
                return x
            if largest < MOST_MOVE / 2:
                step_s = min(step_s * 2, LAST_STEP)
        return None

    # stability

    def charges(self, x, v):
        """Charge (C) on every node from the device tables, for node voltages x (..., 48)."""
        inv_n, inv_p = self.charged["inverter_n"], self.charged["inverter_p"]
        ff_n, ff_p = self.charged["feedforward_n"], self.charged["feedforward_p"]
        scale = self.feedforward_um / self.design_um
        driver = np.roll(x, -(self.stages - 1), axis=-1)
        driven = np.roll(x, self.stages + 1, axis=-1)
        before, after = np.roll(x, 1, axis=-1), np.roll(x, -1, axis=-1)

        stored = inv_n.charge("d", driver, x, 0.0, 0.0) + inv_p.charge("d", driver, x, v, v)
        stored = stored + inv_n.charge("g", x, driven, 0.0, 0.0) + inv_p.charge("g", x, driven, v, v)
        gates = (ff_n.charge("d", v, x, before, 0.0) + ff_p.charge("d", 0.0, x, before, v)
                 + ff_n.charge("s", v, after, x, 0.0) + ff_p.charge("s", 0.0, after, x, v))
        return stored + scale * gates

    def capacitance(self, x, v):
        steps = np.eye(x.size) * DQ
        batch = self.charges(np.clip(np.vstack([x, x + steps]), 0.0, v), v)
        return (batch[1:] - batch[0]).T / DQ

    def eigenvalues(self, x, v):
        """Eigenvalues (1/s) of the node equations C dx/dt = i(x), with VOSC held.

        VOSC carries the wells of every pfet and the bias source's drain, several times any phase node, so it is
        held at its static value while the phase nodes move.
        """
        conductance, _ = self.jacobian(x, v)
        return np.linalg.eigvals(np.linalg.solve(self.capacitance(x, v), conductance))


# patterns

def pattern(x, v, stages):
    """Midpoint, common-mode, differential or other, from the node voltages."""
    positive, negative = x[:stages], x[stages:]
    if np.ptp(x) < MIDPOINT_SPREAD * v:
        return "midpoint"
    split = np.abs(positive - negative)
    if np.mean(split > SWING * v) >= DIFFERENTIAL_STAGES:
        return "differential"
    if np.max(split) < COMMON_SPLIT * v:
        return "common-mode"
    return "other"


def seeds(stages):
    """Rail patterns that the ring's symmetry allows, and the midpoint, as {name: node voltages in shares of VOSC}.

    A shift by one stage maps the ring onto itself, so one phase of each periodic pattern stands for all its shifts.
    """
    order = np.arange(2 * stages)
    stage = order % stages
    positive = order < stages
    found = {"midpoint": np.full(2 * stages, 0.5), "common-mode": np.where(stage % 2 == 0, 1.0, 0.0)}
    for walls in (1, 3, 5):
        block = (order * walls // stages) % 2 == 0
        found[f"differential, {walls} wall{'s' if walls > 1 else ''}"] = np.where(block, 1.0, 0.0)
    alternate = (stage % 2 == 0) == positive
    found["alternating stages"] = np.where(alternate, 1.0, 0.0)
    found["alternating stages, inverted"] = np.where(alternate, 0.0, 1.0)
    return found


FAMILIES = {"common-mode": ("common-mode",), "differential": ("differential", "alternating")}


@dataclass
class State:
    seed: str
    x: np.ndarray
    v: float
    pattern: str
    eigenvalue: complex
    stable: bool
    supply_a: float
    seeds: list = field(default_factory=list)


def states(network, current, vdd, families=None):
    """Every distinct static state found from the seeds, with its pattern and stability.

    families limits the seeds to those whose name starts with one of the given words.
    """
    found = []
    for name, seed in seeds(network.stages).items():
        if families and not name.startswith(families):
            continue
        solved = network.solve(seed, current, vdd)
        if solved is None:
            continue
        x, v = solved
        same = next((state for state in found
                     if np.max(np.abs(state.x - x)) < SAME_STATE and abs(state.v - v) < SAME_STATE), None)
        if same:
            same.seeds.append(name)
            continue
        values = network.eigenvalues(x, v)
        worst = values[np.argmax(values.real)]
        found.append(State(name, x, v, pattern(x, v, network.stages), complex(worst),
                           bool(worst.real < STABLE_BELOW), float(network.currents(x, v)[1]), [name]))
    return found


def startup(network, current, vdd):
    """The midpoint's fastest-growing eigenvalue (1/s) and its VOSC. The ring starts when it is a growing
    complex pair."""
    midpoint = network.solve(seeds(network.stages)["midpoint"], current, vdd)
    if midpoint is None:
        raise LatchupError(f"no midpoint state at {getattr(network.corner, 'name', 'the corner')}, {current * 1e6:g} uA, "
                           f"feedforward {network.feedforward_um:g} um")
    x, v = midpoint
    values = network.eigenvalues(x, v)
    return complex(values[np.argmax(values.real)]), v


# window

def has_stable(network, width, current, vdd, kind):
    network.set_feedforward(width)
    return any(state.stable and state.pattern == kind
               for state in states(network, current, vdd, FAMILIES[kind]))


def edges(network, current, vdd):
    """Lower and upper edges (um) of the feedforward window, the largest width with a stable common-mode state and
    the smallest width with a stable differential state, with the widest width searched.

    Each edge is bisected on a log scale between the narrowest and the widest width, on the plan's premise that the
    common-mode latch weakens and the differential latch strengthens as the gate grows. An edge past the widest
    width is None, and a lower edge below the narrowest width is given as the narrowest.
    """
    narrowest, widest = NARROWEST * network.inverter_um, WIDEST * network.inverter_um
    try:
        lower = _bisect(network, narrowest, widest, current, vdd, "common-mode")
        upper = None
        if has_stable(network, widest, current, vdd, "differential"):
            low = narrowest if lower is None else lower
            upper = low if has_stable(network, low, current, vdd, "differential") else \
                _bisect(network, low, widest, current, vdd, "differential")
    finally:
        network.set_feedforward(network.design_um)
    return lower, upper, widest


def _bisect(network, low, high, current, vdd, kind):
    """The width where a stable state of the kind appears or goes, between low and high.

    For the common-mode kind this is the last width that has one (low when even low has none), and None when high
    still has one. For the differential kind, high must have one, and this is the first width that has one.
    """
    if kind == "common-mode":
        if not has_stable(network, low, current, vdd, kind):
            return low
        if has_stable(network, high, current, vdd, kind):
            return None
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if has_stable(network, middle, current, vdd, kind) == (kind == "common-mode"):
            low = middle
        else:
            high = middle
    return low if kind == "common-mode" else high


# the stage

def reference(sizing):
    """The sizing with the gates at the kit's least width, the size that the window's widths scale from."""
    scaled = copy.deepcopy(sizing)
    nfet, pfet = scaled["devices"]["feedforward_n"], scaled["devices"]["feedforward_p"]
    ratio = pfet["w"] / nfet["w"]
    nfet.update(w=kit.MIN_W, nf=1)
    pfet.update(w=round(kit.MIN_W * ratio, 4), nf=1)
    return scaled


def levels(sizing):
    bias = sizing["bias"]
    return (("zero", bias["i_zero_ua"]), ("full", bias["i_zero_ua"] + bias["i_full_scale_ua"]))


def _window_job(arguments):
    sizing, corner_name, level, current_ua, width_um, with_edges = arguments
    corner = corners.named(corner_name)
    network = Network.of(reference(sizing), corner)
    current = current_ua * 1e-6
    entry = {"current_ua": current_ua}
    if with_edges:
        lower, upper, widest = edges(network, current, corner.vdd)
        entry |= {"lower_um": lower, "upper_um": upper, "widest_um": widest}
    if width_um is not None:
        network.set_feedforward(width_um)
        found = states(network, current, corner.vdd)
        eigenvalue, vosc = startup(network, current, corner.vdd)
        entry |= {
            "width_um": width_um,
            "states": [{"seed": state.seed, "seeds": state.seeds, "pattern": state.pattern, "vosc_v": state.v,
                        "stable": state.stable, "eigenvalue": [state.eigenvalue.real, state.eigenvalue.imag],
                        "supply_ua": state.supply_a * 1e6} for state in found],
            "startup": {"vosc_v": vosc, "eigenvalue": [eigenvalue.real, eigenvalue.imag],
                        "starts": bool(eigenvalue.real > 0 and eigenvalue.imag != 0)},
        }
    return corner_name, level, entry


def windows(sizing, width_um=None, names=None, jobs=None, with_edges=True):
    """{corner: {level: window}} at every corner of the list, side by side in processes.

    With a width, each window also holds the static states and the start-up condition at that width.
    """
    tasks = [(sizing, corner.name, level, current, width_um, with_edges)
             for corner in corners.CORNERS if not names or corner.name in names
             for level, current in levels(sizing)]
    found = {}
    with ProcessPoolExecutor(max_workers=max(1, min(jobs or JOBS, len(tasks)))) as pool:
        for corner_name, level, entry in pool.map(_window_job, tasks):
            found.setdefault(corner_name, {})[level] = entry
    return found


def margins(width_um, found):
    """The least margin (a share of the width) to each edge over every corner and level, with where it falls.

    A margin is width / lower - 1 and upper / width - 1. An upper edge past the search counts as its widest width,
    and upper_past then says that the margin is a bound.
    """
    lower = (math.inf, None)
    upper = (math.inf, None, False)
    for corner_name, entries in found.items():
        for level, entry in entries.items():
            if entry["lower_um"] is None:
                below = -math.inf
            else:
                below = width_um / entry["lower_um"] - 1 if entry["lower_um"] > 0 else math.inf
            past = entry["upper_um"] is None
            above = (entry["widest_um"] if past else entry["upper_um"]) / width_um - 1
            lower = min(lower, (below, f"{corner_name} {level}"), key=lambda item: item[0])
            upper = min(upper, (above, f"{corner_name} {level}", past), key=lambda item: item[0])
    return {"lower": lower[0], "lower_at": lower[1], "upper": upper[0], "upper_at": upper[1], "upper_past": upper[2]}


# edges, kept between runs

def _key(sizing):
    """What the edges depend on: the ring's devices, its stages and currents, the corners, the tables' stamps and
    the code that solves them. Stamps, not file times, so that a copy of the project keeps its edges."""
    base = reference(sizing)
    stamps = []
    for corner in corners.CORNERS:
        for role in INVERTERS + FEEDFORWARD:
            path = characterise.path(base["devices"][role]["model"], corner.process, corner.temp)
            if not path.is_file():
                raise characterise.TableError(f"{path}: no such table; run the characterise stage")
            stamps.append([path.name, characterise.stored_stamp(path)])
    code = hashlib.sha256(b"".join(Path(module.__file__).read_bytes() for module in (sys.modules[__name__], device)))
    text = json.dumps({"stages": base["stages"], "bias": base["bias"],
                       "devices": {role: base["devices"][role] for role in INVERTERS + FEEDFORWARD},
                       "corners": [[corner.name, corner.process, corner.vdd, corner.temp] for corner in corners.CORNERS],
                       "tables": stamps, "code": code.hexdigest(), "narrowest": NARROWEST, "widest": WIDEST,
                       "bisections": BISECTIONS}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


CACHED_RINGS = 4


def _cached(cache, key, compute):
    """A result from the cache file while its key holds, else computed and kept beside the last few."""
    try:
        stored = json.loads(cache.read_text())
        entries = stored["entries"] if isinstance(stored, dict) and isinstance(stored.get("entries"), dict) else {}
    except (FileNotFoundError, json.JSONDecodeError):
        entries = {}
    if key in entries:
        return entries[key]
    found = compute()
    entries = {name: value for name, value in list(entries.items())[-(CACHED_RINGS - 1):]}
    entries[key] = found
    # written aside and put in place whole, because other processes may read the cache meanwhile
    cache.parent.mkdir(parents=True, exist_ok=True)
    partial = cache.with_suffix(f".{os.getpid()}.partial")
    partial.write_text(json.dumps({"entries": entries}, indent=1) + "\n")
    partial.replace(cache)
    return found


def edges_of(sizing, cache=EDGES):
    """{corner: {level: window}} with the edges alone, from the cache when nothing they depend on has changed.

    The cache keeps the last few rings, because the tests size the first cut beside the default design.
    """
    return _cached(cache, _key(sizing), lambda: windows(sizing))


def states_at(sizing, width_um, cache=STATES):
    """{corner: {level: window}} with the static states and the start-up condition at one feedforward width,
    cached as the edges are."""
    return _cached(cache, f"{_key(sizing)} {width_um:.6g}", lambda: windows(sizing, width_um, with_edges=False))


# placement

def place(sizing, margin):
    """The feedforward nfet width (um) for a margin to both edges at every corner, and the windows.

    With an upper edge the width is the geometric centre of the window shrunk by the margin. With none up to the
    widest width searched, the width is the least that keeps the margin to the lower edge, because a wider gate
    only loads the phase nodes. Neither falls below the kit's least width.
    """
    found = edges_of(sizing)
    entries = [entry for levels_ in found.values() for entry in levels_.values()]
    if any(entry["lower_um"] is None for entry in entries):
        low = max(entry["widest_um"] for entry in entries)
    else:
        low = max(entry["lower_um"] for entry in entries) * (1 + margin)
    uppers = [entry["upper_um"] for entry in entries if entry["upper_um"] is not None]
    if uppers:
        high = min(uppers) / (1 + margin)
        width = math.sqrt(low * high) if low > 0 else high
    else:
        width = low
    return math.ceil(max(width, kit.MIN_W) * 100 - 1e-6) / 100, found


# report

def verdict(width_um, found, margin):
    """Whether the ring is free of latches at every corner and level, with the margins and the reasons."""
    reasons = []
    for corner_name, entries in found.items():
        for level, entry in entries.items():
            latched = [state for state in entry.get("states", []) if state["stable"]]
            for state in latched:
                reasons.append(f"a stable {state['pattern']} state at {corner_name} {level} "
                               f"(from the {state['seed']} seed, VOSC {state['vosc_v']:.3f} V)")
            if "startup" in entry and not entry["startup"]["starts"]:
                real, imag = entry["startup"]["eigenvalue"]
                reasons.append(f"the midpoint does not start at {corner_name} {level} "
                               f"(eigenvalue {real:.3g} {imag:+.3g}j 1/s)")
    least = margins(width_um, found)
    for side in ("lower", "upper"):
        if least[side] < margin:
            reasons.append(f"the margin to the {side} edge is {100 * least[side]:.0f} % at {least[side + '_at']}, "
                           f"below the {100 * margin:.0f} % asked for")
    return not reasons, least, reasons


def summary(sizing, width_um, found, margin):
    free, least, reasons = verdict(width_um, found, margin)
    inverter = sizing["devices"]["inverter_n"]["w"]
    lines = [f"feedforward nfet {width_um:g} um, inverter nfet {inverter:g} um (inverter over feedforward "
             f"{inverter / width_um:.2f}), margin asked {100 * margin:.0f} %",
             f"{'corner':<11}{'input':>6}{'I uA':>7}{'lower um':>10}{'upper um':>10}{'stable states':>15}"
             f"{'start-up 1/s':>24}"]
    for corner_name, entries in found.items():
        for level, entry in entries.items():
            upper = f"{entry['upper_um']:.3f}" if entry["upper_um"] is not None else f">{entry['widest_um']:.2f}"
            lower = f"{entry['lower_um']:.3f}" if entry["lower_um"] is not None else f">{entry['widest_um']:.2f}"
            stable = sum(state["stable"] for state in entry.get("states", []))
            real, imag = entry.get("startup", {}).get("eigenvalue", [math.nan, math.nan])
            lines.append(f"{corner_name:<11}{level:>6}{entry['current_ua']:>7.1f}{lower:>10}{upper:>10}{stable:>15}"
                         f"{real:>12.3g}{imag:>+11.3g}j")
    bound = "more than " if least["upper_past"] else ""
    lines.append(f"least margin to the lower edge {100 * least['lower']:.0f} % ({least['lower_at']}), "
                 f"to the upper edge {bound}{100 * least['upper']:.0f} % ({least['upper_at']})")
    lines.append("verdict: free of latches at every corner" if free else "verdict: " + "; ".join(reasons))
    return "\n".join(lines) + "\n"


def run(sizing):
    """The latch-up stage: the window at every corner and level, the states and start-up at the placed width.

    It reports and never stops the build, because a planted over-sized gate must reach the benches.
    """
    width = sizing["devices"]["feedforward_n"]["w"]
    margin = sizing.get("feedforward", {}).get("margin", 0.0)
    found = edges_of(sizing)
    at_width = states_at(sizing, width)
    for corner_name, entries in at_width.items():
        for level, entry in entries.items():
            entry.update({key: found[corner_name][level][key] for key in ("lower_um", "upper_um", "widest_um")})
    free, least, reasons = verdict(width, at_width, margin)
    aside.write_text(REPORT, json.dumps({"design": sizing["design"], "width_um": width, "margin": margin,
                                         "free": free, "least": least, "reasons": reasons, "corners": at_width},
                                        indent=1) + "\n")
    text = summary(sizing, width, at_width, margin)
    aside.write_text(SUMMARY, text)
    sys.stdout.write(text)
    return [REPORT, SUMMARY]
