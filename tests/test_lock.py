import json
import subprocess
import sys

import numpy as np
import pytest

from ringsizer import ROOT, lock

VDD = 1.8
FREF_HZ = 30e6
PERIOD = 1 / FREF_HZ
RUN = 3e-6
EDGE = 0.3e-9
SAMPLE = 0.5e-9
FIRST_EDGE = PERIOD / 4
# print_figures keeps six digits, so a lock time of a few us reads to 10 ps
PRINTED_US = 1e-5
# the pump's reference node, 0.6 V below the supply
IBN = 1.2
TT_ENVIRONMENT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}


@pytest.fixture(autouse=True)
def outside_signoff(monkeypatch, tmp_path):
    """No corner settings and no loop table, unless a test gives them."""
    for name in ("SIGNOFF_DIR", *TT_ENVIRONMENT):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(lock, "MODEL", tmp_path / "loop" / "column.json")


# waveforms

def train(periods, then=PERIOD, start=FIRST_EDGE, end=RUN):
    """Rising edge times: one after each given period, then evenly at then up to the end."""
    edges = list(start + np.concatenate(([0.0], np.cumsum(periods))))
    while edges[-1] + then < end:
        edges.append(edges[-1] + then)
    return np.array([edge for edge in edges if edge < end])


def clock(edges, high):
    """Corners of a trapezoid wave that rises through high / 2 at each edge and falls halfway to the next."""
    points = []
    for index, rise in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else rise + PERIOD
        fall = (rise + following) / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, high), (fall - EDGE / 2, high), (fall + EDGE / 2, 0.0)]
    return np.array(points).reshape(-1, 2)


def level(value, time):
    return np.asarray(value(time) if callable(value) else np.full_like(time, value), dtype=float)


def write(folder, replica, fref=None, column=(), vosc=0.8, supply=VDD, current=-25e-6, vbp=0.95, ibn=IBN,
          end=RUN):
    """lock.txt as the bench's wrdata writes it, with every trapezoid's corners among the samples."""
    fref = train([], end=end) if fref is None else fref
    shapes = {lock.FREF: clock(fref, VDD), lock.FEEDBACK: clock(replica, VDD), lock.PHASE: clock(column, vosc)}
    corners = np.concatenate([shape[:, 0] for shape in shapes.values()])
    # times are rounded to 10 fs, because a corner next to a sample would print as the same time
    time = np.concatenate((np.arange(0, end, SAMPLE), corners[(corners > 0) & (corners < end)], [end]))
    time = np.unique(np.round(time, 14))

    columns = {lock.TIME: time, lock.SUPPLY: level(supply, time), lock.VOSC: level(vosc, time),
               lock.VBP: level(vbp, time), lock.CURRENT: level(current, time), lock.REFERENCE: level(ibn, time)}
    for name, shape in shapes.items():
        columns[name] = np.interp(time, shape[:, 0], shape[:, 1]) if len(shape) else np.zeros_like(time)

    table = np.column_stack([columns[name] for name in lock.COLUMNS])
    np.savetxt(folder / lock.DATA, table, fmt="%.12e", header=" ".join(lock.COLUMNS), comments="")
    return folder


def figures(folder, capsys, status=0):
    assert lock.main([str(folder)]) == status
    out = capsys.readouterr()
    found = {}
    for line in out.out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found, out.err


def failure(folder, capsys):
    assert lock.main([str(folder)]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.startswith("lock: ") and out.err.count("\n") == 1
    return out.err


# lock time

def test_lock_at_known_time(tmp_path, capsys):
    write(tmp_path, train([1.3 * PERIOD] * 10 + [1.05 * PERIOD] * 10))
    found, _ = figures(tmp_path, capsys)
    assert found["locked"] == 1
    assert found["lock_time_us"] == pytest.approx((FIRST_EDGE + 23.5 * PERIOD) * 1e6, abs=PRINTED_US)
    assert found["lock_time_us"] < 5
    assert found["freq_err_pct"] == pytest.approx(0, abs=1e-6)
    assert found["replica_mhz"] == pytest.approx(30, rel=1e-6)
    assert found["fref_mhz"] == pytest.approx(30, rel=1e-6)


def test_locked_from_the_first_edge(tmp_path, capsys):
    write(tmp_path, train([]))
    found, _ = figures(tmp_path, capsys)
    assert found["locked"] == 1
    assert found["lock_time_us"] == pytest.approx(FIRST_EDGE * 1e6, abs=PRINTED_US)


@pytest.mark.parametrize("factor, moves", [(1.011, True), (1.009, False), (0.989, True), (0.991, False)])
def test_late_period_at_the_tolerance(tmp_path, capsys, factor, moves):
    late = 60
    periods = [1.3 * PERIOD] * 10 + [PERIOD] * (late - 10) + [factor * PERIOD]
    edges = train(periods)
    assert len(edges) - 1 - (late + 1) >= lock.MIN_LOCKED_PERIODS
    write(tmp_path, edges)
    found, _ = figures(tmp_path, capsys)
    assert found["locked"] == 1
    assert found["lock_time_us"] == pytest.approx(edges[late + 1 if moves else 10] * 1e6, abs=PRINTED_US)


@pytest.mark.parametrize("factors", [(1.05, 1.02), (1.02, 1.05)], ids=["larger first", "larger last"])
def test_two_late_periods_in_either_order(tmp_path, capsys, factors):
    periods = [PERIOD] * 40 + [factors[0] * PERIOD] + [PERIOD] * 9 + [factors[1] * PERIOD]
    write(tmp_path, train(periods))
    found, _ = figures(tmp_path, capsys)
    assert found["lock_time_us"] == pytest.approx((FIRST_EDGE + 51.07 * PERIOD) * 1e6, abs=PRINTED_US)


@pytest.mark.parametrize("count, locked", [(lock.MIN_LOCKED_PERIODS - 1, 0), (lock.MIN_LOCKED_PERIODS, 1)])
def test_least_locked_periods(tmp_path, capsys, count, locked):
    periods = [1.3 * PERIOD] * 20 + [PERIOD] * count
    edges = FIRST_EDGE + np.concatenate(([0.0], np.cumsum(periods)))
    write(tmp_path, edges, end=edges[-1] + PERIOD / 2)
    found, _ = figures(tmp_path, capsys)
    assert found["locked"] == locked
    if locked:
        assert found["lock_time_us"] == pytest.approx(edges[20] * 1e6, abs=PRINTED_US)
    else:
        assert (found["lock_time_us"], found["freq_err_pct"]) == (lock.UNLOCKED_LOCK_US, lock.UNLOCKED_ERR_PCT)


# not locked

def test_replica_that_never_toggles(tmp_path, capsys):
    write(tmp_path, [], vbp=lambda time: 0.5 + 0.1 * time / 1e-6)
    found, _ = figures(tmp_path, capsys)
    assert found["locked"] == 0
    assert found["lock_time_us"] == lock.UNLOCKED_LOCK_US
    assert found["freq_err_pct"] == lock.UNLOCKED_ERR_PCT
    assert found["lock_time_us"] > 5 and found["freq_err_pct"] > 0.5
    assert found["replica_mhz"] == 0
    assert found["fref_mhz"] == pytest.approx(30, rel=1e-6)
    # the last quarter of a ramp from 0.5 V at 0.1 V/us over 3 us
    assert found["vbp_v"] == pytest.approx(0.5 + 0.1 * 2.625, rel=1e-6)


def test_replica_that_stops_late(tmp_path, capsys):
    edges = train([])
    write(tmp_path, edges[edges < 2.5e-6])
    found, _ = figures(tmp_path, capsys)
    assert found["locked"] == 0
    assert found["lock_time_us"] == lock.UNLOCKED_LOCK_US


def test_replica_locked_off_frequency(tmp_path, capsys):
    write(tmp_path, train([], then=PERIOD / 1.05))
    found, _ = figures(tmp_path, capsys)
    assert found["locked"] == 0
    assert found["replica_mhz"] == pytest.approx(31.5, rel=1e-6)


# frequency error

@pytest.mark.parametrize("offset", [-0.0049, 0.0049, -0.0051, 0.0051])
def test_frequency_error_about_its_limit(tmp_path, capsys, offset):
    write(tmp_path, train([], then=PERIOD / (1 + offset)))
    found, _ = figures(tmp_path, capsys)
    assert found["locked"] == 1
    assert found["freq_err_pct"] == pytest.approx(100 * abs(offset), rel=1e-3)
    assert (found["freq_err_pct"] > 0.5) == (abs(offset) > 0.005)
    assert found["replica_mhz"] == pytest.approx(30 * (1 + offset), rel=1e-6)


def test_frequency_error_in_the_locked_window_only(tmp_path, capsys):
    write(tmp_path, train([1.3 * PERIOD] * 10, then=PERIOD / 1.004))
    found, _ = figures(tmp_path, capsys)
    assert found["freq_err_pct"] == pytest.approx(0.4, rel=1e-3)


# column and bias

def test_column_frequency(tmp_path, capsys):
    write(tmp_path, train([]), column=train([], then=1 / 47.3e6), vosc=0.8)
    found, _ = figures(tmp_path, capsys)
    assert found["column_mhz"] == pytest.approx(47.3, rel=1e-4)
    assert found["column_err_pct"] == pytest.approx(100 * (47.3 - 30) / 30, rel=1e-4)


def test_column_with_two_crossings_reads_zero(tmp_path, capsys):
    write(tmp_path, train([]), column=[2.9e-6, 2.95e-6])
    found, _ = figures(tmp_path, capsys)
    assert found["column_mhz"] == 0
    assert found["column_err_pct"] == pytest.approx(-100)


def test_replica_current_bias_and_reference(tmp_path, capsys):
    edges = train([1.3 * PERIOD] * 10)
    write(tmp_path, edges, current=-25e-6, vbp=lambda time: 0.5 + 0.1 * time / 1e-6,
          ibn=lambda time: 1.0 + 0.05 * time / 1e-6)
    found, _ = figures(tmp_path, capsys)
    middle = (edges[10] + RUN) / 2 / 1e-6
    assert found["replica_ua"] == pytest.approx(25, rel=1e-6)
    assert found["vbp_v"] == pytest.approx(0.5 + 0.1 * middle, rel=1e-6)
    assert found["reference_v"] == pytest.approx(VDD - (1.0 + 0.05 * middle), rel=1e-6)


# model figures

MODEL_ROW = {"lock_us": 2.5, "simulated_pump_a": 1.6e-6, "reference_sim_ohm": 38e3, "pump_fraction": 0.1}
PUMP_FIGURES = ("pump_ua", "model_pump_ua", "pump_err_pct")


def model_table(path, corners):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corners": corners, "worst_lock_us": 2.5}))


def test_model_figures(tmp_path, capsys, monkeypatch):
    for name, value in TT_ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    # ss_hot's row differs in every field, so that figures from the wrong row show
    model_table(lock.MODEL, {"tt": MODEL_ROW | {"slew_us": 1.0},
                             "ss_hot": {"lock_us": 4.0, "simulated_pump_a": 0.9e-6, "reference_sim_ohm": 42e3,
                                        "pump_fraction": 0.2}})
    write(tmp_path, train([1.3 * PERIOD] * 10 + [1.05 * PERIOD] * 10))
    found, _ = figures(tmp_path, capsys)
    assert found["model_lock_us"] == 2.5
    assert found["model_ratio"] == pytest.approx(found["lock_time_us"] / 2.5, rel=1e-5)
    # (1.8 V - 1.2 V) / 38 kohm, a tenth of it in the first pump
    assert found["pump_ua"] == pytest.approx(1.5789474, rel=1e-5)
    assert found["model_pump_ua"] == pytest.approx(1.6, rel=1e-6)


@pytest.mark.parametrize("ibn, fraction, model_a, pump_ua, error_pct", [
    (1.23, 0.1, 1.6e-6, 1.5, -6.25), (1.23, 0.1, 1.2e-6, 1.5, 25.0), (1.382, 0.1, 1.0e-6, 1.1, 10.0),
    (1.23, 1 / 9, 1.6e-6, 5 / 3, 100 / 24), (1.23, 1.0, 1.6e-6, 15.0, 837.5)],
    ids=["below the model", "above the model", "another level", "a ninth", "all of it"])
def test_pump_figures_against_hand(tmp_path, capsys, monkeypatch, ibn, fraction, model_a, pump_ua, error_pct):
    for name, value in TT_ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    # (1.8 V - ibn) / 38 kohm, of which the first pump takes the fraction
    model_table(lock.MODEL, {"tt": MODEL_ROW | {"simulated_pump_a": model_a, "pump_fraction": fraction},
                             "ss_hot": {"lock_us": 4.0}})
    write(tmp_path, train([]), ibn=ibn)
    found, _ = figures(tmp_path, capsys)
    assert found["reference_v"] == pytest.approx(VDD - ibn, rel=1e-6)
    assert found["pump_ua"] == pytest.approx(pump_ua, rel=1e-5)
    assert found["model_pump_ua"] == pytest.approx(model_a * 1e6, rel=1e-6)
    assert found["pump_err_pct"] == pytest.approx(error_pct, rel=1e-4)


@pytest.mark.parametrize("how", ["no table", "no row", "no corner setting"])
def test_model_figures_absent(tmp_path, capsys, monkeypatch, how):
    for name, value in TT_ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    if how == "no row":
        model_table(lock.MODEL, {"ss_hot": MODEL_ROW})
    elif how == "no corner setting":
        model_table(lock.MODEL, {"tt": MODEL_ROW})
        monkeypatch.delenv("SIGNOFF_PROCESS")
    write(tmp_path, train([]))
    found, err = figures(tmp_path, capsys)
    assert "lock_time_us" in found and "reference_v" in found
    assert not any(name.startswith("model_") or name in PUMP_FIGURES for name in found)
    assert err.startswith("lock: ") and err.count("\n") == 1


@pytest.mark.parametrize("text", [
    "{ corners", json.dumps({"corners": [2.5]}), json.dumps([])], ids=["bad json", "corners a list", "a list"])
def test_garbled_model_table_fails(tmp_path, capsys, monkeypatch, text):
    for name, value in TT_ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    lock.MODEL.parent.mkdir(parents=True)
    lock.MODEL.write_text(text)
    write(tmp_path, train([]))
    assert str(lock.MODEL) in failure(tmp_path, capsys)


GARBLED = {"negative": -1.0, "zero": 0, "nan": float("nan"), "infinite": float("inf"), "text": "2.5", "true": True,
           "a list": [2.5]}


@pytest.mark.parametrize("how", [*GARBLED, "missing"])
@pytest.mark.parametrize("key", list(MODEL_ROW))
def test_garbled_model_row_fails(tmp_path, capsys, monkeypatch, key, how):
    for name, value in TT_ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    row = {name: value for name, value in MODEL_ROW.items() if name != key}
    if how != "missing":
        row[key] = GARBLED[how]
    model_table(lock.MODEL, {"tt": row, "ss_hot": MODEL_ROW})
    write(tmp_path, train([]))
    message = failure(tmp_path, capsys)
    assert str(lock.MODEL) in message and f"{key} at tt" in message


def test_garbled_row_elsewhere_is_not_read(tmp_path, capsys, monkeypatch):
    for name, value in TT_ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    model_table(lock.MODEL, {"tt": MODEL_ROW, "ss_hot": {"lock_us": -1.0}})
    write(tmp_path, train([]))
    found, _ = figures(tmp_path, capsys)
    assert found["model_lock_us"] == 2.5


@pytest.mark.parametrize("name, value", [("SIGNOFF_TEMP", "hot"), ("SIGNOFF_VDD", "1.62")])
def test_garbled_corner_setting_fails(tmp_path, capsys, monkeypatch, name, value):
    for setting, usual in TT_ENVIRONMENT.items():
        monkeypatch.setenv(setting, usual)
    monkeypatch.setenv(name, value)
    model_table(lock.MODEL, {"tt": MODEL_ROW})
    write(tmp_path, train([]))
    failure(tmp_path, capsys)


# broken output

def test_missing_file_fails(tmp_path, capsys):
    assert "no such file" in failure(tmp_path, capsys)


@pytest.mark.parametrize("name", [lock.CURRENT, lock.REFERENCE])
def test_missing_column_fails(tmp_path, capsys, name):
    write(tmp_path, train([]))
    data = tmp_path / lock.DATA
    lines = data.read_text().splitlines()
    index = lock.COLUMNS.index(name)
    data.write_text("".join(" ".join(fields[:index] + fields[index + 1:]) + "\n"
                            for fields in (line.split() for line in lines)))
    assert f"no column {name}" in failure(tmp_path, capsys)


def test_garbled_line_fails(tmp_path, capsys):
    write(tmp_path, train([]))
    data = tmp_path / lock.DATA
    lines = data.read_text().splitlines(keepends=True)
    fields = lines[500].split()
    fields[2] = "9.1x2e-01"
    lines[500] = " ".join(fields) + "\n"
    data.write_text("".join(lines))
    assert "line 501 is garbled" in failure(tmp_path, capsys)


def test_too_few_reference_edges_fails(tmp_path, capsys):
    write(tmp_path, train([]), fref=[1e-6, 2e-6])
    assert "FREF has 2 rising crossings" in failure(tmp_path, capsys)


def test_no_supply_fails(tmp_path, capsys):
    write(tmp_path, train([]), supply=0.4)
    assert "never rises above 0.5 V" in failure(tmp_path, capsys)


# command line

def test_no_folder_fails(capsys):
    assert lock.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_run_as_module_from_environment(tmp_path):
    write(tmp_path, train([]))
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "ringsizer.lock"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "lock_time_us = " in result.stdout and "locked = 1" in result.stdout


# the lock time against the loop model

def compared(folder, model_us, corner="tt", capsys=None):
    model_table(lock.MODEL, {corner: {"lock_us": model_us}})
    return lock.main(["compare", str(folder), "--corner", "tt"])


@pytest.mark.parametrize("bound, step, status", [(0, -0.01, 1), (0, 0.01, 0), (1, -0.01, 0), (1, 0.01, 1)],
                         ids=["below the low bound", "above the low bound", "below the high bound",
                              "above the high bound"])
def test_lock_time_against_the_model_about_each_bound(tmp_path, capsys, bound, step, status):
    low, high = lock.MODEL_RATIO
    assert 0 < low < 1 < high
    ratio = lock.MODEL_RATIO[bound] + step
    write(tmp_path, train([1.3 * PERIOD] * 10 + [1.05 * PERIOD] * 10))
    simulated = (FIRST_EDGE + 23.5 * PERIOD) * 1e6
    assert compared(tmp_path, simulated / ratio) == status
    out = capsys.readouterr()
    if status:
        assert f"outside {low:g} to {high:g}" in out.err
    else:
        assert f"ratio {ratio:.2f}" in out.out


def test_lock_time_against_the_model_fails_without_a_lock(tmp_path, capsys):
    write(tmp_path, [])
    assert compared(tmp_path, 1.0) == 1
    assert "did not lock" in capsys.readouterr().err


@pytest.mark.parametrize("how", ["no table", "no row", "garbled"])
def test_lock_time_against_a_missing_or_garbled_model_fails(tmp_path, capsys, how):
    write(tmp_path, train([1.3 * PERIOD] * 10 + [1.05 * PERIOD] * 10))
    if how == "no row":
        model_table(lock.MODEL, {"ss_hot": {"lock_us": 1.0}})
    elif how == "garbled":
        model_table(lock.MODEL, {"tt": {"lock_us": -1.0}})
    assert lock.main(["compare", str(tmp_path), "--corner", "tt"]) == 1
    assert capsys.readouterr().err.startswith("lock: ")
