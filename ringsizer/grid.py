import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from ringsizer import BUILD, aside, characterise, corners, kit, model, predict, wirecap

OUT = BUILD / "grid"
REPORT = OUT / "column.txt"
TABLE = OUT / "column.json"
RESISTORS = ("libs.tech", "combined", "continuous", "models_resistors.spice")

# the strip labels its VOSC node with the port that feeds it
VOSC = "IIN"
PHASE = re.compile(r"[PN]\d+")
# image, and the predict stage's level that every column runs at
IMAGES = (("dark", "zero"), ("full-scale", "full"))


class GridError(ValueError):
    pass


# the bus

def temperature_factor(layer, temp, path=None):
    """R(temp) / R(tref) of a metal layer, from the tc1, tc2 and tref of the kit's resistor card for it, because
    Magic's sheet resistance holds no temperature."""
    path = Path(path) if path else kit.root().joinpath(*RESISTORS)
    card = f"sky130_fd_pr__res_generic_{layer.replace('met', 'm')}"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise GridError(f"{path}: no resistor models in the kit") from None
    values = {}
    for key, pattern in (("tc1", rf"^\.param\s+tc1{card}\s*=\s*(\S+)"), ("tc2", rf"^\.param\s+tc2{card}\s*=\s*(\S+)"),
                         ("tref", rf"^\.model\s+{card}\s+r\s.*\btref\s*=\s*(\S+)")):
        found = re.search(pattern, text, re.MULTILINE)
        if not found:
            raise GridError(f"{path}: no {key} for {card}")
        try:
            values[key] = float(found[1])
        except ValueError:
            raise GridError(f"{path}: the {key} of {card} is not a number ({found[1]!r})") from None
    step = temp - values["tref"]
    return 1 + values["tc1"] * step + values["tc2"] * step * step


def ohm_per_um(grid, corner):
    """Resistance of the bus along its length (ohm/um) at a corner's wiring corner and temperature."""
    variant = model.WIRE_VARIANTS.get(corner.rc, wirecap.NOMINAL)
    sheet = wirecap.sheet_resistance(grid["layer"], variant)
    return sheet * temperature_factor(grid["layer"], corner.temp) / grid["width_um"]


def drops(points, sinks, currents, feeds, resistance):
    """Drop (V) below the feeds at points along a bus (um) with currents (A) drawn at sinks (um).

    Every feed holds the bus at the pad ring's voltage. Between two feeds a sink at s lowers x by
    r I (min(x, s) - a) (b - max(x, s)) / (b - a), and beyond the outermost feed the bus is an open end.
    """
    points, sinks, currents = (np.asarray(values, float) for values in (points, sinks, currents))
    feeds = np.sort(np.asarray(feeds, float))
    found = np.zeros(len(points))

    def stretch(low, high):
        inside = (points >= low) & (points <= high)
        drawn = (sinks > low) & (sinks < high)
        return inside, points[inside][:, None], sinks[drawn][None, :], currents[drawn][None, :]

    inside, x, s, current = stretch(-math.inf, feeds[0])
    found[inside] = resistance * np.sum(current * (feeds[0] - np.maximum(x, s)), axis=1)
    inside, x, s, current = stretch(feeds[-1], math.inf)
    found[inside] = resistance * np.sum(current * (np.minimum(x, s) - feeds[-1]), axis=1)
    for low, high in zip(feeds[:-1], feeds[1:]):
        inside, x, s, current = stretch(low, high)
        found[inside] = resistance * np.sum(current * (np.minimum(x, s) - low) * (high - np.maximum(x, s)),
                                            axis=1) / (high - low)
    return found


def columns_at(count, pitch):
    """Centre of every column along the bus (um), the array starting at 0."""
    return (np.arange(count) + 0.5) * pitch


def largest_drop(currents, pitch, feeds, resistance):
    """The largest drop (V) at any column, with the columns' currents (A), and the first column that sees it."""
    sinks = columns_at(len(currents), pitch)
    profile = drops(sinks, sinks, currents, feeds, resistance)
    worst = int(np.argmax(profile))
    return float(profile[worst]), worst


# the bias source and the VBP line

def bias_point(sizing, corner, vsd):
    """The bias pfet at the zero-input current with vsd across it: source-gate voltage, gm, gds and its gate's
    capacitance to VDDC (source and n-well) and to VOSC (drain)."""
    entry = sizing["devices"]["bias_p"]
    table = characterise.load(entry["model"], corner.process, corner.temp)
    finger, count = entry["w"] / entry["nf"], entry["nf"]
    current = sizing["bias"]["i_zero_ua"] * 1e-6 / count
    gates = table.axes["vgs"]
    flow = table.lookup("id", w=finger, l=entry["l"], vgs=gates, vds=np.full_like(gates, vsd))
    if not flow[-1] > current:
        raise GridError(f"the bias source cannot carry {current * count * 1e6:.2f} uA with {vsd:.3f} V across it "
                        f"at {corner.name}")
    vsg = float(np.interp(current, np.maximum.accumulate(flow), gates))

    def value(quantity):
        return float(table.lookup(quantity, w=finger, l=entry["l"], vgs=vsg, vds=vsd)) * count

    # the tables hold dQg/dV, so a capacitance to a terminal is the negative of its entry
    return {"vsg_v": vsg, "gm_s": value("gm"), "gds_s": value("gds"),
            "vddc_f": value("cgso") - value("cgs") - value("cgb"), "vosc_f": value("cgdo") - value("cgd")}


def wire_report(path=model.WIRES):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise GridError(f"{path}: no wire report; run 'ringsizer place' first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise GridError(f"{path}: garbled wire report ({error})") from None


def vbp_wiring(report, variant, path=model.WIRES):
    """{VDDC, VOSC, VSS: farads} of the strip's VBP wiring. The substrate is VSS, and the phase nodes, which the
    ring drives between VOSC and VSS, count to VSS."""
    try:
        nets = wirecap.net_capacitance(report, variant)
    except wirecap.WirecapError as error:
        raise GridError(f"{path}: {error}") from None
    if "VBP" not in nets:
        raise GridError(f"{path}: no wiring for VBP")
    shares = {"vddc": 0.0, "vosc": 0.0, "vss": 0.0}
    for other, farads in nets["VBP"]["to"].items():
        if other == "VDDC":
            shares["vddc"] += farads
        elif other == VOSC:
            shares["vosc"] += farads
        elif other in ("VSS", "substrate") or PHASE.fullmatch(other):
            shares["vss"] += farads
        else:
            raise GridError(f"{path}: VBP couples to {other}, which is none of VDDC, VOSC ({VOSC}), VSS and the "
                            "phase nodes")
    return shares


def vbp_shares(gate, wiring):
    """One column's VBP capacitance (F) by the net it returns to, with its parts."""
    shares = {"vddc": gate["vddc_f"] + wiring["vddc"], "vosc": gate["vosc_f"] + wiring["vosc"],
              "vss": wiring["vss"]}
    return {**shares, "total": sum(shares.values()),
            "gate": {"vddc": gate["vddc_f"], "vosc": gate["vosc_f"]}, "wiring": dict(wiring)}


# the prediction table

def prediction(path=predict.TABLE):
    try:
        rows = json.loads(Path(path).read_text())["rows"]
        if not isinstance(rows, list):
            raise TypeError("rows is not a list")
    except FileNotFoundError:
        raise GridError(f"{path}: no prediction table; run 'ringsizer predict' first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise GridError(f"{path}: garbled prediction table ({error})") from None
    return rows


def level_row(rows, corner, level, path=predict.TABLE):
    """The predict stage's row of one corner at its own supply and one input level."""
    keys = ("current_a", "vosc_v", "f_hz", "kcco_hz_per_a")
    for entry in rows:
        if not isinstance(entry, dict):
            raise GridError(f"{path}: garbled prediction table (a row is {entry!r})")
        if entry.get("corner") != corner.name or entry.get("level") != level:
            continue
        if not isinstance(entry.get("vdd"), (int, float)) or not math.isclose(entry["vdd"], corner.vdd, abs_tol=1e-6):
            continue
        values = [entry.get(key) for key in keys]
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
               or value <= 0 for value in values):
            raise GridError(f"{path}: garbled row of {corner.name} at {level} ({', '.join(keys)} must be positive "
                            "numbers)")
        return dict(zip(keys, values))
    raise GridError(f"{path}: no row of {corner.name} at {corner.vdd:g} V and the {level} level; run "
                    "'ringsizer predict' again")


def checked_current(sizing, row, corner, level, path=predict.TABLE):
    """The row's ring current, which must be the sizing's current of that level."""
    bias = sizing["bias"]
    expected = (bias["i_zero_ua"] + (bias["i_full_scale_ua"] if level == "full" else 0.0)) * 1e-6
    if not math.isclose(row["current_a"], expected, rel_tol=1e-6):
        raise GridError(f"{path}: {corner.name} runs the {level} level at {row['current_a'] * 1e6:.3f} uA, but the "
                        f"sizing at {expected * 1e6:.3f} uA; run 'ringsizer predict' again")
    return row["current_a"]


# figures of one corner

def corner_figures(sizing, corner, rows, wiring):
    """VBP shares, the bus's largest drop and the spread it causes at one corner, for both images, with the strip's
    VBP wiring in the corner's wiring corner."""
    grid = sizing["grid"]
    count, pitch = sizing["targets"]["columns"], sizing["targets"]["pitch_um"]
    resistance = ohm_per_um(grid, corner)
    feeds = np.asarray(grid["feeds"], float) * pitch
    f_mid = level_row(rows, corner, "mid")["f_hz"]

    images = {}
    for image, level in IMAGES:
        row = level_row(rows, corner, level)
        current = checked_current(sizing, row, corner, level)
        point = bias_point(sizing, corner, corner.vdd - row["vosc_v"])
        drop, column = largest_drop(np.full(count, current), pitch, feeds, resistance)
        # the source falls by the drop and VBP stays, so the bias current falls by (gm + gds) times the drop
        hz_per_v = row["kcco_hz_per_a"] * (point["gm_s"] + point["gds_s"])
        images[image] = {"current_a": current, "drop_v": drop, "column": column,
                         "gm_s": point["gm_s"], "gds_s": point["gds_s"], "kcco_hz_per_a": row["kcco_hz_per_a"],
                         "hz_per_v": hz_per_v, "shift_hz": hz_per_v * drop, "spread_pct": 100 * hz_per_v * drop / f_mid}

    zero = level_row(rows, corner, "zero")
    gate = bias_point(sizing, corner, corner.vdd - zero["vosc_v"])
    shares = vbp_shares(gate, wiring)
    return {"ohm_per_um": resistance, "f_mid_hz": f_mid, "vbp_vsg_v": gate["vsg_v"], "vbp": shares,
            "images": images, "holds": all(entry["spread_pct"] <= grid["spread_pct"] for entry in images.values())}


def worst(figures):
    """(corner, image, spread %) of the largest spread."""
    return max(((name, image, entry["spread_pct"]) for name, found in figures.items()
                for image, entry in found["images"].items()), key=lambda item: item[2])


# groups of columns

def divisors(count):
    return [size for size in range(count, 0, -1) if count % size == 0]


def fed_group_drop(count, pitch, size, current, resistance):
    """Largest drop (V) with the bus fed at every boundary of groups of size columns."""
    return largest_drop(np.full(count, current), pitch, np.arange(0, count + 1, size) * pitch, resistance)[0]


def regenerated_group_range(count, pitch, size, current, resistance, feeds):
    """Range (V) over the array of each column's VDDC against that at its group's centre, where the group's VBP is
    regenerated. Columns on either side of their centres differ in sign, so the range is about twice the largest
    difference."""
    sinks = columns_at(count, pitch)
    currents = np.full(count, current)
    profile = drops(sinks, sinks, currents, feeds, resistance)
    centres = (np.arange(count // size) + 0.5) * size * pitch
    offsets = np.repeat(drops(centres, sinks, currents, feeds, resistance), size) - profile
    return float(np.max(offsets) - np.min(offsets))


def largest_group(count, holds):
    """The largest group size that divides the column count and holds, or None."""
    return next((size for size in divisors(count) if holds(size)), None)


def groups(sizing, figures):
    """Largest group fed at its own points, and largest group with VBP regenerated against its local VDDC, that
    hold the spread at every corner for both images."""
    grid = sizing["grid"]
    count, pitch = sizing["targets"]["columns"], sizing["targets"]["pitch_um"]
    feeds = np.asarray(grid["feeds"], float) * pitch

    def holds(voltage_of):
        def check(size):
            return all(100 * entry["hz_per_v"] * voltage_of(size, entry["current_a"], found["ohm_per_um"])
                       / found["f_mid_hz"] <= grid["spread_pct"]
                       for found in figures.values() for entry in found["images"].values())
        return check

    fed = largest_group(count, holds(lambda size, current, resistance: fed_group_drop(
        count, pitch, size, current, resistance)))
    regenerated = largest_group(count, holds(lambda size, current, resistance: regenerated_group_range(
        count, pitch, size, current, resistance, feeds)))
    return fed, regenerated


def check(sizing):
    if "grid" not in sizing or "targets" not in sizing:
        raise GridError(f"design {sizing['design']} states no [targets] and [grid], which give the array and its "
                        "VDDC bus")


def analyse(sizing, rows, report):
    check(sizing)
    variants = {corner.name: model.WIRE_VARIANTS.get(corner.rc, wirecap.NOMINAL) for corner in corners.CORNERS}
    wiring = {variant: vbp_wiring(report, variant) for variant in dict.fromkeys(variants.values())}
    figures = {corner.name: corner_figures(sizing, corner, rows, wiring[variants[corner.name]])
               for corner in corners.CORNERS}
    fed, regenerated = groups(sizing, figures)
    one = all(found["holds"] for found in figures.values())
    name, image, spread = worst(figures)
    count = sizing["targets"]["columns"]
    chosen = {"scheme": "one grid", "group_columns": count} if one else {
        "scheme": "VBP regenerated per group", "group_columns": regenerated}
    return {"figures": figures, "worst": {"corner": name, "image": image, "spread_pct": spread},
            "one_grid_holds": one, "fed_group_columns": fed, "regenerated_group_columns": regenerated,
            "chosen": chosen}


# the report

def text(sizing, found):
    grid, targets = sizing["grid"], sizing["targets"]
    count, pitch = targets["columns"], targets["pitch_um"]
    feeds = " and ".join(str(value) for value in grid["feeds"])
    lines = [f"VDDC bus on {grid['layer']}, {grid['width_um']:g} um wide and {count * pitch:g} um long, "
             f"{count} columns at {pitch:g} um, fed at the column boundaries {feeds}",
             f"zero-input frequency spread allowed: {grid['spread_pct']:g} % of the mid-scale frequency", "",
             f"VBP capacitance of one column (fF) and of the line of {count} columns (pF), by the net it returns to",
             f"{'corner':<11}{'VDDC':>8}{'VOSC':>8}{'VSS':>8}{'total':>8}{'not VDDC':>10}"
             f"{'line VDDC':>11}{'VOSC':>8}{'VSS':>8}{'total':>8}"]
    for name, figures in found["figures"].items():
        shares = figures["vbp"]
        lines.append(f"{name:<11}" + "".join(f"{shares[key] * 1e15:>8.2f}" for key in ("vddc", "vosc", "vss", "total"))
                     + f"{(shares['vosc'] + shares['vss']) * 1e15:>10.2f}"
                     + f"{shares['vddc'] * count * 1e12:>11.2f}"
                     + "".join(f"{shares[key] * count * 1e12:>8.3f}" for key in ("vosc", "vss"))
                     + f"{shares['total'] * count * 1e12:>8.2f}")

    lines += ["", f"{'corner':<11}{'ohm/mm':>8}{'f mid MHz':>11}"
                  f"{'dark uA':>9}{'drop mV':>9}{'MHz/mV':>8}{'spread %':>10}"
                  f"{'full uA':>9}{'drop mV':>9}{'MHz/mV':>8}{'spread %':>10}   verdict"]
    for name, figures in found["figures"].items():
        cells = "".join(f"{entry['current_a'] * 1e6:>9.2f}{entry['drop_v'] * 1e3:>9.2f}"
                        f"{entry['hz_per_v'] * 1e-9:>8.4f}{entry['spread_pct']:>10.3f}"
                        for entry in figures["images"].values())
        lines.append(f"{name:<11}{figures['ohm_per_um'] * 1e3:>8.3f}{figures['f_mid_hz'] / 1e6:>11.2f}{cells}   "
                     f"{'holds' if figures['holds'] else 'misses'}")

    worst_ = found["worst"]
    fed, regenerated = found["fed_group_columns"], found["regenerated_group_columns"]
    lines += ["", f"largest spread {worst_['spread_pct']:.3f} % at {worst_['corner']} with a {worst_['image']} image, "
                  f"against {grid['spread_pct']:g} %",
              f"largest group fed at its own points that holds it: "
              f"{f'{fed} columns' if fed else 'none'}",
              f"largest group with VBP regenerated against its local VDDC that holds it: "
              f"{f'{regenerated} columns' if regenerated else 'none'}"]
    chosen = found["chosen"]
    if found["one_grid_holds"]:
        lines.append(f"the design takes one grid with VBP shared by all {count} columns")
    elif chosen["group_columns"]:
        lines.append(f"the one grid cannot hold the spread, so the design regenerates VBP for each group of "
                     f"{chosen['group_columns']} columns against its local VDDC")
    else:
        lines.append("the one grid cannot hold the spread, and no group size with VBP regenerated holds it")
    return "\n".join(lines) + "\n"


def table_json(sizing, found):
    def shares(values, scale=1.0):
        return {key: values[key] * scale for key in ("vddc", "vosc", "vss", "total")}

    count = sizing["targets"]["columns"]
    corners_ = {}
    for name, figures in found["figures"].items():
        corners_[name] = {
            "ohm_per_um": figures["ohm_per_um"], "f_mid_hz": figures["f_mid_hz"], "vbp_vsg_v": figures["vbp_vsg_v"],
            "vbp_column_f": shares(figures["vbp"]), "vbp_line_f": shares(figures["vbp"], count),
            "vbp_gate_f": figures["vbp"]["gate"], "vbp_wiring_f": figures["vbp"]["wiring"],
            "images": figures["images"], "holds": figures["holds"]}
    return json.dumps({"design": sizing["design"], "columns": count, "pitch_um": sizing["targets"]["pitch_um"],
                       "grid": sizing["grid"], "corners": corners_, "worst": found["worst"],
                       "one_grid_holds": found["one_grid_holds"], "fed_group_columns": found["fed_group_columns"],
                       "regenerated_group_columns": found["regenerated_group_columns"], "chosen": found["chosen"]},
                      indent=1, allow_nan=False) + "\n"


def run(sizing):
    check(sizing)
    found = analyse(sizing, prediction(), wire_report())
    report = text(sizing, found)
    with aside.folder(OUT) as folder:
        (folder / REPORT.name).write_text(report)
        (folder / TABLE.name).write_text(table_json(sizing, found))
    sys.stdout.write(report)
    return [REPORT, TABLE]
