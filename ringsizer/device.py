import json
from functools import lru_cache

import klayout.db as db
import numpy as np

from ringsizer import corners, draw

LAYER_DIFF = (65, 20)
LAYER_POLY = (66, 20)
# diffusion beside the gate of a one-finger device with one contact row, as Magic's generator draws it (um)
SOURCE_DRAIN_LENGTH = 0.29
RING = ("inverter_n", "inverter_p", "feedforward_n", "feedforward_p")
# the range of VOSC (V) that the ring's solvers search
V_LOW, V_HIGH = 0.2, corners.SUPPLY_MAX - 0.05


class DeviceError(ValueError):
    pass


# drawn diffusions

@lru_cache(maxsize=None)
def _diffusion(path):
    """Area (um2) and perimeter (um) of one source or drain diffusion of a drawn one-finger device."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    diff = db.Region(top.begin_shapes_rec(layout.layer(*LAYER_DIFF))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*LAYER_POLY))).merged()
    pieces = list((diff - poly).each())
    if len(pieces) != 2:
        raise DeviceError(f"{path}: {len(pieces)} diffusion pieces beside the gate, expected a source and a drain")
    largest = max(pieces, key=lambda piece: piece.area())
    return largest.area() * layout.dbu ** 2, largest.perimeter() * layout.dbu


def generated(sizing):
    """{role: (area, perimeter)} of each ring device's source and drain as Magic's generator draws one finger."""
    shapes = {}
    for role in RING:
        width = sizing["devices"][role]["w"] / sizing["devices"][role]["nf"]
        shapes[role] = (SOURCE_DRAIN_LENGTH * width, 2 * (width + SOURCE_DRAIN_LENGTH))
    return shapes


def diffusions(drawn=True):
    """{role: (area, perimeter)} of each ring device's source and drain, as drawn, or none given."""
    if not drawn:
        return {role: (0.0, 0.0) for role in RING}
    index = draw.OUT / "devices.json"
    try:
        roles = json.loads(index.read_text())["roles"]
    except FileNotFoundError:
        raise DeviceError(f"{index}: no device index; run 'ringsizer draw' first") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DeviceError(f"{index}: garbled device index ({error})") from None
    shapes = {}
    for role in RING:
        path = draw.OUT / f"{roles.get(role)}.gds"
        if not path.is_file():
            raise DeviceError(f"{path}: no device layout for {role}; run 'ringsizer draw' first")
        shapes[role] = _diffusion(path)
    return shapes


class Device:
    """One ring transistor: its currents and terminal charges at node voltages, from its table."""

    def __init__(self, table, entry, diffusion):
        self.table = table
        self.w = entry["w"] / entry["nf"]
        self.l = entry["l"]
        self.nf = entry["nf"]
        self.area, self.perimeter = diffusion
        self.sign = -1.0 if "pfet" in entry["model"] else 1.0
        # threshold shift (V), raising the magnitude of either polarity's threshold
        self.shift = 0.0
        self.overlap_source = self._sample("cgso", 0.0, 0.0, 0.0)
        self.overlap_drain = self._sample("cgdo", 0.0, 0.0, 0.0)

    def _sample(self, quantity, vgs, vds, vsb):
        return self.table.lookup(quantity, w=self.w, l=self.l, vgs=vgs, vds=vds, vsb=vsb) * self.nf

    def _bias(self, gate, drain, source, body):
        """Magnitudes referred to the conducting source, and where drain and source traded places."""
        g, d, s, b = (self.sign * np.asarray(value, float) for value in (gate, drain, source, body))
        swap = d < s
        d, s = np.where(swap, s, d), np.where(swap, d, s)
        return g - s, d - s, np.maximum(s - b, 0.0), swap

    def current(self, gate, drain, source, body):
        vgs, vds, vsb, _ = self._bias(gate, drain, source, body)
        if self.shift:
            vgs = np.clip(vgs - self.shift, self.table.axes["vgs"][0], None)
        return self._sample("id", vgs, vds, vsb)

    def charge(self, terminal, gate, drain, source, body):
        """Charge (C) on the gate ("g"), drain ("d") or source ("s"): channel, overlap and drawn junction."""
        vgs, vds, vsb, swap = self._bias(gate, drain, source, body)
        g, d, s = (np.asarray(value, float) for value in (gate, drain, source))
        if terminal == "g":
            channel = self._sample("qg", vgs, vds, vsb)
            return self.sign * channel + self.overlap_source * (g - s) + self.overlap_drain * (g - d)
        drain_side = self._sample("qd", vgs, vds, vsb)
        source_side = self._sample("qs", vgs, vds, vsb)
        channel = np.where(swap != (terminal == "d"), drain_side, source_side)
        if terminal == "d":
            return self.sign * channel + self.overlap_drain * (d - g) + self.junction(d, body)
        return self.sign * channel + self.overlap_source * (s - g) + self.junction(s, body)

    def junction(self, node, body):
        """Charge of one diffusion's junction, counted from zero bias.

        With no area and no perimeter given, the kit's models still keep the junction along the gate edge.
        """
        reverse = np.maximum(self.sign * (np.asarray(node, float) - np.asarray(body, float)), 0.0)
        biases = np.multiply.outer(reverse, np.linspace(0.0, 1.0, 21))
        caps = self.table.junction(biases, area=self.area, perimeter=self.perimeter, width=self.w) * self.nf
        return self.sign * np.trapezoid(caps, biases, axis=-1)
