import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

PREFIX = "sky130_fd_pr__"
MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
NFET, PFET = MODELS

# least sizes of the 1.8 V core devices (um)
MIN_W = 0.42
MIN_L = 0.15

# A = sigma(VT) * sqrt(W * L) / geometry(W, L) of one device against the mean, in mV um, from the Monte Carlo of
# 'python -m ringsizer.vtmismatch' (tests/cases/vt_mismatch.json). Pelgrom's pair figure, the spread of the
# difference of two devices, is sqrt(2) larger. Each is the mean of the two areas in that case.
COEFFICIENT_MV_UM = {
    "sky130_fd_pr__nfet_01v8": 3.5,
    "sky130_fd_pr__pfet_01v8": 6.3,
}


class KitError(RuntimeError):
    pass


# names

def short(model):
    return model.removeprefix(PREFIX)


# location

def root():
    """The kit's folder, PDK_ROOT/PDK; a missing PDK_ROOT is an error, never a default."""
    top = os.environ.get("PDK_ROOT")
    if not top:
        raise KitError("PDK_ROOT is not set, so the sky130 kit cannot be found")
    if not Path(top).is_dir():
        raise KitError(f"PDK_ROOT is {top}, which is not a folder")
    folder = Path(top) / os.environ.get("PDK", "sky130A")
    if not folder.is_dir():
        raise KitError(f"{folder}: no kit {folder.name} under PDK_ROOT")
    return folder


def _needed(path, what):
    if not path.is_file():
        raise KitError(f"{path}: no {what} in the kit")
    return path


def models():
    """The combined device library and its spinit."""
    combined = root() / "libs.tech" / "combined"
    return _needed(combined / "sky130.lib.spice", "device library"), _needed(combined / "spinit", "spinit")


def xschemrc():
    return _needed(root() / "libs.tech" / "xschem" / "xschemrc", "xschemrc")


def magicrc():
    folder = root()
    return _needed(folder / "libs.tech" / "magic" / f"{folder.name}.magicrc", "Magic start-up file")


def tech_file():
    folder = root()
    return folder / "libs.tech" / "magic" / f"{folder.name}.tech"


def check():
    """Every file of the kit that a stage reads, so that a stage stops on an incomplete kit before it writes."""
    models()
    xschemrc()
    magicrc()
    _needed(tech_file(), "Magic technology file")


# the kit's library in a deck

LIBRARY_LINE = re.compile(r"^\.lib\s+\S+\s+(\w+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
INCLUDE_LINE = re.compile(r"^(\.include\s+)(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)


def runnable(deck):
    """The text of a deck with its .lib lines pointed at the kit's device library and its relative includes made
    absolute, to run in a folder of its own.

    A committed deck names the library under $PDK_ROOT so that it reads the same on every machine, and signoff
    puts its own corner's models in place of that line.
    """
    deck = Path(deck)
    try:
        text = deck.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise KitError(f"{deck}: unreadable deck ({problem})") from None
    if not LIBRARY_LINE.search(text):
        raise KitError(f"{deck}: no .lib line that names the kit's device library")
    library, _spinit = models()
    text = LIBRARY_LINE.sub(lambda found: f".lib {library} {found[1]}", text)

    def absolute(found):
        name = found[2].strip("'\"")
        path = Path(name) if Path(name).is_absolute() else (deck.parent / name).resolve()
        return f"{found[1]}{path}"
    return INCLUDE_LINE.sub(absolute, text)


# threshold mismatch

def geometry(model, w, l):
    """The factor by which the kit's model widens the threshold spread of a small device beyond 1/sqrt(WL).

    The kit's nfet_01v8 multiplies its random threshold term by this product of W and L (um), which is 2.6 at
    0.84 x 0.15 um and 1.35 at 1 x 1 um. Its pfet_01v8 has no such term.
    """
    if model != NFET:
        return 1.0
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def sigma_vt(model, w, l):
    """The threshold spread (V) of one device of width w and length l (um) against the mean."""
    if model not in COEFFICIENT_MV_UM:
        raise KitError(f"no mismatch coefficient for {model!r}; there are {', '.join(COEFFICIENT_MV_UM)}")
    if not (w > 0 and l > 0):
        raise KitError(f"{model}: w = {w:g} um and l = {l:g} um must both be positive")
    return COEFFICIENT_MV_UM[model] * 1e-3 * geometry(model, w, l) / math.sqrt(w * l)


# ngspice

def ngspice_version():
    try:
        run = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise KitError("ngspice is not on the path") from None
    for line in run.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise KitError(f"ngspice --version gave no version line: {run.stdout.strip()[:200]}")


def run_folder(folder):
    """A run folder with the kit's spinit on one thread; returns the device library."""
    library, spinit = models()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spinit.read_text().rstrip("\n") + "\nset num_threads=1\n")
    return library


def batch(folder, deck, log, error=KitError):
    """ngspice in batch mode on one deck in its own folder, on one thread. Returns its CPU seconds; a failure
    raises error."""
    folder = Path(folder)
    with open(folder / log, "w") as written:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL,
                                       stdout=written, stderr=subprocess.STDOUT,
                                       env=os.environ | {"OMP_NUM_THREADS": "1"})
        except FileNotFoundError:
            raise error("ngspice is not on PATH") from None
        _pid, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        lines = (folder / log).read_text(errors="replace").splitlines()
        cause = next((line.strip() for line in lines if "error" in line.lower()), "")
        raise error(f"{folder / deck}: ngspice exited with {code}" + (f" ({cause})" if cause else "")
                    + f"; see {folder / log}")
    return usage.ru_utime + usage.ru_stime


def read_columns(path, required, error=KitError):
    """Every column of a table that ngspice's wrdata wrote, checked whole; a fault raises error naming the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such file; the deck did not write its data") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path}: unreadable ({problem})") from None
    if not text.strip():
        raise error(f"{path}: empty")
    if not text.endswith("\n"):
        raise error(f"{path}: truncated, the last line is incomplete")

    lines = text.splitlines()
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in required if name not in names]
    if missing:
        raise error(f"{path}: no column {', '.join(missing[:4])} (header has {' '.join(names[:8]) or 'nothing'})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise error(f"{path}: line {number} has {len(fields)} fields, the header {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}: line {number} is garbled: {line.strip()[:80]!r}") from None
    if len(rows) < 2:
        raise error(f"{path}: {len(rows)} data rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise error(f"{path}: holds values that are not finite")
    columns = {name: table[:, index] for index, name in enumerate(names)}
    if not np.all(np.diff(columns["time"]) > 0):
        raise error(f"{path}: time does not rise from row to row")
    return columns
