import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ringsizer import BUILD, ROOT, emit, kit, size, startup
from ringsizer.waves import MIN_CROSSINGS, frequency_mhz, mean_between, rising_crossings

DATA = "ring.txt"
DECK = "ring.sp"
LOG = "ring.log"
VOSC = startup.VOSC
PHASE = "v(p0)"
# the solver's largest step; the relations' short form gave the same verdicts and KCCO ratios at 100 ps as at 20 ps
TIME_STEP = 100e-12
JOBS = os.cpu_count() or 1

# settling is counted in rising crossings of P0, and the window holds every crossing after it
SETTLE_CROSSINGS = 3
WINDOW_CROSSINGS = 8
# a lower bound on the 24-stage ring's frequency per uA, which sets the length of each run
FLOOR_MHZ_PER_UA = 1.2
FLOOR_STAGES = 24

# netlists of a cells folder, with and without drawn drain and source areas
NETLISTS = ("sim", "lvs")

# how a run starts: the transfer bench's kick, the operating point alone, or a latched pattern on two stages
STARTS = ("kick", "equal", "forced_differential", "forced_common")
# levels of P0, P1, N0 and N1 as shares of the start voltage
FORCED = {"forced_differential": (1, 1, 0, 0), "forced_common": (1, 0, 1, 0)}

# a verdict is taken over the last of these counts of periods at the floor frequency, so a ring down to 3/8 of
# its floor frequency still crosses MIN_CROSSINGS times in the window
VERDICT_SETTLE_PERIODS = 8
VERDICT_WINDOW_PERIODS = 8
# a share of VOSC, the most that any node may move over the window and still count as static
STATIC_SHARE = 0.01
# a share of VOSC, the least swing of P0 in each half of the window for an oscillating ring
SWING_SHARE = 0.5

# the DR11 case, the first cut's column ring on ideal currents
CASE_CORNERS = (("tt", 27.0), ("ss", -40.0), ("ff", 85.0))
CASE_VDD = 1.8
CASE_CURRENTS_UA = (20.0, 30.0)
CASE_DESIGN = "designs/column.toml"
COMMAND = ".venv/bin/python -m ringsizer.ringsim"


class RingsimError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    netlist: Path
    stages: int
    process: str
    temp: float
    vdd: float
    current_a: float
    stop_s: float
    start: str = "kick"
    vosc0: float | None = None

    def __post_init__(self):
        if self.start not in STARTS:
            raise RingsimError(f"no start {self.start!r}; the starts are {', '.join(STARTS)}")
        if self.start in FORCED and not (self.vosc0 and self.vosc0 > 0):
            raise RingsimError(f"start {self.start} needs a positive start voltage vosc0, not {self.vosc0!r}")


def netlist(cells, kind):
    if kind not in NETLISTS:
        raise RingsimError(f"no netlist kind {kind!r}; the kinds are {', '.join(NETLISTS)}")
    cells = Path(cells)
    return cells / emit.SIMULATION / f"{emit.TOP}.spice" if kind == "sim" else cells / f"{emit.TOP}.spice"


def stop_time(stages, current_a, crossings=SETTLE_CROSSINGS + WINDOW_CROSSINGS):
    """Run length that holds the given crossings at the floor frequency."""
    floor_hz = FLOOR_MHZ_PER_UA * 1e6 * current_a * 1e6 * FLOOR_STAGES / stages
    return crossings / floor_hz


# kit

def sections(library):
    return set(re.findall(r"^\.lib\s+(\S+)", Path(library).read_text(errors="replace"), re.MULTILINE))


def ngspice_version():
    """The short version name, such as ngspice-45, for the reports."""
    return kit.ngspice_version().split()[0]


# deck

def cycle(stages):
    return [f"v(p{k})" for k in range(stages)] + [f"v(n{k})" for k in range(stages)]


def continued(words, first, per_line=12):
    lines = [" ".join(words[index:index + per_line]) for index in range(0, len(words), per_line)]
    return "\n".join([f"{first} {lines[0]}"] + [f"+ {line}" for line in lines[1:]])


def forced_levels(run):
    """Start voltage of every node of the deck for a forced start, supplies first, then IIN and the phases."""
    levels = {"VDDC": run.vdd, "VSS": 0.0, "IIN": run.vosc0}
    for k in range(run.stages):
        levels[f"P{k}"] = run.vosc0 / 2
        levels[f"N{k}"] = run.vosc0 / 2
    for name, share in zip(("P0", "P1", "N0", "N1"), FORCED[run.start]):
        levels[name] = share * run.vosc0
    return levels


def start_lines(run):
    """The deck's start lines and the option that ends its .tran line."""
    if run.start == "kick":
        return ("* the ring is symmetric, so it is kicked on one phase pair to start it\n"
                f".ic v(P0)={run.vdd / 2:g} v(N0)=0\n"), ""
    if run.start == "equal":
        return "* no initial condition, so the run starts from the operating point with every stage alike\n", ""

    # under uic ngspice starts every node that has no .ic at zero, so every node is listed
    levels = forced_levels(run)
    words = [f"v({name})={value:.6g}" for name, value in levels.items()]
    pattern = "differential" if run.start == "forced_differential" else "common-mode"
    return (f"* stages 0 and 1 forced into the {pattern} latched pattern, the other phases at half VOSC\n"
            + continued(words, ".ic", per_line=8) + "\n"), " uic"


def deck(run, library):
    phases = emit.phases(run.stages)
    current_ua = run.current_a * 1e6
    start, option = start_lines(run)
    title = f"column ring of {run.stages} stages on {current_ua:g} uA into IIN at {run.process}, {run.temp:g} C"
    return f"""{title} and {run.vdd:g} V

.lib {library} {run.process}
.include {Path(run.netlist).resolve()}
.temp {run.temp:g}

* bias source off, so the whole ring current comes from IIN
VDDC VDDC 0 {run.vdd:g}
VSS VSS 0 0
IRING VDDC IIN {current_ua:g}u

{continued(["VDDC", "VSS", "VDDC", "IIN"] + phases, "xdut")}
+ {emit.TOP}

{start}
.tran {TIME_STEP:g} {run.stop_s:.6g} 0 {TIME_STEP:g}{option}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
{continued([VOSC] + cycle(run.stages), "wrdata " + DATA)}
rusage time
.endc

.end
"""


def prepare(run, folder):
    library, _spinit = kit.models()
    if run.process not in sections(library):
        raise RingsimError(f"{library} has no section {run.process!r}")
    if not Path(run.netlist).is_file():
        raise RingsimError(f"{run.netlist}: no such netlist; emit the cells first")
    folder = Path(folder)
    kit.run_folder(folder)
    (folder / DATA).unlink(missing_ok=True)
    (folder / DECK).write_text(deck(run, library))
    return folder


# measurement

def read(path, stages):
    return kit.read_columns(path, ["time", VOSC] + cycle(stages), RingsimError)


def edges(columns, start, stages):
    """Median count of travelling edges around a ring of any length, by the rule of startup.edges."""
    time = columns["time"]
    after = time >= start
    threshold = columns[VOSC][after] / 2
    above = np.array([columns[name][after] > threshold for name in cycle(stages)])
    changes = np.count_nonzero(above != np.roll(above, -1, axis=0), axis=0)
    return int(np.median(changes)) // 2


def measure(columns, stages, source="the run"):
    time = columns["time"]
    level = mean_between(time, columns[VOSC], time[0], time[-1]) / 2
    crossings = rising_crossings(time, columns[PHASE], level)
    counted = crossings[SETTLE_CROSSINGS:]
    if len(counted) < MIN_CROSSINGS:
        raise RingsimError(f"{source}: {len(crossings)} rising crossings of P0 in {time[-1] * 1e9:.4g} ns, "
                           f"so the window after {SETTLE_CROSSINGS} holds fewer than {MIN_CROSSINGS}; "
                           "the ring stopped or ran below its floor frequency")
    figures = {
        "f_mhz": frequency_mhz(counted),
        "vosc_v": mean_between(time, columns[VOSC], counted[0], counted[-1]),
        "edges": edges(columns, counted[0], stages),
        "crossings": len(counted),
        "window_ns": (counted[0] * 1e9, counted[-1] * 1e9),
    }
    if not all(math.isfinite(value) for value in (figures["f_mhz"], figures["vosc_v"])):
        raise RingsimError(f"{source}: a figure came out not finite")
    return figures


def measure_folder(folder, stages):
    path = Path(folder) / DATA
    return measure(read(path, stages), stages, path)


def pattern(levels, threshold):
    """Count of changes of side around the cycle P0..P23, N0..N23 and back to P0."""
    above = np.asarray(levels) > threshold
    return int(np.count_nonzero(above != np.roll(above, -1)))


def verdict(columns, stages, start, source="the run"):
    """Verdict of a run from its phases and VOSC after time start, with the figures it rests on."""
    time = columns["time"]
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise RingsimError(f"{source}: the run ends at {time[-1] * 1e9:.4g} ns, before its window opens "
                           f"at {start * 1e9:.4g} ns")
    end = time[-1]
    vosc = float(mean_between(time, columns[VOSC], start, end))
    if not vosc > 0:
        raise RingsimError(f"{source}: VOSC is {vosc:.4g} V over the window, not positive")
    names = cycle(stages)
    waves = np.array([columns[name][after] for name in [VOSC] + names])
    spread = float(np.max(np.ptp(waves, axis=1))) / vosc

    # oscillating: enough crossings, still going at the end, and a full swing in both halves of the window
    crossings = rising_crossings(time, columns[PHASE], vosc / 2)
    counted = crossings[crossings >= start]
    middle = (start + end) / 2
    halves = [columns[PHASE][after & (time < middle)], columns[PHASE][time >= middle]]
    swing = min(float(np.ptp(half)) if len(half) else 0.0 for half in halves) / vosc
    found = edges(columns, start, stages)
    # the rate of rising crossings per phase node also shows an edge too slow for P0 to cross often enough
    passes = sum(len(rising_crossings(time[after], columns[name][after], vosc / 2)) for name in names)
    figures = {"vosc_v": vosc, "crossings": len(counted), "edges": found, "spread": spread, "swing": swing,
               "f_mhz": float(frequency_mhz(counted)), "changes": None,
               "f_nodes_mhz": float(passes / len(names) / (end - start) / 1e6)}
    if len(counted) >= MIN_CROSSINGS:
        going = end - counted[-1] <= 2 * float(np.max(np.diff(counted)))
        if going and swing >= SWING_SHARE and found >= 1:
            return figures | {"verdict": "oscillating"}
        return figures | {"verdict": "undecided"}

    # latched: every node static, then the side of each node at the end of the run
    if spread > STATIC_SHARE:
        return figures | {"verdict": "undecided"}
    changes = pattern([columns[name][-1] for name in names], vosc / 2)
    figures["changes"] = changes
    if changes == 2:
        return figures | {"verdict": "latched_differential"}
    if changes == 2 * stages:
        return figures | {"verdict": "latched_common"}
    return figures | {"verdict": "undecided"}


def verdict_stop(stages, current_a):
    return stop_time(stages, current_a, VERDICT_SETTLE_PERIODS + VERDICT_WINDOW_PERIODS)


def window_start(run):
    """Time at which the verdict's window opens, as a share of the run's length.

    A run of a sizing scaled up at a current scaled with it is set by the unscaled current, so the window is
    taken from the length alone.
    """
    return run.stop_s * VERDICT_SETTLE_PERIODS / (VERDICT_SETTLE_PERIODS + VERDICT_WINDOW_PERIODS)


def judge_folder(run, folder):
    path = Path(folder) / DATA
    return verdict(read(path, run.stages), run.stages, window_start(run), path)


# runs

def simulate(run, folder):
    """One ngspice run in its own folder. Returns its CPU seconds."""
    return kit.batch(folder, DECK, LOG, RingsimError)


def run_all(jobs, parallel=JOBS, judge=False):
    """Figures of every (run, folder) pair, with cpu_s added. Runs go side by side, at most parallel at once.

    With judge, each run gives its verdict and the figures behind it instead of a frequency that must exist.
    """
    for run, folder in jobs:
        prepare(run, folder)

    def one(job):
        run, folder = job
        seconds = simulate(run, folder)
        figures = judge_folder(run, folder) if judge else measure_folder(folder, run.stages)
        # the waveforms of 48 phases run to about 20 MB a run, and signoff copies a project of over 3 GB in part
        (Path(folder) / DATA).unlink()
        return figures | {"cpu_s": seconds}

    # the longest runs start first, so that the last ones to finish are short
    with ThreadPoolExecutor(max_workers=max(1, min(parallel, JOBS))) as pool:
        length = [run.stages * run.stop_s for run, _folder in jobs]
        order = sorted(range(len(jobs)), key=length.__getitem__, reverse=True)
        futures = {index: pool.submit(one, jobs[index]) for index in order}
        return [futures[index].result() for index in range(len(jobs))]


# DR11 case

def case_points():
    return [(process, temp, CASE_VDD, current, kind)
            for kind in NETLISTS for process, temp in CASE_CORNERS for current in CASE_CURRENTS_UA]


def point_name(process, temp, vdd, current_ua, kind):
    return f"{process}_{temp:g}c_{vdd:g}v_{current_ua:g}ua_{kind}".replace("-", "m")


def case_jobs(sizing, cells, runs):
    jobs = []
    for process, temp, vdd, current_ua, kind in case_points():
        run = Run(netlist(cells, kind), sizing["stages"], process, temp, vdd, current_ua * 1e-6,
                  stop_time(sizing["stages"], current_ua * 1e-6))
        jobs.append((run, Path(runs) / point_name(process, temp, vdd, current_ua, kind)))
    return jobs


def case_text(sizing, results, version, command):
    lines = [
        f"# generated by {command} with {version}",
        "# column ring fed by an ideal current into IIN, VBP tied to VDDC, kicked on P0 and N0",
        "# netlist sim carries the drawn drain and source areas, netlist lvs carries none",
        "",
        "[ring]",
        f"stages = {sizing['stages']}",
        f"settle_crossings = {SETTLE_CROSSINGS}",
        f"time_step_ps = {TIME_STEP * 1e12:g}",
        "",
    ]
    for role, device in sizing["devices"].items():
        lines += [f"[ring.devices.{role}]", f'model = "{device["model"]}"',
                  f"w = {device['w']}", f"l = {device['l']}", f"nf = {device['nf']}", ""]
    for (process, temp, vdd, current_ua, kind), (run, _folder), figures in results:
        lines += [
            "[[point]]",
            f'process = "{process}"',
            f"temp = {temp:g}",
            f"vdd = {vdd:g}",
            f"current_ua = {current_ua:g}",
            f'netlist = "{kind}"',
            f"stop_ns = {run.stop_s * 1e9:.6g}",
            f"f_mhz = {figures['f_mhz']:.4f}",
            f"vosc_v = {figures['vosc_v']:.4f}",
            f"edges = {figures['edges']}",
            "",
        ]
    return "\n".join(lines)


def load_case(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            case = tomllib.load(handle)
    except FileNotFoundError:
        raise RingsimError(f"{path}: no such case file") from None
    except tomllib.TOMLDecodeError as error:
        raise RingsimError(f"{path}: garbled case file ({error})") from None

    points = {}
    for index, point in enumerate(case.get("point", [])):
        try:
            key = (point["process"], float(point["temp"]), float(point["vdd"]), float(point["current_ua"]),
                   point["netlist"])
            figures = {"stop_ns": float(point["stop_ns"]), "f_mhz": float(point["f_mhz"]),
                       "vosc_v": float(point["vosc_v"]), "edges": int(point["edges"])}
        except (KeyError, TypeError, ValueError) as error:
            raise RingsimError(f"{path}: point {index + 1} is incomplete or garbled ({error})") from None
        points[key] = figures
    missing = [point_name(*key) for key in case_points() if key not in points]
    if missing:
        raise RingsimError(f"{path}: no point {', '.join(missing)}")
    if "ring" not in case or "devices" not in case["ring"]:
        raise RingsimError(f"{path}: no [ring] table with its devices")
    return case["ring"], points


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ringsizer.ringsim",
                                     description="column ring on ideal currents, the DR11 case")
    parser.add_argument("out", help="case file to write")
    parser.add_argument("--design", default=CASE_DESIGN)
    args = parser.parse_args(argv)

    out = Path(args.out).resolve()
    command = f"{COMMAND} {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}"
    if args.design != CASE_DESIGN:
        command += f" --design {args.design}"
    try:
        kit.models()
        version = ngspice_version()
        sizing = size.size(args.design)
        cells = BUILD / "ringsim" / "cells"
        emit.views(sizing, cells)
        jobs = case_jobs(sizing, cells, BUILD / "ringsim" / "runs")
        figures = run_all(jobs)
    except (RingsimError, kit.KitError, emit.EmitError, size.DesignError) as error:
        print(f"ringsim: {error}", file=sys.stderr)
        return 1

    results = list(zip(case_points(), jobs, figures))
    for (process, temp, vdd, current_ua, kind), _job, point in results:
        print(f"{process:>3} {temp:>5g} C {current_ua:>4g} uA {kind}: {point['f_mhz']:.4f} MHz, "
              f"VOSC {point['vosc_v']:.4f} V, {point['edges']} edge(s), {point['crossings']} crossings, "
              f"{point['cpu_s']:.1f} s CPU")
    print(f"CPU time of the runs: {sum(point['cpu_s'] for point in figures):.1f} s")
    out.write_text(case_text(sizing, results, version, command))
    print(f"ringsim: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
