from pathlib import Path

import numpy as np

from ringsizer.waves import frequency_mhz, rising_crossings

DATA = "startup.txt"
STAGES = 24
VOSC = "v(iin)"
# P0..P23 then N0..N23 is a cycle with no inversion, so each travelling edge shows as two sign changes
CYCLE = [f"v(p{k})" for k in range(STAGES)] + [f"v(n{k})" for k in range(STAGES)]


class StartupError(Exception):
    pass


def read(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise StartupError(f"{path}: no such file; the deck did not write its data") from None
    if len(lines) < 3:
        raise StartupError(f"{path}: {max(len(lines) - 1, 0)} data rows")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in ["time", VOSC] + CYCLE if name not in names]
    if missing:
        raise StartupError(f"{path}: no column {', '.join(missing[:4])}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise StartupError(f"{path}: garbled data row") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise StartupError(f"{path}: rows do not match the header, or hold values that are not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def edges(columns, start):
    """Median count of travelling edges around the ring after time start."""
    time = columns["time"]
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise StartupError(f"the run ends before {start * 1e9:.0f} ns")
    threshold = columns[VOSC][after] / 2
    above = np.array([columns[name][after] > threshold for name in CYCLE])
    changes = np.count_nonzero(above != np.roll(above, -1, axis=0), axis=0)
    return int(np.median(changes)) // 2


def measure(columns, start):
    time = columns["time"]
    after = time >= start
    level = float(np.mean(columns[VOSC][after])) / 2
    crossings = rising_crossings(time[after], columns["v(p0)"][after], level)
    return {"f_mhz": frequency_mhz(crossings), "edges": edges(columns, start)}

