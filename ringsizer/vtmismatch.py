import argparse
import json
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ringsizer import ROOT, kit

COMMAND = "python -m ringsizer.vtmismatch"
CASE = ROOT / "tests" / "cases" / "vt_mismatch.json"
SECTION = "tt_mm"
TEMP = 27
# Set the seed by .option in the deck. The kit draws its mismatch while ngspice reads the netlist, so a
# control block's setseed comes too late, and rndseed in .spiceinit did not repeat from run to run.
SEED = 1
DEVICES = 200
# W = L, in um
SIDES = (1.0, 4.0)
# drain current per square of W/L, moderate inversion for both models (gm/id near 23/V nfet, 17/V pfet)
CURRENT_PER_SQUARE = 50e-9
DECK = "deck.sp"
LOG = "ngspice.log"
DATA = "vgs.txt"
PER_LINE = 20

class VtMismatchError(RuntimeError):
    pass


def coefficient(sigma_mv, w, l, model=None):
    return sigma_mv * math.sqrt(w * l) / kit.geometry(model, w, l)


def current(w, l):
    return CURRENT_PER_SQUARE * w / l


# deck

def polarity(model):
    return -1 if "pfet" in model else 1


def deck(model, w, l, devices, seed, library):
    # Every device is diode-connected and carries the same current, so the spread of its VGS stands for the
    # threshold spread at this current density. Keep L long: at 0.15 um the drain follows the gate, and DIBL
    # shrinks the pfet's VGS spread to about 0.82 of its delvto spread (within 2 % at 1 um).
    drive = current(w, l)
    lines = [f"* vt mismatch {kit.short(model)} w={w:g} l={l:g}, {devices} devices",
             f".lib {library} {SECTION}",
             f".option seed={seed}",
             f".temp {TEMP}"]
    for k in range(1, devices + 1):
        # the nfet's current is pushed into its drain and the pfet's pulled out, both sources at ground
        source = f"i{k} 0 d{k} {drive:g}" if polarity(model) > 0 else f"i{k} d{k} 0 {drive:g}"
        lines += [source, f"x{k} d{k} d{k} 0 0 {model} w={w:g} l={l:g} nf=1"]
    nodes = [f"v(d{k})" for k in range(1, devices + 1)]
    lines += [".control", "set numdgt=9", "op"]
    for start in range(0, devices, PER_LINE):
        redirect = ">" if start == 0 else ">>"
        lines.append(f"print {' '.join(nodes[start:start + PER_LINE])} {redirect} {DATA}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# the print file

LINE = re.compile(r"v\(d(\d+)\) = (\S+)")


def read_vgs(path, devices, sign=1):
    """VGS magnitudes (V) of devices 1 .. devices from ngspice's print file, in device order."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise VtMismatchError(f"{path}: no such file, so ngspice printed no VGS") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise VtMismatchError(f"{path}:{number}: garbled line {line.strip()[:80]!r}")
        device, word = int(match[1]), match[2]
        try:
            value = float(word)
        except ValueError:
            raise VtMismatchError(f"{path}:{number}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise VtMismatchError(f"{path}:{number}: VGS of device {device} is {word}")
        if device in values or not 1 <= device <= devices:
            raise VtMismatchError(f"{path}:{number}: device {device} is repeated or outside 1 .. {devices}")
        if sign * value <= 0:
            raise VtMismatchError(f"{path}:{number}: VGS of device {device} is {value:g} V, "
                                  f"the wrong sign for a conducting device")
        values[device] = value
    if len(values) != devices:
        raise VtMismatchError(f"{path}: {len(values)} values, expected {devices}")
    return np.abs([values[device] for device in range(1, devices + 1)])


def measure(model, w, l, devices=DEVICES, seed=SEED):
    """sigma(VGS) of one Monte Carlo run, with the figures behind it."""
    with tempfile.TemporaryDirectory(prefix="vtmismatch_") as name:
        folder = Path(name)
        library = kit.run_folder(folder)
        (folder / DECK).write_text(deck(model, w, l, devices, seed, library))
        cpu_s = kit.batch(folder, DECK, LOG, VtMismatchError)
        vgs = read_vgs(folder / DATA, devices, polarity(model))
    sigma_mv = float(np.std(vgs, ddof=1)) * 1e3
    return {"w_um": w, "l_um": l, "current_na": current(w, l) * 1e9, "vgs_mean_v": float(vgs.mean()),
            "sigma_mv": sigma_mv, "coefficient_mv_um": coefficient(sigma_mv, w, l, model), "cpu_s": cpu_s}


# the case

def generate(devices=DEVICES, seed=SEED):
    """The case file's contents and the CPU seconds of its ngspice runs."""
    version = kit.ngspice_version().split()[0]
    library, _ = kit.models()
    runs = [(model, side) for model in kit.MODELS for side in SIDES]

    # Every run takes the same seed, so device k draws the same deviate at each area. The ratio of the areas
    # then shows the kit's scaling alone, while the sampling error (about 5 % at 200 devices) is common to both.
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        results = list(pool.map(lambda run: measure(run[0], run[1], run[1], devices, seed), runs))
    cpu_s = sum(result["cpu_s"] for result in results)

    models = {model: [] for model in kit.MODELS}
    for (model, _side), result in zip(runs, results):
        models[model].append({"w_um": result["w_um"], "l_um": result["l_um"],
                              "current_na": round(result["current_na"], 3),
                              "vgs_mean_v": round(result["vgs_mean_v"], 4),
                              "sigma_mv": round(result["sigma_mv"], 4),
                              "coefficient_mv_um": round(result["coefficient_mv_um"], 4)})
    means = {model: round(float(np.mean([row["coefficient_mv_um"] for row in rows])), 1)
             for model, rows in models.items()}
    case = {"generated_by": COMMAND, "ngspice": version, "pdk": library.parents[2].name, "section": SECTION,
            "temp_c": TEMP, "seed": seed, "devices": devices,
            "current_per_square_na": round(CURRENT_PER_SQUARE * 1e9, 3),
            "convention": "sigma of one device against the mean, coefficient = sigma(VGS) * sqrt(W * L) / geometry(W, L)",
            "models": models, "mean_coefficient_mv_um": means}
    return case, cpu_s


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="threshold mismatch coefficients of the kit")
    parser.parse_args(argv)
    try:
        case, cpu_s = generate()
    except (VtMismatchError, kit.KitError) as error:
        print(f"vtmismatch: {error}", file=sys.stderr)
        return 2
    CASE.write_text(json.dumps(case, indent=2) + "\n")
    for model, rows in case["models"].items():
        figures = ", ".join(f"{row['sigma_mv']:.3f} mV at {row['w_um']:g} x {row['l_um']:g} um "
                            f"({row['coefficient_mv_um']:.2f} mV um)" for row in rows)
        print(f"vtmismatch: {kit.short(model)} {figures}")
    runs = len(kit.MODELS) * len(SIDES)
    print(f"vtmismatch: {CASE.relative_to(ROOT)}, {runs} ngspice runs in {cpu_s:.1f} s of CPU time, one thread each")
    return 0


if __name__ == "__main__":
    sys.exit(main())
