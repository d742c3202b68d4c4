import math
import tomllib

import numpy as np
import pytest

from ringsizer import ROOT, characterise, corners, designfile, kit, latchup, size

DESIGN = ROOT / "designs" / "column.toml"
FIRST_CUT = ROOT / "tests" / "cases" / "first_cut.toml"


@pytest.fixture
def design(tmp_path):
    text = DESIGN.read_text()

    def write(old="", new="", source=None):
        path = tmp_path / "column.toml"
        base = source.read_text() if source else text
        if old and old not in base:
            raise AssertionError(f"{old!r} is not in the design file")
        path.write_text(base.replace(old, new, 1) if old else base)
        return path
    return write


@pytest.fixture(scope="module")
def sizing():
    return size.size(DESIGN)


# the default design states targets alone

def test_default_design_gives_no_device_width():
    design = tomllib.loads(DESIGN.read_text())
    assert "device" not in design and "bias" not in design

    def keys(table):
        for key, value in table.items():
            yield key
            if isinstance(value, dict):
                yield from keys(value)
    assert not {"w", "l", "nf", "i_zero_ua"} & set(keys(design))


def test_default_design_meets_its_targets(sizing):
    goals = sizing["targets"]
    assert sizing["bias"]["i_mid_ua"] <= goals["i_mid_ua"]
    for name, row in sizing["predicted"]["corners"].items():
        assert row["span_mhz"] >= goals["span_mhz"] * (1 + goals["span_margin"]) - 1e-3, name
        assert row["lin_err_pct"] <= goals["linearity_pct"] / (1 + goals["linearity_margin"]) + 1e-3, name
        assert row["f_zero_mhz"] * size.BENCH_STEP_S * 1e6 >= size.BENCH_CROSSINGS, name
        assert row["vsd_v"] - row["vdsat_v"] >= size.HEADROOM_V - 1e-6, name
    assert sizing["predicted"]["mismatch"]["total_pct"] <= goals["mismatch_pct"] / (1 + goals["mismatch_margin"])
    assert sizing["predicted"]["bias_width_um"] <= goals["pitch_um"]


def test_vbp_leaves_the_transconductor_its_room_at_every_corner(sizing):
    assert set(sizing["vbp"]) == {corner.name for corner in corners.CORNERS}
    for name, entry in sizing["vbp"].items():
        assert entry["vbp_v"] >= size.VBP_MIN_V, name
        assert entry["vbp_v"] == pytest.approx(corners.named(name).vdd - entry["vsg_v"], abs=2e-4), name


def test_bias_source_just_under_the_vbp_floor_is_refused(monkeypatch, sizing):
    least = min(entry["vbp_v"] for entry in sizing["vbp"].values())
    monkeypatch.setattr(size, "VBP_MIN_V", least + 1e-3)
    chosen = {"i_zero_ua": sizing["bias"]["i_zero_ua"], "i_full_scale_ua": sizing["bias"]["i_full_scale_ua"],
              "corners": sizing["predicted"]["corners"],
              "mismatch": {"ring_pct": sizing["predicted"]["mismatch"]["ring_pct"]}}
    goals = sizing["targets"]
    try:
        found = size.bias_source("x.toml", chosen, goals, lambda corner: corner.vdd)
    except designfile.DesignError:
        return
    assert found["device"] != sizing["devices"]["bias_p"]
    assert min(entry["vbp_v"] for entry in found["corners"].values()) >= least + 1e-3


def test_derived_devices_lie_on_the_table_grid(sizing):
    for role, device in sizing["devices"].items():
        finger = device["w"] / device["nf"]
        assert finger >= kit.MIN_W and device["l"] >= kit.MIN_L, role
        if not role.startswith("feedforward"):
            assert round(finger, 4) in characterise.WIDTHS, role
            assert device["l"] in characterise.LENGTHS, role


# bad design files

def test_missing_design_fails(tmp_path):
    with pytest.raises(size.DesignError, match="no such design file"):
        size.size(tmp_path / "absent.toml")


def test_garbled_design_fails(design):
    with pytest.raises(size.DesignError):
        size.size(design("stages = 24", "stages = = 24"))


@pytest.mark.parametrize("key", list(designfile.TARGETS))
def test_missing_target_is_named(design, key):
    text = DESIGN.read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"{key} ="))
    with pytest.raises(size.DesignError, match=f"targets.{key} is missing"):
        size.size(design(line + "\n", ""))


@pytest.mark.parametrize("old, new, match", [
    ("span_mhz = 20.0", 'span_mhz = "twenty"', "targets.span_mhz must be a number"),
    ("columns = 1024", "columns = 1024.5", "targets.columns must be a whole number"),
    ("span_margin = ", "span_margin = -1.0\nunused = ", "no key 'unused'"),
    ("pitch_um = 20.0", "pitch_um = 0.5", "targets.pitch_um = 0.5 lies outside"),
])
def test_garbled_target_is_named(design, old, new, match):
    with pytest.raises(size.DesignError, match=match):
        size.size(design(old, new))


def test_odd_stage_count_fails(design):
    with pytest.raises(size.DesignError, match="even stage count"):
        size.size(design("stages = 24", "stages = 23"))


def test_targets_and_devices_together_fail(design):
    path = design("[feedforward]", '[device.inverter_n]\nmodel = "sky130_fd_pr__nfet_01v8"\nw = 1.0\nl = 0.15\n\n'
                                   "[feedforward]")
    with pytest.raises(size.DesignError, match="gives no"):
        size.size(path)


# targets just past what the kit reaches

def test_current_budget_just_below_the_least_fails(design, sizing):
    least = sizing["bias"]["i_mid_ua"]
    budget = DESIGN.read_text().split("i_mid_ua = ")[1].splitlines()[0]
    path = design(f"i_mid_ua = {budget}", f"i_mid_ua = {least - 0.05:.2f}")
    with pytest.raises(size.DesignError, match=r"targets.i_mid_ua cannot be met; the least mid-scale current"):
        size.size(path)


def test_current_budget_at_the_least_passes(design, sizing):
    least = sizing["bias"]["i_mid_ua"]
    budget = DESIGN.read_text().split("i_mid_ua = ")[1].splitlines()[0]
    assert size.size(design(f"i_mid_ua = {budget}", f"i_mid_ua = {least + 0.05:.2f}"))["bias"]["i_mid_ua"] == least


def test_mismatch_target_past_reach_fails(design):
    with pytest.raises(size.DesignError, match="targets.mismatch_pct cannot be met"):
        size.size(design("mismatch_pct = 2.0", "mismatch_pct = 0.05"))


# the worst corner, in both orders

def _curve(slope_hz_per_ua, offset_ua=0.0):
    currents = np.linspace(1e-6, 200e-6, 400)
    return {"vosc": np.linspace(0.4, 1.6, 400).tolist(), "current": currents.tolist(),
            "frequency": (slope_hz_per_ua * (currents * 1e6 - offset_ua)).tolist()}


GOALS = {"f_zero_mhz": 40.0, "span_mhz": 20.0, "span_margin": 0.0, "linearity_pct": 2.0, "linearity_margin": 0.0,
         "i_mid_ua": 100.0}


@pytest.mark.parametrize("order", [("tt", "slow"), ("slow", "tt")])
def test_judge_takes_the_least_span_in_either_order(order):
    found = {"tt": _curve(2e6), "slow": _curve(1e6, offset_ua=-10.0)}
    result = size.judge({}, {name: found[name] for name in order}, GOALS)

    # 20 uA gives tt 40 MHz, the slow corner's 1 MHz/uA then needs 20 uA of full scale
    assert result["reason"] is None
    assert result["i_zero_ua"] == pytest.approx(20.0, rel=1e-3)
    assert result["i_full_scale_ua"] == pytest.approx(20.0, rel=1e-3)
    assert result["corners"]["tt"]["span_mhz"] == pytest.approx(40.0, rel=1e-3)


@pytest.mark.parametrize("order", [("tt", "slow"), ("slow", "tt")])
def test_judge_takes_the_slowest_zero_input_in_either_order(order):
    # the slow corner runs 20 uA at 10 MHz, short of the bench's three crossings in a step
    found = {"tt": _curve(2e6), "slow": _curve(1e6, offset_ua=10.0)}
    result = size.judge({}, {name: found[name] for name in order}, GOALS)
    assert result["reason"][0] == "f_zero_mhz" and "slow at 10.00 MHz" in result["reason"][1]


@pytest.mark.parametrize("order", [("tt", "bent"), ("bent", "tt")])
def test_judge_takes_the_largest_deviation_in_either_order(order):
    bent = _curve(2e6)
    currents = np.asarray(bent["current"]) * 1e6
    bent["frequency"] = (2e6 * currents + 3e4 * (currents - 25.0) ** 3).tolist()
    found = {"tt": _curve(2e6), "bent": bent}
    result = size.judge({}, {name: found[name] for name in order}, GOALS)
    assert result["reason"][0] == "linearity_pct" and "at bent" in result["reason"][1]
    assert result["corners"]["tt"]["lin_err_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_takes_the_least_current_in_either_order(reverse):
    small = {"inverter_n": {"w": 0.42, "l": 0.15}}
    large = {"inverter_n": {"w": 0.84, "l": 0.15}}
    judged = [{"devices": small, "reason": None, "i_mid_ua": 21.0},
              {"devices": large, "reason": None, "i_mid_ua": 20.0},
              {"devices": small, "reason": ("i_mid_ua", "19 uA"), "i_mid_ua": 19.0}]
    assert size.choose(judged[::-1] if reverse else judged)["i_mid_ua"] == 20.0


def test_linearity_of_a_bent_line_against_a_hand_calculation():
    # the least-squares line through 0, 1, 4 at 0, 1, 2 is 2x - 1/3, farthest in the middle by 2/3 of a span of 4
    assert size.linearity([0, 1, 2], [0, 1, 4]) == pytest.approx(100 / 6, rel=1e-9)


# the bias source against the tables

def test_bias_source_against_a_hand_calculation(sizing):
    device = sizing["devices"]["bias_p"]
    row = sizing["predicted"]["corners"]["tt"]
    table = characterise.load(device["model"], "tt", 27)
    finger, length, count = device["w"] / device["nf"], device["l"], device["nf"]
    vsd = 1.8 - row["vosc_mid_v"]
    vsg = sizing["vbp"]["tt"]["vsg_v"]

    # the source carries the zero-input current at its gate, and loses step_ua over 100 mV less
    carried = table.lookup("id", w=finger, l=length, vgs=vsg, vds=vsd) * count
    assert carried * 1e6 == pytest.approx(sizing["bias"]["i_zero_ua"], rel=2e-3)
    after = table.lookup("id", w=finger, l=length, vgs=vsg, vds=vsd - 0.1) * count
    assert (carried - after) * 1e6 == pytest.approx(row["step_ua"], rel=0.02)

    # its share of the mismatch: gm/ID times sigma VT times the mid-scale slope over the frequency
    gm_id = table.lookup("gm_id", w=finger, l=length, vgs=vsg, vds=vsd)
    sigma_vt = kit.COEFFICIENT_MV_UM[device["model"]] * 1e-3 / math.sqrt(device["w"] * length)
    share = gm_id * sigma_vt * row["kcco_mid_hz_per_a"] * sizing["bias"]["i_zero_ua"] * 1e-6 / (row["f_mid_mhz"] * 1e6)
    assert sizing["predicted"]["mismatch"]["bias_pct"] == pytest.approx(100 * share, rel=0.02)


def test_bias_width_rule_against_the_first_cut():
    # the first cut's guarded pfet, four 4 um fingers at 1 um, is 6.83 um wide as Magic draws it
    assert size.bias_width({"nf": 4, "l": 1.0}) == pytest.approx(6.83, abs=0.1)


# a design that gives its devices

def test_first_cut_keeps_its_devices(monkeypatch):
    # a stand-in window, whose lower edge of 0.3 um with the first cut's margin of 1.0 places the gate at 0.6 um
    window = {"current_ua": 24.0, "lower_um": 0.3, "upper_um": None, "widest_um": 6.72}
    monkeypatch.setattr(latchup, "edges_of", lambda sizing: {"tt": {"zero": window}})
    sizing = size.size(FIRST_CUT)
    assert sizing["devices"]["inverter_p"]["w"] == 1.68
    assert sizing["bias"]["i_mid_ua"] == pytest.approx(24 + 18 / 2)
    gate = sizing["devices"]["feedforward_n"]
    assert gate["w"] == sizing["feedforward"]["placed_um"] == 0.6
    assert sizing["devices"]["feedforward_p"]["w"] == pytest.approx(2 * gate["w"])


@pytest.mark.parametrize("width, good", [(0.42, True), (0.41, False)])
def test_width_at_kit_minimum(design, width, good):
    path = given(design(source=FIRST_CUT).parent / "column.toml")
    path.write_text(path.read_text().replace("w = 0.84", f"w = {width}", 1))
    if good:
        assert size.size(path)["devices"]["inverter_n"]["w"] == width
    else:
        with pytest.raises(size.DesignError, match="below the kit minimum"):
            size.size(path)


def given(path, width=0.42):
    """The first cut with its feedforward widths given, which skips the placement."""
    text = path.read_text().replace("[feedforward]\nmargin = 1.0\np_to_n = 2.0\n", "")
    text = text.replace('[device.feedforward_n]\nmodel = "sky130_fd_pr__nfet_01v8"\n',
                        f'[device.feedforward_n]\nmodel = "sky130_fd_pr__nfet_01v8"\nw = {width}\n')
    path.write_text(text.replace('[device.feedforward_p]\nmodel = "sky130_fd_pr__pfet_01v8"\n',
                                 f'[device.feedforward_p]\nmodel = "sky130_fd_pr__pfet_01v8"\nw = {2 * width}\n'))
    return path


def test_given_feedforward_width_is_kept(design):
    sizing = size.size(given(design(source=FIRST_CUT), 0.6))
    assert sizing["devices"]["feedforward_n"]["w"] == 0.6
    assert "feedforward" not in sizing


def test_width_and_placement_together_fail(design):
    path = design('[device.feedforward_n]\nmodel = "sky130_fd_pr__nfet_01v8"\n',
                  '[device.feedforward_n]\nmodel = "sky130_fd_pr__nfet_01v8"\nw = 0.6\n', source=FIRST_CUT)
    with pytest.raises(size.DesignError, match="give one or the other"):
        size.size(path)


@pytest.mark.parametrize("old, new", [("margin = 1.0", "margin = -0.1"), ("margin = 1.0", ""),
                                      ("p_to_n = 2.0", 'p_to_n = "two"')])
def test_bad_placement_fails(design, old, new):
    with pytest.raises(size.DesignError, match="feedforward"):
        size.size(design(old, new, source=FIRST_CUT))


def test_unknown_model_fails(design):
    with pytest.raises(size.DesignError, match="nokit"):
        size.size(design('model = "sky130_fd_pr__nfet_01v8"', 'model = "nokit_fd_pr__nfet_01v8"', source=FIRST_CUT))


def test_garbled_sizing_fails(tmp_path):
    path = tmp_path / "column.json"
    path.write_text("{ not json")
    with pytest.raises(size.DesignError, match="garbled"):
        size.read(path)


# a listed miss: under the replica loop each corner runs its own zero-input current, the one that gives FREF

@pytest.mark.xfail(strict=True, reason="listed miss ringsizer:miss:loop_current_sf_cold")
def test_loop_current_within_the_row_at_every_corner(sizing):
    devices = {role: sizing["devices"][role] for role in ("inverter_n", "inverter_p", "feedforward_n", "feedforward_p")}
    found = size.curves([devices], sizing["stages"])[0]
    for name, curve in found.items():
        zero = size.Curve(curve, name).at_frequency(sizing["targets"]["f_zero_mhz"] * 1e6)
        assert (zero * 1e6 + sizing["bias"]["i_full_scale_ua"] / 2) <= 40.0, name


# what the strip needs of a design that gives its devices, checked before any view is written

@pytest.mark.parametrize("old, new, match", [
    ("stages = 24", "stages = 22", None),
    ("stages = 24", "stages = 23", "stages = 23, but the folded strip needs an even stage count"),
    ("stages = 24", "stages = 2", "stages must be a whole number of 4 or more"),
    ('[device.inverter_n]\nmodel = "sky130_fd_pr__nfet_01v8"', '[device.inverter_n]\nmodel = "sky130_fd_pr__pfet_01v8"',
     "device.inverter_n must be a nfet_01v8, not pfet_01v8"),
    ("w = 1.68\nl = 0.15\n", "w = 1.68\nl = 0.15\nnf = 1\n", None),
    ("w = 1.68\nl = 0.15\n", "w = 1.68\nl = 0.15\nnf = 2\n", "device.inverter_p has nf = 2"),
    ("w = 0.42\nl = 0.15\n", "w = 0.42\nl = 0.25\n", "device.feedforward_n has l = 0.25 um"),
    ("w = 16.0\nl = 1.0\nnf = 4", "w = 8.0\nl = 1.0\nnf = 2", None),
    ("w = 16.0\nl = 1.0\nnf = 4", "w = 12.0\nl = 1.0\nnf = 3", "even finger count"),
    ("w = 16.0\nl = 1.0\nnf = 4", "w = 24.0\nl = 1.0\nnf = 6", None),
    ("w = 16.0\nl = 1.0\nnf = 4", "w = 24.0\nl = 1.02\nnf = 6", "10.08 um wide as drawn"),
    ('name = "column"', 'name = "column-b"', None),
    ('name = "column"', 'name = "../column"', "name must be letters, digits"),
    ("[supply]\nvdd = 1.8", "supply = 1.8", "supply must be a table"),
    ('[device.bias_p]\nmodel = "sky130_fd_pr__pfet_01v8"\nw = 16.0\nl = 1.0\nnf = 4', "[device]\nbias_p = 4",
     "device.bias_p must be a table"),
])
def test_given_devices_that_the_strip_cannot_hold_fail(design, old, new, match):
    path = given(design(source=FIRST_CUT))
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    if match is None:
        assert size.size(path)["stages"] in (22, 24)
    else:
        with pytest.raises(size.DesignError, match=match):
            size.size(path)


def test_unreadable_design_fails(tmp_path):
    with pytest.raises(size.DesignError, match="a folder, not a design file"):
        size.size(tmp_path)
    path = tmp_path / "column.toml"
    path.write_bytes(b"stages = \xff24\n")
    with pytest.raises(size.DesignError, match="not a text file"):
        size.size(path)
