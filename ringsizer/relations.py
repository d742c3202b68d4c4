import argparse
import copy
import functools
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from ringsizer import BUILD, ROOT, characterise, corners, emit, ffratio, kit, model, pnratio, ringsim, size

STAGES = (12, 24, 48)
# each pair is (longer ring, shorter ring), whose KCCO ratio is one half for a delay that does not depend on stages
RELATIONS = ((48, 24), (24, 12))
EXPECTED_RATIO = 0.5
# on each ratio, against the model's ratio and against one half
TOLERANCE = 0.05
LEVELS = 3
# the short form's levels, the zero-input and the full-scale ring current
SHORT_LEVELS = 2
# counted crossings at the floor frequency, fewer than the DR11 case takes, because the slope, not the
# frequency to a tenth of a percent, is what the ratios need
WINDOW_CROSSINGS = 4
# The short form's runs last for their crossings at this share of the model's frequency, so a model up to a third
# high still leaves them their crossings, where the floor frequency would run the 48-stage ring twice as long.
MODEL_SHARE = 0.75
CORNER = "tt"

FOLDER = BUILD / "relations"
REPORT = BUILD / "reports" / "relations.md"
FULL_REPORT = BUILD / "reports" / "relations_full.md"
EDGES = BUILD / "latchup" / "column.json"
PENDING = ROOT / "signoff" / "pending"
ROW = "ringsizer:relation:"


class RelationError(Exception):
    pass


def levels(sizing, count=LEVELS):
    """Ring currents in A, equally spaced from the zero-input current to the full-scale current."""
    bias = sizing["bias"]
    zero = bias["i_zero_ua"]
    return np.linspace(zero, zero + bias["i_full_scale_ua"], count) * 1e-6


def slope(currents, frequencies, what):
    currents, frequencies = np.asarray(currents, float), np.asarray(frequencies, float)
    if len(currents) < 2 or len(currents) != len(frequencies) or not np.all(np.isfinite(frequencies)):
        raise RelationError(f"{what}: no least-squares slope from {len(frequencies)} frequencies "
                            f"at {len(currents)} currents")
    value = float(np.polyfit(currents, frequencies, 1)[0])
    if not value > 0:
        raise RelationError(f"{what}: KCCO is {value:.4g} Hz/A, not positive, so no ratio can be formed")
    return value


def predicted(variant, corner, currents):
    frequencies = []
    for current in currents:
        try:
            result = model.ring(variant, corner, float(current), wires=False)
        except Exception as error:
            raise RelationError(f"model.ring failed for {variant['stages']} stages at {current * 1e6:.4g} uA "
                                f"({type(error).__name__}: {error})") from error
        value = result.get("f_hz") if isinstance(result, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RelationError(f"model.ring gave no finite f_hz for {variant['stages']} stages "
                                f"at {current * 1e6:.4g} uA ({result!r})")
        frequencies.append(float(value))
    return frequencies


def deviation(value, reference):
    return value / reference - 1


def check(simulated, modelled):
    """A row for every relation, and the row that deviates most, from KCCO by stage count."""
    rows = []
    for longer, shorter in RELATIONS:
        ratio = simulated[longer] / simulated[shorter]
        model_ratio = modelled[longer] / modelled[shorter]
        against_model = deviation(ratio, model_ratio)
        against_half = deviation(ratio, EXPECTED_RATIO)
        rows.append({
            "relation": f"KCCO({longer})/KCCO({shorter})",
            "simulated": ratio,
            "model": model_ratio,
            "against_model": against_model,
            "against_half": against_half,
            "met": abs(against_model) <= TOLERANCE and abs(against_half) <= TOLERANCE,
        })
    worst = max(rows, key=lambda row: max(abs(row["against_model"]), abs(row["against_half"])))
    return rows, worst


def variants(sizing, folder):
    emitted = {}
    for stages in STAGES:
        variant = copy.deepcopy(sizing)
        variant["stages"] = stages
        cells = Path(folder) / f"s{stages}"
        emitted[stages] = (variant, cells, emit.views(variant, cells))
    return emitted


def listed(values):
    words = [str(value) for value in values]
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def percent(value):
    # adding zero turns a rounded -0.00 into +0.00
    return f"{round(100 * value, 2) + 0:+.2f} %"


def stages_text(sizing, corner, currents, table, rows, several, cpu_s, runs):
    heads = " | ".join(f"{current * 1e6:g} uA" for current in currents)
    if len(currents) == 2:
        setting = ("An ideal current into IIN sets each run, at the zero-input and at the full-scale ring current, "
                   "and the bias source is off. KCCO is the slope of frequency against current between the two, "
                   "from the simulations and from the delay model at the same currents.")
    else:
        setting = (f"An ideal current into IIN sets each run, at {len(currents)} equally spaced levels from the "
                   "zero-input current to the full-scale current, and the bias source is off. KCCO is the "
                   "least-squares slope of frequency against current, from the simulations and from the delay "
                   "model over the same currents.")
    lines = [
        "## Stages relation",
        "",
        f"The column ring of design {sizing['design']} is emitted with {listed(STAGES)} stages and simulated "
        f"at corner {corner.name} ({corner.temp:g} C, {corner.vdd:g} V) with the drawn drain and source areas. "
        f"{setting} Each ratio must lie within {100 * TOLERANCE:g} % of the model's ratio and of one half.",
        "",
        "### Frequency and KCCO",
        "",
        "Frequencies are in MHz and KCCO in MHz/uA.",
        "",
        f"| stages | {heads} | KCCO simulated | KCCO model | edges |",
        "|---|" + "---|" * (len(currents) + 3),
    ]
    for stages, entry in table.items():
        frequencies = " | ".join(f"{value / 1e6:.3f}" for value in entry["f_hz"])
        edges = ", ".join(str(value) for value in sorted(set(entry["edges"])))
        lines.append(f"| {stages} | {frequencies} | {entry['kcco'] * 1e-12:.4f} | "
                     f"{entry['kcco_model'] * 1e-12:.4f} | {edges} |")
    lines += [
        "",
        "### Ratios",
        "",
        "| ratio | simulated | model | against the model | against one half | verdict |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['relation']} | {row['simulated']:.4f} | {row['model']:.4f} | "
                     f"{percent(row['against_model'])} | {percent(row['against_half'])} | "
                     f"{'met' if row['met'] else 'missed'} |")
    if several:
        lines += ["", f"The rings of {listed(several)} stages ran with other than one travelling "
                  "edge, so their frequencies belong to another mode and the relation is missed."]
    if len(currents) < LEVELS:
        lines += ["", f"In this short form the verdict rests on these {runs} runs. The full form (`make relations`) "
                  f"simulates {LEVELS} equally spaced levels."]
    lines += ["", f"The {runs} ngspice runs took {cpu_s:.0f} s of CPU time, one thread each.", ""]
    return "\n".join(lines)


def stage_runs(sizing, folder, level_count, model_hz=None):
    """The runs of the stages relation at level_count ring currents, as (run, folder) pairs, the delay model's
    frequencies of each variant at the same currents, and a function that turns the runs' figures, in the same
    order, and those frequencies into a report section, its verdict with the reasons for a miss, and the views
    written. With the model's frequencies given, each run lasts for its crossings at MODEL_SHARE of them, and
    otherwise at the floor frequency."""
    corner = corners.named(CORNER)
    currents = levels(sizing, level_count)
    crossings = ringsim.SETTLE_CROSSINGS + WINDOW_CROSSINGS

    # variants and their runs, without the runs of an earlier set of levels
    for stale in Path(folder).glob("s*/run_*"):
        shutil.rmtree(stale)
    emitted = variants(sizing, folder)
    jobs = []
    for count, (_variant, cells, _written) in emitted.items():
        for index, current in enumerate(currents):
            run_folder = Path(folder) / f"s{count}" / f"run_{current * 1e6:g}ua"
            stop = (ringsim.stop_time(count, current, crossings) if model_hz is None
                    else crossings / (MODEL_SHARE * model_hz[count][index]))
            jobs.append((ringsim.Run(ringsim.netlist(cells, "sim"), count, corner.process, corner.temp,
                                     corner.vdd, float(current), stop), run_folder))

    def modelled():
        return model_hz or {count: predicted(variant, corner, currents)
                            for count, (variant, _cells, _written) in emitted.items()}

    def finish(figures, model_hz):
        if len(figures) != len(jobs):
            raise RelationError(f"stages: {len(figures)} figures for {len(jobs)} runs")

        # KCCO and the ratios
        table = {}
        for count in emitted:
            mine = [point for (job, _folder), point in zip(jobs, figures) if job.stages == count]
            simulated = [point["f_mhz"] * 1e6 for point in mine]
            table[count] = {
                "f_hz": simulated,
                "edges": [point["edges"] for point in mine],
                "kcco": slope(currents, simulated, f"{count} stages, simulated"),
                "kcco_model": slope(currents, model_hz[count], f"{count} stages, model"),
            }
        rows, worst = check({count: entry["kcco"] for count, entry in table.items()},
                            {count: entry["kcco_model"] for count, entry in table.items()})

        # a ring with more than one travelling edge runs at a multiple of its frequency
        several = [count for count, entry in table.items() if any(value != 1 for value in entry["edges"])]

        cpu_s = sum(point["cpu_s"] for point in figures)
        missed = [row for row in rows if not row["met"]]
        reasons = [f"{row['relation']} = {row['simulated']:.4f} ({percent(row['against_model'])} against the "
                   f"model, {percent(row['against_half'])} against one half)" for row in missed]
        reasons += [f"{count} stages ran with other than one travelling edge" for count in several]
        if reasons:
            reasons[0] = f"worst {worst['relation']}: {reasons[0]}"
        return {"text": stages_text(sizing, corner, currents, table, rows, several, cpu_s, len(jobs)),
                "met": not reasons, "reasons": reasons, "runs": len(jobs), "cpu_s": cpu_s,
                "written": [path for _variant, _cells, paths in emitted.values() for path in paths]}

    return jobs, modelled, finish


def stages(sizing, folder):
    """The stages relation in full, at LEVELS ring currents."""
    jobs, modelled, finish = stage_runs(sizing, folder, LEVELS)
    return finish(ringsim.run_all(jobs), modelled())


def pn_ratio(sizing, folder):
    try:
        result = pnratio.run(sizing, Path(folder) / "pn_ratio", parallel=ringsim.JOBS)
    except pnratio.PnRatioError as error:
        raise RelationError(str(error)) from None
    reasons = [f"{row['corner']}: tool {row['tool']:.3f} against ngspice {row['ngspice']:.3f}"
               for row in result["rows"] if not row["met"]]
    return result | {"reasons": reasons}


def ff_ratio(sizing, folder, edges=EDGES):
    try:
        result = ffratio.run(sizing, ffratio.load_edges(edges), Path(folder) / "ff_ratio", parallel=ringsim.JOBS)
    except ffratio.FfratioError as error:
        raise RelationError(str(error)) from None
    reasons = [f"{row['corner']} {row['edge']} edge" for row in result["rows"] if not row["met"]]
    return result | {"reasons": reasons}


RUNNERS = {"stages": stages, "pn_ratio": pn_ratio, "ff_ratio": ff_ratio}


# short form

def ring_run(run, folder):
    [figures] = ringsim.run_all([(run, folder)], parallel=1)
    return figures


def stages_short(sizing, folder):
    corner = corners.named(CORNER)
    currents = levels(sizing, SHORT_LEVELS)
    model_hz = {}
    for count in STAGES:
        variant = copy.deepcopy(sizing)
        variant["stages"] = count
        model_hz[count] = predicted(variant, corner, currents)
    jobs, modelled, finish = stage_runs(sizing, folder, SHORT_LEVELS, model_hz)
    runs = [(run.stages * run.stop_s / ringsim.TIME_STEP, functools.partial(ring_run, run, run_folder))
            for run, run_folder in jobs]
    return runs, lambda figures: finish(figures, modelled())


def pn_ratio_short(sizing, folder):
    try:
        runs, finish = pnratio.short(sizing, Path(folder) / "pn_ratio")
    except pnratio.PnRatioError as error:
        raise RelationError(str(error)) from None

    def finished(records):
        result = finish(records)
        return result | {"reasons": [f"{row['corner']}: {row['reason']}" for row in result["rows"] if not row["met"]]}

    return runs, finished


def ff_ratio_short(sizing, folder, edges=EDGES):
    try:
        runs, finish = ffratio.short(sizing, ffratio.load_edges(edges), Path(folder) / "ff_ratio",
                                     parallel=ringsim.JOBS)
    except ffratio.FfratioError as error:
        raise RelationError(str(error)) from None

    def finished(records):
        result = finish(records)
        return result | {"reasons": [f"{row['corner']} {row['edge']} edge, {row['reason']}"
                                     for row in result["rows"] if not row["met"]]}

    return runs, finished


SHORT = {"stages": stages_short, "pn_ratio": pn_ratio_short, "ff_ratio": ff_ratio_short}


def pooled(plans, parallel=ringsim.JOBS):
    """The runs of every plan in one pool of at most parallel, the longest first, and the result of each plan.

    A plan is a list of (length, run) pairs and a function that takes the records of its runs in their own
    order. After a failed run no waiting run is started, and the failure is raised.
    """
    entries = [(length, name, index, work) for name, (runs, _finish) in plans.items()
               for index, (length, work) in enumerate(runs)]
    entries.sort(key=lambda entry: entry[0], reverse=True)
    with ThreadPoolExecutor(max_workers=max(1, min(parallel, len(entries)))) as pool:
        futures = {(name, index): pool.submit(work) for _length, name, index, work in entries}
        done, _waiting = wait(futures.values(), return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            pool.shutdown(cancel_futures=True)
            raise failed[0].exception()
    return {name: finish([futures[(name, index)].result() for index in range(len(runs))])
            for name, (runs, finish) in plans.items()}


# report

def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True,
                          stdin=subprocess.DEVNULL).stdout


def revision():
    """The commit that the tree stands at, as git gives it, for the report's first lines."""
    try:
        head = git("rev-parse", "--short", "HEAD").strip()
        changed = git("status", "--porcelain", "--untracked-files=no").strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (git gave no answer)"
    if not re.fullmatch(r"[0-9a-f]{4,40}", head):
        return "an unknown commit (git gave no answer)"
    return f"commit {head} with uncommitted changes" if changed else f"commit {head}"


def preface(full):
    if full:
        return ("This is the full form, which runs the bisections and every stage level that give the simulated "
                "figures. CI runs the short form, in which each relation takes its verdict from the runs at the "
                "ends of its tolerance band alone.")
    return ("This is the short form, which CI runs. Each relation takes its verdict from the fewest ngspice runs "
            "that decide it, and its section names them. The bisections and stage levels that give the "
            "simulated figures run in the full form (`make relations`), whose report is reports/relations.md.")


def open_relations(pending=PENDING):
    """The relations that signoff/pending holds open."""
    try:
        lines = Path(pending).read_text().splitlines()
    except FileNotFoundError:
        raise RelationError(f"{pending}: no pending list") from None
    keys = [line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")]
    return {key.removeprefix(ROW) for key in keys if key.startswith(ROW)}


def run(sizing, folder=FOLDER, report=None, command=None, which=tuple(RUNNERS), pending=PENDING, full=False):
    """Every relation in which, in short form or in full, one report, and a verdict against the pending list.

    A missed relation whose row is pending is printed and passes, because the pending list is where an unmet
    figure stands. A missed relation with no row fails, and so does a met relation whose row is still there.
    The short form runs in folder/short and puts every run of its relations into one pool.
    """
    command = command or f"ringsizer relations {'--full ' if full else ''}designs/{sizing['design']}.toml"
    report = Path(report or (FULL_REPORT if full else REPORT))
    version = ringsim.ngspice_version()
    made_at = revision()
    open_rows = open_relations(pending)
    if full:
        results = {name: RUNNERS[name](sizing, folder) for name in which}
    else:
        plans = {name: SHORT[name](sizing, Path(folder) / "short") for name in which}
        try:
            results = pooled(plans)
        except (pnratio.PnRatioError, ffratio.FfratioError) as error:
            raise RelationError(str(error)) from None

    lines = ["# Reference relations", "",
             f"This report is generated by `{command}` with {version} at {made_at}. It is written again on "
             "every run.", "", preface(full), "",
             "| relation | verdict | row in signoff/pending | ngspice runs | CPU time |",
             "|---|---|---|---|---|"]
    for name, result in results.items():
        lines.append(f"| {name} | {'met' if result['met'] else 'missed'} | "
                     f"{'open' if name in open_rows else 'none'} | {result['runs']} | {result['cpu_s']:.0f} s |")
    lines.append("")
    for result in results.values():
        lines += [result["text"].rstrip("\n"), ""]
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines))

    failures = []
    for name, result in results.items():
        if not result["met"] and name not in open_rows:
            failures.append(f"the {name} relation is missed, " + "; ".join(result["reasons"]))
        if result["met"] and name in open_rows:
            failures.append(f"the {name} relation is met, so its row {ROW}{name} must leave signoff/pending")
    if failures:
        raise RelationError(f"{report}: " + "; ".join(failures))
    written = [path for result in results.values() for path in result.get("written", [])]
    return written + [report]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ringsizer.relations",
                                     description="the reference relations against ngspice")
    parser.add_argument("design", nargs="?", default="designs/column.toml")
    parser.add_argument("--full", action="store_true", help="the bisections and every stage level, outside CI")
    args = parser.parse_args(argv)
    form = "--full " if args.full else ""
    try:
        kit.models()
        paths = run(size.size(args.design), command=f"python -m ringsizer.relations {form}{args.design}",
                    full=args.full)
    except (RelationError, ringsim.RingsimError, kit.KitError, emit.EmitError, size.DesignError,
            model.ModelError, characterise.TableError) as error:
        print(f"relations: {error}", file=sys.stderr)
        return 1
    print(f"relations: {paths[-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
