import json
import math
import re
import tomllib

import numpy as np
import pytest

from ringsizer import ROOT, corners, predict, size, transfer, waves

DECK = ROOT / "benches" / "transfer.sp"
DESIGN = ROOT / "designs" / "column.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
SAMPLE = 40e-12

# the staircase's ring: 50 MHz at 20 uA, and 2 MHz/uA above it
RING_ZERO_A, RING_F0_HZ, RING_KCCO_HZ_PER_A = 20e-6, 50e6, 2e12
TT_ENVIRONMENT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}


def staircase_model(f_scale=1.0, kcco_scale=1.0):
    def at(current):
        return (f_scale * (RING_F0_HZ + RING_KCCO_HZ_PER_A * (current - RING_ZERO_A)),
                kcco_scale * RING_KCCO_HZ_PER_A)
    return at


def predict_point(f_hz):
    return {"current_a": 24e-6, "vosc_v": 0.95, "f_hz": f_hz, "kcco_hz_per_a": 1.4e12, "c_node_f": 10.7e-15,
            "i_short_a": 4e-6, "i_leak_a": 1e-9}


def predict_table(path, changes=None):
    """A predict stage table at every corner, 40 MHz at zero input, with changes = {(corner, VDD, level): MHz}."""
    changes = changes or {}
    rows = []
    for corner in corners.CORNERS:
        for level, usual_mhz in (("zero", 40.0), ("mid", 52.0), ("full", 64.0)):
            for vdd in (corner.vdd, corner.vdd - 0.1):
                f_mhz = changes.get((corner.name, round(vdd, 2), level), usual_mhz)
                rows.append((corner.name, vdd, level, predict_point(f_mhz * 1e6), vdd - 0.95, 0.2))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(predict.table_json(rows))
    return path


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """The tt corner as signoff sets it, the staircase's own ring in place of the delay model, and a predict table."""
    for name, value in TT_ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(transfer, "bench_model", lambda corner: staircase_model())
    monkeypatch.setattr(transfer, "PREDICTION", predict_table(tmp_path / "predict" / "column.json"))


# waveforms

def sine(frequency, duration, step=20e-12, phase=-0.1, middle=0.45, amplitude=0.4):
    time = np.arange(0, duration, step)
    return time, middle + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def trapezoid(frequency, duration, edge=300e-12, seed=7):
    generator = np.random.default_rng(seed)
    time = np.cumsum(generator.uniform(5e-12, 20e-12, int(duration / 10e-12)))
    time = time[time < duration]
    period = 1 / frequency
    position = np.mod(time, period)
    rise = np.clip(position / edge, 0, 1)
    fall = np.clip((position - period / 2) / edge, 0, 1)
    return time, 0.9 * (rise - fall)


def staircase(path, deviations_mhz=None, levels=9, cut_rows=0, step=0.1e-6, settle=0.2e-6, level_error=0.0):
    """A run as the deck writes it, with known frequencies and supply current."""
    full_scale, zero_current, edge = 12e-6, 20e-6, 1e-9
    increment = full_scale / (levels - 1)
    stop = settle + levels * step

    time = np.arange(0, stop, SAMPLE)
    # the solver's short steps after each edge's corners
    corners = [settle + k * step + offset for k in range(1, levels) for offset in (0, edge)]
    fine = [corner + n * 0.2e-12 for corner in corners for n in range(1, 30)]
    time = np.unique(np.round(np.concatenate((time, corners, fine, [stop])), 16))

    current = np.zeros_like(time)
    for k in range(1, levels):
        start = settle + k * step
        height = increment * (1 + level_error * (k == levels // 2) - level_error * (k == levels // 2 + 1))
        current += height * np.clip((time - start) / edge, 0, 1)

    deviations = np.zeros(levels) if deviations_mhz is None else np.asarray(deviations_mhz)
    level_index = np.clip(np.round(current / increment).astype(int), 0, levels - 1)
    frequency = 50e6 + 2e12 * current + deviations[level_index] * 1e6
    # start-up runs fast, and must fall outside the zero-input window
    frequency[time < 0.75 * settle] += 5e6
    phase = np.concatenate(([0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))))
    vosc = 0.9 + 5e3 * current
    phase_wave = vosc / 2 + 0.4 * np.sin(2 * np.pi * phase)
    supply = -(zero_current + current + 2e-6 * np.sin(4 * np.pi * phase))

    table = np.column_stack((time, phase_wave, vosc, supply, current))
    if cut_rows:
        table = table[:-cut_rows]
    np.savetxt(path / transfer.DATA, table, fmt="%.12e", header=" ".join(transfer.COLUMNS), comments="")
    return 50 + 2 * np.arange(levels) * increment * 1e6 + deviations


def stop(path, indices, step=0.1e-6, settle=0.2e-6):
    """Hold the phase below its threshold from each given step's edge to the step's end."""
    data = path / transfer.DATA
    table = np.loadtxt(data, skiprows=1)
    for index in indices:
        start = settle + index * step
        table[(table[:, 0] >= start) & (table[:, 0] <= start + step), 1] = 0.02
    np.savetxt(data, table, fmt="%.12e", header=" ".join(transfer.COLUMNS), comments="")


# frequency routine

@pytest.mark.parametrize("make", [sine, trapezoid])
def test_frequency_of_known_waveform(make):
    frequency = 73.3e6
    time, wave = make(frequency, 200e-9)
    crossings = waves.rising_crossings(time, wave, 0.45)
    assert len(crossings) == 15
    assert waves.frequency_mhz(crossings) == pytest.approx(73.3, rel=1e-3)


def test_two_crossings_read_zero():
    time, wave = sine(73.3e6, 1.5 / 73.3e6 + 1e-9)
    crossings = waves.rising_crossings(time, wave, 0.45)
    assert len(crossings) == 2
    assert waves.frequency_mhz(crossings) == 0.0


def test_three_crossings_read_frequency():
    time, wave = sine(73.3e6, 2.5 / 73.3e6 + 1e-9)
    crossings = waves.rising_crossings(time, wave, 0.45)
    assert len(crossings) == 3
    assert waves.frequency_mhz(crossings) == pytest.approx(73.3, rel=1e-3)


@pytest.mark.parametrize("count, reads", [(waves.MIN_CROSSINGS - 1, False), (waves.MIN_CROSSINGS, True)])
def test_step_window_crossing_limit(count, reads):
    period = 1 / 73.3e6
    inside = count + transfer.OPENING_CROSSING - 1
    start, end = 0.0, (inside - 0.5) * period
    time = np.arange(start, end + 1e-12, 20e-12)
    vosc = np.full_like(time, 0.9)
    wave = 0.45 + 0.4 * np.sin(2 * np.pi * (time / period - 0.2))
    columns = {transfer.TIME: time, transfer.PHASE: wave, transfer.VOSC: vosc, transfer.SUPPLY: np.full_like(time, -3e-5)}
    frequency, mean_vosc, current, _ = transfer.step_figures(columns, start, end)
    assert current == pytest.approx(3e-5)
    assert mean_vosc == pytest.approx(0.9)
    assert (frequency == pytest.approx(73.3, rel=1e-3)) if reads else frequency == 0.0


def test_swing_below_half_vosc_reads_zero():
    period = 1 / 73.3e6
    time = np.arange(0, 10 * period, 20e-12)
    vosc = np.full_like(time, 0.9)
    wave = 0.25 + 0.15 * np.sin(2 * np.pi * time / period)
    columns = {transfer.TIME: time, transfer.PHASE: wave, transfer.VOSC: vosc, transfer.SUPPLY: np.full_like(time, -3e-5)}
    assert transfer.step_figures(columns, 0.0, time[-1])[0] == 0.0


# linearity and span

def test_straight_line_has_no_error():
    inputs = np.arange(9) * 1.5
    span, error = transfer.linearity(inputs, 50 + 2 * inputs)
    assert span == pytest.approx(24)
    assert error == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("span", [0.0, -1e-6, -24.0])
def test_no_span_gives_failing_figure(span):
    inputs = np.arange(9) * 1.5
    result_span, error = transfer.linearity(inputs, 50 + span * inputs / 12)
    assert result_span == pytest.approx(span, abs=1e-12)
    assert error == transfer.NO_SPAN_LIN_ERR_PCT


def test_small_positive_span_is_finite_and_fails():
    inputs = np.arange(9) * 1.5
    frequencies = 50 + 1e-6 * inputs / 12
    frequencies[4] += 1e-3
    span, error = transfer.linearity(inputs, frequencies)
    assert span == pytest.approx(1e-6)
    assert np.isfinite(error) and error > 2


@pytest.mark.parametrize("stopped", [[0], [4], [8], [0, 8]], ids=["first", "middle", "last", "first and last"])
@pytest.mark.parametrize("slope", [2.0, -2.0], ids=["rising", "falling"])
def test_stopped_step_zeroes_span(stopped, slope):
    inputs = np.arange(9) * 1.5
    frequencies = 50 + slope * inputs
    frequencies[stopped] = 0.0
    assert transfer.linearity(inputs, frequencies) == (0.0, transfer.NO_SPAN_LIN_ERR_PCT)


# second differences, so the least-squares line stays at 50 + 2 I
EARLY = np.array([0, 0.1, -0.2, 0.1, 0, 0, 0, 0, 0])
LATE = np.array([0, 0, 0, 0, 0, 0.1, -0.2, 0.1, 0])


@pytest.mark.parametrize("deviations", [
    EARLY, -EARLY, LATE, -LATE,
    EARLY - 1.5 * LATE, -1.5 * EARLY + LATE,
    1.5 * EARLY - LATE, -EARLY + 1.5 * LATE,
], ids=["below early", "above early", "below late", "above late",
        "above late over below early", "above early over below late",
        "below early over above late", "below late over above early"])
def test_linearity_takes_largest_distance(deviations):
    inputs = np.arange(9) * 1.5
    span, error = transfer.linearity(inputs, 50 + 2 * inputs + deviations)
    assert span == pytest.approx(24)
    assert error == pytest.approx(100 * np.max(np.abs(deviations)) / 24, rel=1e-9)


# whole run

def test_run_figures(tmp_path):
    deviations = -EARLY + 1.5 * LATE
    expected = staircase(tmp_path, deviations)
    figures = transfer.measure(tmp_path)
    measured = [figures[f"f_step{k}_mhz"] for k in range(9)]
    assert measured == pytest.approx(expected, rel=1e-4)
    assert figures["span_mhz"] == pytest.approx(24, rel=1e-4)
    assert figures["lin_err_pct"] == pytest.approx(100 * 0.3 / 24, rel=1e-2)
    assert figures["i_col_mid_ua"] == pytest.approx(26, rel=1e-3)
    assert figures["kcco_mhz_per_ua"] == pytest.approx(2, rel=1e-4)
    assert figures["vosc_step4_v"] == pytest.approx(0.93, rel=1e-6)


def test_main_prints_figures(tmp_path, capsys, bench):
    staircase(tmp_path)
    assert transfer.main([str(tmp_path)]) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert {"span_mhz", "lin_err_pct", "i_col_mid_ua", "f_pred_err_pct", "kcco_pred_err_pct"} <= set(printed)
    assert all(np.isfinite(float(value)) for value in printed.values())


def test_stopped_ring_fails_span(tmp_path):
    staircase(tmp_path)
    data = tmp_path / transfer.DATA
    table = np.loadtxt(data, skiprows=1)
    table[:, 1] = 0.02
    np.savetxt(data, table, fmt="%.12e", header=" ".join(transfer.COLUMNS), comments="")
    figures = transfer.measure(tmp_path)
    assert figures["span_mhz"] == 0
    assert figures["lin_err_pct"] == transfer.NO_SPAN_LIN_ERR_PCT
    assert figures["i_col_mid_ua"] == pytest.approx(26, rel=1e-2)


@pytest.mark.parametrize("stopped", [[0], [4], [8], [0, 4], [4, 8]],
                         ids=["first", "middle", "last", "first and middle", "middle and last"])
def test_stopped_step_fails_span(tmp_path, stopped):
    expected = staircase(tmp_path)
    stop(tmp_path, stopped)
    figures = transfer.measure(tmp_path)
    assert figures["span_mhz"] == 0
    assert figures["lin_err_pct"] == transfer.NO_SPAN_LIN_ERR_PCT
    assert figures["stopped_steps"] == len(stopped)
    for index in range(9):
        measured = figures[f"f_step{index}_mhz"]
        assert measured == 0.0 if index in stopped else measured == pytest.approx(expected[index], rel=1e-4)


def test_running_steps_are_not_stopped(tmp_path):
    staircase(tmp_path)
    figures = transfer.measure(tmp_path)
    assert figures["stopped_steps"] == 0
    assert figures["step_ns"] == pytest.approx(99, abs=0.1)


@pytest.mark.parametrize("levels, good", [(transfer.MIN_STEPS - 1, False), (transfer.MIN_STEPS, True)])
def test_step_count_limit(tmp_path, levels, good):
    staircase(tmp_path, levels=levels)
    if good:
        assert transfer.measure(tmp_path)["span_mhz"] == pytest.approx(24, rel=1e-4)
    else:
        with pytest.raises(transfer.TransferError, match="levels"):
            transfer.measure(tmp_path)


@pytest.mark.parametrize("fraction, good", [(0.005, True), (0.015, False)])
def test_step_length_limit(tmp_path, fraction, good):
    staircase(tmp_path, cut_rows=int(fraction * 0.1e-6 / SAMPLE))
    if good:
        assert transfer.measure(tmp_path)["span_mhz"] == pytest.approx(24, rel=1e-4)
    else:
        with pytest.raises(transfer.TransferError, match="length"):
            transfer.measure(tmp_path)


@pytest.mark.parametrize("fraction, good", [(0.005, True), (0.015, False)])
def test_level_spacing_limit(tmp_path, fraction, good):
    staircase(tmp_path, level_error=fraction)
    if good:
        assert transfer.measure(tmp_path)["span_mhz"] == pytest.approx(24, rel=1e-4)
    else:
        with pytest.raises(transfer.TransferError, match="equal increments"):
            transfer.measure(tmp_path)


# a measured step is 99 ns long, the 1 ns edge aside, so the zero level must last 198 ns
@pytest.mark.parametrize("settle, good", [(0.097e-6, False), (0.099e-6, True)])
def test_settling_limit(tmp_path, settle, good):
    staircase(tmp_path, settle=settle)
    if good:
        assert transfer.measure(tmp_path)["span_mhz"] == pytest.approx(24, rel=1e-4)
    else:
        with pytest.raises(transfer.TransferError, match="settling"):
            transfer.measure(tmp_path)


def test_no_mid_scale_level_fails(tmp_path):
    staircase(tmp_path, levels=10)
    with pytest.raises(transfer.TransferError, match="mid-scale"):
        transfer.measure(tmp_path)


# step length against the lowest prediction

@pytest.mark.parametrize("crossings, good", [(2.99, False), (3.01, True)])
def test_step_crossing_rule(crossings, good):
    lowest = (25e6, "sf_cold", 1.88)
    length = crossings / lowest[0]
    if good:
        transfer.check_step(length, lowest)
    else:
        with pytest.raises(transfer.TransferError, match=r"119.6 ns holds 2 crossings at 25 MHz.*sf_cold at 1.88 V"):
            transfer.check_step(length, lowest)


# the staircase's step is 1 ns longer than its counting window, which holds 3 crossings at 30 MHz from 100 ns
@pytest.mark.parametrize("step, good", [(100.5e-9, False), (101.5e-9, True)])
def test_main_step_crossing_rule(tmp_path, capsys, bench, step, good):
    staircase(tmp_path, step=step)
    predict_table(transfer.PREDICTION, {("ss_cold", 1.52, "zero"): 30.0})
    code = transfer.main([str(tmp_path)])
    out = capsys.readouterr()
    if good:
        assert code == 0
        assert "span_mhz = " in out.out
    else:
        assert code == 0
        assert "span_mhz = 0\n" in out.out and "lin_err_pct = 100\n" in out.out and "short_step = 1\n" in out.out
        assert re.fullmatch(r"transfer: a step of 99.5 ns holds 2 crossings at 30 MHz, the lowest zero-input "
                            r"prediction \(ss_cold at 1.52 V\), fewer than 3; the span is read as 0\n", out.err)


@pytest.mark.parametrize("changes, lowest", [
    ({("tt", 1.8, "zero"): 30.0, ("fs_cold", 1.88, "zero"): 31.0}, (30e6, "tt", 1.8)),
    ({("tt", 1.8, "zero"): 31.0, ("fs_cold", 1.88, "zero"): 30.0}, (30e6, "fs_cold", 1.88)),
    ({("sf_cold", 1.98, "zero"): 23.0, ("sf_cold", 1.88, "zero"): 24.0}, (23e6, "sf_cold", 1.98)),
    ({("sf_cold", 1.98, "zero"): 24.0, ("sf_cold", 1.88, "zero"): 23.0}, (23e6, "sf_cold", 1.88)),
    ({("tt", 1.8, "mid"): 20.0, ("ss_hot", 1.62, "zero"): 35.0}, (35e6, "ss_hot", 1.62)),
], ids=["first corner", "last corner", "nominal supply", "lower supply", "zero input only"])
def test_lowest_prediction(tmp_path, changes, lowest):
    frequency, corner, vdd = transfer.lowest_prediction(predict_table(tmp_path / "column.json", changes))
    assert (frequency, corner) == (pytest.approx(lowest[0]), lowest[1])
    assert vdd == pytest.approx(lowest[2])


def test_predict_table_json_keeps_every_row(tmp_path):
    rows = [("tt", 1.8, "zero", predict_point(41.7e6), 0.87, 0.2), ("tt", 1.7, "full", predict_point(64.8e6), 0.1, math.inf)]
    records = json.loads(predict.table_json(rows))["rows"]
    assert [(record["corner"], record["vdd"], record["level"], record["f_hz"]) for record in records] == [
        ("tt", 1.8, "zero", 41.7e6), ("tt", 1.7, "full", 64.8e6)]
    assert records[0]["bias_vdsat_v"] == 0.2 and records[1]["bias_vdsat_v"] is None
    assert set(predict_point(0)) <= set(records[0])


@pytest.mark.parametrize("text, words", [
    (None, "no prediction table"),
    ("", "garbled"),
    ('{"rows": [{"corner": "tt", "vdd": 1.8, "level": "zero"', "garbled"),
    ('{"table": []}', "garbled"),
    ('{"rows": [{"corner": "tt", "vdd": 1.8, "level": "zero"}]}', "garbled"),
    ('{"rows": [{"corner": "tt", "vdd": 1.8, "level": "zero", "f_hz": "fast"}]}', "garbled"),
    ('{"rows": [{"corner": "tt", "vdd": 1.8, "level": "zero", "f_hz": NaN}]}', "not finite"),
    ('{"rows": []}', "no zero-input row at tt, ss_hot"),
], ids=["missing", "empty", "cut", "no rows", "no frequency", "frequency not a number", "frequency not finite",
        "no corners"])
def test_bad_prediction_table_fails(tmp_path, text, words):
    path = tmp_path / "column.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(transfer.TransferError, match=words) as raised:
        transfer.lowest_prediction(path)
    assert str(raised.value).startswith(f"{path}: ")


def test_prediction_table_without_a_corner_fails(tmp_path):
    path = predict_table(tmp_path / "column.json")
    table = json.loads(path.read_text())
    table["rows"] = [row for row in table["rows"] if row["corner"] != "fs_cold"]
    path.write_text(json.dumps(table))
    with pytest.raises(transfer.TransferError, match="no zero-input row at fs_cold"):
        transfer.lowest_prediction(path)


@pytest.mark.parametrize("how", ["missing", "garbled"])
def test_main_without_prediction_table_fails(tmp_path, capsys, bench, how):
    staircase(tmp_path)
    if how == "missing":
        transfer.PREDICTION.unlink()
    else:
        transfer.PREDICTION.write_text("{ rows")
    assert transfer.main([str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.startswith(f"transfer: {transfer.PREDICTION}: ")


# broken output

def damage(path, how):
    data = path / transfer.DATA
    lines = data.read_text().splitlines(keepends=True)
    if how == "missing":
        data.unlink()
    elif how == "empty":
        data.write_text("")
    elif how == "cut mid-line":
        data.write_text("".join(lines)[:-20])
    elif how == "no last newline":
        data.write_text("".join(lines)[:-1])
    elif how == "cut at a line":
        data.write_text("".join(lines[:-1000]))
    elif how == "garbled":
        fields = lines[500].split()
        fields[2] = "9.1x2e-01"
        lines[500] = " ".join(fields) + "\n"
        data.write_text("".join(lines))
    elif how == "short line":
        lines[500] = " ".join(lines[500].split()[:-1]) + "\n"
        data.write_text("".join(lines))
    elif how == "not a number":
        fields = lines[500].split()
        fields[3] = "nan"
        lines[500] = " ".join(fields) + "\n"
        data.write_text("".join(lines))
    elif how == "no input column":
        data.write_text("".join(" ".join(line.split()[:-1]) + "\n" for line in lines))


@pytest.mark.parametrize("how", ["missing", "empty", "cut mid-line", "no last newline", "cut at a line", "garbled",
                                 "short line", "not a number", "no input column"])
def test_broken_output_fails(tmp_path, capsys, how, bench):
    staircase(tmp_path)
    damage(tmp_path, how)
    with pytest.raises(transfer.TransferError):
        transfer.measure(tmp_path)
    assert transfer.main([str(tmp_path)]) != 0
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.startswith("transfer: ")


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert transfer.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_folder_from_environment(tmp_path, monkeypatch, capsys, bench):
    staircase(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transfer.main([]) == 0
    assert "span_mhz = " in capsys.readouterr().out


# prediction errors

def test_exact_model_has_no_prediction_error(tmp_path):
    staircase(tmp_path)
    figures = transfer.measure(tmp_path)
    assert figures["kcco_ring_mhz_per_ua"] == pytest.approx(2, rel=1e-3)
    errors = transfer.prediction(figures, staircase_model())
    assert errors["f_pred_err_pct"] < 0.1
    assert errors["kcco_pred_err_pct"] < 0.1


# a model 15 % off on either side, and just inside and just outside that
@pytest.mark.parametrize("scale", [1.149, 1.151, 0.851, 0.849])
@pytest.mark.parametrize("figure", ["f", "kcco"])
def test_prediction_error_limit(tmp_path, scale, figure):
    staircase(tmp_path)
    figures = transfer.measure(tmp_path)
    model = staircase_model(**{f"{figure}_scale": scale})
    error = transfer.prediction(figures, model)[f"{figure}_pred_err_pct"]
    assert error == pytest.approx(100 * abs(scale - 1), abs=0.02)
    assert (error > 15) == (abs(scale - 1) > 0.15)


@pytest.mark.parametrize("predicted, measured, error", [(115.1, 100, 15.1), (84.9, 100, 15.1), (100, 115.1, 13.12)])
def test_error_is_a_share_of_the_ngspice_figure(predicted, measured, error):
    assert transfer.error_pct(predicted, measured) == pytest.approx(error, abs=0.01)


@pytest.mark.parametrize("measured", [0.0, -1.0, float("nan")])
def test_no_measured_figure_gives_failing_error(measured):
    assert transfer.error_pct(50.0, measured) == transfer.NO_FIGURE_ERR_PCT
    assert transfer.NO_FIGURE_ERR_PCT > 15


# the predict stage's curves, as the bench reads them

def bench_table(path, entries=None):
    """A bench table of the predict stage, by default tt alone: 30 MHz at 10 uA and 50 MHz at 20 uA."""
    entries = entries or [{"corner": "tt", "process": "tt", "temp": 27.0, "vosc_v": [0.7, 0.9, 1.1],
                           "current_a": [10e-6, 20e-6, 40e-6], "f_hz": [30e6, 50e6, 80e6],
                           "kcco_hz_per_a": [2e12, 1e12, 2e12]}]
    path.write_text(predict.bench_json({"design": "column"}, entries))
    return path


def test_bench_model_interpolates_between_its_points(tmp_path):
    at = transfer.bench_model(corners.named("tt"), bench_table(tmp_path / "bench.json"))
    assert at(15e-6) == (pytest.approx(40e6), pytest.approx(1.5e12))
    assert at(40e-6) == (pytest.approx(80e6), pytest.approx(2e12))


@pytest.mark.parametrize("reverse", [False, True])
def test_bench_model_takes_the_bench_corner_in_either_order(tmp_path, reverse):
    entries = [{"corner": name, "process": process, "temp": temp, "vosc_v": [0.7, 0.9],
                "current_a": [10e-6, 20e-6], "f_hz": [f_mhz * 1e6, 2 * f_mhz * 1e6], "kcco_hz_per_a": [1e12, 1e12]}
               for name, process, temp, f_mhz in (("tt", "tt", 27.0, 30.0), ("ss_hot", "ss", 85.0, 20.0))]
    path = bench_table(tmp_path / "bench.json", entries[::-1] if reverse else entries)
    assert transfer.bench_model(corners.named("ss_hot"), path)(10e-6)[0] == pytest.approx(20e6)
    assert transfer.bench_model(corners.named("tt"), path)(10e-6)[0] == pytest.approx(30e6)
    # the crossing of the low wiring shares ss_hot's process and temperature, and the bench's wiring
    assert transfer.bench_model(corners.named("ss_low_rc"), path)(10e-6)[0] == pytest.approx(20e6)


@pytest.mark.parametrize("current, good", [(40e-6, True), (40.01e-6, False), (10e-6, True), (9.99e-6, False)])
def test_bench_model_outside_its_curve_fails(tmp_path, current, good):
    at = transfer.bench_model(corners.named("tt"), bench_table(tmp_path / "bench.json"))
    if good:
        assert at(current)[0] > 0
    else:
        with pytest.raises(transfer.TransferError, match="outside the curve at tt"):
            at(current)


@pytest.mark.parametrize("change, words", [
    (None, "no bench table"),
    ("{ corners", "garbled bench table"),
    ('{"corners": [{"corner": "tt"}]}', "garbled bench table"),
    ('{"corners": []}', "no curve at tt and 27 C"),
    ({"current_a": [10e-6, 20e-6]}, "unequal or too few points"),
    ({"current_a": [10e-6, 30e-6, 20e-6]}, "does not rise"),
    ({"f_hz": [30e6, float("nan"), 80e6]}, "not finite"),
], ids=["missing", "garbled", "no columns", "no corner", "short column", "current falls", "not finite"])
def test_bad_bench_table_fails(tmp_path, change, words):
    path = tmp_path / "bench.json"
    if isinstance(change, str):
        path.write_text(change)
    elif isinstance(change, dict):
        entry = json.loads(bench_table(path).read_text())["corners"][0] | change
        path.write_text(json.dumps({"corners": [entry]}))
    with pytest.raises(transfer.TransferError, match=words) as raised:
        transfer.bench_model(corners.named("tt"), path)
    assert str(raised.value).startswith(f"{path}: ")


def test_stopped_ring_fails_the_predictions(tmp_path):
    staircase(tmp_path)
    data = tmp_path / transfer.DATA
    table = np.loadtxt(data, skiprows=1)
    table[:, 1] = 0.02
    np.savetxt(data, table, fmt="%.12e", header=" ".join(transfer.COLUMNS), comments="")
    errors = transfer.prediction(transfer.measure(tmp_path), staircase_model())
    assert errors["f_pred_err_pct"] == transfer.NO_FIGURE_ERR_PCT
    assert errors["kcco_pred_err_pct"] == transfer.NO_FIGURE_ERR_PCT


def test_stopped_mid_step_keeps_the_model_out(tmp_path):
    staircase(tmp_path)
    stop(tmp_path, [4])
    asked = []
    errors = transfer.prediction(transfer.measure(tmp_path), lambda current: asked.append(current))
    assert asked == []
    assert errors == {"f_pred_err_pct": transfer.NO_FIGURE_ERR_PCT, "kcco_pred_err_pct": transfer.NO_FIGURE_ERR_PCT}


def test_stopped_zero_step_keeps_the_mid_scale_prediction(tmp_path):
    staircase(tmp_path)
    stop(tmp_path, [0])
    errors = transfer.prediction(transfer.measure(tmp_path), staircase_model(f_scale=1.1))
    assert errors["f_pred_err_pct"] == pytest.approx(10, abs=0.02)
    assert errors["kcco_pred_err_pct"] == transfer.NO_FIGURE_ERR_PCT


def test_latched_ring_prints_failing_figures(tmp_path, capsys, bench, monkeypatch):
    staircase(tmp_path)
    stop(tmp_path, range(-2, 9))

    def latched(corner):
        def at(current):
            raise transfer.TransferError(f"{current * 1e6:.4g} uA lies outside the curve")
        return at
    monkeypatch.setattr(transfer, "bench_model", latched)

    assert transfer.main([str(tmp_path)]) == 0
    printed = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}
    assert all(math.isfinite(value) for value in printed.values())
    assert printed["span_mhz"] == 0
    assert printed["lin_err_pct"] == transfer.NO_SPAN_LIN_ERR_PCT
    assert printed["stopped_steps"] == 9
    assert printed["f_pred_err_pct"] == printed["kcco_pred_err_pct"] == transfer.NO_FIGURE_ERR_PCT
    assert printed["i_col_mid_ua"] == pytest.approx(26, rel=1e-2)


def test_bench_corner_from_environment():
    assert transfer.bench_corner(TT_ENVIRONMENT) == corners.named("tt")
    known = dict(TT_ENVIRONMENT, SIGNOFF_CORNER="sf_cold", SIGNOFF_PROCESS="sf", SIGNOFF_TEMP="-40", SIGNOFF_VDD="1.98")
    assert transfer.bench_corner(known) == corners.named("sf_cold")
    other = dict(TT_ENVIRONMENT, SIGNOFF_CORNER="nocorner", SIGNOFF_PROCESS="sf", SIGNOFF_TEMP="-40")
    assert transfer.bench_corner(other) == corners.Corner("nocorner", "sf", 1.8, -40.0)


@pytest.mark.parametrize("name, value, words", [
    ("SIGNOFF_PROCESS", None, "SIGNOFF_PROCESS is not set"), ("SIGNOFF_TEMP", "hot", "garbled"),
    ("SIGNOFF_VDD", "1.62", "tool's corner list")])
def test_bad_bench_corner_fails(name, value, words):
    environment = dict(TT_ENVIRONMENT)
    if value is None:
        del environment[name]
    else:
        environment[name] = value
    with pytest.raises(transfer.TransferError, match=words):
        transfer.bench_corner(environment)


def test_main_without_a_corner_fails(tmp_path, monkeypatch, capsys):
    staircase(tmp_path)
    monkeypatch.setattr(transfer, "PREDICTION", predict_table(tmp_path / "predict" / "column.json"))
    for name in TT_ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert transfer.main([str(tmp_path)]) == 1
    assert "is not set" in capsys.readouterr().err


# deck against the design

def deck_lines():
    text = re.sub(r"\n\+", " ", DECK.read_text())
    return [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def deck_parameters():
    found = {}
    for line in deck_lines():
        if line.lower().startswith(".param"):
            found |= {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:])}
    return found


def test_deck_bias_matches_design():
    sizing = size.size(DESIGN)
    bias_p, bias = sizing["devices"]["bias_p"], sizing["bias"]
    parameters = deck_parameters()
    device = next(line for line in deck_lines() if line.upper().startswith("XMBIAS "))
    words = device.split()

    assert words[1:6] == ["VBP", "VBP", "VDDB", "VDDB", bias_p["model"]]
    assert re.search(r"\bL=\{bias_l\}", device) and re.search(r"\bW=\{bias_w\}", device) and re.search(r"\bnf=\{bias_nf\}", device)
    assert float(parameters["bias_w"]) == bias_p["w"]
    assert float(parameters["bias_l"]) == bias_p["l"]
    assert int(parameters["bias_nf"]) == bias_p["nf"]
    assert float(parameters["i_zero_ua"]) == bias["i_zero_ua"]
    assert float(parameters["i_full_scale_ua"]) == bias["i_full_scale_ua"]
    assert any(re.fullmatch(r"IBIAS VBP 0 \{i_zero_ua\*1e-6\}", line) for line in deck_lines())


def test_deck_staircase_reaches_full_scale():
    divisor = int(re.fullmatch(r"\{i_full_scale_ua\*1e-6/(\d+)\}", deck_parameters()["i_step"])[1])
    source = next(line for line in deck_lines() if line.upper().startswith("ISIG "))
    multiples = [int(value) for value in re.findall(r"\{(\d+)\*i_step\}", source)]
    assert source.split()[1:3] == ["VDDC", "SENSE"]
    assert max(multiples) == divisor and divisor + 1 >= transfer.MIN_STEPS


def test_deck_writes_what_post_reads():
    written = next(line for line in deck_lines() if line.lower().startswith("wrdata ")).lower().split()
    assert written[1] == transfer.DATA
    assert tuple(written[2:]) == transfer.COLUMNS[1:]


# crossings configuration against the corner list

def test_crossings_corners_match_the_corner_list():
    configuration = tomllib.loads(CROSSINGS.read_text())
    assert configuration["include"] == "signoff/core.limits.toml"
    assert [bench["deck"] for bench in configuration["bench"]] == ["benches/transfer.sp", "benches/lock.sp",
                                                                   "benches/supply_step.sp"]
    assert "fault" not in configuration and "rebuilt" not in configuration

    names = [entry["name"] for entry in configuration["corner"]]
    assert names == [name for name in (corner.name for corner in corners.CORNERS) if name not in corners.CI]
    rc = {"nom": None, "high": "high", "low": "low"}
    for entry in configuration["corner"]:
        corner = corners.named(entry["name"])
        assert (entry["process"], entry["vdd"], entry["temp"]) == (corner.process, corner.vdd, corner.temp)
        assert entry.get("res") == entry.get("cap") == rc[corner.rc]
