import math
import re
import shutil

import pytest

from ringsizer import ROOT, kit, passive
from ringsizer.corners import Corner, named
from ringsizer.passive import CAPACITOR, RESISTOR, PassiveError

CASES = ROOT / "tests" / "cases"
TT = named("tt")

# the loop filter's resistor and capacitor, the bias resistor, and a short wide pair whose heads are a quarter of
# its resistance, so that a wrong sign of a head's tc1 or tc2 moves it by more than 1 % at 85 C or -40 C
DEVICES = {
    "small": passive.resistor(19e3, 0.35),
    "large": passive.resistor(150e3, 0.69),
    "short": {"model": RESISTOR, "w": 5.73, "l": 0.5, "mult": 2},
    "capacitor": passive.capacitor(10e-12, 30.0),
}

# name, library section and the corner that it stands for
SIMULATED = [
    ("nominal", "tt", TT),
    ("hot", "hh", Corner("tt_hot_high_rc", "tt", 1.8, 85, "high")),
    ("cold", "ll", Corner("tt_cold_low_rc", "tt", 1.8, -40, "low")),
]
RESISTORS = ("small", "large", "short")


def circuit(section, temp):
    text = (CASES / "passive_devices.sp").read_text()
    fields = {"section": section, "temp": f"{temp:g}"}
    for name, device in DEVICES.items():
        fields |= {f"{name}_w": f"{device['w']:g}", f"{name}_l": f"{device['l']:g}", f"{name}_mult": device["mult"]}
    library = kit.models()[0]
    return kit.LIBRARY_LINE.sub(lambda found: f".lib {library} {found[1]}", text.format(**fields))


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Every device's resistance or capacitance in ngspice at each case, from one run that loads the cases in turn."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("passive")
    kit.run_folder(folder)
    control = ["the kit's passive devices at three corners", ".control"]
    for case, section, corner in SIMULATED:
        (folder / f"{case}.cir").write_text(circuit(section, corner.temp))
        control += [f"source {case}.cir", "op"]
        for index, name in enumerate(RESISTORS, start=1):
            control += [f"let {case}_{name} = -0.1 / i(v{index})", f"print {case}_{name}"]
        control += ["ac lin 1 1meg 1meg", f"let {case}_capacitor = -imag(i(v4)) / (2 * pi * 1meg)",
                    f"print {case}_capacitor"]
    (folder / "passive.sp").write_text("\n".join(control + [".endc", ".end", ""]))
    kit.batch(folder, "passive.sp", "ngspice.log")

    log = (folder / "ngspice.log").read_text()
    printed = {}
    for case, _section, _corner in SIMULATED:
        for name in DEVICES:
            line = re.search(rf"^{case}_{name} = (\S+)", log, re.MULTILINE)
            assert line, f"{folder / 'ngspice.log'}: no {case}_{name}"
            printed[case, name] = float(line[1])
    return printed


# against ngspice

@pytest.mark.parametrize("case, corner", [(case, corner) for case, _section, corner in SIMULATED])
@pytest.mark.parametrize("name", RESISTORS)
def test_resistance_agrees_with_ngspice(simulated, case, corner, name):
    expected = passive.resistance(DEVICES[name], corner, body_tc=False)
    assert simulated[case, name] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("case, corner", [(case, corner) for case, _section, corner in SIMULATED])
def test_capacitance_agrees_with_ngspice(simulated, case, corner):
    assert simulated[case, "capacitor"] == pytest.approx(passive.capacitance(DEVICES["capacitor"], corner), rel=0.01)


@pytest.mark.parametrize("case, corner", [(case, corner) for case, _section, corner in SIMULATED[1:]])
def test_ngspice_leaves_out_the_body_temperature_cards(simulated, case, corner):
    # the body's r depends on its voltage, so ngspice drops the model's tc1 and tc2 (the SkyWater PDK's issue
    # "ngspice does not apply tc1, tc2 to resistors with equation for r")
    with_cards = passive.resistance(DEVICES["large"], corner)
    without = passive.resistance(DEVICES["large"], corner, body_tc=False)
    assert abs(with_cards / without - 1) > 0.1
    assert simulated[case, "large"] == pytest.approx(without, rel=0.01)


# the model's cards

def test_temperature_cards_are_the_kits():
    text = (kit.root() / "libs.tech" / "combined" / "continuous" / "models_resistors.spice").read_text()
    model = re.search(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)[0]
    number = passive.NUMBER
    body = re.search(rf"^\.model resbody r tc1 = \{{({number})-({number})\*sw_sky130_fd_pr__res_xhigh_po_rs\}} "
                     rf"tc2 = ({number}) tnom = ({number})\s*$", model, re.MULTILINE)
    head = re.search(r"^\.model reshead r tc1 = (\S+) tc2 = (\S+) tnom = (\S+)\s*$", model, re.MULTILINE)
    assert body and head, "the xhigh_po model's temperature cards have changed"
    assert (float(body[1]), -float(body[2]), float(body[3])) == (passive.BODY_TC1[0], passive.BODY_TC1[1],
                                                                 passive.BODY_TC2)
    assert (float(head[1]), float(head[2])) == (passive.HEAD_TC1, passive.HEAD_TC2)
    assert float(body[4]) == float(head[3]) == passive.TNOM


def test_body_falls_with_temperature():
    device = DEVICES["large"]
    values = [passive.resistance(device, Corner("probe", "tt", 1.8, temp)) for temp in (-40, 27, 85)]
    assert values[0] > values[1] > values[2]


# sizes

@pytest.mark.parametrize("ohms, width", [(19e3, 0.35), (19e3, 0.69), (150e3, 0.35), (150e3, 0.69), (2e3, 5.73)])
def test_resistor_round_trips(ohms, width):
    device = passive.resistor(ohms, width)
    assert set(device) == {"model", "w", "l", "mult"}
    assert device["model"] == RESISTOR and device["w"] == width and device["mult"] == 1
    assert device["l"] == round(device["l"], 2)
    step = passive.resistance(device | {"l": device["l"] + 0.01}, TT) - passive.resistance(device, TT)
    assert passive.resistance(device, TT) == pytest.approx(ohms, abs=step / 2 + 1e-6)


@pytest.mark.parametrize("farads, width", [(10e-12, 30.0), (10e-12, 20.0), (1e-12, 30.0), (0.5e-12, 12.0)])
def test_capacitor_round_trips(farads, width):
    device = passive.capacitor(farads, width)
    assert device["model"] == CAPACITOR and device["w"] == width
    assert passive.CAPACITOR_MIN_SIDE <= device["l"] <= passive.CAPACITOR_MAX_SIDE
    assert device["l"] == round(device["l"], 2)
    step = passive.capacitance(device | {"l": device["l"] + 0.01}, TT) - passive.capacitance(device, TT)
    assert passive.capacitance(device, TT) == pytest.approx(farads, abs=step / 2 + 1e-20)
    # the fewest parallel devices
    fewer = {"model": CAPACITOR, "w": width, "l": passive.CAPACITOR_MAX_SIDE, "mult": device["mult"] - 1}
    assert device["mult"] == 1 or passive.capacitance(fewer, TT) < farads


def test_mult_divides_the_resistance():
    single = passive.resistance(DEVICES["short"] | {"mult": 1}, TT)
    assert passive.resistance(DEVICES["short"], TT) == pytest.approx(single / 2, rel=1e-12)


def test_least_values_pass_at_the_least_length():
    for width in passive.RESISTOR_WIDTHS:
        shortest = passive.resistance({"model": RESISTOR, "w": width, "l": 0.5, "mult": 1}, TT)
        assert passive.resistor(shortest, width)["l"] == 0.5
    smallest = passive.capacitance({"model": CAPACITOR, "w": 2.0, "l": 2.0, "mult": 1}, TT)
    assert passive.capacitor(smallest, 2.0) == {"model": CAPACITOR, "w": 2.0, "l": 2.0, "mult": 1}


# limits

@pytest.mark.parametrize("ohms", [0.0, -19e3, math.inf, math.nan, "19k", True])
def test_bad_resistance_fails(ohms):
    with pytest.raises(PassiveError, match="must be a positive finite number"):
        passive.resistor(ohms, 0.35)


@pytest.mark.parametrize("width", [0.34, 0.36, 0.7, 5.74, 0.0, math.nan])
def test_resistor_width_outside_the_kits_fails(width):
    with pytest.raises(PassiveError):
        passive.resistor(19e3, width)


@pytest.mark.parametrize("width", passive.RESISTOR_WIDTHS)
def test_resistance_just_below_the_least_fails(width):
    shortest = passive.resistance({"model": RESISTOR, "w": width, "l": 0.5, "mult": 1}, TT)
    with pytest.raises(PassiveError, match="below the"):
        passive.resistor(shortest * (1 - 1e-6), width)


@pytest.mark.parametrize("farads", [0.0, -1e-12, math.inf, math.nan])
def test_bad_capacitance_fails(farads):
    with pytest.raises(PassiveError, match="must be a positive finite number"):
        passive.capacitor(farads, 30.0)


@pytest.mark.parametrize("width", [1.99, 30.01])
def test_capacitor_width_outside_the_kits_fails(width):
    with pytest.raises(PassiveError, match="between 2 and 30 um"):
        passive.capacitor(10e-12, width)


def test_capacitance_just_below_the_least_fails():
    smallest = passive.capacitance({"model": CAPACITOR, "w": 2.0, "l": 2.0, "mult": 1}, TT)
    with pytest.raises(PassiveError, match="below the"):
        passive.capacitor(smallest * (1 - 1e-6), 2.0)


@pytest.mark.parametrize("device, words", [
    ({"model": RESISTOR, "w": 0.35, "l": 0.49, "mult": 1}, "below the least length"),
    ({"model": RESISTOR, "w": 0.35, "l": 2.0, "mult": 0}, "mult must be a whole number"),
    ({"model": RESISTOR, "w": 0.35, "l": 2.0}, "a device is a dict"),
    ({"model": CAPACITOR, "w": 0.35, "l": 2.0, "mult": 1}, "expected sky130_fd_pr__res_xhigh_po"),
])
def test_bad_resistor_device_fails(device, words):
    with pytest.raises(PassiveError, match=words):
        passive.resistance(device, TT)


@pytest.mark.parametrize("length", [1.99, 30.01])
def test_capacitor_device_outside_the_kits_sides_fails(length):
    with pytest.raises(PassiveError, match="length between 2 and 30 um"):
        passive.capacitance({"model": CAPACITOR, "w": 10.0, "l": length, "mult": 1}, TT)


# corners

@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_high_rc_gives_the_larger_values(order):
    resistances, capacitances = {}, {}
    for rc in order:
        corner = Corner(f"probe_{rc}", "tt", 1.8, 27, rc)
        resistances[rc] = passive.resistance(DEVICES["small"], corner)
        capacitances[rc] = passive.capacitance(DEVICES["capacitor"], corner)
    assert resistances["high"] > passive.resistance(DEVICES["small"], TT) > resistances["low"]
    assert capacitances["high"] > passive.capacitance(DEVICES["capacitor"], TT) > capacitances["low"]


def test_sheet_resistance_at_each_rc():
    sheets = {rc: passive.values(Corner("probe", "tt", 1.8, 27, rc), ["sheet"])["sheet"] for rc in
              ("nom", "high", "low")}
    assert sheets == {"nom": 2000.0, "high": 2300.0, "low": 1700.0}


# the kit's files

@pytest.fixture
def copied_kit(tmp_path, monkeypatch):
    """The library and the parameter files of the kit, copied under a PDK_ROOT of their own."""
    source = kit.root() / "libs.tech" / "combined"
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    shutil.copy(source / "sky130.lib.spice", combined)
    for path in (source / "continuous").glob("parameters_*.spice"):
        shutil.copy(path, combined / "continuous")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    return combined


HOT_HIGH_RC = named("ss_hot")


def test_copied_kit_reads_the_same(copied_kit):
    assert passive.resistance(DEVICES["small"], HOT_HIGH_RC) == pytest.approx(
        passive.resistance(DEVICES["small"], HOT_HIGH_RC))


def test_missing_parameter_file_fails(copied_kit):
    path = copied_kit / "continuous" / "parameters_res_high.spice"
    path.unlink()
    with pytest.raises(PassiveError, match=f"{re.escape(str(path))}: no such file"):
        passive.resistance(DEVICES["small"], HOT_HIGH_RC)
    assert passive.resistance(DEVICES["small"], TT) > 0


def test_missing_library_fails(copied_kit):
    (copied_kit / "sky130.lib.spice").unlink()
    with pytest.raises(PassiveError, match="sky130.lib.spice: no such file"):
        passive.capacitance(DEVICES["capacitor"], TT)


def value_at_hot_high_rc(name):
    if name == "capacitor":
        return passive.capacitance(DEVICES[name], HOT_HIGH_RC)
    return passive.resistance(DEVICES[name], HOT_HIGH_RC)


@pytest.mark.parametrize("file, old, new, name, words", [
    ("parameters_res_high.spice", "{2000.0+corner_factor*300.0}", "{2000.0+corner_factor*3OO.0}", "small",
     "sw_sky130_fd_pr__res_xhigh_po_rs does not parse"),
    ("parameters_res_high.spice", "{2000.0+corner_factor*300.0}", "2300", "small",
     "sw_sky130_fd_pr__res_xhigh_po_rs does not parse"),
    ("parameters_res_high.spice", ".param sw_poly_head_res", "* .param sw_poly_head_res", "small",
     "no parameter sw_poly_head_res"),
    ("parameters_fet_ss.spice", ".param sw_polycd", ".param sw_polycd_old", "small", "no parameter sw_polycd"),
    ("parameters_cap_high.spice", "{2e-15+corner_factor*2.299999999999998e-16}", "{2e-15+corner_factor*nan}",
     "capacitor", "sw_cap_mim_ca does not parse"),
    ("parameters_cap_high.spice", "{1.5e-07+corner_factor*9.499999999999999e-08}",
     "{1.5e-07+corner_factor*9.5e-08} + AGAUSS(0,2.4e-08,1)", "capacitor", "sw_cap_mim_dw does not parse"),
])
def test_garbled_parameter_fails(copied_kit, file, old, new, name, words):
    path = copied_kit / "continuous" / file
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(PassiveError, match=f"{re.escape(str(path))}: {words}"):
        value_at_hot_high_rc(name)


def test_garbled_corner_factor_fails(copied_kit):
    path = copied_kit / "sky130.lib.spice"
    text = path.read_text()
    section = re.search(r"^\.lib ss\n.*?^\.endl ss", text, re.MULTILINE | re.DOTALL)[0]
    assert section.count(".param corner_factor=1\n") == 1
    path.write_text(text.replace(section, section.replace("corner_factor=1", "corner_factor=one")))
    with pytest.raises(PassiveError, match="corner_factor of section ss does not parse"):
        value_at_hot_high_rc("small")


def test_unknown_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        passive.resistance(DEVICES["small"], TT)
