import math
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from ringsizer import ROOT, supplystep

VDD = 1.8
VOSC = 0.8
FREF_HZ = 30e6
SAMPLE = 0.2e-9
WINDOW = supplystep.WINDOW_US * 1e-6
LOW = supplystep.LOW_US * 1e-6
LEVEL = supplystep.LEVEL_US * 1e-6
SUPPLY_EDGE = supplystep.SUPPLY_EDGE_NS * 1e-9
EDGE = supplystep.EDGE_NS * 1e-9
FULL_SCALE = 20e-6
LIMITS = tomllib.loads((ROOT / "signoff" / "core.limits.toml").read_text())
LIMIT = next(row["max"] for row in LIMITS["spec"] if row["name"] == "supply_step")

# the ring at mid-scale, zero and full-scale input (Hz); a window holds a whole number of periods of each
F_MID, F_ZERO, F_FULL = 50e6, 35e6, 75e6
SPAN = (F_FULL - F_ZERO) / 1e6


# the schedule, with a short settling time

def schedule(settle=0.1e-6):
    down = settle + WINDOW
    up = down + SUPPLY_EDGE + LOW
    zero = up + SUPPLY_EDGE + WINDOW
    full = zero + EDGE + LEVEL
    return {"down": down, "up": up, "zero": zero, "full": full, "stop": full + EDGE + LEVEL}


def halfway(times):
    """The times of the step down and of the return, where the supply crosses halfway, as the post script takes
    them."""
    return times["down"] + SUPPLY_EDGE / 2, times["up"] + SUPPLY_EDGE / 2


TIMES = schedule()
T_DOWN, T_UP = halfway(TIMES)


def supply_points(drop=supplystep.DROP_V, times=TIMES):
    down, up = times["down"], times["up"]
    return [(0, VDD), (down, VDD), (down + SUPPLY_EDGE, VDD - drop), (up, VDD - drop), (up + SUPPLY_EDGE, VDD),
            (times["stop"], VDD)]


def input_points(times=TIMES):
    zero, full, mid = times["zero"], times["full"], FULL_SCALE / 2
    return [(0, mid), (zero, mid), (zero + EDGE, 0), (full, 0), (full + EDGE, FULL_SCALE), (times["stop"], FULL_SCALE)]


# waveforms

def ring(after=F_MID, low=F_MID, back=F_MID, before=F_MID, full=F_FULL, times=TIMES):
    """Frequency (Hz) against time: before, after over the window after the step down, low up to the return, back
    over the window after it, then before again until the input leaves mid-scale."""
    down, up = halfway(times)

    def at(time):
        bounds = [down, down + WINDOW, up, up + WINDOW, times["zero"] + EDGE / 2, times["full"] + EDGE / 2]
        values = [before, after, low, back, before, F_ZERO, full]
        return np.asarray(values)[np.searchsorted(bounds, time, side="right")]
    return at


def decaying(offset, decay):
    """Frequency (Hz) that falls by offset at the step down and rises by offset at the return, each decaying."""
    def at(time):
        frequency = ring()(time)
        low = (time >= T_DOWN) & (time < T_UP)
        back = (time >= T_UP) & (time < TIMES["zero"])
        frequency[low] -= offset * np.exp(-(time[low] - T_DOWN) / decay)
        frequency[back] += offset * np.exp(-(time[back] - T_UP) / decay)
        return frequency
    return at


def square(phase, high):
    return high / 2 * (1 + np.clip(3 * np.sin(2 * np.pi * phase), -1, 1))


def record(folder, frequency=None, supply=None, current=None, replica_hz=FREF_HZ, stopped=None, stop=None,
           times=TIMES):
    """supply_step.txt as the bench's wrdata writes it. The ring's phase sits halfway between rising crossings at
    the step down, so that no crossing falls on a window's edge."""
    frequency = ring() if frequency is None else frequency
    supply = supply_points() if supply is None else supply
    current = input_points() if current is None else current
    stop = supply[-1][0] if stop is None else stop
    corners = [point for point, _ in supply + current if point < stop]
    time = np.unique(np.round(np.concatenate((np.arange(0, stop, SAMPLE), corners, [stop])), 14))

    rates = frequency(time)
    phase = np.concatenate(([0.0], np.cumsum((rates[1:] + rates[:-1]) / 2 * np.diff(time))))
    phase += 0.5 - np.interp(halfway(times)[0], time, phase) % 1
    vddc = np.interp(time, *zip(*supply))
    vosc = VOSC - 0.5 * (VDD - vddc)
    p0 = square(phase, vosc)
    if stopped:
        p0[(time >= stopped[0]) & (time <= stopped[1])] = 0.02

    columns = {supplystep.TIME: time, supplystep.SUPPLY: vddc, supplystep.PHASE: p0, supplystep.VOSC: vosc,
               supplystep.INPUT: np.interp(time, *zip(*current)), supplystep.FREF: square(FREF_HZ * time + 0.25, VDD),
               supplystep.FEEDBACK: square(replica_hz * time + 0.3, VDD), supplystep.VBP: np.full_like(time, 0.44)}
    table = np.column_stack([columns[name] for name in supplystep.COLUMNS])
    np.savetxt(folder / supplystep.DATA, table, fmt="%.12e", header=" ".join(supplystep.COLUMNS), comments="")
    return folder


@pytest.fixture(autouse=True)
def outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


def figures(folder, capsys):
    assert supplystep.main([str(folder)]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {name: float(value) for name, value in found.items()}


def failure(folder, capsys):
    assert supplystep.main([str(folder)]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.startswith("supply_step: ") and out.err.count("\n") == 1
    return out.err


# the shift

def test_settled_run_shows_no_shift(tmp_path, capsys):
    found = figures(record(tmp_path), capsys)
    assert found["locked"] == 1
    assert found["shift_pct"] == pytest.approx(0, abs=1e-3)
    assert found["span_mhz"] == pytest.approx(SPAN, rel=1e-4)
    assert (found["f_zero_mhz"], found["f_full_mhz"]) == (pytest.approx(35, rel=1e-4), pytest.approx(75, rel=1e-4))
    assert found["replica_err_pct"] == pytest.approx(0, abs=1e-3)


def test_equal_decaying_offsets_give_one_step(tmp_path, capsys):
    offset, decay, period = 4e6, 40e-9, 1 / F_MID
    # counted from the first crossing, half a period after the step, to the last, nine periods on
    first, last = period / 2, period / 2 + 9 * period
    share = 100 * offset * decay * (math.exp(-first / decay) - math.exp(-last / decay)) / (last - first) / 1e6 / SPAN
    found = figures(record(tmp_path, decaying(offset, decay)), capsys)
    assert found["shift_down_pct"] < 0 < found["shift_up_pct"]
    assert found["shift_up_pct"] == pytest.approx(-found["shift_down_pct"], rel=0.05)
    assert found["shift_pct"] == pytest.approx(share, rel=0.05)
    assert found["f_low_mhz"] == pytest.approx(F_MID / 1e6, rel=1e-4)


@pytest.mark.parametrize("side", ["down", "up"])
@pytest.mark.parametrize("past", [0.05, -0.05], ids=["just past", "just under"])
def test_shift_about_its_limit(tmp_path, capsys, side, past):
    offset = (LIMIT + past) / 100 * SPAN * 1e6
    frequency = ring(after=F_MID - offset) if side == "down" else ring(back=F_MID + offset)
    found = figures(record(tmp_path, frequency), capsys)
    assert found["shift_pct"] == pytest.approx(LIMIT + past, abs=0.01)
    assert (found["shift_pct"] > LIMIT) == (past > 0)


@pytest.mark.parametrize("after, back, larger", [(-1.2, 0.6, 3.0), (-0.6, 1.2, 3.0), (0.6, -1.2, 3.0)],
                         ids=["down larger", "up larger", "signs swapped"])
def test_larger_of_the_two_shifts(tmp_path, capsys, after, back, larger):
    found = figures(record(tmp_path, ring(after=F_MID + after * 1e6, back=F_MID + back * 1e6)), capsys)
    assert found["shift_down_pct"] == pytest.approx(100 * after / SPAN, abs=0.01)
    assert found["shift_up_pct"] == pytest.approx(100 * back / SPAN, abs=0.01)
    assert found["shift_pct"] == pytest.approx(larger, abs=0.01)


@pytest.mark.parametrize("after, back", [(47.0, 52.0), (48.0, 47.0)], ids=["down larger", "up larger"])
def test_shift_takes_the_larger_size(after, back):
    down, up, larger = supplystep.shift(50.0, after, 50.0, back, 40.0)
    assert (down, up) == (pytest.approx(100 * (after - 50) / 40), pytest.approx(100 * (back - 50) / 40))
    assert larger == pytest.approx(max(abs(down), abs(up)))


# a second count of the same record

def counted_mhz(time, wave, start, end):
    """Rising sign changes of a wave inside a window, over the window's length."""
    rising = time[1:][(wave[:-1] < 0) & (wave[1:] >= 0)]
    return np.count_nonzero((rising >= start) & (rising < end)) / (end - start) / 1e6


def test_second_count_of_the_windows(tmp_path, capsys):
    record(tmp_path, ring(after=40e6, low=55e6, back=60e6))
    table = np.loadtxt(tmp_path / supplystep.DATA, skiprows=1)
    time, wave = table[:, 0], table[:, 2] - table[:, 3] / 2
    before, after, low, back = (counted_mhz(time, wave, start, end) for start, end in (
        (T_DOWN - WINDOW, T_DOWN), (T_DOWN, T_DOWN + WINDOW), (T_UP - WINDOW, T_UP), (T_UP, T_UP + WINDOW)))
    zero = counted_mhz(time, wave, TIMES["zero"] + EDGE, TIMES["full"])
    full = counted_mhz(time, wave, TIMES["full"] + EDGE, TIMES["stop"])
    assert (before, after, low, back) == pytest.approx((50, 40, 55, 60))

    found = figures(tmp_path, capsys)
    for name, count in (("f_before_mhz", before), ("f_after_mhz", after), ("f_low_mhz", low),
                        ("f_return_mhz", back), ("f_zero_mhz", zero), ("f_full_mhz", full)):
        assert found[name] == pytest.approx(count, rel=1e-3), name
    assert found["shift_down_pct"] == pytest.approx(100 * (after - before) / (full - zero), abs=0.05)
    assert found["shift_up_pct"] == pytest.approx(100 * (back - low) / (full - zero), abs=0.05)
    assert found["shift_pct"] == pytest.approx(25, abs=0.05)

    lines = [line.split() for line in (tmp_path / supplystep.BINS).read_text().splitlines()]
    starts, rates = (np.array([float(line[index]) for line in lines]) for index in (0, 1))
    assert starts[:3] == pytest.approx([(T_DOWN - WINDOW) * 1e6, (T_DOWN - WINDOW / 2) * 1e6, T_DOWN * 1e6],
                                       abs=1e-4)
    assert rates == pytest.approx([50, 50, 40, 40, 55, 55, 60, 60], rel=1e-3)


# failing figures

@pytest.mark.parametrize("full", [F_ZERO, F_ZERO - 5e6], ids=["zero span", "negative span"])
def test_no_span_prints_the_failing_shift(tmp_path, capsys, full):
    found = figures(record(tmp_path, ring(after=F_MID - 0.1e6, full=full)), capsys)
    assert found["span_mhz"] == pytest.approx((full - F_ZERO) / 1e6, abs=1e-3)
    assert found["shift_pct"] == supplystep.NO_SPAN_SHIFT_PCT > LIMIT


def test_stopped_ring_prints_the_failing_shift(tmp_path, capsys):
    stopped = (T_DOWN - WINDOW - 5e-9, T_UP + WINDOW + 5e-9)
    found = figures(record(tmp_path, stopped=stopped), capsys)
    assert found["f_before_mhz"] == found["f_return_mhz"] == 0
    assert found["shift_pct"] == supplystep.NO_SPAN_SHIFT_PCT


@pytest.mark.parametrize("error, locked", [(0.011, 0), (0.009, 1), (-0.011, 0), (-0.009, 1), (-1.0, 0)],
                         ids=["fast past", "fast inside", "slow past", "slow inside", "stopped"])
def test_replica_lock_about_its_tolerance(tmp_path, capsys, error, locked):
    found = figures(record(tmp_path, ring(after=F_MID - 0.2e6), replica_hz=FREF_HZ * (1 + error)), capsys)
    assert found["locked"] == locked
    assert found["replica_err_pct"] == pytest.approx(100 * abs(error), rel=1e-3)
    assert found["shift_pct"] == (pytest.approx(0.5, abs=0.01) if locked else supplystep.UNLOCKED_SHIFT_PCT)


# broken output

def test_missing_file_fails(tmp_path, capsys):
    assert "no such file" in failure(tmp_path, capsys)


@pytest.mark.parametrize("name", [supplystep.PHASE, supplystep.SUPPLY, supplystep.INPUT, supplystep.FEEDBACK])
def test_missing_column_fails(tmp_path, capsys, name):
    record(tmp_path)
    data = tmp_path / supplystep.DATA
    rows = [line.split() for line in data.read_text().splitlines()]
    index = rows[0].index(name)
    data.write_text("".join(" ".join(row[:index] + row[index + 1:]) + "\n" for row in rows))
    assert f"no column {name}" in failure(tmp_path, capsys)


def test_garbled_line_fails(tmp_path, capsys):
    record(tmp_path)
    data = tmp_path / supplystep.DATA
    lines = data.read_text().splitlines(keepends=True)
    fields = lines[800].split()
    fields[1] = "1.7x9e+00"
    lines[800] = " ".join(fields) + "\n"
    data.write_text("".join(lines))
    assert "line 801 is garbled" in failure(tmp_path, capsys)


def test_run_without_a_step_fails(tmp_path, capsys):
    record(tmp_path, supply=supply_points(drop=0.0))
    assert "steps down 0 and up 0 times" in failure(tmp_path, capsys)


def test_two_steps_fail(tmp_path, capsys):
    points = supply_points()
    middle = (TIMES["down"] + TIMES["up"]) / 2
    points[3:3] = [(middle, VDD - 0.1), (middle + SUPPLY_EDGE, VDD), (middle + 50e-9, VDD),
                   (middle + 50e-9 + SUPPLY_EDGE, VDD - 0.1)]
    record(tmp_path, supply=points)
    assert "steps down 2 and up 2 times" in failure(tmp_path, capsys)


@pytest.mark.parametrize("drop, fails", [(0.089, True), (0.091, False), (0.109, False), (0.111, True)])
def test_step_size_about_its_tolerance(tmp_path, capsys, drop, fails):
    record(tmp_path, supply=supply_points(drop=drop))
    if fails:
        assert "not about 100 mV" in failure(tmp_path, capsys)
    else:
        assert figures(tmp_path, capsys)["locked"] == 1


def test_run_cut_before_the_return_fails(tmp_path, capsys):
    record(tmp_path, stop=T_UP - 10e-9)
    assert "steps down 1 and up 0 times" in failure(tmp_path, capsys)


def test_input_without_full_scale_fails(tmp_path, capsys):
    points = input_points()[:4] + [(TIMES["stop"], 0)]
    record(tmp_path, current=points)
    assert "levels" in failure(tmp_path, capsys)


def test_input_leaving_mid_scale_before_the_return_window_fails(tmp_path, capsys):
    times = dict(TIMES, zero=T_UP + WINDOW / 2)
    record(tmp_path, current=input_points(times)[:-1] + [(TIMES["stop"], FULL_SCALE)])
    assert "does not hold the windows" in failure(tmp_path, capsys)


# command line

def test_no_folder_fails(capsys):
    assert supplystep.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_run_as_module_from_environment(tmp_path):
    record(tmp_path)
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "ringsizer.supplystep"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "shift_pct = " in result.stdout and "locked = 1" in result.stdout
    assert (tmp_path / supplystep.BINS).is_file()


# the deck

SIZING = {"design": "column", "stages": 4, "bias": {"i_full_scale_ua": FULL_SCALE * 1e6}}
GRID = {"corners": {"tt": {"vbp_column_f": {"vddc": 90e-15, "vss": 0.5e-15, "vosc": 1.5e-15}}}}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def loop_table(**changes):
    return {"fref_hz": FREF_HZ, "columns": 512, "corners": {"tt": {"ctrl_v": 1.25, "vbp_v": 0.44} | changes}}


def value(text, names):
    if text.startswith("{") and text.endswith("}"):
        return float(eval(text[1:-1], {"__builtins__": {}}, names))
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    assert found, f"{text!r} is not a SPICE number"
    return float(found[1]) * SCALE.get(found[2], 1.0)


def cards(text):
    found = []
    for line in text.splitlines()[1:]:
        if line.startswith("+"):
            found[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            found.append(line.strip())
    return found


def parameters(found):
    names = {}
    for line in found:
        if line.lower().startswith(".param"):
            for token in line.split()[1:]:
                name, _, text = token.partition("=")
                names[name] = value(text, names)
    return names


def source(found, name, names):
    [line] = [line for line in found if line.split()[0] == name]
    fields = re.fullmatch(r"\S+ \S+ \S+ PWL\((.*)\)", line)[1].split()
    numbers = [value(field, names) for field in fields]
    return list(zip(numbers[::2], numbers[1::2]))


def test_deck_schedule_agrees_with_the_post_script(tmp_path, capsys):
    found = cards(supplystep.deck(SIZING, loop_table(), GRID))
    names = parameters(found)
    assert names["frame"] == pytest.approx(WINDOW) and names["drop"] == pytest.approx(supplystep.DROP_V)
    assert names["settle"] == pytest.approx(supplystep.SETTLE_US * 1e-6)
    times = schedule(names["settle"])
    assert {name: names[name] for name in times} == pytest.approx(times)

    supply = source(found, "VDDC", names)
    assert source(found, "VDDR", names) == supply
    assert np.array(supply) == pytest.approx(np.array(supply_points(times=times)[:-1]))
    current = source(found, "ISIG", names)
    assert np.array(current) == pytest.approx(np.array(input_points(times)[:-1]))
    assert [line.split()[2] for line in found if line.split()[0] == ".tran"] == ["{stop}"]

    # the deck's own sources drive a record that the post script reads whole
    record(tmp_path, ring(after=F_MID - 0.4e6, times=times), supply + [(times["stop"], VDD)],
           current + [(times["stop"], FULL_SCALE)], times=times)
    result = figures(tmp_path, capsys)
    assert result["locked"] == 1
    assert result["shift_pct"] == pytest.approx(1.0, abs=0.01)


def test_deck_start_and_written_columns():
    found = cards(supplystep.deck(SIZING, loop_table(), GRID))
    names = parameters(found) | {"vdd": VDD}
    [initial] = [line for line in found if line.startswith(".ic")]
    settings = {node: value(text, names) for node, text in re.findall(r"v\(([^)]+)\)=(\S+)", initial)}
    assert settings == pytest.approx({"VBP": 0.44, "xrep.CTRL": 1.25, "xrep.FLT": 1.25, "P0": VDD / 2, "N0": 0})

    [written] = [line.split() for line in found if line.startswith("wrdata")]
    assert written[1] == supplystep.DATA and written[2:] == list(supplystep.COLUMNS[1:])
    [saved] = [line.split() for line in found if line.startswith(".save")]
    assert [name.lower() for name in saved[1:]] == list(supplystep.COLUMNS[1:])
    assert [line.split()[3] for line in found if line.startswith("CLINEC")] == ["4.599e-11"]


@pytest.mark.parametrize("where, key, bad", [
    ("loop", "ctrl_v", None), ("loop", "vbp_v", None), ("loop", "ctrl_v", 0), ("loop", "ctrl_v", float("nan")),
    ("loop", "ctrl_v", True), ("loop", "vbp_v", "0.44"), ("loop", "fref_hz", None), ("loop", "columns", -1),
    ("sizing", "i_full_scale_ua", None), ("sizing", "stages", None)])
def test_deck_refuses_missing_or_bad_inputs(where, key, bad):
    sizing = SIZING | {"bias": dict(SIZING["bias"])}
    table = loop_table()
    holder = {"ctrl_v": table["corners"]["tt"], "vbp_v": table["corners"]["tt"], "i_full_scale_ua": sizing["bias"],
              "stages": sizing}.get(key, table)
    if bad is None:
        del holder[key]
    else:
        holder[key] = bad
    with pytest.raises(supplystep.SupplyStepError, match=key):
        supplystep.deck(sizing, table, GRID)
