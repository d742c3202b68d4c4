import argparse
import copy
import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np

from ringsizer import BUILD, ROOT, characterise, corners, emit, predict, ringsim, size

STAGES = (12, 24, 48)
# each pair is (longer ring, shorter ring), whose KCCO ratio is one half for a delay that does not depend on stages
RELATIONS = ((48, 24), (24, 12))
EXPECTED_RATIO = 0.5
# on each ratio, against the model's ratio and against one half
TOLERANCE = 0.05
LEVELS = 3
# counted crossings at the floor frequency, fewer than the DR11 case takes, because the slope, not the
# frequency to a tenth of a percent, is what the ratios need
WINDOW_CROSSINGS = 4
CORNER = "tt"

FOLDER = BUILD / "relations"
REPORT = BUILD / "reports" / "relations.md"
EDGES = BUILD / "latchup" / "column.json"
PENDING = ROOT / "signoff" / "pending"
ROW = "ringsizer:relation:"


class RelationError(Exception):
    pass


def levels(sizing):
    """Ring currents in A, equally spaced from the zero-input current to the full-scale current."""
    bias = sizing["bias"]
    zero = bias["i_zero_ua"]
    return np.linspace(zero, zero + bias["i_full_scale_ua"], LEVELS) * 1e-6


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
            result = predict.ring(variant, corner, float(current), wires=False)
        except Exception as error:
            raise RelationError(f"predict.ring failed for {variant['stages']} stages at {current * 1e6:.4g} uA "
                                f"({type(error).__name__}: {error})") from error
        value = result.get("f_hz") if isinstance(result, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RelationError(f"predict.ring gave no finite f_hz for {variant['stages']} stages "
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
        emitted[stages] = (variant, cells, emit.run(variant, cells=cells))
    return emitted


def listed(values):
    words = [str(value) for value in values]
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def percent(value):
    # adding zero turns a rounded -0.00 into +0.00
    return f"{round(100 * value, 2) + 0:+.2f} %"


def stages_text(sizing, corner, currents, table, rows, several, cpu_s, runs):
    heads = " | ".join(f"{current * 1e6:g} uA" for current in currents)
    lines = [
        "## Stages relation",
        "",
        f"The column ring of design {sizing['design']} is emitted with {listed(STAGES)} stages and simulated "
        f"at corner {corner.name} ({corner.temp:g} C, {corner.vdd:g} V) with the drawn drain and source areas. "
        f"An ideal current into IIN sets each run, at {len(currents)} equally spaced levels from the zero-input "
        "current to the full-scale current, and the bias source is off. KCCO is the least-squares slope of "
        "frequency against current, from the simulations and from the delay model over the same currents. "
        f"Each ratio must lie within {100 * TOLERANCE:g} % of the model's ratio and of one half.",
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
    lines += ["", f"The {runs} ngspice runs took {cpu_s:.0f} s of CPU time, one thread each.", ""]
    return "\n".join(lines)


def stages(sizing, folder):
    """The stages relation: a report section, its verdict with the reasons for a miss, and the views written."""
    corner = corners.named(CORNER)
    currents = levels(sizing)

    # variants and their runs, without the runs of an earlier set of levels
    for stale in Path(folder).glob("s*/run_*"):
        shutil.rmtree(stale)
    emitted = variants(sizing, folder)
    jobs = []
    for count, (_variant, cells, _written) in emitted.items():
        for current in currents:
            run_folder = Path(folder) / f"s{count}" / f"run_{current * 1e6:g}ua"
            jobs.append((ringsim.Run(ringsim.netlist(cells, "sim"), count, corner.process, corner.temp,
                                     corner.vdd, float(current),
                                     ringsim.stop_time(count, current, ringsim.SETTLE_CROSSINGS + WINDOW_CROSSINGS)),
                         run_folder))
    figures = ringsim.run_all(jobs)

    # KCCO and the ratios
    table = {}
    for count, (variant, _cells, _written) in emitted.items():
        mine = [point for (job, _folder), point in zip(jobs, figures) if job.stages == count]
        simulated = [point["f_mhz"] * 1e6 for point in mine]
        modelled = predicted(variant, corner, currents)
        table[count] = {
            "f_hz": simulated,
            "edges": [point["edges"] for point in mine],
            "kcco": slope(currents, simulated, f"{count} stages, simulated"),
            "kcco_model": slope(currents, modelled, f"{count} stages, model"),
        }
    rows, worst = check({count: entry["kcco"] for count, entry in table.items()},
                        {count: entry["kcco_model"] for count, entry in table.items()})

    # a ring with more than one travelling edge runs at a multiple of its frequency
    several = [count for count, entry in table.items() if any(value != 1 for value in entry["edges"])]

    cpu_s = sum(point["cpu_s"] for point in figures)
    missed = [row for row in rows if not row["met"]]
    reasons = [f"{row['relation']} = {row['simulated']:.4f} ({percent(row['against_model'])} against the model, "
               f"{percent(row['against_half'])} against one half)" for row in missed]
    reasons += [f"{count} stages ran with other than one travelling edge" for count in several]
    if reasons:
        reasons[0] = f"worst {worst['relation']}: {reasons[0]}"
    return {"text": stages_text(sizing, corner, currents, table, rows, several, cpu_s, len(jobs)),
            "met": not reasons, "reasons": reasons, "runs": len(jobs), "cpu_s": cpu_s,
            "written": [path for _variant, _cells, paths in emitted.values() for path in paths]}


def pn_ratio(sizing, folder):
    from ringsizer import pnratio
    try:
        result = pnratio.run(sizing, Path(folder) / "pn_ratio", parallel=ringsim.JOBS)
    except pnratio.PnRatioError as error:
        raise RelationError(str(error)) from None
    reasons = [f"{row['corner']}: tool {row['tool']:.3f} against ngspice {row['ngspice']:.3f}"
               for row in result["rows"] if not row["met"]]
    return result | {"reasons": reasons}


def ff_ratio(sizing, folder, edges=EDGES):
    from ringsizer import ffratio
    try:
        result = ffratio.run(sizing, ffratio.load_edges(edges), Path(folder) / "ff_ratio", parallel=ringsim.JOBS)
    except ffratio.FfratioError as error:
        raise RelationError(str(error)) from None
    reasons = [f"{row['corner']} {row['edge']} edge" for row in result["rows"] if not row["met"]]
    return result | {"reasons": reasons}


RUNNERS = {"stages": stages, "pn_ratio": pn_ratio, "ff_ratio": ff_ratio}


def open_relations(pending=PENDING):
    """The relations that signoff/pending holds open."""
    try:
        lines = Path(pending).read_text().splitlines()
    except FileNotFoundError:
        raise RelationError(f"{pending}: no pending list") from None
    keys = [line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")]
    return {key.removeprefix(ROW) for key in keys if key.startswith(ROW)}


def run(sizing, folder=FOLDER, report=REPORT, command=None, which=tuple(RUNNERS), pending=PENDING):
    """Every relation in which, one report, and a verdict against the pending list.

    A missed relation whose row is pending is printed and passes, because the pending list is where an unmet
    figure stands. A missed relation with no row fails, and so does a met relation whose row is still there.
    """
    command = command or f"ringsizer relations designs/{sizing['design']}.toml"
    version = ringsim.ngspice_version()
    open_rows = open_relations(pending)
    results = {name: RUNNERS[name](sizing, folder) for name in which}

    lines = ["# Reference relations", "",
             f"This report is generated by `{command}` with {version}. It is written again on every run.", "",
             "| relation | verdict | row in signoff/pending | ngspice runs | CPU time |",
             "|---|---|---|---|---|"]
    for name, result in results.items():
        lines.append(f"| {name} | {'met' if result['met'] else 'missed'} | "
                     f"{'open' if name in open_rows else 'none'} | {result['runs']} | {result['cpu_s']:.0f} s |")
    lines.append("")
    for result in results.values():
        lines += [result["text"].rstrip("\n"), ""]
    report = Path(report)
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
    parser = argparse.ArgumentParser(prog="python -m ringsizer.relations", description="stages relation of KCCO")
    parser.add_argument("design", nargs="?", default="designs/column.toml")
    args = parser.parse_args(argv)
    try:
        characterise.kit()
        paths = run(size.size(args.design), command=f"ringsizer relations {args.design}")
    except (RelationError, ringsim.RingsimError, characterise.CharacteriseError, emit.EmitError, size.DesignError,
            predict.PredictError, characterise.TableError) as error:
        print(f"relations: {error}", file=sys.stderr)
        return 1
    print(f"relations: {paths[-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
