import math
import re

import numpy as np
import pytest

from ringsizer import ROOT, mismatch, size

TRANSFER_DECK = ROOT / "benches" / "transfer.sp"
SAMPLE = 20e-12
VOSC_V = 0.9
SUPPLY_A = 33e-6
F_RING_HZ = 37.5e6


def cycles(time, frequency, settling_frequency=None, settling_cycles=0):
    """Cycle count of the phase, at its rising crossings on whole numbers, with the first cycles at another frequency."""
    first = settling_frequency or frequency
    switch = (settling_cycles + 0.25) / first
    return np.where(time < switch, time * first, settling_cycles + 0.25 + (time - switch) * frequency) - 0.25


def sine(count):
    return VOSC_V / 2 + 0.4 * np.sin(2 * np.pi * count)


def square(count):
    return np.clip(VOSC_V / 2 + 4 * VOSC_V * np.sin(2 * np.pi * count), 0, VOSC_V)


def write_run(folder, time, phase, vosc=None, supply=None):
    vosc = np.full_like(time, VOSC_V) if vosc is None else vosc
    supply = np.full_like(time, -SUPPLY_A) if supply is None else supply
    table = np.column_stack((time, phase, vosc, supply))
    np.savetxt(folder / mismatch.DATA, table, fmt="%.12e", header=" ".join(mismatch.COLUMNS), comments="")
    return folder / mismatch.DATA


def ring_run(folder, duration=200e-9, shape=sine, **settling):
    time = np.arange(0, duration, SAMPLE)
    count = cycles(time, F_RING_HZ, **settling)
    # the supply ripples once a cycle, so its mean over whole cycles is the supply current
    supply = -SUPPLY_A * (1 + 0.2 * np.sin(2 * np.pi * count))
    return write_run(folder, time, shape(count), supply=supply)


# frequency and window

@pytest.mark.parametrize("shape", [sine, square])
def test_frequency_of_known_waveform(tmp_path, shape):
    ring_run(tmp_path, shape=shape)
    figures = mismatch.measure(tmp_path)
    assert figures["f_mid_mhz"] == pytest.approx(37.5, rel=1e-3)
    assert figures["vosc_mid_v"] == pytest.approx(VOSC_V, rel=1e-6)
    assert figures["i_col_mid_ua"] == pytest.approx(33.0, rel=1e-3)


def test_stopped_ring_reads_zero(tmp_path):
    time = np.arange(0, 200e-9, SAMPLE)
    write_run(tmp_path, time, np.full_like(time, 0.02))
    figures = mismatch.measure(tmp_path)
    assert figures["f_mid_mhz"] == 0.0
    assert figures["i_col_mid_ua"] == pytest.approx(33.0)


@pytest.mark.parametrize("counted, reads", [(2, False), (3, True)])
def test_counted_crossing_limit(tmp_path, counted, reads):
    crossings = mismatch.SETTLING_CROSSINGS + counted
    ring_run(tmp_path, duration=(crossings - 0.5) / F_RING_HZ)
    frequency = mismatch.measure(tmp_path)["f_mid_mhz"]
    assert (frequency == pytest.approx(37.5, rel=1e-3)) if reads else frequency == 0.0


@pytest.mark.parametrize("fast_cycles, clean", [(mismatch.SETTLING_CROSSINGS, True),
                                                (mismatch.SETTLING_CROSSINGS + 1, False)])
def test_window_opens_after_settling_crossings(tmp_path, fast_cycles, clean):
    ring_run(tmp_path, settling_frequency=60e6, settling_cycles=fast_cycles)
    frequency = mismatch.measure(tmp_path)["f_mid_mhz"]
    if clean:
        assert frequency == pytest.approx(37.5, rel=1e-3)
    else:
        assert frequency > 37.5 * 1.01


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    ring_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"f_mid_mhz", "vosc_mid_v", "i_col_mid_ua"}
    assert float(printed["f_mid_mhz"]) == pytest.approx(37.5, rel=1e-3)


# faults of the data file

def garble(path):
    lines = path.read_text().splitlines(keepends=True)
    lines[50] = "2.0e-09 0.4 0.9 -3.3e-05 garbage\n"
    path.write_text("".join(lines))


def truncate(path):
    text = path.read_text()
    path.write_text(text[:len(text) // 2])


def one_row(path):
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:2]))


def time_falls(path):
    lines = path.read_text().splitlines(keepends=True)
    lines[10], lines[11] = lines[11], lines[10]
    path.write_text("".join(lines))


@pytest.mark.parametrize("damage, words", [(lambda path: path.unlink(), "no such file"),
                                           (garble, "line 51"),
                                           (truncate, "truncated"),
                                           (one_row, "1 data rows"),
                                           (time_falls, "time does not rise")])
def test_bad_data_fails(tmp_path, capsys, damage, words):
    damage(ring_run(tmp_path))
    with pytest.raises(mismatch.MismatchError, match=words):
        mismatch.measure(tmp_path)
    assert mismatch.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
    assert captured.err.startswith("mismatch: ") and words in captured.err


def test_main_without_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mismatch.main([]) != 0
    assert capsys.readouterr().err.startswith("mismatch: ")


# statistic

def test_sigma_over_mean_by_hand():
    assert mismatch.sigma_over_mean([9.0, 10.0, 11.0]) == pytest.approx(0.1)
    # n - 1 in the sigma: the deviations 1 and 1 over one degree of freedom give a sigma of sqrt(2)
    assert mismatch.sigma_over_mean([99.0, 101.0]) == pytest.approx(math.sqrt(2) / 100)


@pytest.mark.parametrize("values", [[], [10.0], [10.0, math.nan], [10.0, math.inf], [-1.0, 1.0], [-9.0, -11.0]])
def test_sigma_over_mean_fails(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.sigma_over_mean(values)


# deck

def instance(text):
    """The cell's call, joined from its continuation lines."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith("xdut "))
    end = next(index for index in range(start + 1, len(lines)) if not lines[index].startswith("+"))
    return " ".join(" ".join(line.lstrip("+") for line in lines[start:end]).split())


def test_deck_holds_bias_and_input():
    text = mismatch.deck(1.195, 9.0)
    assert re.search(r"^\.param vbp_sg=1\.195 i_input_ua=9$", text, re.M)
    assert re.search(r"^VBIAS VDDC VBP \{vbp_sg\}$", text, re.M)
    assert re.search(r"^ISIG VDDC SENSE \{i_input_ua\*1e-6\}$", text, re.M)
    assert re.search(r"^VSENSE SENSE IIN 0$", text, re.M)
    assert re.search(r"^VDDC VDDC 0 \{vdd\}$", text, re.M)
    assert re.search(r"^\.tran 100p 200n 0 100p$", text, re.M)
    assert re.search(r"^wrdata mismatch\.txt v\(p0\) v\(iin\) i\(vddc\)$", text, re.M)
    assert "/opt" not in text and ".lib" not in text
    assert ".include ../cells/cco_column.spice" in text
    assert not text.startswith(("*", ".", "\n"))
    assert instance(text) == instance(TRANSFER_DECK.read_text())
    assert mismatch.deck(1.195, 9.0) == text


@pytest.mark.parametrize("arguments", [(1.8, 9.0), (1.195, -9.0), (math.nan, 9.0), (1.195, 9.0, 1.8, 0.0)])
def test_deck_refuses_bad_values(arguments):
    with pytest.raises(mismatch.MismatchError):
        mismatch.deck(*arguments)


# the bench's samples against the size stage's prediction, at tt

SAMPLES = ROOT / "tests" / "fixtures" / "mismatch_tt.csv"


def bench_samples():
    rows = [line.split(",") for line in SAMPLES.read_text().splitlines() if line and not line.startswith("#")]
    assert rows[0] == ["sample", "f_mid_mhz", "i_col_mid_ua"]
    return np.array([[float(value) for value in row[1:]] for row in rows[1:]])


def test_fixture_holds_thirty_samples():
    samples = bench_samples()
    assert samples.shape == (30, 2) and np.all(np.isfinite(samples)) and np.all(samples > 0)


@pytest.mark.xfail(strict=True, reason="listed miss ringsizer:miss:mismatch_prediction")
def test_predicted_sigma_against_the_bench():
    measured = mismatch.sigma_over_mean(bench_samples()[:, 0])
    predicted = size.size(ROOT / "designs" / "column.toml")["predicted"]["mismatch"]["total_pct"] / 100
    assert predicted == pytest.approx(measured, rel=0.3)

