import json
import os
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from ringsizer import BUILD, corners, kit

LUT = BUILD / "lut"
JOBS = os.cpu_count()
FORMAT = 1

# ngspice 45 gives the kit's BSIM4 quantities at the subcircuit's terminals, so gm, gds and gmbs belong to the
# inner nodes behind the series resistances (nrs = nrd = 0.14/w squares). A pfet is reported in the nfet's frame
# (id > 0 when it conducts, qg > 0 in inversion), so its table reads like an nfet's and no sign is flipped.
# The capacitances cXY = dQX/dVY and the charges qg, qd, qs, qb are the channel's alone, and the overlap
# capacitances cgso and cgdo are separate and constant in bias. The table devices have no drain or source area,
# so capbd and capbs hold the gate edge alone, and Table.junction serves drawn diffusions.
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat",
              "cgg", "cgs", "cgd", "cdd", "cdg", "cds", "cgb",
              "qg", "qd", "qs", "qb", "cgso", "cgdo", "capbd", "capbs")
# quantities that do not grow with the width; every other one is interpolated in w per unit width
UNSCALED = ("vth", "vdsat")
RATIOS = {"gm_id": ("gm", "id"), "gm_gds": ("gm", "gds"), "gm_cgg": ("gm", "cgg")}
AXES = ("w", "l", "vsb", "vgs", "vds")

# the grid, in um and V
WIDTHS = (0.42, 0.84, 1.68, 4.0)
LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0)
VSTEP = 0.025
VSB = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0)

# junction probes, AD in um^2 and PD in um
# Every PD is above W, because ngspice keeps a negative sidewall pd - w at exactly zero bias and drops it
# under reverse bias, which would bend the curves at 0 V.
PROBE_W, PROBE_L = 1.0, 0.15
PROBES = {"edge": (0.0, 2.0), "side": (0.0, 3.0), "area": (1.0, 2.0)}
JUNCTIONS = ("junction_area", "junction_side", "junction_edge")
# to compare grid points given in decimal with the swept values
EPS = 1e-6


class TableError(Exception):
    pass


class CharacteriseError(RuntimeError):
    pass


# names

def _number(value):
    return f"{float(value):g}".replace("-", "m").replace(".", "p")


def name(model, process, temp):
    return f"{kit.short(model)}_{process}_{_number(temp)}"


def path(model, process, temp, folder=None):
    return Path(folder or LUT) / f"{name(model, process, temp)}.npz"


# the grid and the stamp

def axis(stop, step):
    return np.round(np.linspace(0.0, stop, int(round(stop / step)) + 1), 6)


def grid(sizing, model, vstep=VSTEP, vmax=corners.SUPPLY_MAX):
    """Widths per finger and lengths of the grid, with the sizing's devices of this model added."""
    # the feedforward gate is placed from these tables, so its width is interpolated and never shapes the grid
    devices = [device for role, device in sizing["devices"].items()
               if device["model"] == model and not role.startswith("feedforward")]
    widths = {*WIDTHS, *(round(device["w"] / device["nf"], 4) for device in devices)}
    lengths = {*LENGTHS, *(round(device["l"], 4) for device in devices)}
    volts = axis(vmax, vstep)
    return {"w": sorted(widths), "l": sorted(lengths), "vsb": list(VSB),
            "vgs": volts.tolist(), "vds": volts.tolist(), "vr": volts.tolist()}


def stamp(model, process, temp, grid, version):
    library, _ = kit.models()
    info = library.stat()
    return {"format": FORMAT, "model": model, "process": process, "temp": float(temp),
            "library": str(library), "library_size": info.st_size, "library_mtime": info.st_mtime,
            "grid": {key: [float(value) for value in values] for key, values in grid.items()},
            "quantities": list(QUANTITIES), "probes": {key: list(value) for key, value in PROBES.items()},
            "ngspice": version}


def stored_stamp(file):
    try:
        with np.load(file, allow_pickle=False) as data:
            return json.loads(str(data["stamp"]))
    except Exception:
        return None


# the deck

def _uniform(values, label):
    values = np.asarray(values, dtype=float)
    steps = np.diff(values)
    if values[0] != 0 or len(values) < 2 or not np.allclose(steps, steps[0], atol=EPS):
        raise CharacteriseError(f"the {label} axis must run from 0 in even steps")
    return float(values[-1]), float(steps[0])


def body(model, vsb):
    """The body source's value as the deck's loop writes it, which also names that sweep's raw file."""
    return f"{(vsb if 'pfet' in model else -vsb) + 0.0:g}"


def inner(k, model):
    return f"m.xm{k}.m{model}"


def deck(model, process, temp, grid, library):
    """The deck text and the device number of each (width index, length index)."""
    sign = -1 if "pfet" in model else 1
    vgs_stop, vgs_step = _uniform(grid["vgs"], "vgs")
    vds_stop, vds_step = _uniform(grid["vds"], "vds")
    vr_stop, vr_step = _uniform(grid["vr"], "vr")
    lines = [f"* characterise {name(model, process, temp)}",
             f".lib {library} {process}",
             f".temp {temp}",
             "vg g 0 0", "vd d 0 0", "vs s 0 0", "vb b 0 0", "vj j 0 0", "vz z 0 0"]
    devices, saves = {}, ["v(g)", "v(d)", "v(b)", "v(j)"]
    k = 0
    for iw, w in enumerate(grid["w"]):
        for il, l in enumerate(grid["l"]):
            k += 1
            devices[iw, il] = k
            lines.append(f"xm{k} d g s b {model} w={w:g} l={l:g} nf=1 ad=0 as=0 pd=0 ps=0")
            saves += [f"@{inner(k, model)}[{quantity}]" for quantity in QUANTITIES]
    for index, (probe, (ad, pd)) in enumerate(PROBES.items(), start=1):
        lines.append(f"xj{index} j z z z {model} w={PROBE_W:g} l={PROBE_L:g} nf=1 ad={ad:g} as=0 pd={pd:g} ps=0")
        saves.append(f"@m.xj{index}.m{model}[capbd]")
    bodies = " ".join(body(model, vsb) for vsb in grid["vsb"])
    lines += [".control", *(f"save {' '.join(saves[i:i + 20])}" for i in range(0, len(saves), 20)),
              f"foreach vbody {bodies}",
              "  alter vb dc = $vbody",
              f"  dc vd 0 {sign * vds_stop:g} {sign * vds_step:g} vg 0 {sign * vgs_stop:g} {sign * vgs_step:g}",
              "  write sweep{$vbody}.raw",
              "  destroy all",
              "end",
              "alter vb dc = 0",
              f"dc vj 0 {sign * vr_stop:g} {sign * vr_step:g}",
              "write junction.raw",
              "destroy all",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", devices


def read_raw(file):
    """{vector name: values} of an ngspice binary raw file of real data."""
    blob = Path(file).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise CharacteriseError(f"{file}: not a binary raw file")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    if "complex" in fields.get("Flags", ""):
        raise CharacteriseError(f"{file}: complex data")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    start = header.index("Variables:") + 1
    names = [line.split()[1] for line in header[start:start + count]]
    # ngspice writes some @-parameters as i(@...) or v(@...) by their unit
    names = [vector[2:-1] if vector[:3] in ("i(@", "v(@") else vector for vector in names]
    data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=marker + len(b"Binary:\n"))
    data = data.reshape(points, count)
    return {vector: data[:, index] for index, vector in enumerate(names)}


def _vector(vectors, key, file):
    for candidate in (key, key.lower()):
        if candidate in vectors:
            return vectors[candidate]
    raise CharacteriseError(f"{file}: no vector {key}")


def make(model, process, temp, grid, folder=None, version=None):
    """Run ngspice for one table and write it; returns the table path."""
    version = version or kit.ngspice_version()
    sign = -1 if "pfet" in model else 1
    out = path(model, process, temp, folder)
    run_folder = Path(folder or LUT) / "run" / name(model, process, temp)
    library = kit.run_folder(run_folder)
    for stale in run_folder.glob("*.raw"):
        stale.unlink()
    text, devices = deck(model, process, temp, grid, library)
    (run_folder / "deck.sp").write_text(text)
    log = run_folder / "ngspice.log"
    try:
        with open(log, "w") as handle:
            finished = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_folder, stdin=subprocess.DEVNULL,
                                      stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on the path") from None
    if finished.returncode != 0:
        raise CharacteriseError(f"ngspice stopped with code {finished.returncode}; see {log}")

    nw, nl, nvsb = len(grid["w"]), len(grid["l"]), len(grid["vsb"])
    vgs, vds, vr = (np.asarray(grid[key], dtype=float) for key in ("vgs", "vds", "vr"))
    tables = {quantity: np.empty((nw, nl, nvsb, len(vgs), len(vds))) for quantity in QUANTITIES}
    for index, vsb in enumerate(grid["vsb"]):
        raw = run_folder / f"sweep{body(model, vsb)}.raw"
        if not raw.exists():
            raise CharacteriseError(f"{raw}: ngspice wrote no sweep for vsb {vsb:g} V; see {log}")
        vectors = read_raw(raw)
        shape = (len(vgs), len(vds))
        swept = {key: sign * _vector(vectors, key, raw) for key in ("v(g)", "v(d)", "v(b)")}
        if swept["v(g)"].size != len(vgs) * len(vds):
            raise CharacteriseError(f"{raw}: {swept['v(g)'].size} points, expected {len(vgs) * len(vds)}")
        if (np.abs(swept["v(g)"].reshape(shape) - vgs[:, None]).max() > EPS
                or np.abs(swept["v(d)"].reshape(shape) - vds[None, :]).max() > EPS
                or np.abs(-swept["v(b)"] - vsb).max() > EPS):
            raise CharacteriseError(f"{raw}: the swept voltages are not the grid's")
        for (iw, il), k in devices.items():
            for quantity in QUANTITIES:
                tables[quantity][iw, il, index] = _vector(vectors, f"@{inner(k, model)}[{quantity}]", raw).reshape(shape)

    raw = run_folder / "junction.raw"
    if not raw.exists():
        raise CharacteriseError(f"{raw}: ngspice wrote no junction sweep; see {log}")
    vectors = read_raw(raw)
    if np.abs(sign * _vector(vectors, "v(j)", raw) - vr).max() > EPS:
        raise CharacteriseError(f"{raw}: the junction sweep is not the grid's")
    probe = {key: _vector(vectors, f"@m.xj{index}.m{model}[capbd]", raw)
             for index, key in enumerate(PROBES, start=1)}
    (edge_ad, edge_pd), (side_ad, side_pd), (area_ad, area_pd) = (PROBES[key] for key in ("edge", "side", "area"))
    side = (probe["side"] - probe["edge"]) / (side_pd - edge_pd)
    area = (probe["area"] - probe["edge"] - side * (area_pd - edge_pd)) / (area_ad - edge_ad)
    edge = (probe["edge"] - area * edge_ad - side * (edge_pd - PROBE_W)) / PROBE_W

    for quantity, values in tables.items():
        if not np.isfinite(values).all():
            raise CharacteriseError(f"ngspice gave non-finite {quantity}; see {log}")
    top = tables["id"][:, :, 0, -1, -1]
    if not (top > 0).all():
        raise CharacteriseError(f"{name(model, process, temp)}: id is not positive at the top of the grid, "
                                f"so ngspice's sign convention is not the one this table assumes")

    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.stem + ".partial.npz")
    np.savez(partial, stamp=np.array(json.dumps(stamp(model, process, temp, grid, version))),
             w=np.asarray(grid["w"], dtype=float), l=np.asarray(grid["l"], dtype=float),
             vsb=np.asarray(grid["vsb"], dtype=float), vgs=vgs, vds=vds, vr=vr,
             junction_area=area, junction_side=side, junction_edge=edge,
             **{quantity: values.astype(np.float32) for quantity, values in tables.items()})
    partial.replace(out)
    for done in run_folder.glob("*.raw"):
        done.unlink()
    return out


def _job(arguments):
    started = time.monotonic()
    return make(*arguments), time.monotonic() - started


def run(sizing, jobs=None, folder=None):
    """Make the tables whose stamps do not match, side by side; returns every table path."""
    started = time.monotonic()
    version = kit.ngspice_version()
    wanted, needed = [], []
    for model in kit.MODELS:
        model_grid = grid(sizing, model)
        for process, temp in corners.device_corners():
            file = path(model, process, temp, folder)
            wanted.append(file)
            if stored_stamp(file) != stamp(model, process, temp, model_grid, version):
                needed.append((model, process, temp, model_grid, folder, version))
    if needed:
        with ProcessPoolExecutor(max_workers=min(jobs or JOBS, len(needed))) as pool:
            list(pool.map(_job, needed))
    print(f"characterise: {len(wanted)} tables, {len(needed)} made in {time.monotonic() - started:.0f} s")
    return wanted


# the lookup

_CACHE = {}


def load(model, process, temp, folder=None):
    return read(path(model, process, temp, folder))


def read(file):
    """The table in a file, cached while the file is unchanged."""
    file = Path(file)
    try:
        info = file.stat()
    except FileNotFoundError:
        raise TableError(f"{file}: no such table; run the characterise stage") from None
    key = (str(file.resolve()), info.st_mtime_ns, info.st_size)
    if key not in _CACHE:
        _CACHE[key] = Table(file)
    return _CACHE[key]


class Table:
    def __init__(self, file):
        self.file = Path(file)
        try:
            with np.load(self.file, allow_pickle=False) as data:
                contents = {key: np.asarray(data[key]) for key in data.files}
        except FileNotFoundError:
            raise TableError(f"{self.file}: no such table; run the characterise stage") from None
        except Exception as error:
            raise TableError(f"{self.file}: not a readable table ({type(error).__name__}: {error})") from None
        missing = [key for key in ("stamp", *AXES, "vr", *QUANTITIES, *JUNCTIONS) if key not in contents]
        if missing:
            raise TableError(f"{self.file}: garbled table, no {', '.join(missing)}")
        try:
            self.stamp = json.loads(str(contents["stamp"]))
        except (TypeError, ValueError) as error:
            raise TableError(f"{self.file}: garbled stamp ({error})") from None
        self.axes = {}
        for key in (*AXES, "vr"):
            values = contents[key]
            if (values.ndim != 1 or values.size < 2 or not np.isfinite(values).all()
                    or not (np.diff(values) > 0).all()):
                raise TableError(f"{self.file}: garbled axis {key}")
            self.axes[key] = values.astype(float)
        self.shape = tuple(self.axes[key].size for key in AXES)
        self.data = {}
        for quantity in QUANTITIES:
            values = contents[quantity]
            if values.shape != self.shape:
                raise TableError(f"{self.file}: {quantity} has shape {values.shape}, expected {self.shape}")
            if not np.isfinite(values).all():
                raise TableError(f"{self.file}: {quantity} has non-finite values")
            self.data[quantity] = values
        self.junctions = {}
        for key in JUNCTIONS:
            values = contents[key]
            if values.shape != self.axes["vr"].shape or not np.isfinite(values).all():
                raise TableError(f"{self.file}: garbled {key}")
            self.junctions[key] = values.astype(float)
        self._per_width = {}

    def __repr__(self):
        return f"Table({self.file})"

    def _values(self, quantity):
        """The stored values, per unit width for the width-scaled quantities."""
        if quantity in UNSCALED:
            return self.data[quantity]
        if quantity not in self._per_width:
            self._per_width[quantity] = self.data[quantity] / self.axes["w"][:, None, None, None, None]
        return self._per_width[quantity]

    def _locate(self, key, value, point):
        grid = self.axes[key]
        value = np.asarray(value, dtype=float)
        low, high = grid[0], grid[-1]
        outside = ~((value >= low - 1e-9) & (value <= high + 1e-9))
        if outside.any():
            bad = value[outside].flat[0] if value.ndim else float(value)
            raise TableError(f"{self.file}: {key} = {bad:g} is outside the grid {low:g} .. {high:g} "
                             f"(at {_describe(point)})")
        value = np.clip(value, low, high)
        index = np.clip(np.searchsorted(grid, value, side="right") - 1, 0, grid.size - 2)
        return index, (value - grid[index]) / (grid[index + 1] - grid[index])

    def _interpolate(self, quantity, point):
        values = self._values(quantity)
        located = [self._locate(key, point[key], point) for key in AXES]
        shape = np.broadcast_shapes(*(np.shape(index) for index, _ in located))
        result = np.zeros(shape)
        for corner in range(1 << len(AXES)):
            weight = np.ones(shape)
            indices = []
            for bit, (index, fraction) in enumerate(located):
                up = (corner >> bit) & 1
                weight = weight * (fraction if up else 1 - fraction)
                indices.append(index + up)
            result = result + weight * values[tuple(indices)]
        if quantity not in UNSCALED:
            result = result * np.asarray(point["w"], dtype=float)
        return result

    def lookup(self, quantity, *, w, l, vgs, vds, vsb=0.0):
        """The quantity of a device of per-finger width w (um) and length l (um) at the given magnitudes (V).

        Width-scaled quantities are for one finger of width w; multiply by nf. Ratios: gm_id, gm_gds, gm_cgg.
        """
        point = {"w": w, "l": l, "vsb": vsb, "vgs": vgs, "vds": vds}
        if quantity in RATIOS:
            top, bottom = RATIOS[quantity]
            result = self._interpolate(top, point) / self._interpolate(bottom, point)
        elif quantity in QUANTITIES:
            result = self._interpolate(quantity, point)
        else:
            raise TableError(f"{self.file}: no quantity {quantity!r}; the table has "
                             f"{', '.join(QUANTITIES)} and the ratios {', '.join(RATIOS)}")
        return float(result) if result.ndim == 0 else result

    def at_gm_id(self, quantity, gm_id, *, w, l, vds, vsb=0.0):
        """The quantity (or "vgs") where gm/id equals gm_id, searched along vgs from the top down.

        The crossing taken is the first one met coming down from the largest vgs, which is on the
        falling (moderate to strong inversion) side of the gm/id curve.
        """
        targets = np.asarray(gm_id, dtype=float)
        vgs = self.axes["vgs"]
        point = {"w": w, "l": l, "vsb": vsb, "vds": vds}
        with np.errstate(divide="ignore", invalid="ignore"):
            curve = self.lookup("gm_id", vgs=vgs, **point)
        found = np.empty(targets.shape)
        for position, target in np.ndenumerate(targets):
            crossing = None
            for index in range(vgs.size - 1, 0, -1):
                low, high = curve[index], curve[index - 1]
                if not (np.isfinite(low) and np.isfinite(high)):
                    break
                if low <= target <= high and high > low:
                    crossing = index
                    break
            if crossing is None:
                span = curve[np.isfinite(curve)]
                spans = f"spans {span.min():.3g} .. {span.max():.3g}" if span.size else "is undefined"
                raise TableError(f"{self.file}: gm/id = {target:g} is not reached along vgs "
                                 f"(at {_describe({**point, 'gm_id': target})}; the curve {spans})")
            low, high = curve[crossing], curve[crossing - 1]
            fraction = (high - target) / (high - low)
            found[position] = vgs[crossing - 1] + fraction * (vgs[crossing] - vgs[crossing - 1])
        if quantity == "vgs":
            result = found
        else:
            result = self.lookup(quantity, vgs=found, **point)
        return float(result) if np.ndim(result) == 0 else result

    def junction(self, reverse_bias, *, area, perimeter, width):
        """The junction capacitance (F) of a diffusion of the given area (um^2) and perimeter (um, gate edge
        included as the kit counts it, permod = 1) next to a gate edge of the given width (um, w * nf for a
        device's drain or source), at the given reverse bias (V). The sidewall is perimeter - width, and none
        when that is negative, as ngspice takes it under reverse bias."""
        bias = np.asarray(reverse_bias, dtype=float)
        grid = self.axes["vr"]
        outside = ~((bias >= grid[0] - 1e-9) & (bias <= grid[-1] + 1e-9))
        if outside.any():
            bad = bias[outside].flat[0] if bias.ndim else float(bias)
            raise TableError(f"{self.file}: reverse bias {bad:g} V is outside the junction grid "
                             f"{grid[0]:g} .. {grid[-1]:g}")
        per = {key: np.interp(bias, grid, values) for key, values in self.junctions.items()}
        side = np.maximum(np.asarray(perimeter, dtype=float) - width, 0.0)
        result = per["junction_area"] * area + per["junction_side"] * side + per["junction_edge"] * width
        return float(result) if result.ndim == 0 else result


def _describe(point):
    return ", ".join(f"{key} {value:g}" if np.ndim(value) == 0 else f"{key} {np.min(value):g}..{np.max(value):g}"
                     for key, value in point.items())
