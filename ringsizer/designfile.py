import re
import tomllib
from pathlib import Path

from ringsizer import kit

# targets of a derived design: kind and the range a value may take
TARGETS = {
    "f_zero_mhz": (float, 1.0, 1000.0),
    "span_mhz": (float, 0.1, 1000.0),
    "span_margin": (float, 0.0, 5.0),
    "linearity_pct": (float, 0.01, 50.0),
    "linearity_margin": (float, 0.0, 5.0),
    "i_mid_ua": (float, 0.1, 1000.0),
    "mismatch_pct": (float, 0.01, 50.0),
    "mismatch_margin": (float, 0.0, 5.0),
    "pitch_um": (float, 1.0, 1000.0),
    "columns": (int, 1, 1 << 20),
}


# keys of the replica loop's [loop] table: kind, least, greatest and the value taken where the file gives none
LOOP = {
    "reference_ratio": (float, 4.0, 100.0, 8.0),
    "phase_margin_deg": (float, 20.0, 85.0, 50.0),
    "filter_cap_pf": (float, 0.1, 200.0, 10.0),
    "lock_time_us": (float, 0.1, 100.0, 5.0),
    "lock_margin": (float, 0.0, 10.0, 1.0),
}


class DesignError(ValueError):
    pass


def load(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            design = tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except IsADirectoryError:
        raise DesignError(f"{path}: a folder, not a design file") from None
    except OSError as error:
        raise DesignError(f"{path}: unreadable ({error.strerror})") from None
    except UnicodeDecodeError:
        raise DesignError(f"{path}: not a text file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    return design


def table(path, design, key):
    """A table of the design file, empty where it is absent."""
    found = design.get(key, {})
    if not isinstance(found, dict):
        raise DesignError(f"{path}: {key} must be a table, not {found!r}")
    return found


def name(path, design):
    """The design's name, which names its files under build/."""
    value = design.get("name", Path(path).stem)
    if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z0-9_][A-Za-z0-9_-]*", value):
        raise DesignError(f"{path}: name must be letters, digits, _ and -, because it names files, not {value!r}")
    return value


def device(path, role, entry, width=None):
    if not isinstance(entry, dict):
        raise DesignError(f"{path}: device.{role} must be a table, not {entry!r}")
    model = entry.get("model")
    if model not in kit.MODELS:
        raise DesignError(f"{path}: device {role} has model {model!r}, expected one of {', '.join(kit.MODELS)}")
    try:
        w = float(entry["w"] if width is None else width)
        l = float(entry["l"])
        nf = int(entry.get("nf", 1))
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: device {role} needs numeric w and l ({error})") from None
    if nf < 1 or w / nf < kit.MIN_W - 1e-9 or l < kit.MIN_L - 1e-9:
        raise DesignError(f"{path}: device {role} is below the kit minimum (w/nf {w / max(nf, 1):.3f} um, l {l:.3f} um)")
    return {"model": model, "w": round(w, 4), "l": round(l, 4), "nf": nf}


def stages(path, design):
    count = design.get("stages")
    if not isinstance(count, int) or isinstance(count, bool) or count < 4:
        raise DesignError(f"{path}: stages must be a whole number of 4 or more, not {count!r}")
    if count % 2:
        raise DesignError(f"{path}: stages = {count}, but the folded strip needs an even stage count")
    return count


def vdd(path, design):
    value = table(path, design, "supply").get("vdd", 1.8)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 1.0 <= value <= 2.0:
        raise DesignError(f"{path}: supply vdd must be a number from 1.0 to 2.0 V, not {value!r}")
    return float(value)


def margin(path, feedforward):
    try:
        value = float(feedforward["margin"])
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: [feedforward] needs a numeric margin ({error})") from None
    if not value >= 0:
        raise DesignError(f"{path}: [feedforward] margin must be zero or more")
    return value


def targets(path, design):
    """The [targets] table checked key by key, with the feedforward margin."""
    table = design["targets"]
    if not isinstance(table, dict):
        raise DesignError(f"{path}: targets must be a table")
    unknown = sorted(set(table) - set(TARGETS))
    if unknown:
        raise DesignError(f"{path}: targets has no key {unknown[0]!r}; the keys are {', '.join(TARGETS)}")
    found = {}
    for key, (kind, low, high) in TARGETS.items():
        if key not in table:
            raise DesignError(f"{path}: targets.{key} is missing")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
            raise DesignError(f"{path}: targets.{key} must be a {'whole number' if kind is int else 'number'}, "
                              f"not {value!r}")
        if not low <= value <= high:
            raise DesignError(f"{path}: targets.{key} = {value!r} lies outside {low:g} to {high:g}")
        found[key] = kind(value)
    feedforward = design.get("feedforward")
    if not isinstance(feedforward, dict):
        raise DesignError(f"{path}: no [feedforward] table with the latch-up margin")
    found["feedforward_margin"] = margin(path, feedforward)
    return found


def loop(path, design):
    """The replica loop's targets from the [loop] table, each within its range."""
    found = table(path, design, "loop")
    unknown = sorted(set(found) - set(LOOP))
    if unknown:
        raise DesignError(f"{path}: loop has no key {unknown[0]}; the keys are {', '.join(LOOP)}")
    values = {}
    for key, (kind, least, greatest, default) in LOOP.items():
        value = found.get(key, default)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not least <= value <= greatest:
            raise DesignError(f"{path}: loop.{key} must be a number from {least:g} to {greatest:g}, not {value!r}")
        values[key] = kind(value)
    return values


# the array's VDDC bus: metal layer, drawn width, the column boundaries where it meets the pad ring's VDDC, and the
# zero-input frequency spread allowed, as a share of the mid-scale frequency
GRID_LAYERS = ("met1", "met2", "met3", "met4", "met5")
GRID = {
    "width_um": (0.1, 1000.0),
    "spread_pct": (0.01, 50.0),
}


def grid(path, design, columns):
    """The [grid] table checked key by key, with the feeds as sorted column boundaries from 0 to columns."""
    if "grid" not in design:
        raise DesignError(f"{path}: no [grid] table with the array's VDDC bus")
    table = design["grid"]
    if not isinstance(table, dict):
        raise DesignError(f"{path}: grid must be a table")
    keys = ("layer", *GRID, "feeds")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise DesignError(f"{path}: grid has no key {unknown[0]!r}; the keys are {', '.join(keys)}")
    for key in keys:
        if key not in table:
            raise DesignError(f"{path}: grid.{key} is missing")

    layer = table["layer"]
    if layer not in GRID_LAYERS:
        raise DesignError(f"{path}: grid.layer must be one of {', '.join(GRID_LAYERS)}, not {layer!r}")
    found = {"layer": layer}
    for key, (low, high) in GRID.items():
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{path}: grid.{key} must be a number, not {value!r}")
        if not low <= value <= high:
            raise DesignError(f"{path}: grid.{key} = {value!r} lies outside {low:g} to {high:g}")
        found[key] = float(value)

    feeds = table["feeds"]
    if (not isinstance(feeds, list) or not feeds
            or any(isinstance(value, bool) or not isinstance(value, int) for value in feeds)):
        raise DesignError(f"{path}: grid.feeds must be a list of whole column boundaries, not {feeds!r}")
    outside = [value for value in feeds if not 0 <= value <= columns]
    if outside:
        raise DesignError(f"{path}: grid.feeds holds {outside[0]}, outside the array's boundaries 0 to {columns}")
    if len(set(feeds)) != len(feeds):
        raise DesignError(f"{path}: grid.feeds names a boundary twice")
    found["feeds"] = sorted(feeds)
    return found
