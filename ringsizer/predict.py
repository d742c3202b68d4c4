import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from ringsizer import aside, characterise, corners, model, transfer

REPORT = transfer.PREDICTION.with_suffix(".txt")
TABLE = transfer.PREDICTION
BENCH = transfer.BENCH_MODEL
JOBS = os.cpu_count() or 1

# the step of the numerical slopes of KCCO (V)
DV = 2e-3

# signoff extracts the wiring once, with the kit's nominal coefficients, and simulates that netlist at every
# corner, so the bench's table takes the nominal wiring too and describes the circuit that was simulated
BENCH_WIRING = "nominal"
# the bench's table runs over VOSC in steps that divide the model's slope step, so each point reuses its
# neighbours, from the VOSC of a share of the zero-input current to that of a multiple of the full-scale one
BENCH_STEP_V = DV / 4
BENCH_REACH = (0.85, 1.15)


class PredictError(ValueError):
    pass


# KCCO

def kcco(ring, v):
    """KCCO (Hz/A) at one VOSC, from f = (I - I_short - I_leak) / (2 M C V_OSC) with dV_OSC/dI along the ring's own
    current-voltage curve."""
    frequency, charge, _short, _leakage = ring.parts(v)
    above, below = ring.parts(v + DV), ring.parts(v - DV)
    dv_di = 2 * DV / (ring.current(v + DV) - ring.current(v - DV))
    loss_slope = (above[2] + above[3] - below[2] - below[3]) / (2 * DV)
    charge_slope = (above[1] - below[1]) / (2 * DV)
    return (1 - loss_slope * dv_di) / (2 * ring.stages * charge) - frequency * charge_slope / charge * dv_di


def operating_point(ring, current=None, v=None):
    """The model's operating point with its KCCO, at a ring current (A) or at a VOSC (V)."""
    found = ring.point(current) if v is None else ring.at_supply(v)
    keys = ("current_a", "vosc_v", "f_hz")
    return ({key: found[key] for key in keys} | {"kcco_hz_per_a": kcco(ring, found["vosc_v"])}
            | {key: value for key, value in found.items() if key not in keys})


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


def corner_rows(sizing, corner):
    rows = []
    ring = model.placed(sizing, corner)
    for level, current in levels(sizing):
        point = operating_point(ring, current * 1e-6)
        for vdd in (corner.vdd, corner.vdd - 0.1):
            vsd, vdsat = headroom(sizing, corner, vdd, point["vosc_v"], current * 1e-6)
            rows.append((corner.name, vdd, level, point, vsd, vdsat))
    return rows


def bench_curve(sizing, corner):
    """f, KCCO and VOSC against the ring current at one corner, with the nominal wiring, for the transfer bench."""
    ring = model.placed(sizing, corner, variant=BENCH_WIRING)
    bias = sizing["bias"]
    low = ring.supply_for(BENCH_REACH[0] * bias["i_zero_ua"] * 1e-6)
    high = ring.supply_for(BENCH_REACH[1] * (bias["i_zero_ua"] + bias["i_full_scale_ua"]) * 1e-6)
    steps = range(math.floor(low / BENCH_STEP_V) - 1, math.ceil(high / BENCH_STEP_V) + 2)
    points = [operating_point(ring, v=round(step * BENCH_STEP_V, 9)) for step in steps]
    curve = {key: [point[key] for point in points] for key in ("vosc_v", "current_a", "f_hz", "kcco_hz_per_a")}
    if not np.all(np.diff(curve["current_a"]) > 0):
        raise PredictError(f"the ring current does not rise with VOSC at {corner.name} between "
                           f"{low:.4f} V and {high:.4f} V")
    return {"corner": corner.name, "process": corner.process, "temp": float(corner.temp), **curve}


def _job(arguments):
    sizing, name, kind = arguments
    corner = corners.named(name)
    return corner_rows(sizing, corner) if kind == "rows" else bench_curve(sizing, corner)


def table(sizing, names=None, jobs=None):
    """The prediction rows at every corner, and the bench's curve at every corner, made once for each process and
    temperature, side by side in processes."""
    chosen = [corner for corner in corners.CORNERS if not names or corner.name in names]
    curved = []
    for corner in chosen:
        if (corner.process, corner.temp) not in {(other.process, other.temp) for other in curved}:
            curved.append(corner)
    tasks = [(sizing, corner.name, "curve") for corner in curved] + [(sizing, corner.name, "rows") for corner in chosen]
    with ProcessPoolExecutor(max_workers=max(1, min(jobs or JOBS, len(tasks)))) as pool:
        found = list(pool.map(_job, tasks))
    shared = {(curve["process"], curve["temp"]): curve for curve in found[:len(curved)]}
    rows = [row for corner_rows_ in found[len(curved):] for row in corner_rows_]
    curves = [shared[corner.process, float(corner.temp)] | {"corner": corner.name} for corner in chosen]
    return rows, curves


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


def bench_json(sizing, curves):
    return json.dumps({"design": sizing["design"], "wiring": BENCH_WIRING, "corners": curves}, allow_nan=False) + "\n"


def placed_problems(sizing, path=model.WIRES):
    """Where the placed strip breaks what the size stage assumed: wider than the pitch, or a phase node wired
    beyond the allowance. Reported and not stopped on, because a planted fault must reach the benches."""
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
    for variant, allowance in model.WIRE_ALLOWANCE_F.items():
        placed = model.wire_capacitance(sizing, tt, path, variant)
        if placed > allowance:
            problems.append(f"a phase node carries {placed * 1e15:.2f} fF of {variant} wiring, more than the "
                            f"{allowance * 1e15:.2f} fF that the size stage allowed")
    return problems


def run(sizing):
    rows, curves = table(sizing)
    text = format_table(rows) + "".join(f"beyond the sizing: {problem}\n" for problem in placed_problems(sizing))
    with aside.folder(REPORT.parent) as folder:
        (folder / REPORT.name).write_text(text)
        (folder / TABLE.name).write_text(table_json(rows))
        (folder / BENCH.name).write_text(bench_json(sizing, curves))
    sys.stdout.write(text)
    return [REPORT, TABLE, BENCH]
