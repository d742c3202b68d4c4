import json
import tomllib
from pathlib import Path

from ringsizer import BUILD

MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
ROLES = ("inverter_n", "inverter_p", "feedforward_n", "feedforward_p", "bias_p")
FEEDFORWARD = ("feedforward_n", "feedforward_p")

# kit limits of the 1.8 V core devices
MIN_W = 0.42
MIN_L = 0.15


class DesignError(ValueError):
    pass


def load(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            design = tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    return design


def _device(path, role, entry, width=None):
    model = entry.get("model")
    if model not in MODELS:
        raise DesignError(f"{path}: device {role} has model {model!r}, expected one of {', '.join(MODELS)}")
    try:
        w = float(entry["w"] if width is None else width)
        l = float(entry["l"])
        nf = int(entry.get("nf", 1))
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: device {role} needs numeric w and l ({error})") from None
    if nf < 1 or w / nf < MIN_W - 1e-9 or l < MIN_L - 1e-9:
        raise DesignError(f"{path}: device {role} is below the kit minimum (w/nf {w / max(nf, 1):.3f} um, l {l:.3f} um)")
    return {"model": model, "w": round(w, 4), "l": round(l, 4), "nf": nf}


def size(path):
    design = load(path)
    devices = design.get("device", {})
    missing = [role for role in ROLES if role not in devices]
    if missing:
        raise DesignError(f"{path}: no device entry for {', '.join(missing)}")

    stages = design.get("stages")
    if not isinstance(stages, int) or stages < 3:
        raise DesignError(f"{path}: stages must be a whole number of 3 or more, not {stages!r}")

    bias = design.get("bias", {})
    try:
        i_zero = float(bias["i_zero_ua"])
        i_full = float(bias["i_full_scale_ua"])
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: bias needs i_zero_ua and i_full_scale_ua ({error})") from None
    if i_zero <= 0 or i_full <= 0:
        raise DesignError(f"{path}: bias currents must be positive")

    sizing = {
        "design": design.get("name", Path(path).stem),
        "stages": stages,
        "vdd": float(design.get("supply", {}).get("vdd", 1.8)),
        "bias": {"i_zero_ua": i_zero, "i_full_scale_ua": i_full, "i_mid_ua": i_zero + i_full / 2},
    }
    feedforward = design.get("feedforward")
    if feedforward is None:
        sizing["devices"] = {role: _device(path, role, devices[role]) for role in ROLES}
        return sizing

    # the gate's width is placed inside the latch-free window
    given = [role for role in FEEDFORWARD if "w" in devices[role]]
    if given:
        raise DesignError(f"{path}: {', '.join(given)} gives a width and [feedforward] asks for one to be placed; "
                          "give one or the other")
    try:
        margin = float(feedforward["margin"])
        ratio = float(feedforward["p_to_n"])
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: [feedforward] needs numeric margin and p_to_n ({error})") from None
    if not margin >= 0 or not ratio > 0:
        raise DesignError(f"{path}: [feedforward] margin must be zero or more and p_to_n positive")
    widths = {"feedforward_n": MIN_W, "feedforward_p": round(MIN_W * ratio, 4)}
    sizing["devices"] = {role: _device(path, role, devices[role], widths.get(role)) for role in ROLES}
    return place(sizing, margin, ratio)


def place(sizing, margin, ratio):
    """The sizing with the feedforward gate placed by the latch-up stage's window, at every corner."""
    from ringsizer import characterise, latchup
    characterise.run(sizing)
    width, _windows = latchup.place(sizing, margin)
    sizing["devices"]["feedforward_n"].update(w=width, nf=1)
    sizing["devices"]["feedforward_p"].update(w=round(width * ratio, 2), nf=1)
    sizing["feedforward"] = {"margin": margin, "p_to_n": ratio, "placed_um": width}
    return sizing


def write(sizing, out=None):
    out = Path(out) if out else BUILD / "size" / f"{sizing['design']}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(sizing, indent=2, sort_keys=True) + "\n")
    return out


def read(path=None):
    path = Path(path) if path else BUILD / "size" / "column.json"
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no sizing; run 'ringsizer size' first") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: garbled sizing ({error})") from None
