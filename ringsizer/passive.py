import math
import re

from ringsizer import corners, kit

RESISTOR = "sky130_fd_pr__res_xhigh_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# widths of the kit's xhigh_po cells, each with wmin = wmax, their least length and the MIM's least and largest
# side, as the device generators of the kit's Magic set-up (sky130A.tcl) give them (um)
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RESISTOR_MIN_L = 0.50
CAPACITOR_MIN_SIDE = 2.0
CAPACITOR_MAX_SIDE = 30.0
GRID = 0.01

# temperature cards of the xhigh_po model, whose body tc1 is -1.47e-3 - 5e-7 times the sheet resistance
BODY_TC1 = (-1.47e-3, -5e-7)
BODY_TC2 = 2.7e-6
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5
TNOM = 25.0

# the kit's parameter file and name of each value
PARAMETERS = {
    "sheet": ("res", "sw_sky130_fd_pr__res_xhigh_po_rs"),
    "head": ("res", "sw_poly_head_res"),
    "polycd": ("fet", "sw_polycd"),
    "area": ("cap", "sw_cap_mim_ca"),
    "edge": ("cap", "sw_cap_mim_dw"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# each value is its braced nominal at the library's corner_factor, as its Monte-Carlo term is zero at MC_PR_SWITCH = 0
VALUE = re.compile(rf"\{{({NUMBER})\+corner_factor\*({NUMBER})\}}(?:\+process_mc_factor\*MC_PR_SWITCH\*.+)?")


class PassiveError(ValueError):
    pass


# the kit's values

def _read(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise PassiveError(f"{path}: no such file in the kit") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise PassiveError(f"{path}: unreadable ({problem})") from None


def _parameter(path, text, name):
    found = re.findall(rf"^\.param\s+{re.escape(name)}\s*=(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise PassiveError(f"{path}: no parameter {name}")
    if len(found) > 1:
        raise PassiveError(f"{path}: parameter {name} is set {len(found)} times")
    return re.sub(r"\s+", "", found[0])


def _finite(path, name, value):
    if not math.isfinite(value):
        raise PassiveError(f"{path}: {name} is not finite")
    return value


def corner_factor(process):
    """The corner_factor that the library's section for a process sets."""
    path = kit.root() / "libs.tech" / "combined" / "sky130.lib.spice"
    section = re.search(rf"^\.lib\s+{re.escape(process)}[ \t]*$(.*?)^\.endl", _read(path), re.MULTILINE | re.DOTALL)
    if not section:
        raise PassiveError(f"{path}: no section {process}")
    text = _parameter(path, section[1], "corner_factor")
    if not re.fullmatch(NUMBER, text):
        raise PassiveError(f"{path}: corner_factor of section {process} does not parse ({text[:80]!r})")
    return _finite(path, "corner_factor", float(text))


def values(corner, names):
    """The named kit values at a corner: the fet parameters of its process and the res and cap ones of its rc."""
    folder = kit.root() / "libs.tech" / "combined" / "continuous"
    factor = corner_factor(corner.process)
    texts = {}
    found = {}
    for name in names:
        kind, parameter = PARAMETERS[name]
        path = folder / f"parameters_{kind}_{corner.process if kind == 'fet' else corner.rc}.spice"
        if path not in texts:
            texts[path] = _read(path)
        text = _parameter(path, texts[path], parameter)
        parsed = VALUE.fullmatch(text)
        if not parsed:
            raise PassiveError(f"{path}: {parameter} does not parse ({text[:80]!r})")
        found[name] = _finite(path, parameter, float(parsed[1]) + factor * float(parsed[2]))
    return found


# checks

def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PassiveError(f"{what} must be a positive finite number, not {value!r}")
    return float(value)


def _resistor_width(width):
    width = _positive(width, "the resistor's width (um)")
    if not any(math.isclose(width, allowed, abs_tol=1e-9) for allowed in RESISTOR_WIDTHS):
        raise PassiveError(f"{RESISTOR} comes in widths {', '.join(f'{w:g}' for w in RESISTOR_WIDTHS)} um, "
                           f"not {width:g} um")
    return width


def _capacitor_side(side, what):
    side = _positive(side, f"the capacitor's {what} (um)")
    if not CAPACITOR_MIN_SIDE - 1e-9 <= side <= CAPACITOR_MAX_SIDE + 1e-9:
        raise PassiveError(f"{CAPACITOR} has its {what} between {CAPACITOR_MIN_SIDE:g} and {CAPACITOR_MAX_SIDE:g} um, "
                           f"not {side:g} um")
    return side


def _device(device, model):
    """w, l and mult of a device dict of the given model, each checked against the kit's limits."""
    if not isinstance(device, dict) or set(device) != {"model", "w", "l", "mult"}:
        raise PassiveError(f"a device is a dict of model, w, l and mult, not {device!r}")
    if device["model"] != model:
        raise PassiveError(f"the device has model {device['model']!r}, expected {model}")
    mult = device["mult"]
    if isinstance(mult, bool) or not isinstance(mult, int) or mult < 1:
        raise PassiveError(f"{model}: mult must be a whole number of at least 1, not {mult!r}")
    if model == RESISTOR:
        width = _resistor_width(device["w"])
        length = _positive(device["l"], "the resistor's length (um)")
        if length < RESISTOR_MIN_L - 1e-9:
            raise PassiveError(f"{model}: l = {length:g} um is below the least length {RESISTOR_MIN_L:g} um")
        return width, length, mult
    return _capacitor_side(device["w"], "width"), _capacitor_side(device["l"], "length"), mult


# resistor

def _temperature_factor(tc1, tc2, temp):
    step = temp - TNOM
    return 1 + tc1 * step + tc2 * step * step


def resistance(device, corner, body_tc=True):
    """Resistance (ohm) of an xhigh_po device at a corner's process, rc and temperature, by the kit's equations:
    two heads of 188.2 / (weff' + 1.41) ohm and a body of rs leff / weff', where leff = l - 0.0592 um, weff = w -
    0.056 um + 2 sw_polycd and weff' = weff - 0.0672 max(0.69 - w, 0) um, each with its tc1 and tc2 from 25 C.

    The voltage coefficients of the body (its bp2 term in the voltage across it and its substrate term) are left
    out. In ngspice-45, with 1 V across it and its body at the low end, a 19 kohm device at w = 0.35 um measured
    0.23 % below its resistance at 0.1 V, and a 150 kohm device at w = 0.69 um 0.005 % below.

    ngspice-45 applies no tc1 or tc2 to the body, because the kit's body resistance depends on the voltage across
    it, which makes ngspice treat it as a behavioural resistor without the model's temperature cards (the SkyWater
    PDK's issue "ngspice does not apply tc1, tc2 to resistors with equation for r"). body_tc=False gives what ngspice
    computes.
    """
    width, length, mult = _device(device, RESISTOR)
    found = values(corner, ("sheet", "head", "polycd"))

    # the kit adds sw_polycd, which is in metres, to a width in um, so its corners move weff by 1e-8 um
    weff = width - 0.056 + 2 * found["polycd"]
    narrowed = weff - 0.0672 * max(0.69 - width, 0)
    leff = length - 0.0592
    head = 188.2 / (narrowed + 1.41) * found["head"]
    body = found["sheet"] * leff / narrowed

    head *= _temperature_factor(HEAD_TC1, HEAD_TC2, corner.temp)
    if body_tc:
        body *= _temperature_factor(BODY_TC1[0] + BODY_TC1[1] * found["sheet"], BODY_TC2, corner.temp)
    return (2 * head + body) / mult


def resistor(ohms, width):
    """An xhigh_po device of the given width (um) whose resistance at tt and 27 C is ohms, its length rounded to
    the 0.01 um grid."""
    ohms = _positive(ohms, "the resistance (ohm)")
    width = _resistor_width(width)
    nominal = corners.named("tt")

    # the resistance rises linearly with l
    shortest = resistance({"model": RESISTOR, "w": width, "l": RESISTOR_MIN_L, "mult": 1}, nominal)
    per_um = resistance({"model": RESISTOR, "w": width, "l": RESISTOR_MIN_L + 1, "mult": 1}, nominal) - shortest
    if ohms < shortest:
        raise PassiveError(f"{ohms:g} ohm is below the {shortest:.0f} ohm of {RESISTOR} at its least length "
                           f"{RESISTOR_MIN_L:g} um and width {width:g} um")
    length = round(round((RESISTOR_MIN_L + (ohms - shortest) / per_um) / GRID) * GRID, 2)
    return {"model": RESISTOR, "w": width, "l": length, "mult": 1}


# capacitor

def capacitance(device, corner):
    """Capacitance (F) of a MIM device at a corner's rc, ca (w + dw) (l + dw) for each of its mult, by the kit's
    equation. The kit's MIM has no temperature or voltage coefficient."""
    width, length, mult = _device(device, CAPACITOR)
    found = values(corner, ("area", "edge"))
    edge = found["edge"] * 1e6
    return mult * found["area"] * (width + edge) * (length + edge)


def capacitor(farads, width):
    """A MIM device of the given width (um) whose capacitance at tt is farads, in the fewest parallel devices that
    keep its length within the kit's largest side, the length rounded to the 0.01 um grid."""
    farads = _positive(farads, "the capacitance (F)")
    width = _capacitor_side(width, "width")
    nominal = corners.named("tt")

    def single(length):
        return capacitance({"model": CAPACITOR, "w": width, "l": length, "mult": 1}, nominal)

    smallest, largest = single(CAPACITOR_MIN_SIDE), single(CAPACITOR_MAX_SIDE)
    if farads < smallest:
        raise PassiveError(f"{farads:g} F is below the {smallest:.4g} F of {CAPACITOR} at its least length "
                           f"{CAPACITOR_MIN_SIDE:g} um and width {width:g} um")
    mult = math.ceil(farads / largest * (1 - 1e-12))
    per_um = largest - single(CAPACITOR_MAX_SIDE - 1)
    length = CAPACITOR_MAX_SIDE - (largest - farads / mult) / per_um
    length = round(round(length / GRID) * GRID, 2)
    return {"model": CAPACITOR, "w": width, "l": length, "mult": mult}
