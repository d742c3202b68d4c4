import math

import numpy as np
import pytest

from ringsizer import characterise, corners, kit, latchup, size

TT = corners.named("tt")
CURRENT = 24e-6


# a hand-built latch: square-law devices, whose states and slopes are known in closed form

class SquareLaw:
    def __init__(self, sign, gain=1e-4, threshold=0.4, modulation=0.1):
        self.sign, self.gain, self.threshold, self.modulation = sign, gain, threshold, modulation
        self.scale = 1.0

    def magnitude(self, vgs, vds):
        overdrive = np.maximum(vgs - self.threshold, 0.0)
        triode = self.gain * (overdrive * vds - vds ** 2 / 2)
        saturated = self.gain / 2 * overdrive ** 2 * (1 + self.modulation * vds)
        return np.where(vds < overdrive, triode, saturated) * self.scale

    def into_drain(self, gate, drain, source, body):
        g, d, s = (self.sign * np.asarray(value, float) for value in (gate, drain, source))
        forward = d >= s
        high, low = np.where(forward, d, s), np.where(forward, s, d)
        current = self.magnitude(g - low, high - low)
        return self.sign * np.where(forward, current, -current)


NODE_F = 10e-15


def four_node_latch():
    """Two stages with no feedforward: four inverters in one loop, an even count, so a latch."""
    devices = {"inverter_n": SquareLaw(1.0), "inverter_p": SquareLaw(-1.0),
               "feedforward_n": SquareLaw(1.0), "feedforward_p": SquareLaw(-1.0)}
    network = latchup.Network(2, devices, design_um=1.0, inverter_um=1.0)
    network.set_feedforward(0.0)
    network.capacitance = lambda x, v: NODE_F * np.eye(x.size)
    return network


def test_four_node_latch_against_closed_form():
    network = four_node_latch()
    found = {state.pattern: state for state in latchup.states(network, current=1e-3, vdd=1.0)}
    assert set(found) == {"midpoint", "common-mode"}

    # the midpoint of equal devices sits at half the supply, and its loop mode grows at (gm - gds) / C
    gain, threshold, modulation = 1e-4, 0.4, 0.1
    midpoint = found["midpoint"]
    assert midpoint.x == pytest.approx(np.full(4, 0.5), abs=1e-6)
    overdrive = 0.5 - threshold
    gm = 2 * gain * overdrive * (1 + modulation * 0.5)
    gds = 2 * gain / 2 * overdrive ** 2 * modulation
    assert not midpoint.stable
    assert midpoint.eigenvalue.real == pytest.approx((gm - gds) / NODE_F, rel=1e-3)
    assert abs(midpoint.eigenvalue.imag) < 1e-6 * abs(midpoint.eigenvalue.real)

    # the latched state sits on the rails, where only the on device's channel conductance holds each node
    latched = found["common-mode"]
    phase = latched.x[0] > 0.5
    assert latched.x == pytest.approx(np.array([1.0, 0.0, 1.0, 0.0]) if phase else np.array([0.0, 1.0, 0.0, 1.0]),
                                      abs=1e-6)
    assert latched.stable
    assert latched.eigenvalue.real == pytest.approx(-gain * (1.0 - threshold) / NODE_F, rel=1e-3)


def test_four_node_latch_midpoint_modes():
    network = four_node_latch()
    x = np.full(4, 0.5)
    values = np.sort_complex(network.eigenvalues(x, 1.0))
    gain, overdrive = 1e-4, 0.1
    gm = 2 * gain * overdrive * 1.05
    gds = gain * overdrive ** 2 * 0.1

    # a loop of four has the modes of the fourth roots of one
    expected = np.sort_complex(np.array([-gds - gm * root for root in (1, 1j, -1, -1j)]) / NODE_F)
    assert values == pytest.approx(expected, rel=1e-3)


# patterns

def test_patterns():
    stages, v = 4, 1.0
    assert latchup.pattern(np.full(8, 0.5), v, stages) == "midpoint"
    assert latchup.pattern(np.array([1, 0, 1, 0, 1, 0, 1, 0], float), v, stages) == "common-mode"
    assert latchup.pattern(np.array([1, 1, 1, 1, 0, 0, 0, 0], float), v, stages) == "differential"
    assert latchup.pattern(np.array([1, 1, 0, 0, 0, 0, 0, 0], float), v, stages) == "other"


def test_pattern_limits():
    stages, v = 4, 1.0
    spread = latchup.MIDPOINT_SPREAD
    assert latchup.pattern(np.array([0.5, 0.5 + 0.99 * spread] * 4), v, stages) == "midpoint"
    assert latchup.pattern(np.array([0.5, 0.5 + 1.01 * spread] * 4), v, stages) != "midpoint"

    # three of four stages split wider than the swing is differential, two is not
    split = latchup.SWING * 1.01
    wide = np.array([split, split, split, 0.0, 0, 0, 0, 0])
    assert latchup.pattern(wide, v, stages) == "differential"
    wide[2] = 0.0
    assert latchup.pattern(wide, v, stages) == "other"


def test_seeds_hold_each_family():
    found = latchup.seeds(24)
    assert {"midpoint", "common-mode", "differential, 1 wall", "alternating stages"} <= set(found)
    assert latchup.pattern(found["common-mode"], 1.0, 24) == "common-mode"
    assert latchup.pattern(found["differential, 1 wall"], 1.0, 24) == "differential"
    assert latchup.pattern(found["differential, 3 walls"], 1.0, 24) == "differential"
    assert latchup.pattern(found["alternating stages"], 1.0, 24) == "differential"


# margins, placement and verdict on made-up windows

def window(lower, upper, widest=6.72, states=(), starts=True):
    return {"current_ua": 24.0, "lower_um": lower, "upper_um": upper, "widest_um": widest,
            "states": list(states), "startup": {"eigenvalue": [1e9, 1e8 if starts else 0.0], "starts": starts}}


@pytest.mark.parametrize("order", [0, 1])
def test_margins_take_the_least_in_either_order(order):
    entries = [("tt", window(0.05, 2.0)), ("ss_hot", window(0.1, 1.0))]
    found = {name: {"zero": entry} for name, entry in (entries if order == 0 else entries[::-1])}
    least = latchup.margins(0.42, found)
    assert least["lower"] == pytest.approx(0.42 / 0.1 - 1)
    assert least["lower_at"] == "ss_hot zero"
    assert least["upper"] == pytest.approx(1.0 / 0.42 - 1)
    assert least["upper_at"] == "ss_hot zero"


def test_margin_to_an_edge_past_the_search_counts_the_widest_width():
    least = latchup.margins(0.42, {"tt": {"zero": window(0.05, None, widest=6.72)}})
    assert least["upper"] == pytest.approx(6.72 / 0.42 - 1)
    assert least["upper_past"]
    assert not latchup.margins(0.42, {"tt": {"zero": window(0.05, 2.0)}})["upper_past"]


@pytest.fixture
def windows(monkeypatch):
    def use(found):
        monkeypatch.setattr(latchup, "edges_of", lambda sizing: found)
    return use


def test_place_keeps_the_margin_to_the_lower_edge(windows):
    windows({"tt": {"zero": window(0.3, None)}, "ss_hot": {"zero": window(0.35, None)}})
    width, _ = latchup.place({}, margin=0.5)
    assert width == pytest.approx(0.53)


def test_place_takes_the_centre_of_a_bounded_window(windows):
    windows({"tt": {"zero": window(0.3, 4.0)}, "ss_hot": {"zero": window(0.25, 3.0)}})
    width, _ = latchup.place({}, margin=0.5)
    assert width == pytest.approx(math.ceil(100 * math.sqrt(0.45 * 2.0)) / 100)


def test_place_never_goes_below_the_kit(windows):
    windows({"tt": {"zero": window(0.05, None)}})
    width, _ = latchup.place({}, margin=1.0)
    assert width == kit.MIN_W


def test_verdict_names_a_stable_state_a_stopped_start_and_a_short_margin():
    latched = {"seed": "common-mode", "pattern": "common-mode", "vosc_v": 1.8, "stable": True}
    free, _, reasons = latchup.verdict(0.42, {"tt": {"zero": window(0.05, None, states=[latched])}}, 1.0)
    assert not free and "stable common-mode state at tt zero" in reasons[0]

    free, _, reasons = latchup.verdict(0.42, {"tt": {"zero": window(0.05, None, starts=False)}}, 1.0)
    assert not free and "does not start" in reasons[0]

    # just past and just inside the margin asked for
    free, _, reasons = latchup.verdict(0.42, {"tt": {"zero": window(0.42 / 2.01, None)}}, 1.0)
    assert free
    free, _, reasons = latchup.verdict(0.42, {"tt": {"zero": window(0.42 / 1.99, None)}}, 1.0)
    assert not free and "lower edge" in reasons[0]


# the column ring on the device tables

@pytest.fixture(scope="module")
def ring():
    return latchup.Network.of(latchup.reference(size.read()), TT)


def test_zero_width_latches_in_common_mode(ring):
    ring.set_feedforward(0.0)
    found = latchup.states(ring, CURRENT, TT.vdd)
    stable = [state for state in found if state.stable]
    assert [state.pattern for state in stable] == ["common-mode"]
    assert stable[0].v == pytest.approx(TT.vdd)


def test_twice_the_inverter_width_holds_no_latch_and_starts(ring):
    width = 2 * ring.inverter_um
    ring.set_feedforward(width)
    found = latchup.states(ring, CURRENT, TT.vdd)
    assert not [state for state in found if state.stable]
    eigenvalue, _ = latchup.startup(ring, CURRENT, TT.vdd)
    assert eigenvalue.real > 0 and eigenvalue.imag != 0


def test_lower_edge_from_just_inside_and_just_outside(ring):
    edge = latchup._bisect(ring, latchup.NARROWEST * ring.inverter_um, latchup.WIDEST * ring.inverter_um,
                           CURRENT, TT.vdd, "common-mode")
    assert 0.01 < edge < 0.42
    assert latchup.has_stable(ring, 0.95 * edge, CURRENT, TT.vdd, "common-mode")
    assert not latchup.has_stable(ring, 1.05 * edge, CURRENT, TT.vdd, "common-mode")


def test_no_differential_latch_up_to_the_widest_width(ring):
    """The plan expects a differential latch past an upper edge. The tables hold none up to eight inverter widths,
    and an ngspice run from a forced differential pattern at twice and at 3.6 times the inverter width oscillated,
    so the upper edge is reported as past the search."""
    assert not latchup.has_stable(ring, latchup.WIDEST * ring.inverter_um, CURRENT, TT.vdd, "differential")


def test_garbled_table_fails_naming_the_file(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "LUT", tmp_path)
    sizing = latchup.reference(size.read())
    broken = characterise.path(sizing["devices"]["inverter_n"]["model"], "tt", 27)
    broken.write_bytes(b"not a table")
    with pytest.raises(characterise.TableError, match=str(broken)):
        latchup.Network.of(sizing, TT)


def test_missing_table_fails_naming_the_file(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "LUT", tmp_path)
    sizing = latchup.reference(size.read())
    with pytest.raises(characterise.TableError, match="no such table"):
        latchup.Network.of(sizing, TT)


def test_edges_come_from_the_cache_only_while_their_inputs_hold(tmp_path, monkeypatch):
    sizing = size.read()
    cache = tmp_path / "edges.json"
    computed = []
    monkeypatch.setattr(latchup, "windows", lambda sizing: computed.append(1) or {"tt": {"zero": window(0.05, None)}})
    first = latchup.edges_of(sizing, cache)
    assert latchup.edges_of(sizing, cache) == first and len(computed) == 1

    # another inverter width is another window
    wider = latchup.reference(sizing)
    wider["devices"]["inverter_n"]["w"] = 1.0
    latchup.edges_of(wider, cache)
    assert len(computed) == 2

    # both rings stay cached
    latchup.edges_of(sizing, cache)
    assert len(computed) == 2

    # a garbled cache is computed again, never read
    cache.write_text("{ not json")
    latchup.edges_of(sizing, cache)
    assert len(computed) == 3
