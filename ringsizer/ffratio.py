import argparse
import copy
import functools
import json
import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ringsizer import BUILD, ROOT, characterise, corners, emit, kit, model, ringsim, size

FOLDER = BUILD / "ffratio"
EDGES = BUILD / "latchup" / "column.json"
REPORTS = BUILD / "reports"
COMMAND = ".venv/bin/python -m ringsizer.ffratio"
PARALLEL = 3

# inverter-to-feedforward width ratio of the reference sizing
REFERENCE_RATIO = 2.0
# a simulated edge within this share of its own width of the predicted edge meets the relation
TOLERANCE = 0.2
# runs inside and outside a predicted edge lie this share of the edge's width away from it. The step is wider
# than the tolerance, so a predicted edge that meets it has both runs on their own sides of the simulated edge.
STEP = 0.25
# bisection steps on the logarithm of the width
BISECTIONS = 6
# far ends of the brackets as multiples of the inverter nfet's width, each taken only where the one before
# still oscillates. A wider feedforward slows the ring below 3/8 of its floor frequency at about four times the
# inverter's width, where no run can be judged, so the upper bracket of the relation ends at three times.
BRACKETS = {"lower": (0.1, 0.03, 0.01), "upper": (3.0,), "fault": (10.0, 20.0)}
# the fault width lies this share above the largest width that stopped the ring, rounded up
FAULT_MARGIN = 0.25
FAULT_ROUND_UM = 0.1

EDGE_STARTS = {"lower": "forced_common", "upper": "forced_differential"}
LATCHED = {
    "kick": ("latched_differential", "latched_common"),
    "equal": ("latched_differential", "latched_common"),
    "forced_common": ("latched_common",),
    "forced_differential": ("latched_differential",),
}
VERDICTS = ("oscillating", "latched_differential", "latched_common", "undecided")
CROSSINGS = ("sf_hot", "fs_hot", "sf_cold", "fs_cold")
CROSSING_STARTS = ("forced_differential", "forced_common", "equal")
GATE = ("feedforward_n", "feedforward_p")
RING = ("feedforward_n", "feedforward_p", "inverter_n", "inverter_p")


class FfratioError(Exception):
    pass


# variants

def variant(sizing, width_um):
    """A copy of the sizing with the feedforward nfet at width_um and its pfet at the gate's own ratio.

    Returns the copy and the factor by which its ring devices were scaled up to draw it. The window depends on
    the inverter-to-feedforward ratio, not on the widths themselves, so a gate narrower than the kit minimum
    is drawn at the minimum with the inverters scaled up by the same factor.
    """
    if not (isinstance(width_um, (int, float)) and math.isfinite(width_um) and width_um > 0):
        raise FfratioError(f"feedforward width {width_um!r} um is not a positive number")
    devices = sizing["devices"]
    gate_n, gate_p = devices["feedforward_n"], devices["feedforward_p"]
    widths = {"feedforward_n": width_um, "feedforward_p": width_um * gate_p["w"] / gate_n["w"]}
    narrowest = min(widths[role] / devices[role]["nf"] for role in GATE)
    scale = max(1.0, kit.MIN_W / narrowest)
    if scale > 1:
        widths |= {role: devices[role]["w"] for role in ("inverter_n", "inverter_p")}

    shaped = copy.deepcopy(sizing)
    for role, width in widths.items():
        shaped["devices"][role]["w"] = round(width * scale, 2)
    return shaped, scale


def ratio(sizing):
    """Inverter-to-feedforward width ratio of the nfets."""
    return sizing["devices"]["inverter_n"]["w"] / sizing["devices"]["feedforward_n"]["w"]


def start_voltage(sizing, corner, current_ua):
    """The delay model's V_OSC of the sizing itself at a ring current, the start voltage of a forced run."""
    try:
        return float(model.ring(sizing, corner, current_ua * 1e-6, wires=False)["vosc_v"])
    except (model.ModelError, characterise.TableError) as error:
        raise FfratioError(f"no start voltage at {corner.name} and {current_ua:g} uA ({error})") from error


class Bench:
    """Variants of one sizing, each emitted once, and their runs, at most parallel at a time."""

    def __init__(self, sizing, folder, parallel=PARALLEL):
        self.sizing = sizing
        self.folder = Path(folder)
        self.slots = threading.Semaphore(max(1, min(parallel, ringsim.JOBS)))
        self.lock = threading.Lock()
        self.netlists = {}
        self.starts = {}
        self.guards = {}
        self.records = []

    def netlist(self, shaped):
        key = tuple(shaped["devices"][role]["w"] for role in RING)
        # emit writes xschem's log under one name, so variants are emitted one at a time
        with self.lock:
            if key not in self.netlists:
                cells = self.folder / "cells" / "ff{}_{}_inv{}_{}".format(*(emit.number(value) for value in key))
                emit.views(shaped, cells)
                self.netlists[key] = ringsim.netlist(cells, "sim")
            return self.netlists[key]

    def start_voltage(self, corner, current_ua):
        # one lock a corner and current, so that the delay model works out several corners side by side
        key = (corner.name, current_ua)
        with self.lock:
            guard = self.guards.setdefault(key, threading.Lock())
        with guard:
            if key not in self.starts:
                self.starts[key] = start_voltage(self.sizing, corner, current_ua)
            return self.starts[key]

    def verdict(self, width_um, corner, current_ua, start, section):
        """Verdict of one run at a feedforward width. A scaled variant runs on a current scaled with it, which
        puts its VOSC where the unscaled ring would have it."""
        shaped, scale = variant(self.sizing, width_um)
        netlist = self.netlist(shaped)
        vosc0 = self.start_voltage(corner, current_ua)
        stages = self.sizing["stages"]
        run = ringsim.Run(netlist, stages, corner.process, corner.temp, corner.vdd, current_ua * scale * 1e-6,
                          ringsim.verdict_stop(stages, current_ua * 1e-6), start, vosc0)
        folder = self.folder / section / corner.name / f"{start}_{width_um:.4g}um_{current_ua:g}ua"
        with self.slots:
            [figures] = ringsim.run_all([(run, folder)], parallel=1, judge=True)
        record = figures | {
            "width_um": width_um, "scale": scale, "corner": corner.name, "current_ua": current_ua,
            "start": start, "section": section, "folder": str(folder),
            "drawn_um": {role: shaped["devices"][role]["w"] for role in RING},
        }
        with self.lock:
            self.records.append(record)
        return record

    def cpu_s(self):
        return sum(record["cpu_s"] for record in self.records)


def search(bench, corner, current_ua, start, inside_um, ends_um, section):
    """Edge between a width that oscillates and one that stays latched, by bisection on the logarithm of the
    width, from inside_um out to the first of ends_um that does not oscillate.

    The outcome is "edge", "none" where the ring still oscillates at the last end, "inner" where it does not
    oscillate at inside_um, and "undecided" where an end or a step cannot be judged. An undecided step stops the
    bisection, and the edge is then taken from the bracket reached so far.
    """
    latched = LATCHED[start]
    result = {"corner": corner.name, "start": start, "outcome": "edge", "edge_um": None, "inside_um": inside_um,
              "outside_um": None, "note": "", "probes": []}

    def probe(width):
        found = bench.verdict(width, corner, current_ua, start, section)["verdict"]
        result["probes"].append((width, found))
        return found

    found = probe(inside_um)
    if found != "oscillating":
        return result | {"outcome": "inner", "note": f"{found} at {inside_um:.3g} um, the near end of the bracket"}
    for outside_um in ends_um:
        found = probe(outside_um)
        if found in latched:
            break
        if found == "oscillating":
            inside_um = outside_um
    if found == "oscillating":
        return result | {"outcome": "none", "inside_um": inside_um, "note": f"oscillating out to {outside_um:.3g} um"}
    if found not in latched:
        return result | {"outcome": "undecided", "inside_um": inside_um,
                         "note": f"{found} at {outside_um:.3g} um, the far end of the bracket"}

    for _ in range(BISECTIONS):
        middle = math.sqrt(inside_um * outside_um)
        found = probe(middle)
        if found == "oscillating":
            inside_um = middle
        elif found in latched:
            outside_um = middle
        else:
            result |= {"outcome": "undecided", "note": f"bisection stopped, {found} at {middle:.3g} um"}
            break
    return result | {"edge_um": math.sqrt(inside_um * outside_um), "inside_um": inside_um, "outside_um": outside_um}


def together(tasks):
    """Results of the given functions, run side by side; the bench holds ngspice to its own count."""
    with ThreadPoolExecutor(max_workers=max(1, len(tasks))) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]


def bracket(sizing, kind):
    """Near end of a bracket, the design's own width, and its far ends."""
    inverter = sizing["devices"]["inverter_n"]["w"]
    return sizing["devices"]["feedforward_n"]["w"], [share * inverter for share in BRACKETS[kind]]


def mark(record):
    return "*" if record["scale"] > 1 else ""


def um(value):
    return "none" if value is None else f"{value:.3g}"


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


# relation

def load_edges(path=EDGES, level="zero"):
    """Predicted edges of the CI corners at one current level from the latch-up stage's file."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise FfratioError(f"{path}: no such edges file; run the latch-up stage first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FfratioError(f"{path}: garbled edges file ({error})") from None
    edges = {}
    for name in corners.CI:
        try:
            entry = data["corners"][name][level]
            edges[name] = {"current_ua": float(entry["current_ua"]),
                           "lower_um": entry["lower_um"], "upper_um": entry["upper_um"]}
        except (KeyError, TypeError, ValueError) as error:
            raise FfratioError(f"{path}: corner {name} has no {level} edges ({type(error).__name__}: {error})") \
                from None
        for key in ("lower_um", "upper_um"):
            value = edges[name][key]
            if value is not None and not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise FfratioError(f"{path}: corner {name} has {key} = {value!r}, neither null nor a positive width")
    return edges


def check_edges(sizing, edges):
    zero = sizing["bias"]["i_zero_ua"]
    for name in corners.CI:
        if name not in edges:
            raise FfratioError(f"no predicted edges for corner {name}")
        for key in ("lower_um", "upper_um"):
            if key not in edges[name]:
                raise FfratioError(f"corner {name} has no {key}, not even null")
        current = edges[name].get("current_ua", zero)
        if abs(current - zero) > 1e-6 * zero:
            raise FfratioError(f"the edges of corner {name} are predicted at {current:g} uA, "
                               f"not at the zero-input current of {zero:g} uA")


def relation_row(sizing, corner, edge, predicted, searched, runs):
    """One edge at one corner: the predicted and simulated edges and the runs on either side."""
    simulated = searched["edge_um"]
    row = {"corner": corner.name, "edge": edge, "outcome": searched["outcome"], "predicted_um": predicted,
           "simulated_um": simulated,
           "bracket_um": (searched["inside_um"], searched["outside_um"]), "note": searched["note"],
           "tolerance_um": None if simulated is None else TOLERANCE * simulated, "runs": runs}
    if predicted is None:
        row["met"] = searched["outcome"] == "none"
        row["reason"] = ("no edge predicted, and the ring oscillates across the bracket" if row["met"]
                         else f"no edge predicted, but {searched['note'] or 'an edge was found'}")
        return row
    if simulated is None:
        row["met"] = False
        row["reason"] = f"no simulated edge, {searched['note']}"
        return row

    start = EDGE_STARTS[edge]
    reasons = []
    if abs(predicted - simulated) > row["tolerance_um"]:
        reasons.append(f"{abs(predicted - simulated):.3g} um from the simulated edge")
    for begin in ("equal", start):
        if runs["inside"][begin]["verdict"] != "oscillating":
            reasons.append(f"inside from {begin}, {runs['inside'][begin]['verdict']}")
    if runs["outside"][start]["verdict"] not in LATCHED[start]:
        reasons.append(f"outside from {start}, {runs['outside'][start]['verdict']}")
    if searched["outcome"] != "edge":
        reasons.append(searched["note"])
    row["met"] = not reasons
    row["reason"] = "; ".join(reasons)
    return row


def window(sizing, rows, name):
    """Least and greatest inverter-to-feedforward ratios of the simulated window at one corner, None where an
    edge was not found, and the words for each."""
    inverter = sizing["devices"]["inverter_n"]["w"]
    found = {row["edge"]: row for row in rows if row["corner"] == name}
    bounds, words = [], []
    for edge in ("upper", "lower"):
        row = found[edge]
        if row["simulated_um"]:
            bounds.append(inverter / row["simulated_um"])
            words.append(f"{bounds[-1]:.3g}")
            continue
        bounds.append(None)
        words.append(f"{'under' if edge == 'upper' else 'over'} {inverter / row['bracket_um'][0]:.3g}")
    return bounds, words


def place(value, least, greatest):
    if least is not None and value < least:
        return "below the window, where the feedforward is wide enough to latch the differential state"
    if greatest is not None and value > greatest:
        return "above the window, where the feedforward is too narrow to stop the common-mode latch"
    return "inside the window"


def placement(sizing, rows, name):
    """The design's ratio and the reference ratio against the simulated window at one corner."""
    inner = [row for row in rows if row["corner"] == name and row["outcome"] == "inner"]
    design_um = sizing["devices"]["feedforward_n"]["w"]
    if inner:
        return (f"The ring does not oscillate at the design's own width of {design_um:g} um from the forced "
                f"{listed(EDGE_STARTS[row['edge']].removeprefix('forced_') for row in inner)} start, so neither "
                "ratio can be placed against the window.")
    (least, greatest), (low, high) = window(sizing, rows, name)
    design, reference = ratio(sizing), REFERENCE_RATIO
    if place(design, least, greatest) == place(reference, least, greatest):
        placed = (f"The design's inverter-to-feedforward ratio of {design:.3g} and the reference ratio of "
                  f"{reference:g} lie {place(design, least, greatest)}")
    else:
        placed = (f"The design's inverter-to-feedforward ratio of {design:.3g} lies {place(design, least, greatest)}, "
                  f"and the reference ratio of {reference:g} lies {place(reference, least, greatest)}")
    text = f"{placed}, which runs from a ratio of {low} to {high} in simulation"
    if least is None or greatest is None:
        text += " (under and over mark an edge beyond the ratio of the last width that oscillated)"
    return text + "."


def reach(kind):
    """The far ends of a bracket in words."""
    shares = [f"{share:g}" for share in BRACKETS[kind]]
    words = f"{shares[0]} times the inverter nfet's width"
    if len(shares) > 1:
        words += f" (then {listed(shares[1:])} times, each only where the ring still oscillates at the end before)"
    return words


def rules():
    """How each run is judged, in words."""
    return (f"Each run lasts {ringsim.VERDICT_SETTLE_PERIODS + ringsim.VERDICT_WINDOW_PERIODS} periods at the "
            f"floor frequency and is judged over the last {ringsim.VERDICT_WINDOW_PERIODS}. A ring oscillates with "
            f"at least {ringsim.MIN_CROSSINGS} rising crossings of P0 at half VOSC, a swing of P0 of at least "
            f"{100 * ringsim.SWING_SHARE:g} % of VOSC in both halves of the window and one or more travelling "
            f"edges. It is latched when no node moves by more than {100 * ringsim.STATIC_SHARE:g} % of VOSC and "
            "the nodes form the differential or the common-mode pattern.")


def opening(sizing):
    """The first sentence of the relation's report section, the same in both forms."""
    zero = sizing["bias"]["i_zero_ua"]
    gate = sizing["devices"]["feedforward_p"]["w"] / sizing["devices"]["feedforward_n"]["w"]
    return (f"The ring of design {sizing['design']} is emitted with the feedforward nfet at each width below and "
            f"its pfet at the gate's own ratio of {gate:.3g}, and simulated at the CI corners on an ideal "
            f"{zero:g} uA, the zero-input ring current, into IIN with the bias source off.")


def relation_text(sizing, rows, runs, cpu_s):
    lines = [
        "## Feedforward window",
        "",
        opening(sizing) + f" Each predicted edge has a run {100 * STEP:g} % of its width inside the window and "
        "one as far outside, each started from equal nodes (the operating point, no .ic) and from the latched "
        "pattern of that edge forced on stages 0 and 1 (common-mode for the lower edge, differential for the "
        "upper). The simulated edge is placed by "
        f"{BISECTIONS} bisection steps on the logarithm of the width with the forced start, at the geometric "
        "middle of the last bracket. The brackets run from the design's width down to "
        f"{reach('lower')} for the lower edge and up to {reach('upper')} for the upper edge. An edge meets the "
        f"relation when the simulated edge lies within {100 * TOLERANCE:g} % of its own width of the predicted "
        "edge, both inside runs oscillate and the "
        "forced outside run stays latched in the pattern it was given. The outside run from equal nodes is "
        "shown only, because the oscillation can coexist with a stable latched state. Widths below the kit "
        f"minimum of {kit.MIN_W} um (marked *) are drawn with the gate's narrower device at the minimum and "
        "the inverters and the current scaled up by the same factor.",
        "",
        rules() + " Any other run is undecided and counts neither way.",
    ]
    for name in corners.CI:
        corner = corners.named(name)
        lines += [
            "",
            f"### {name} ({corner.process}, {corner.temp:g} C, {corner.vdd:g} V)",
            "",
            "| edge | predicted (um) | simulated (um) | tolerance (um) | inside (um) | from equal | forced "
            "| outside (um) | from equal | forced | relation |",
            "|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        for row in (row for row in rows if row["corner"] == name):
            start = EDGE_STARTS[row["edge"]]
            cells = []
            for position in ("inside", "outside"):
                found = [row["runs"].get(position, {}).get(begin) for begin in ("equal", start)]
                width = next((f"{record['width_um']:.3g}{mark(record)}" for record in found if record), "none")
                cells += [width] + [record["verdict"] if record else "not run" for record in found]
            tolerance = "none" if row["tolerance_um"] is None else f"{row['tolerance_um']:.3g}"
            verdict = "met" if row["met"] else f"missed ({row['reason']})"
            lines.append(f"| {row['edge']} | {um(row['predicted_um'])} | {um(row['simulated_um'])} | {tolerance} | "
                         + " | ".join(cells) + f" | {verdict} |")

        lines += ["", placement(sizing, rows, name)]
        notes = [f"{row['edge']} edge, {row['note']}" for row in rows if row["corner"] == name and row["note"]]
        if notes:
            lines += ["", "Bisection: " + "; ".join(notes) + "."]
    lines += ["", f"The {runs} ngspice runs took {cpu_s:.0f} s of CPU time, one thread each.", ""]
    return "\n".join(lines)


def run(sizing, edges, folder=FOLDER / "relation", parallel=PARALLEL):
    """The feedforward window against predicted edges at the CI corners. Returns text, met and rows."""
    check_edges(sizing, edges)
    zero = sizing["bias"]["i_zero_ua"]
    bench = Bench(sizing, folder, parallel)

    # the bisections first, because each is a chain of runs
    searches, singles = {}, {}
    for name in corners.CI:
        corner = corners.named(name)
        for edge, start in EDGE_STARTS.items():
            inside, ends = bracket(sizing, edge)
            searches[(name, edge)] = (lambda corner=corner, start=start, inside=inside, ends=ends, edge=edge:
                                      search(bench, corner, zero, start, inside, ends, f"search_{edge}"))
            predicted = edges[name][f"{edge}_um"]
            if predicted is None:
                continue
            sign = 1 if edge == "lower" else -1
            for position, width in (("inside", predicted * (1 + sign * STEP)),
                                    ("outside", predicted * (1 - sign * STEP))):
                for begin in ("equal", start):
                    singles[(name, edge, position, begin)] = (
                        lambda corner=corner, width=width, begin=begin, edge=edge:
                        bench.verdict(width, corner, zero, begin, f"runs_{edge}"))
    results = together(list(searches.values()) + list(singles.values()))
    searched = dict(zip(searches, results[:len(searches)]))
    single = dict(zip(singles, results[len(searches):]))

    rows = []
    for name in corners.CI:
        corner = corners.named(name)
        for edge in EDGE_STARTS:
            runs = {}
            for (corner_name, which, position, begin), record in single.items():
                if (corner_name, which) == (name, edge):
                    runs.setdefault(position, {})[begin] = record
            rows.append(relation_row(sizing, corner, edge, edges[name][f"{edge}_um"], searched[(name, edge)], runs))
    text = relation_text(sizing, rows, len(bench.records), bench.cpu_s())
    return {"text": text, "met": all(row["met"] for row in rows), "rows": rows,
            "runs": len(bench.records), "cpu_s": bench.cpu_s()}


# short form

def band(predicted_um):
    """Narrowest and widest simulated edge that lie within TOLERANCE of their own width of the predicted edge."""
    return predicted_um / (1 + TOLERANCE), predicted_um / (1 - TOLERANCE)


def decisive(sizing, edge, predicted_um):
    """The runs that decide one edge, each as (end of the band, width, start, verdicts that meet the relation).

    The window lies above the lower edge and below the upper one, so the inner end of the band is its wide end
    for the lower edge and its narrow end for the upper edge.
    """
    start = EDGE_STARTS[edge]
    if predicted_um is None:
        _near, ends = bracket(sizing, edge)
        return [("far", ends[-1], start, ("oscillating",))]
    narrow, wide = band(predicted_um)
    inner, outer = (wide, narrow) if edge == "lower" else (narrow, wide)
    return [("inner", inner, "equal", ("oscillating",)),
            ("inner", inner, start, ("oscillating",)),
            ("outer", outer, start, LATCHED[start])]


def short_row(name, edge, predicted_um, decided):
    """One edge at one corner from its decisive runs, each given as (end, verdicts that meet it, record)."""
    reasons = []
    for end, needed, record in decided:
        if not isinstance(record, dict) or record.get("verdict") not in VERDICTS:
            raise FfratioError(f"{name} {edge} edge: the run at the {end} end gave no verdict ({record!r})")
        if record["verdict"] not in needed:
            reasons.append(f"{end} end from {record['start']}, {record['verdict']}")
    return {"corner": name, "edge": edge, "predicted_um": predicted_um,
            "band_um": None if predicted_um is None else band(predicted_um),
            "runs": [record | {"end": end, "needed": list(needed)} for end, needed, record in decided],
            "met": not reasons, "reason": "; ".join(reasons)}


def short_text(sizing, rows, runs, cpu_s):
    lines = [
        "## Feedforward window",
        "",
        opening(sizing) + " A predicted edge meets "
        f"the relation when the simulated edge lies within {100 * TOLERANCE:g} % of its own width of it, that "
        f"is between the predicted width divided by {1 + TOLERANCE:g} and divided by {1 - TOLERANCE:g}. In this "
        "short form each edge is decided by runs at the two ends of that band, and no simulated edge is placed. "
        "At the inner end, inside the window, the ring is started from equal nodes (the operating point, no "
        ".ic) and from the latched pattern of that edge forced on stages 0 and 1 (common-mode for the lower "
        "edge, differential for the upper), and both runs must oscillate. At the outer end the forced run must "
        "stay latched in the pattern it was given. Where no edge is predicted, one forced run at the far end of "
        f"the bracket must oscillate, at {BRACKETS['lower'][-1]:g} times the inverter nfet's width for the "
        f"lower edge and {BRACKETS['upper'][-1]:g} times for the upper edge. Widths below the kit minimum of "
        f"{kit.MIN_W} um (marked *) are drawn with the gate's narrower device at the minimum and the inverters "
        "and the current scaled up by the same factor.",
        "",
        rules() + " Any other run is undecided and misses the relation.",
        "",
        "| corner | edge | predicted (um) | band (um) | relation |",
        "|---|---|---|---|---|",
    ]
    for row in rows:
        span = "none" if row["band_um"] is None else f"{row['band_um'][0]:.3g} to {row['band_um'][1]:.3g}"
        verdict = "met" if row["met"] else f"missed ({row['reason']})"
        lines.append(f"| {row['corner']} | {row['edge']} | {um(row['predicted_um'])} | {span} | {verdict} |")
    lines += [
        "",
        "The verdicts rest on these runs.",
        "",
        "| corner | edge | end | width (um) | start | verdict | needed |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        for record in row["runs"]:
            lines.append(f"| {row['corner']} | {row['edge']} | {record['end']} | "
                         f"{record['width_um']:.3g}{mark(record)} | {record['start']} | {record['verdict']} | "
                         f"{' or '.join(record['needed'])} |")
    lines += ["", "The simulated edges, and the window that they span at each corner, are placed by bisection "
              "in the full form (`make relations`).",
              "", f"The {runs} ngspice runs took {cpu_s:.0f} s of CPU time, one thread each.", ""]
    return "\n".join(lines)


def short(sizing, edges, folder=FOLDER / "short", parallel=PARALLEL):
    """The decisive runs of every edge at the CI corners, as (length, run) pairs for a shared pool, and a
    function that turns their records, in the same order, into text, met and rows."""
    check_edges(sizing, edges)
    zero = sizing["bias"]["i_zero_ua"]
    stages = sizing["stages"]
    bench = Bench(sizing, folder, parallel)
    length = stages * ringsim.verdict_stop(stages, zero * 1e-6) / ringsim.TIME_STEP

    planned, runs = [], []
    for name in corners.CI:
        corner = corners.named(name)
        for edge in EDGE_STARTS:
            predicted = edges[name][f"{edge}_um"]
            for end, width, start, needed in decisive(sizing, edge, predicted):
                planned.append((name, edge, predicted, end, needed))
                runs.append((length, functools.partial(bench.verdict, width, corner, zero, start, edge)))

    def finish(records):
        if len(records) != len(planned):
            raise FfratioError(f"{len(records)} records for the {len(planned)} runs of the short form")
        grouped = {}
        for (name, edge, predicted, end, needed), record in zip(planned, records):
            grouped.setdefault((name, edge, predicted), []).append((end, needed, record))
        rows = [short_row(name, edge, predicted, decided) for (name, edge, predicted), decided in grouped.items()]
        cpu_s = sum(record["cpu_s"] for record in records)
        return {"text": short_text(sizing, rows, len(records), cpu_s), "met": all(row["met"] for row in rows),
                "rows": rows, "runs": len(records), "cpu_s": cpu_s}

    return runs, finish


# over-sized feedforward fault

def fault_width(edges_um):
    """Fault width from the widths that stopped the ring, above the largest by FAULT_MARGIN, rounded up."""
    largest = max(edges_um)
    steps = math.ceil(round(largest * (1 + FAULT_MARGIN) / FAULT_ROUND_UM, 6))
    return round(steps * FAULT_ROUND_UM, 4)


def fault(sizing, folder=FOLDER / "fault", parallel=PARALLEL):
    """The smallest feedforward width that stops the kicked ring at each CI corner, and a fault width above
    them all that is confirmed at the zero-input and full-scale currents."""
    zero = sizing["bias"]["i_zero_ua"]
    full = zero + sizing["bias"]["i_full_scale_ua"]
    bench = Bench(sizing, folder, parallel)
    inside, ends = bracket(sizing, "fault")
    tasks = [lambda corner=corners.named(name): search(bench, corner, zero, "kick", inside, ends, "search")
             for name in corners.CI]
    searched = together(tasks)

    stopped = [result["outside_um"] for result in searched]
    width, confirmed = None, []
    if all(result["outcome"] == "edge" for result in searched):
        width = fault_width(stopped)
        tasks = [lambda corner=corners.named(name), current=current:
                 bench.verdict(width, corner, current, "kick", "confirm")
                 for name in corners.CI for current in (zero, full)]
        confirmed = together(tasks)
    met = width is not None and all(record["verdict"] in LATCHED["kick"] for record in confirmed)
    return {"width_um": width, "met": met, "searched": searched, "confirmed": confirmed, "records": bench.records,
            "runs": len(bench.records), "cpu_s": bench.cpu_s()}


def table_row(record, current=False):
    where = f"{record['corner']} at {record['current_ua']:g} uA" if current else record["corner"]
    return (f"| {where} | {record['width_um']:.3g}{mark(record)} | {record['verdict']} | {record['crossings']} | "
            f"{record['f_mhz']:.2f} | {record['f_nodes_mhz']:.2f} | {record['edges']} | "
            f"{100 * record['spread']:.3g} |")


def fault_text(sizing, result, version, command):
    zero = sizing["bias"]["i_zero_ua"]
    lines = [
        "# Over-sized feedforward fault",
        "",
        f"This report is generated by `{command}` with {version}. It is written again on every run.",
        "",
        f"The ring of design {sizing['design']} is started with the transfer bench's kick (.ic on P0 and N0 "
        f"with an operating point) on an ideal {zero:g} uA into IIN, the bias source off, at the CI corners. The "
        "feedforward nfet width at which the ring stops oscillating is found at each corner by "
        f"{BISECTIONS} bisection steps on the logarithm of the width, from the design's width to "
        f"{BRACKETS['fault'][0]:g} times the inverter nfet's width (or {BRACKETS['fault'][1]:g} times where "
        "the ring is not stopped there). The fault width lies "
        f"{100 * FAULT_MARGIN:g} % above the largest width that stopped the ring, rounded up to "
        f"{FAULT_ROUND_UM:g} um, and must stop the ring at every CI corner at the zero-input and full-scale "
        "currents.",
        "",
        "| corner | oscillates at (um) | stopped at (um) | runs | note |",
        "|---|---|---|---|---|",
    ]
    for searched in result["searched"]:
        lines.append(f"| {searched['corner']} | {searched['inside_um']:.3g} | {um(searched['outside_um'])} | "
                     f"{len(searched['probes'])} | {searched['note'] or 'none'} |")
    lines += [
        "",
        "Every run of the search is listed below. The node rate is the mean rate of rising crossings at half VOSC "
        "of the 48 phase nodes over the window, which also shows an edge that travels too slowly for P0 to "
        "cross three times.",
        "",
        "| corner | width (um) | verdict | P0 crossings | f (MHz) | node rate (MHz) | travelling edges | "
        "largest move (% of VOSC) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    searches = [record for record in result["records"] if record["section"] == "search"]
    for record in sorted(searches, key=lambda record: corners.CI.index(record["corner"])):
        lines.append(table_row(record))
    lines.append("")
    if result["width_um"] is None:
        lines.append("No fault width was chosen, because an edge was not found at every corner.")
    else:
        lines += [f"The fault width is {result['width_um']:g} um, run at both currents.", "",
                  "| corner | width (um) | verdict | P0 crossings | f (MHz) | node rate (MHz) | travelling edges | "
                  "largest move (% of VOSC) |",
                  "|---|---|---|---|---|---|---|---|"]
        for record in result["confirmed"]:
            lines.append(table_row(record, current=True))
        lines += ["", "Every confirming run stops the ring." if result["met"]
                  else "A confirming run does not stop the ring, so the fault width is not confirmed."]
    lines += ["", f"The {result['runs']} ngspice runs took {result['cpu_s']:.0f} s of CPU time, one thread each.", ""]
    return "\n".join(lines)


# skewed crossings of DR24

def crossing_jobs(sizing, netlist, folder):
    zero = sizing["bias"]["i_zero_ua"]
    stages = sizing["stages"]
    jobs, points = [], []
    for name in CROSSINGS:
        corner = corners.named(name)
        for level, current in (("zero", zero), ("full", zero + sizing["bias"]["i_full_scale_ua"])):
            vosc0 = start_voltage(sizing, corner, current)
            for start in CROSSING_STARTS:
                run = ringsim.Run(Path(netlist), stages, corner.process, corner.temp, corner.vdd, current * 1e-6,
                                  ringsim.verdict_stop(stages, current * 1e-6), start, vosc0)
                jobs.append((run, Path(folder) / name / f"{start}_{current:g}ua"))
                points.append((corner, level, current, start, vosc0))
    return jobs, points


def crossings_text(sizing, netlist, points, figures, version, command):
    lines = [
        "# Skewed crossings from latched starts",
        "",
        f"This report is generated by `{command}` with {version}. It is written again on every run.",
        "",
        f"The column netlist {netlist} is simulated at the skewed crossings on an ideal current into IIN with the "
        f"bias source off, at the zero-input and full-scale ring currents of design {sizing['design']}. Each "
        "point starts from the differential and the common-mode latched pattern forced on stages 0 and 1, with "
        "the other phases at half the start voltage, and from equal nodes (the operating point). The start "
        "voltage is the delay model's V_OSC of the design at that corner and current, without wiring. Each run "
        f"lasts {ringsim.VERDICT_SETTLE_PERIODS + ringsim.VERDICT_WINDOW_PERIODS} periods at the floor frequency "
        f"and is judged over the last {ringsim.VERDICT_WINDOW_PERIODS}, by the rules of the feedforward window "
        "relation.",
        "",
        "| corner | process | temp (C) | VDD (V) | current (uA) | start | start V (V) | verdict | f (MHz) | "
        "edges | VOSC (V) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (corner, _level, current, start, vosc0), record in zip(points, figures):
        lines.append(f"| {corner.name} | {corner.process} | {corner.temp:g} | {corner.vdd:g} | {current:g} | {start} | "
                     f"{vosc0:.3f} | {record['verdict']} | {record['f_mhz']:.2f} | {record['edges']} | "
                     f"{record['vosc_v']:.3f} |")
    stopped = [f"{corner.name} at {current:g} uA from {start} ({record['verdict']})"
               for (corner, _level, current, start, _vosc0), record in zip(points, figures)
               if record["verdict"] != "oscillating"]
    lines.append("")
    lines.append("Every run oscillates." if not stopped else f"Runs that do not oscillate: {'; '.join(stopped)}.")
    cpu_s = sum(record["cpu_s"] for record in figures)
    lines += ["", f"The {len(figures)} ngspice runs took {cpu_s:.0f} s of CPU time, one thread each.", ""]
    return "\n".join(lines), not stopped


def crossings(sizing, netlist, folder=FOLDER / "crossings", parallel=PARALLEL):
    jobs, points = crossing_jobs(sizing, netlist, folder)
    figures = ringsim.run_all(jobs, parallel=parallel, judge=True)
    return points, figures


# command

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ringsizer.ffratio",
                                     description="the feedforward window in ngspice")
    parser.add_argument("--design", default="designs/column.toml")
    parser.add_argument("--parallel", type=int, default=PARALLEL)
    commands = parser.add_subparsers(dest="command", required=True)
    relation = commands.add_parser("relation", help="predicted edges against ngspice at the CI corners")
    relation.add_argument("edges", nargs="?", default=str(EDGES))
    commands.add_parser("fault", help="the over-sized feedforward fault width")
    crossing = commands.add_parser("crossings", help="latched starts of an extracted column at the skewed crossings")
    crossing.add_argument("netlist")
    args = parser.parse_args(argv)

    command = f"{COMMAND} {args.command}"
    if args.design != "designs/column.toml":
        command = f"{COMMAND} --design {args.design} {args.command}"
    try:
        kit.models()
        version = ringsim.ngspice_version()
        sizing = size.size(args.design)
        if args.command == "relation":
            command += f" {shown(args.edges)}"
            result = run(sizing, load_edges(args.edges), parallel=args.parallel)
            report = REPORTS / "ffratio.md"
            text = (f"# Feedforward window relation\n\nThis report is generated by `{command}` with {version}. "
                    f"It is written again on every run.\n\n{result['text']}")
            met = result["met"]
        elif args.command == "fault":
            result = fault(sizing, parallel=args.parallel)
            report = REPORTS / "ffratio_fault.md"
            text = fault_text(sizing, result, version, command)
            met = result["met"]
        else:
            command += f" {shown(args.netlist)}"
            points, figures = crossings(sizing, args.netlist, parallel=args.parallel)
            report = REPORTS / "ffratio_crossings.md"
            text, met = crossings_text(sizing, shown(args.netlist), points, figures, version, command)
    except (FfratioError, ringsim.RingsimError, kit.KitError, characterise.TableError,
            emit.EmitError, size.DesignError, model.ModelError) as error:
        print(f"ffratio: {error}", file=sys.stderr)
        return 2
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    print(f"ffratio: {shown(report)}, {'met' if met else 'missed'}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
