import argparse
import functools
import math
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ringsizer import BUILD, ROOT, characterise, corners, kit, model, size
from ringsizer.waves import falling_crossings, rising_crossings

FOLDER = BUILD / "relations" / "pn_ratio"
DECK = "chain.sp"
DATA = "chain.txt"
LOG = "chain.log"

# on the tool's ratio against ngspice's, at every corner
TOLERANCE = 0.20
# the reference's ratio, shown beside both and never a limit
REFERENCE_RATIO = 2.0
CORNERS = corners.CI
PARALLEL = 3

# chain of identical inverters, measured at an inner stage whose load is itself loaded
CHAIN = 6
MEASURED = 4

# input pulse and run, in s
FIRST_EDGE = 1e-9
RAMP = 50e-12
WIDTH = 20e-9
STOP = 40e-9
MAX_STEP = 5e-12

# pfet width bracket (um) and its bisections, with geometric midpoints because the bracket spans a factor
# of 57; ten steps leave the width within 0.2 %
BRACKET = (0.42, 24.0)
BISECTIONS = 10

# the kit symbol's default diffusions, which emit's simulation netlist carries for every device
DIFFUSIONS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
              "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
              "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")


class PnRatioError(Exception):
    pass


def one_line(error):
    lines = str(error).strip().splitlines()
    return lines[0] if lines else type(error).__name__


# the tool's ratio

def resistance(table, entry, vosc):
    """On-resistance per unit width (ohm um) at V_GS = vosc, body at source, near V_DS = 0.

    The chord V_DS / I_D at the table's first V_DS step is taken rather than 1/gds, because id is the
    terminal current itself, while the stored gds at V_DS = 0 can lie above the slope of the terminal current.
    """
    width = entry["w"] / entry["nf"]
    vds = float(table.axes["vds"][1])
    current = table.lookup("id", w=width, l=entry["l"], vgs=vosc, vds=vds, vsb=0.0)
    if not current > 0:
        raise PnRatioError(f"{table.file}: id is {current:.4g} A at vgs {vosc:.4g} V and vds {vds:g} V, "
                           "so there is no on-resistance")
    return vds * width / current


def tool_ratio(sizing, corner, vosc):
    """PMOS-to-NMOS width ratio for equal on-resistance, and both resistances (ohm um)."""
    found = {}
    for role in ("inverter_n", "inverter_p"):
        entry = sizing["devices"][role]
        try:
            table = characterise.load(entry["model"], corner.process, corner.temp)
            found[role] = resistance(table, entry, vosc)
        except characterise.TableError as error:
            raise PnRatioError(one_line(error)) from None
    return {"ratio": found["inverter_p"] / found["inverter_n"],
            "r_n": found["inverter_n"], "r_p": found["inverter_p"]}


def supply(sizing, corner):
    """The delay model's V_OSC at the mid-scale ring current."""
    current = sizing["bias"]["i_mid_ua"] * 1e-6
    try:
        return float(model.ring(sizing, corner, current)["vosc_v"])
    except (model.ModelError, characterise.TableError) as error:
        raise PnRatioError(f"pn_ratio {corner.name}: no model V_OSC at {current * 1e6:g} uA "
                           f"({one_line(error)})") from None


# the chain deck

def device(name, drain, gate, source, entry, width):
    return (f"{name} {drain} {gate} {source} {source} {entry['model']} L={entry['l']:g} W={width:.6g} "
            f"nf={entry['nf']} {DIFFUSIONS}")


def deck(sizing, corner, vosc, width, library):
    nfet, pfet = sizing["devices"]["inverter_n"], sizing["devices"]["inverter_p"]
    lines = [f"chain of {CHAIN} inverters, pfet {width:.6g} um against nfet {nfet['w']:g} um, "
             f"at {corner.name} and {vosc:.6g} V",
             "",
             f".lib {library} {corner.process}",
             f".temp {corner.temp:g}",
             "",
             f"VOSC vosc 0 {vosc:.6g}",
             "VSS vss 0 0",
             f"VIN a0 0 pulse(0 {vosc:.6g} {FIRST_EDGE:g} {RAMP:g} {RAMP:g} {WIDTH:g} {2 * STOP:g})",
             ""]
    for stage in range(1, CHAIN + 1):
        lines.append(device(f"xp{stage}", f"a{stage}", f"a{stage - 1}", "vosc", pfet, width))
        lines.append(device(f"xn{stage}", f"a{stage}", f"a{stage - 1}", "vss", nfet, nfet["w"]))
    lines += ["",
              f".tran 1p {STOP:g} 0 {MAX_STEP:g}",
              "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=10",
              f"save v(a{MEASURED - 1}) v(a{MEASURED})",
              "run",
              f"wrdata {DATA} v(a{MEASURED - 1}) v(a{MEASURED})",
              "rusage time",
              ".endc",
              "",
              ".end"]
    return "\n".join(lines) + "\n"


def prepare(sizing, corner, vosc, width, folder):
    folder = Path(folder)
    library = kit.run_folder(folder)
    (folder / DATA).unlink(missing_ok=True)
    (folder / DECK).write_text(deck(sizing, corner, vosc, width, library))
    return folder


def simulate(folder):
    """One ngspice run in its own folder. Returns its CPU seconds."""
    return kit.batch(folder, DECK, LOG, PnRatioError)


# delay measurement

def delays(time, source, load, level, where="the run"):
    """Rise and fall delays (s) of the stage from node source to node load, at the given level.

    The rise delay runs from the falling crossing of the input to the rising crossing of the output, and
    the fall delay the other way round. Each node must cross exactly once each way.
    """
    edges = {}
    for node, wave in (("input", source), ("output", load)):
        up, down = rising_crossings(time, wave, level), falling_crossings(time, wave, level)
        if len(up) != 1 or len(down) != 1:
            raise PnRatioError(f"{where}: the {node} crosses {level:.4g} V {len(up)} times rising and "
                               f"{len(down)} times falling, expected once each")
        edges[node] = (float(up[0]), float(down[0]))
    rise = edges["output"][0] - edges["input"][1]
    fall = edges["output"][1] - edges["input"][0]
    if not (rise > 0 and fall > 0):
        raise PnRatioError(f"{where}: the output does not follow the input "
                           f"(rise {rise * 1e12:.4g} ps, fall {fall * 1e12:.4g} ps)")
    return rise, fall


def measure_folder(folder, vosc):
    path = Path(folder) / DATA
    source, load = f"v(a{MEASURED - 1})", f"v(a{MEASURED})"
    columns = kit.read_columns(path, ["time", source, load], PnRatioError)
    return delays(columns["time"], columns[source], columns[load], vosc / 2, path)


# the bisection

def bisect(difference, low=BRACKET[0], high=BRACKET[1], steps=BISECTIONS, where="the bisection"):
    """The root of a monotonic difference between low and high, after a fixed count of halvings."""
    at_low, at_high = difference(low), difference(high)
    if not at_low * at_high < 0:
        raise PnRatioError(f"{where}: the difference is {at_low:.4g} at {low:g} and {at_high:.4g} at {high:g}, "
                           "so the root lies outside the bracket")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        at_middle = difference(middle)
        if (at_middle > 0) == (at_low > 0):
            low, at_low = middle, at_middle
        else:
            high, at_high = middle, at_middle
    return math.sqrt(low * high)


def chain_run(sizing, corner, vosc, width, folder):
    """One chain run at a pfet width in its own folder: the width, both delays and the CPU seconds."""
    prepare(sizing, corner, vosc, width, folder)
    cpu_s = simulate(folder)
    rise, fall = measure_folder(folder, vosc)
    return {"w_p_um": width, "rise_s": rise, "fall_s": fall, "cpu_s": cpu_s, "folder": folder}


def simulated_width(sizing, corner, vosc, folder):
    """The pfet width (um) for equal rise and fall delay, and every run of its bisection."""
    corner_folder = Path(folder) / corner.name
    shutil.rmtree(corner_folder, ignore_errors=True)
    runs = []

    # rise minus fall delay, which falls as the pfet widens
    def difference(width):
        runs.append(chain_run(sizing, corner, vosc, width, corner_folder / f"run_{len(runs):02d}"))
        return runs[-1]["rise_s"] - runs[-1]["fall_s"]

    width = bisect(difference, where=f"{corner_folder} (rise minus fall delay in s against pfet width in um)")
    return width, runs


# the relation

def deviation(value, reference):
    return value / reference - 1


def row(corner, vosc, tool, width, w_n, runs):
    ratio = width / w_n
    against = deviation(tool["ratio"], ratio)
    return {"corner": corner, "vosc_v": vosc, "tool": tool["ratio"], "r_n_ohm_um": tool["r_n"],
            "r_p_ohm_um": tool["r_p"], "ngspice": ratio, "w_p_um": width, "deviation": against,
            "tool_against_reference": deviation(tool["ratio"], REFERENCE_RATIO),
            "ngspice_against_reference": deviation(ratio, REFERENCE_RATIO),
            "met": abs(against) <= TOLERANCE, "runs": len(runs), "cpu_s": sum(run["cpu_s"] for run in runs)}


def listed(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def percent(value):
    # adding zero turns a rounded -0.0 into +0.0
    return f"{round(100 * value, 1) + 0:+.1f} %"


def introduction(sizing):
    """The opening sentences of the relation's report section, the same in both forms."""
    nfet = sizing["devices"]["inverter_n"]
    return (f"The PMOS-to-NMOS width ratio of the ring's inverters in design {sizing['design']} is found two ways "
            f"at each corner, with the inverters' supply at the delay model's V_OSC for the mid-scale ring current "
            f"of {sizing['bias']['i_mid_ua']:g} uA. The tool's ratio is the ratio of the pfet's to the nfet's "
            "on-resistance per unit width at V_GS = V_OSC and the body at the source, each device at its own width "
            "and length, taken from the device tables as V_DS / I_D at the first V_DS step. ngspice's ratio is the "
            f"pfet width, over the nfet's {nfet['w']:g} um, at which a chain of {CHAIN} identical inverters, each "
            f"loaded by the next and driven by a ramp, has equal rise and fall delays at stage {MEASURED}, "
            "measured at half the supply.")


def report_text(sizing, rows, version, folder):
    runs = sum(entry["runs"] for entry in rows)
    cpu_s = sum(entry["cpu_s"] for entry in rows)
    missed = [entry["corner"] for entry in rows if not entry["met"]]
    lines = [
        "## P/N ratio",
        "",
        introduction(sizing) + " "
        f"The width is found by {BISECTIONS} bisections between {BRACKET[0]:g} and "
        f"{BRACKET[1]:g} um, with the drawn drain and source areas of the simulation netlist. The relation is met "
        f"when the tool's ratio lies within {100 * TOLERANCE:g} % of ngspice's at every corner. The ratio of "
        f"{REFERENCE_RATIO:g} from the reference, Time-Based Analog Signal Processing (chapter 3), is shown "
        "beside both and is not a limit.",
        "",
        "| corner | V_OSC (V) | tool | ngspice | deviation | reference | tool against reference | "
        "ngspice against reference | verdict |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in rows:
        lines.append(f"| {entry['corner']} | {entry['vosc_v']:.4f} | {entry['tool']:.3f} | {entry['ngspice']:.3f} | "
                     f"{percent(entry['deviation'])} | {REFERENCE_RATIO:g} | "
                     f"{percent(entry['tool_against_reference'])} | {percent(entry['ngspice_against_reference'])} | "
                     f"{'met' if entry['met'] else 'missed'} |")
    lines.append("")
    if missed:
        lines.append(f"The relation is missed at {listed(missed)}.")
    else:
        lines.append("The relation is met at every corner.")
    place = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    lines += ["", f"The {runs} ngspice runs ({version}) took {cpu_s:.0f} s of CPU time, one thread each, "
              f"each run in its own folder under {place}.", ""]
    return "\n".join(lines)


def run(sizing, folder=FOLDER, parallel=PARALLEL):
    """The tool's ratio against ngspice's at every corner, as a report section, a verdict and its rows."""
    try:
        kit.models()
        version = kit.ngspice_version().split()[0]
    except kit.KitError as error:
        raise PnRatioError(f"pn_ratio: {one_line(error)}") from None
    folder = Path(folder).resolve()
    chosen = [corners.named(name) for name in CORNERS]
    w_n = sizing["devices"]["inverter_n"]["w"]

    # model V_OSC and the tables' ratio
    supplies = {corner.name: supply(sizing, corner) for corner in chosen}
    tools = {corner.name: tool_ratio(sizing, corner, supplies[corner.name]) for corner in chosen}

    # one bisection to a corner, the corners side by side
    with ThreadPoolExecutor(max_workers=max(1, min(parallel, len(chosen)))) as pool:
        futures = [pool.submit(simulated_width, sizing, corner, supplies[corner.name], folder) for corner in chosen]
        found = [future.result() for future in futures]

    rows = [row(corner.name, supplies[corner.name], tools[corner.name], width, w_n, runs)
            for corner, (width, runs) in zip(chosen, found)]
    return {"text": report_text(sizing, rows, version, folder), "met": all(entry["met"] for entry in rows),
            "rows": rows, "runs": sum(entry["runs"] for entry in rows),
            "cpu_s": sum(entry["cpu_s"] for entry in rows)}


# short form

def band(tool, w_n):
    """Narrowest and widest pfet (um) for equal delay at which the tool's ratio lies within TOLERANCE of
    ngspice's."""
    return w_n * tool / (1 + TOLERANCE), w_n * tool / (1 - TOLERANCE)


def delay_difference(record, where):
    """Rise minus fall delay (s) of a chain run's record."""
    try:
        value = float(record["rise_s"]) - float(record["fall_s"])
    except (KeyError, TypeError, ValueError) as error:
        raise PnRatioError(f"{where}: no rise and fall delay in the run's record ({error!r})") from None
    if not math.isfinite(value):
        raise PnRatioError(f"{where}: rise minus fall delay is {value}, not a number")
    return value


def short_row(corner, vosc, tool, narrow, wide):
    """One corner from the chain runs at the narrow and wide ends of the band.

    A difference of exactly zero puts ngspice's width on the end of the band, which the tolerance includes.
    """
    differences = (delay_difference(narrow, f"pn_ratio {corner} narrow end"),
                   delay_difference(wide, f"pn_ratio {corner} wide end"))
    reasons = []
    if differences[0] < 0:
        reasons.append(f"rise minus fall delay is {differences[0] * 1e12:.3g} ps at the narrow end of "
                       f"{narrow['w_p_um']:.3g} um, so the tool's ratio lies more than {100 * TOLERANCE:g} % "
                       "above ngspice's")
    if differences[1] > 0:
        reasons.append(f"rise minus fall delay is {differences[1] * 1e12:+.3g} ps at the wide end of "
                       f"{wide['w_p_um']:.3g} um, so the tool's ratio lies more than {100 * TOLERANCE:g} % "
                       "below ngspice's")
    return {"corner": corner, "vosc_v": vosc, "tool": tool["ratio"], "r_n_ohm_um": tool["r_n"],
            "r_p_ohm_um": tool["r_p"], "band_um": (narrow["w_p_um"], wide["w_p_um"]),
            "difference_s": differences, "tool_against_reference": deviation(tool["ratio"], REFERENCE_RATIO),
            "met": not reasons, "reason": "; ".join(reasons), "runs": 2,
            "cpu_s": narrow["cpu_s"] + wide["cpu_s"]}


def short_text(sizing, rows, version, folder):
    nfet = sizing["devices"]["inverter_n"]
    runs = sum(entry["runs"] for entry in rows)
    cpu_s = sum(entry["cpu_s"] for entry in rows)
    missed = [entry["corner"] for entry in rows if not entry["met"]]
    lines = [
        "## P/N ratio",
        "",
        introduction(sizing) + " The relation is met when the tool's ratio lies within "
        f"{100 * TOLERANCE:g} % of ngspice's at every corner, that is when ngspice's pfet width lies between "
        f"{nfet['w']:g} um times the tool's ratio divided by {1 + TOLERANCE:g} and divided by "
        f"{1 - TOLERANCE:g}. In this short form the chain is run at those two pfet widths, with the drawn drain "
        "and source areas of the simulation netlist, and ngspice's ratio is not bisected for. Rise minus fall "
        "delay falls as the pfet widens, so the relation is met at a corner when that difference is positive or "
        "zero at the narrow end and negative or zero at the wide end. The ratio of "
        f"{REFERENCE_RATIO:g} from the reference, Time-Based Analog Signal Processing (chapter 3), is shown "
        "beside the tool's and is not a limit.",
        "",
        "| corner | V_OSC (V) | tool | reference | tool against reference | narrow end (um) | "
        "rise minus fall (ps) | wide end (um) | rise minus fall (ps) | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in rows:
        (narrow, wide), (at_narrow, at_wide) = entry["band_um"], entry["difference_s"]
        lines.append(f"| {entry['corner']} | {entry['vosc_v']:.4f} | {entry['tool']:.3f} | {REFERENCE_RATIO:g} | "
                     f"{percent(entry['tool_against_reference'])} | {narrow:.3f} | {at_narrow * 1e12:+.1f} | "
                     f"{wide:.3f} | {at_wide * 1e12:+.1f} | {'met' if entry['met'] else 'missed'} |")
    lines.append("")
    if missed:
        lines.append(f"The relation is missed at {listed(missed)}.")
    else:
        lines.append("The relation is met at every corner.")
    place = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    lines += ["", "ngspice's ratio itself is found by bisection in the full form (`make relations`).",
              "", f"The {runs} ngspice runs ({version}) took {cpu_s:.0f} s of CPU time, one thread each, "
              f"each run in its own folder under {place}.", ""]
    return "\n".join(lines)


def short(sizing, folder=FOLDER.parent / "short" / "pn_ratio"):
    """The chain runs at both ends of the band at every corner, as (length, run) pairs for a shared pool, and a
    function that turns their records, in the same order, into text, met and rows.

    Each corner's V_OSC and tool ratio are worked out by the first of its runs to start, so that the delay model
    works beside the runs of other corners.
    """
    try:
        kit.models()
        version = kit.ngspice_version().split()[0]
    except kit.KitError as error:
        raise PnRatioError(f"pn_ratio: {one_line(error)}") from None
    folder = Path(folder).resolve()
    chosen = [corners.named(name) for name in CORNERS]
    w_n = sizing["devices"]["inverter_n"]["w"]
    length = CHAIN * STOP / MAX_STEP
    settings, guards = {}, {corner.name: threading.Lock() for corner in chosen}

    def setting(corner):
        with guards[corner.name]:
            if corner.name not in settings:
                vosc = supply(sizing, corner)
                settings[corner.name] = (vosc, tool_ratio(sizing, corner, vosc))
            return settings[corner.name]

    def end_run(corner, end):
        vosc, tool = setting(corner)
        narrow, wide = band(tool["ratio"], w_n)
        if narrow < kit.MIN_W:
            raise PnRatioError(f"pn_ratio {corner.name}: the narrow end of the band, {narrow:.3g} um, lies below "
                               f"the kit minimum of {kit.MIN_W} um")
        return chain_run(sizing, corner, vosc, narrow if end == "narrow" else wide, folder / corner.name / end)

    runs = []
    for corner in chosen:
        shutil.rmtree(folder / corner.name, ignore_errors=True)
        runs += [(length, functools.partial(end_run, corner, end)) for end in ("narrow", "wide")]

    def finish(records):
        if len(records) != 2 * len(chosen):
            raise PnRatioError(f"pn_ratio: {len(records)} records for the {2 * len(chosen)} runs of the short form")
        rows = [short_row(corner.name, *setting(corner), *records[2 * index:2 * index + 2])
                for index, corner in enumerate(chosen)]
        return {"text": short_text(sizing, rows, version, folder), "met": all(entry["met"] for entry in rows),
                "rows": rows, "runs": sum(entry["runs"] for entry in rows),
                "cpu_s": sum(entry["cpu_s"] for entry in rows)}

    return runs, finish


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ringsizer.pnratio",
                                     description="P/N ratio of the ring's inverters, the tool against ngspice")
    parser.add_argument("design", nargs="?", default="designs/column.toml")
    parser.add_argument("--parallel", type=int, default=PARALLEL)
    args = parser.parse_args(argv)
    try:
        result = run(size.size(args.design), parallel=args.parallel)
    except (PnRatioError, size.DesignError) as error:
        print(f"pn_ratio: {error}", file=sys.stderr)
        return 1
    report = FOLDER / "pn_ratio.md"
    report.write_text(result["text"])
    sys.stdout.write(result["text"])
    print(f"pn_ratio: {report}")
    if not result["met"]:
        missed = [entry["corner"] for entry in result["rows"] if not entry["met"]]
        print(f"pn_ratio: the relation is missed at {listed(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
