import json
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from ringsizer import characterise, kit

NFET, PFET = kit.MODELS
# a reduced grid through the same code path as the stage, so the tables take seconds
VOLTS = characterise.axis(2.0, 0.1).tolist()
GRID = {"w": [0.42, 1.0], "l": [0.15, 0.5], "vsb": [0.0, 0.5], "vgs": VOLTS, "vds": VOLTS, "vr": VOLTS}
# (model, process, temp) and one point on the grid of each, the nfet's off vsb = 0
CASES = {
    "nfet": (NFET, "tt", 27, {"w": 1.0, "l": 0.15, "vgs": 0.9, "vds": 1.2, "vsb": 0.5}),
    "pfet": (PFET, "ss", 85, {"w": 0.42, "l": 0.5, "vgs": 1.1, "vds": 0.6, "vsb": 0.0}),
}
# a drawn one-finger drain as Magic draws it, at a reverse bias on the junction grid
DRAIN_W, REVERSE = 0.84, 1.2
DRAIN_AD, DRAIN_PD = 0.29 * DRAIN_W, 2 * (DRAIN_W + 0.29)


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut")
    with ThreadPoolExecutor(max_workers=2) as pool:
        made = pool.map(lambda case: characterise.make(*case[:3], GRID, folder=folder), CASES.values())
        return dict(zip(CASES, (characterise.read(file) for file in made)))


def direct_op(folder, model, process, temp, point):
    """A second simulation: one device at the table point and one drawn drain, in an op deck of their own."""
    library, spinit = kit.models()
    sign = -1 if model == PFET else 1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spinit.read_text() + "\nset num_threads=1\n")
    inner = f"m.xdut.m{model}"
    junction = f"m.xjct.m{model}"
    (folder / "op.sp").write_text(f"""* direct op
.lib {library} {process}
.temp {temp}
vg g 0 {sign * point['vgs']}
vd d 0 {sign * point['vds']}
vb b 0 {-sign * point['vsb']}
xdut d g 0 b {model} w={point['w']} l={point['l']} nf=1 ad=0 as=0 pd=0 ps=0
vj j 0 {sign * REVERSE}
xjct j 0 0 0 {model} w={DRAIN_W} l=0.15 nf=1 ad={DRAIN_AD} as=0 pd={DRAIN_PD} ps=0
.control
op
print @{inner}[id] @{inner}[gm] @{inner}[cgg] i(vd) @{junction}[capbd]
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    values = dict(re.findall(r"^(\S+) = (\S+)$", run.stdout, re.M))
    assert values, run.stdout + run.stderr
    return {"id": float(values[f"@{inner}[id]"]), "gm": float(values[f"@{inner}[gm]"]),
            "cgg": float(values[f"@{inner}[cgg]"]), "terminal": float(values["i(vd)"]),
            "junction": float(values[f"@{junction}[capbd]"])}


@pytest.mark.parametrize("case", CASES)
def test_table_point_matches_a_direct_op(tables, tmp_path, case):
    model, process, temp, point = CASES[case]
    table = tables[case]
    op = direct_op(tmp_path, model, process, temp, point)
    for quantity in ("id", "gm", "cgg"):
        assert table.lookup(quantity, **point) == pytest.approx(op[quantity], rel=0.01), quantity
    # the table reads like an nfet one for both: id is the current the drain sinks, nfet or mirrored pfet
    assert table.lookup("id", **point) == pytest.approx(abs(op["terminal"]), rel=0.01)
    assert table.lookup("id", **point) > 0 and table.lookup("gm_id", **point) > 0
    junction = table.junction(REVERSE, area=DRAIN_AD, perimeter=DRAIN_PD, width=DRAIN_W)
    assert junction == pytest.approx(op["junction"], rel=0.01)


@pytest.mark.parametrize("key, value", [("w", 0.41), ("w", 1.01), ("l", 0.14), ("l", 0.51), ("vgs", -0.01),
                                        ("vgs", 2.01), ("vds", -0.01), ("vds", 2.01), ("vsb", -0.01),
                                        ("vsb", 0.51)])
def test_lookup_outside_the_grid_fails(tables, key, value):
    table = tables["nfet"]
    point = {"w": 0.42, "l": 0.15, "vgs": 1.0, "vds": 1.0, "vsb": 0.0, key: value}
    with pytest.raises(characterise.TableError, match=re.escape(table.file.name)) as error:
        table.lookup("gm", **point)
    assert f"{key} = {value:g}" in str(error.value)


def test_width_between_grid_widths_is_served(tables):
    table = tables["nfet"]
    narrow, wide = (table.lookup("id", w=w, l=0.15, vgs=1.0, vds=1.0) for w in (0.42, 1.0))
    middle = table.lookup("id", w=0.71, l=0.15, vgs=1.0, vds=1.0)
    assert 0.71 * min(narrow / 0.42, wide / 1.0) <= middle <= 0.71 * max(narrow / 0.42, wide / 1.0)


def synthetic(file, vgs=None):
    """A valid table with gm/id = 20 - 10 vgs and id = w (1 + vgs) everywhere."""
    vgs = np.round(np.linspace(0, 1.5, 16), 6) if vgs is None else vgs
    axes = {"w": np.array([0.5, 1.0]), "l": np.array([0.15, 0.3]), "vsb": np.array([0.0, 0.5]),
            "vgs": vgs, "vds": np.array([0.0, 1.0, 2.0]), "vr": np.array([0.0, 1.0, 2.0])}
    shape = tuple(axes[key].size for key in characterise.AXES)
    grid = np.meshgrid(*(axes[key] for key in characterise.AXES), indexing="ij")
    width, gate = grid[0], grid[3]
    contents = {key: np.full(shape, 1e-15) for key in characterise.QUANTITIES}
    contents["id"] = width * (1 + gate)
    contents["gm"] = contents["id"] * (20 - 10 * gate)
    contents.update({key: np.full(3, 1e-16) for key in characterise.JUNCTIONS})
    np.savez(file, stamp=np.array(json.dumps({"format": characterise.FORMAT})), **axes, **contents)
    return contents


def test_at_gm_id_on_a_monotonic_table(tmp_path):
    file = tmp_path / "nfet_01v8_tt_27.npz"
    synthetic(file)
    table = characterise.read(file)
    assert table.at_gm_id("vgs", 13.5, w=0.7, l=0.2, vds=1.0) == pytest.approx(0.65)
    assert table.at_gm_id("id", 13.5, w=0.7, l=0.2, vds=1.0, vsb=0.2) == pytest.approx(0.7 * 1.65)
    assert table.at_gm_id("vgs", np.array([19.0, 6.0]), w=1.0, l=0.15, vds=2.0) == pytest.approx([0.1, 1.4])
    with pytest.raises(characterise.TableError, match=file.name):
        table.at_gm_id("vgs", 25.0, w=0.7, l=0.2, vds=1.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(characterise.TableError, match=re.escape(str(tmp_path / "nfet_01v8_ff_m40.npz"))):
        characterise.load(NFET, "ff", -40, folder=tmp_path)


def garble(file, how):
    synthetic(file)
    if how == "not a zip":
        file.write_bytes(b"PK\x03\x04 no table here")
    elif how == "truncated":
        file.write_bytes(file.read_bytes()[: file.stat().st_size // 2])
    else:
        with np.load(file) as data:
            contents = {key: data[key] for key in data.files}
        if how == "missing quantity":
            del contents["cgg"]
        elif how == "wrong shape":
            contents["gm"] = contents["gm"][:, :, :, :-1]
        elif how == "non-finite":
            contents["qg"] = contents["qg"].copy()
            contents["qg"][0, 0, 0, 3, 1] = np.nan
        np.savez(file, **contents)


@pytest.mark.parametrize("how", ["not a zip", "truncated", "missing quantity", "wrong shape", "non-finite"])
def test_garbled_table_fails(tmp_path, how):
    file = characterise.path(PFET, "ss", 85, folder=tmp_path)
    garble(file, how)
    with pytest.raises(characterise.TableError, match=re.escape(str(file))):
        characterise.load(PFET, "ss", 85, folder=tmp_path)


def test_table_names():
    assert characterise.path(NFET, "ff", -40).name == "nfet_01v8_ff_m40.npz"
    assert characterise.path(PFET, "tt", 27).name == "pfet_01v8_tt_27.npz"
