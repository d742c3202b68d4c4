import json
import math

import pytest

from ringsizer import kit, vtmismatch

NFET, PFET = kit.MODELS
CASE = json.loads(vtmismatch.CASE.read_text())
# a third area between the case's two, with its own seed so that the draws are not the case's
LIVE_SIDE, LIVE_DEVICES, LIVE_SEED = 2.0, 60, vtmismatch.SEED + 1


def printed(path, values):
    path.write_text("".join(f"v(d{k}) = {value}\n" for k, value in enumerate(values, start=1)))
    return path


# the committed case

def test_case_is_generated():
    assert CASE["generated_by"] == vtmismatch.COMMAND
    assert CASE["devices"] >= 150 and CASE["seed"] == vtmismatch.SEED
    assert set(CASE["models"]) == set(kit.MODELS)


@pytest.mark.parametrize("model", kit.MODELS)
def test_constant_is_the_mean_of_the_case(model):
    rows = CASE["models"][model]
    assert len(rows) == 2
    mean = sum(row["coefficient_mv_um"] for row in rows) / len(rows)
    assert kit.COEFFICIENT_MV_UM[model] == round(mean, 1)
    for row in rows:
        assert row["coefficient_mv_um"] == pytest.approx(kit.COEFFICIENT_MV_UM[model], rel=0.15), row


@pytest.mark.parametrize("model", kit.MODELS)
def test_areas_follow_pelgrom(model):
    small, large = sorted(CASE["models"][model], key=lambda row: row["w_um"] * row["l_um"])
    assert small["coefficient_mv_um"] == pytest.approx(large["coefficient_mv_um"], rel=0.15)


# sigma_vt

def test_sigma_vt_by_hand(monkeypatch):
    monkeypatch.setitem(kit.COEFFICIENT_MV_UM, PFET, 5.0)
    assert kit.sigma_vt(PFET, 2.0, 2.0) == pytest.approx(2.5e-3, rel=1e-3)
    assert kit.sigma_vt(PFET, 0.5, 8.0) == pytest.approx(2.5e-3, rel=1e-3)


def test_nfet_geometry_by_hand(monkeypatch):
    # at 1 x 1 um the kit's factor is 1.056 * 1.210 * 1.055
    assert kit.geometry(NFET, 1.0, 1.0) == pytest.approx(1.3483, rel=1e-3)
    assert kit.geometry(PFET, 0.42, 0.15) == 1.0
    monkeypatch.setitem(kit.COEFFICIENT_MV_UM, NFET, 5.0)
    assert kit.sigma_vt(NFET, 1.0, 1.0) == pytest.approx(5.0e-3 * 1.3483, rel=1e-3)


@pytest.mark.parametrize("model, w, l", [("nokit", 1.0, 1.0), (NFET, 0.0, 1.0), (NFET, 1.0, -1.0)])
def test_sigma_vt_refuses(model, w, l):
    with pytest.raises(kit.KitError):
        kit.sigma_vt(model, w, l)


# the parser

def test_parser_reads_in_device_order(tmp_path):
    path = tmp_path / "vgs.txt"
    path.write_text("v(d2) = -8.9e-01\n\nv(d1) = -8.8e-01\n")
    assert vtmismatch.read_vgs(path, 2, sign=-1).tolist() == [0.88, 0.89]


@pytest.mark.parametrize("text", ["v(d1) = 5.1e-01\nv(d2) 5.2e-01\n",
                                  "v(d1) = 5.1e-01\nv(d2) = 5.2e-0x\n",
                                  "v(d1) = 5.1e-01\nError: no such vector v(d2)\n"])
def test_parser_refuses_a_garbled_line(tmp_path, text):
    path = tmp_path / "vgs.txt"
    path.write_text(text)
    with pytest.raises(vtmismatch.VtMismatchError, match="vgs.txt:2"):
        vtmismatch.read_vgs(path, 2)


def test_parser_refuses_a_missing_file(tmp_path):
    with pytest.raises(vtmismatch.VtMismatchError, match="absent.txt"):
        vtmismatch.read_vgs(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("values, devices", [([0.51, 0.52], 3), ([0.51, 0.52, 0.53], 2), ([], 2)])
def test_parser_refuses_a_wrong_count(tmp_path, values, devices):
    path = printed(tmp_path / "vgs.txt", values)
    with pytest.raises(vtmismatch.VtMismatchError, match="vgs.txt"):
        vtmismatch.read_vgs(path, devices)


def test_parser_refuses_a_repeated_device(tmp_path):
    path = tmp_path / "vgs.txt"
    path.write_text("v(d1) = 5.1e-01\nv(d1) = 5.2e-01\n")
    with pytest.raises(vtmismatch.VtMismatchError, match="repeated"):
        vtmismatch.read_vgs(path, 2)


@pytest.mark.parametrize("word", ["nan", "-nan", "inf", "-inf"])
def test_parser_refuses_a_non_finite_value(tmp_path, word):
    path = printed(tmp_path / "vgs.txt", ["5.1e-01", word])
    with pytest.raises(vtmismatch.VtMismatchError, match="vgs.txt:2"):
        vtmismatch.read_vgs(path, 2)


def test_parser_refuses_the_wrong_sign(tmp_path):
    path = printed(tmp_path / "vgs.txt", ["5.1e-01", "-5.2e-01"])
    with pytest.raises(vtmismatch.VtMismatchError, match="wrong sign"):
        vtmismatch.read_vgs(path, 2)


# the deck and a live run

def test_deck_has_one_device_and_source_each():
    text = vtmismatch.deck(PFET, 1.0, 2.0, 3, 7, "models.lib")
    assert text.startswith("* vt mismatch")
    assert ".lib models.lib tt_mm" in text and ".option seed=7" in text
    assert [line for line in text.splitlines() if line.startswith("i")] == [
        "i1 d1 0 2.5e-08", "i2 d2 0 2.5e-08", "i3 d3 0 2.5e-08"]
    assert "x3 d3 d3 0 0 sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1" in text


@pytest.mark.parametrize("model", kit.MODELS)
def test_live_run_lands_near_the_constant(model):
    result = vtmismatch.measure(model, LIVE_SIDE, LIVE_SIDE, devices=LIVE_DEVICES, seed=LIVE_SEED)
    assert math.isfinite(result["sigma_mv"]) and result["sigma_mv"] > 0
    assert result["sigma_mv"] == pytest.approx(kit.sigma_vt(model, LIVE_SIDE, LIVE_SIDE) * 1e3, rel=0.35)
    assert result["coefficient_mv_um"] == pytest.approx(kit.COEFFICIENT_MV_UM[model], rel=0.35)
