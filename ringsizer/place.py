import json
from collections import defaultdict

import klayout.db as db

from ringsizer import BUILD, aside, draw, wirecap

OUT = BUILD / "gds"
TOP = "cco_column"

# the ring's supply node is the cell's IIN port
VOSC = "IIN"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
WIRES = ("li1", "met1", "met2", "met3")

# kit rules (um)
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
VIA1 = 0.15
VIA2 = 0.20
LI_OVER_LICON = 0.08
TAP_OVER_LICON = 0.12
DIFF_SPACE = 0.27
IMPLANT_OVER_TAP = 0.125
WELL_TO_WELL = 1.27
M1_SPACE = 0.14
M3_SPACE = 0.30

# metal around one cut (width, height), the long side taking the larger enclosure
PAD_MCON = (0.26, 0.32)
PAD_VIA1 = (0.26, 0.32)
PAD_VIA2_M2 = (0.28, 0.37)
PAD_VIA2_M3 = (0.34, 0.34)
MCON_END = CONTACT / 2 + 0.06

# floorplan (um)
GRID = 0.005
ROW = 1.0
ORDER = ("A", "D", "B", "C")
TRACKS = 4
TRACK_PITCH = 0.35
# A gate landing in the gap keeps its li1 0.17 um clear of the source bars beside it.
GAP_MARGIN = 0.30
TAP = 0.41
TAP_LEFT = 0.195
RAIL = 0.7
CHANNEL = 0.26
LINE = 0.14
WIDE_LINE = 0.26
LINK = 0.34
BOTTOM = 2.0
BOTTOM_STRAP = (0.2, 0.71)


class PlaceError(ValueError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class DeviceCell:
    """A generator cell and the features that the placement needs, in the cell's own frame (gate poly vertical)."""

    def __init__(self, layout, name):
        self.cell = layout.cell(name)
        if self.cell is None:
            raise PlaceError(f"the device layouts hold no cell {name}; run 'ringsizer draw' again")

        def region(key):
            return db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS[key]))).merged()

        def boxes(found):
            return [polygon.bbox().to_dtype(layout.dbu) for polygon in found.each()]

        diff, poly, licon, li1, met1 = (region(key) for key in ("diff", "poly", "licon", "li1", "met1"))
        self.diff = diff.bbox().to_dtype(layout.dbu)
        self.poly = poly.bbox().to_dtype(layout.dbu)
        self.gate_pad = max(boxes(li1.interacting(licon & poly)), key=lambda box: box.top)
        metal = boxes(met1)
        self.bars = sorted((box for box in metal if box.height() > box.width()), key=lambda box: box.left)
        self.li_bars = sorted(boxes(li1.interacting(licon & diff)), key=lambda box: box.left)
        self.pads = sorted((box for box in metal if box.height() <= box.width()), key=lambda box: box.bottom)
        self.box = self.cell.dbbox()

    def reach(self):
        """Lengths along the device once it is turned so that w runs in x: (diff, poly pad, li pad centre), from the diff's near end."""
        return self.diff.height(), self.poly.top - self.diff.top, self.gate_pad.center().y - self.diff.top

    def bar_offset(self):
        return self.li_bars[-1].center().x - self.diff.center().x


class Strip:
    """The top cell, with shapes drawn through a frame and each net's wires counted."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.wires = defaultdict(lambda: defaultdict(lambda: [0.0, db.Region()]))
        self.frame = db.DCplxTrans()

    def box(self, key, x1, y1, x2, y2, net=None):
        shape = self.frame * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.index[key]).insert(shape)
        if net and key in WIRES:
            self.wires[net][key][0] += max(shape.width(), shape.height())
            self.wires[net][key][1].insert(shape.to_itype(self.layout.dbu))

    def centred(self, key, x, y, width, height, net=None):
        self.box(key, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)

    def label(self, net, x, y, width, height):
        point = self.frame * db.DPoint(x, y)
        self.top.shapes(self.layout.layer(*MET1_LABEL)).insert(db.DText(net, point.x, point.y))
        self.top.shapes(self.layout.layer(*MET1_PIN)).insert(db.DBox(point.x - width / 2, point.y - height / 2,
                                                                      point.x + width / 2, point.y + height / 2))

    def mcon(self, x, y, net):
        self.centred("li1", x, y, CONTACT, CONTACT, net)
        self.centred("mcon", x, y, CONTACT, CONTACT)
        self.centred("met1", x, y, *PAD_MCON, net)

    def via1(self, x, y, net, metal1=True):
        self.centred("via", x, y, VIA1, VIA1)
        if metal1:
            self.centred("met1", x, y, *PAD_VIA1, net)
        self.centred("met2", x, y, *PAD_VIA1, net)

    def via2(self, x, y, net):
        self.centred("via2", x, y, VIA2, VIA2)
        self.centred("met2", x, y, *PAD_VIA2_M2, net)
        self.centred("met3", x, y, *PAD_VIA2_M3, net)

    def place(self, device, turn, x, y):
        self.top.insert(db.DCellInstArray(device.cell.cell_index(), self.frame * db.DCplxTrans(1, 90 * turn, False, x, y)))

    def tap_stripe(self, kind, x1, y1, x2, y2, net):
        """A tap along its long side: implant, a row of licons under li1, and mcons for the met1 drawn over it."""
        self.box("tap", x1, y1, x2, y2)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, x1 - IMPLANT_OVER_TAP, y1 - IMPLANT_OVER_TAP, x2 + IMPLANT_OVER_TAP, y2 + IMPLANT_OVER_TAP)
        vertical = (y2 - y1) > (x2 - x1)
        middle = (x1 + x2) / 2 if vertical else (y1 + y2) / 2
        start, end = (y1, y2) if vertical else (x1, x2)

        def row(key, low, high, pitch):
            count = int((high - low - CONTACT) // pitch) + 1
            first = snap((low + high) / 2 - (count - 1) * pitch / 2)
            for n in range(count):
                along = first + n * pitch
                self.centred(key, *((middle, along) if vertical else (along, middle)), CONTACT, CONTACT)
            return first - CONTACT / 2, first + (count - 1) * pitch + CONTACT / 2

        low, high = row("licon", start + TAP_OVER_LICON, end - TAP_OVER_LICON, CONTACT_PITCH)
        low, high = low - LI_OVER_LICON, high + LI_OVER_LICON
        if vertical:
            self.box("li1", middle - CONTACT / 2, low, middle + CONTACT / 2, high, net)
        else:
            self.box("li1", low, middle - CONTACT / 2, high, middle + CONTACT / 2, net)
        row("mcon", low, high, MCON_PITCH)


class Floorplan:
    """Two columns of stages: 0 up the left, the second half down the right, turned by 180 degrees.

    Across a column from the outer edge: VSS rail on a substrate tap, the met2 line that feeds VOSC to the
    feedforward NMOS gates, the NMOS, a gap with four met2 tracks for the phases, the PMOS, the met2 line that
    feeds VSS to the feedforward PMOS gates, and the shared VOSC rail on the n-tap in the middle of the n-well.
    Each stage is four rows (ORDER), one NMOS and one PMOS each, turned so that w runs across the column.
    """

    def __init__(self, sizing, cells):
        self.cells = cells
        self.stages = sizing["stages"]
        if self.stages % 2:
            raise PlaceError(f"the folded strip needs an even stage count, not {self.stages}")
        self.per_column = self.stages // 2
        ring = ("inverter_n", "inverter_p", "feedforward_n", "feedforward_p")
        offsets = {round(cells[role].bar_offset(), 3) for role in ring}
        if len(offsets) != 1:
            raise PlaceError("the ring devices must share one channel length, so that their source and drain bars "
                             "line up")
        self.bar = offsets.pop()
        self.bar_overhang = round(cells["inverter_n"].li_bars[-1].top - cells["inverter_n"].diff.top, 3)
        self.reach = {role: cells[role].reach() for role in ring}
        self.row = max(ROW, snap(max(cells[role].diff.width() for role in ring) + DIFF_SPACE))

        # x in the left column's frame
        invn, invp, ffn, ffp = (self.reach[role] for role in ring)
        self.tap_right = TAP_LEFT + TAP
        self.n_right = snap(max(
            self.tap_right + DIFF_SPACE + invn[0],
            self.tap_right + 2 * IMPLANT_OVER_TAP + invn[0],
            RAIL + M1_SPACE + PAD_MCON[0] / 2 + ffn[0] + ffn[2]))
        self.n_far = self.n_right - max(invn[0], ffn[0])
        self.vosc_line = snap(self.n_right - ffn[0] - ffn[2])
        self.tracks = [snap(self.n_right + GAP_MARGIN + n * TRACK_PITCH) for n in range(TRACKS)]
        self.p_left = snap(self.tracks[-1] + GAP_MARGIN)
        self.p_far = self.p_left + max(invp[0], ffp[0])
        self.vss_line = snap(self.p_left + ffp[0] + ffp[2])
        # a feedforward pfet wider than the inverter's puts its VSS feed past the inverters, so the tap waits for it
        tap_left = max(self.p_far + DIFF_SPACE, self.vss_line + PAD_VIA1[0] / 2 + M1_SPACE + 0.1)
        self.centre_tap = (snap(tap_left), snap(tap_left + TAP))
        self.centre = snap(sum(self.centre_tap) / 2)
        self.width = 2 * self.centre
        self.well_left = snap(self.p_left - max(invp[1], ffp[1]) - 0.05)

        # y
        self.bottom = BOTTOM
        self.top = self.bottom + 4 * self.per_column * self.row
        self.middle = (self.bottom + self.top) / 2
        pitch = LINK + M3_SPACE + 0.06
        self.links_bottom = (0.9, 0.9 + pitch)
        self.links_top = (self.top + 0.4, self.top + 0.4 + pitch)
        self.top_strap = (self.top + 0.5, self.top + 1.0)
        self.bias_bottom = self.top + 0.2 + WELL_TO_WELL + 0.13

    def row_centre(self, position, kind):
        return self.bottom + (4 * position + ORDER.index(kind) + 0.5) * self.row

    def track(self, polarity, index):
        """Odd stages' spines take the outer tracks, so that the stubs at the column ends sit far apart."""
        odd = index % 2
        return self.tracks[{("P", 1): 0, ("P", 0): 1, ("N", 0): 2, ("N", 1): 3}[polarity, odd]]

    def draw(self, strip):
        self.strip = strip
        half, last = self.per_column, self.stages - 1
        right = db.DCplxTrans(1, 180, False, 2 * self.centre, 2 * self.middle)
        # first stage of each column and the nets that feed its INP and INN; the ring crosses over at the bottom
        columns = (("left", db.DCplxTrans(), 0, f"N{last}", f"P{last}"),
                   ("right", right, half, f"P{half - 1}", f"N{half - 1}"))
        for side, frame, first, into_p, into_n in columns:
            strip.frame = frame
            self.column(side, first, into_p, into_n)
        strip.frame = db.DCplxTrans()
        self.rails()
        self.ends()
        self.bias()

    # one column

    def column(self, side, first, into_p, into_n):
        strip = self.strip
        half = self.per_column
        landings = defaultdict(list)
        spine_of = {}

        def net(polarity, position):
            if position < 0:
                return into_p if polarity == "P" else into_n
            return f"{polarity}{first + position}"

        for position in range(half):
            nets = {"INP": net("P", position - 1), "INN": net("N", position - 1),
                    "OUTP": net("P", position), "OUTN": net("N", position)}
            for polarity in "PN":
                for index in (position - 1, position):
                    spine_of[net(polarity, index)] = (polarity, index)
            for kind in ORDER:
                self.stage_row(position, kind, nets, landings)
            for output, kind in (("OUTP", "B"), ("OUTN", "A")):
                strip.label(nets[output], (self.n_right + self.p_left) / 2, self.row_centre(position, kind) + self.bar,
                            0.2, CHANNEL - 0.02)

        # phase spines on met2, one landing for each terminal row
        for name, places in landings.items():
            polarity, index = spine_of[name]
            x = self.track(polarity, index)
            ends = []
            if index < 0:
                ends.append(self.stub_end(side, "in", polarity))
            if index == half - 1:
                ends.append(self.stub_end(side, "out", polarity))
            ys = [y for y, _ in places] + ends
            strip.box("met2", x - LINE / 2, min(ys) - PAD_VIA1[1] / 2, x + LINE / 2, max(ys) + PAD_VIA1[1] / 2, name)
            for y, kind in places:
                strip.via1(x, y, name, metal1=(kind == "gate"))
                if kind == "gate":
                    strip.mcon(x, y, name)
                    strip.box("li1", x - CONTACT / 2, y, x + CONTACT / 2, y + self.bar, name)
            for end in ends:
                strip.via2(x, end, name)

    def stub_end(self, side, end, polarity):
        """y, in the column's frame, of the met3 link that a stub at a column end reaches."""
        low, high = self.links_bottom, self.links_top
        table = {
            ("left", "in", "P"): low[0], ("right", "out", "N"): low[0],
            ("left", "in", "N"): low[1], ("right", "out", "P"): low[1],
            ("left", "out", "P"): high[0], ("right", "in", "P"): high[0],
            ("left", "out", "N"): high[1], ("right", "in", "N"): high[1],
        }
        y = table[side, end, polarity]
        return y if side == "left" else 2 * self.middle - y

    def stage_row(self, position, kind, nets, landings):
        strip = self.strip
        yc = self.row_centre(position, kind)
        upper, lower = yc + self.bar, yc - self.bar
        inverter = kind in "AB"
        n_role, p_role = ("inverter_n", "inverter_p") if inverter else ("feedforward_n", "feedforward_p")

        # the inverter gate pads face the gap, the feedforward ones face the rails
        n_turn, p_turn = (3, 1) if inverter else (1, 3)
        self.put(self.cells[n_role], n_turn, "right", self.n_right, yc)
        self.put(self.cells[p_role], p_turn, "left", self.p_left, yc)

        if inverter:
            gate_net, drain_net = (nets["INP"], nets["OUTN"]) if kind == "A" else (nets["INN"], nets["OUTP"])
            self.channel(upper, drain_net)
            landings[drain_net].append((upper, "channel"))
            # sources in li1 to the tap stripes beside them
            n_far = self.n_right - self.reach[n_role][0]
            p_far = self.p_left + self.reach[p_role][0]
            strip.box("li1", TAP_LEFT + TAP / 2, lower - CONTACT / 2, n_far, lower + CONTACT / 2, "VSS")
            strip.box("li1", p_far, lower - CONTACT / 2, self.centre, lower + CONTACT / 2, VOSC)
            # gates joined in li1, as tall as the pads to leave no notch
            pad = self.cells[n_role].gate_pad.width()
            strip.box("li1", self.n_right + self.reach[n_role][2], yc - pad / 2,
                      self.p_left - self.reach[p_role][2], yc + pad / 2, gate_net)
            landings[gate_net].append((lower, "gate"))
        else:
            upper_net, lower_net = (nets["OUTP"], nets["INP"]) if kind == "C" else (nets["OUTN"], nets["INN"])
            for y, name in ((upper, upper_net), (lower, lower_net)):
                self.channel(y, name)
                landings[name].append((y, "channel"))
            for x, name in ((self.vosc_line, VOSC), (self.vss_line, "VSS")):
                strip.mcon(x, yc, name)
                strip.via1(x, yc, name)

    def channel(self, y, name):
        """met1 across the gap between the inner ends of an NMOS bar and a PMOS bar, with an mcon on each."""
        inset = self.bar_overhang - CONTACT / 2
        left, right = self.n_right + inset, self.p_left - inset
        for x in (left, right):
            self.strip.centred("mcon", x, y, CONTACT, CONTACT)
        self.strip.box("met1", left - MCON_END, y - CHANNEL / 2, right + MCON_END, y + CHANNEL / 2, name)

    def put(self, device, turn, edge, x, yc):
        """A ring device turned by quarter turns, with the given end of its diff at x and its gate on yc."""
        diff = db.DCplxTrans(1, 90 * turn, False, 0, 0) * device.diff
        self.strip.place(device, turn, x - (diff.right if edge == "right" else diff.left), yc - diff.center().y)

    # rails, implants, well and taps

    def rails(self):
        strip = self.strip
        width = self.width
        high = self.bias_bottom + self.cells["bias_p"].box.height()
        for mirror in (False, True):
            def x(value):
                return width - value if mirror else value

            left, right = sorted((x(TAP_LEFT), x(self.tap_right)))
            strip.tap_stripe("p", left, BOTTOM_STRAP[0] + 0.05 + TAP, right, high, "VSS")
            strip.box("met1", x(0.0), BOTTOM_STRAP[0], x(RAIL), high, "VSS")
            strip.box("met2", x(self.vosc_line - WIDE_LINE / 2), self.bottom, x(self.vosc_line + WIDE_LINE / 2),
                      sum(self.top_strap) / 2, VOSC)
            strip.box("met2", x(self.vss_line - WIDE_LINE / 2), sum(BOTTOM_STRAP) / 2, x(self.vss_line + WIDE_LINE / 2),
                      self.top, "VSS")
            strip.box("nsdm", x(self.n_far - IMPLANT_OVER_TAP), self.bottom, x(self.n_right + IMPLANT_OVER_TAP), self.top)
            strip.box("psdm", x(self.p_left - IMPLANT_OVER_TAP), self.bottom, x(self.p_far + IMPLANT_OVER_TAP), self.top)
        strip.box("nwell", self.well_left, self.bottom - 0.4, width - self.well_left, self.top + 0.2)
        strip.tap_stripe("n", self.centre_tap[0], self.bottom - 0.2, self.centre_tap[1], self.top, VOSC)
        strip.box("met1", self.centre_tap[0] - 0.1, self.bottom - 0.2, width - self.centre_tap[0] + 0.1,
                  self.top_strap[0] + 0.1, VOSC)

    # strip ends: straps and the links between the columns

    def ends(self):
        strip = self.strip
        width = self.width
        low, high = BOTTOM_STRAP
        middle = (low + high) / 2
        strip.tap_stripe("p", TAP_LEFT, low + 0.05, width - TAP_LEFT, low + 0.05 + TAP, "VSS")
        strip.box("met1", 0.0, low, width, high, "VSS")
        for x in (TAP_LEFT + TAP / 2, width - TAP_LEFT - TAP / 2):
            strip.box("li1", x - CONTACT / 2, middle, x + CONTACT / 2, high + 0.3, "VSS")
        for x in (self.vss_line, width - self.vss_line):
            strip.via1(x, middle, "VSS")
        strip.label("VSS", self.centre, middle, 0.3, 0.3)

        strip.box("met1", self.vosc_line - WIDE_LINE / 2, self.top_strap[0], width - self.vosc_line + WIDE_LINE / 2,
                  self.top_strap[1], VOSC)
        for x in (self.vosc_line, width - self.vosc_line):
            strip.via1(x, sum(self.top_strap) / 2, VOSC)
        strip.label("IIN", self.centre, sum(self.top_strap) / 2, 0.3, 0.3)

        last, half = self.stages - 1, self.per_column
        links = [
            (self.links_bottom[0], self.track("P", -1), width - self.track("N", half - 1), f"N{last}"),
            (self.links_bottom[1], self.track("N", -1), width - self.track("P", half - 1), f"P{last}"),
            (self.links_top[0], self.track("P", half - 1), width - self.track("P", -1), f"P{half - 1}"),
            (self.links_top[1], self.track("N", half - 1), width - self.track("N", -1), f"N{half - 1}"),
        ]
        for y, x1, x2, name in links:
            strip.box("met3", min(x1, x2) - LINK / 2, y - LINK / 2, max(x1, x2) + LINK / 2, y + LINK / 2, name)

    # bias source in its own VDDC well above the ring

    def bias(self):
        strip = self.strip
        device = self.cells["bias_p"]
        x, y = self.centre - device.box.center().x, self.bias_bottom - device.box.bottom
        strip.place(device, 0, x, y)
        moved = db.DCplxTrans(1, 0, False, x, y)
        bars = [moved * bar for bar in device.bars]
        pads = [moved * pad for pad in device.pads]
        gates = [pad for pad in pads if pad.bottom > max(bar.top for bar in bars)]
        guard = pads[0]

        # sources down to the guard ring, drains on met2 down to the VOSC strap
        drain_y = min(bar.bottom for bar in bars) + 0.25
        drains = bars[::2]
        for bar in bars[1::2]:
            strip.box("met1", bar.left, guard.top - 0.05, bar.right, bar.bottom + 0.05, "VDDC")
        for bar in drains:
            strip.via1(bar.center().x, drain_y, VOSC)
        strip.box("met2", drains[0].center().x - WIDE_LINE / 2, drain_y - PAD_VIA1[1] / 2,
                  drains[-1].center().x + WIDE_LINE / 2, drain_y + PAD_VIA1[1] / 2, VOSC)
        # the drop runs down the strip's centre, between the columns' tracks, whichever bar is there
        down = self.centre
        strip.box("met2", down - WIDE_LINE / 2, sum(self.top_strap) / 2, down + WIDE_LINE / 2, drain_y, VOSC)
        strip.via1(down, sum(self.top_strap) / 2, VOSC)

        strip.box("met1", gates[0].left, gates[0].bottom, gates[-1].right, gates[-1].top, "VBP")
        strip.label("VBP", self.centre, gates[0].center().y, 0.2, 0.2)
        strip.label("VDDC", self.centre, guard.center().y, 0.2, 0.2)


def build(sizing):
    path = draw.OUT / "devices.json"
    try:
        index = json.loads(path.read_text())
        names, roles = list(index["cells"]), dict(index["roles"])
    except FileNotFoundError:
        raise PlaceError(f"{path}: no device index; run 'ringsizer draw' first") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlaceError(f"{path}: garbled device index ({error}); run 'ringsizer draw' again") from None
    strip = Strip()
    for name in names:
        path = draw.OUT / f"{name}.gds"
        if not path.exists():
            raise PlaceError(f"{path}: no device layout; run 'ringsizer draw' first")
        strip.layout.read(str(path))
    cells = {role: DeviceCell(strip.layout, name) for role, name in roles.items()}
    plan = Floorplan(sizing, cells)
    plan.draw(strip)
    return strip, plan


def wire_report(strip):
    """Each net's geometry per layer over the whole strip (wirecap.report), with the length and area of the wires
    that this stage draws itself kept as length_um and area_um2 (zero on a layer where it draws none)."""
    found = wirecap.report(strip.layout, strip.top, LAYERS, MET1_LABEL)
    nets = found["nets"]
    for net, layers in strip.wires.items():
        if any(key not in nets.get(net, {}) for key in layers):
            raise ValueError(f"the strip has wires of {net} that no net labelled {net} holds")
    for net, layers in nets.items():
        for key, entry in layers.items():
            length, region = strip.wires.get(net, {}).get(key, (0.0, db.Region()))
            layers[key] = {"length_um": round(length, 3), "area_um2": round(region.merged().area() * 1e-6, 4), **entry}
    return {"halo_um": found["halo_um"], "nets": nets}


def run(sizing):
    strip, _plan = build(sizing)
    box = strip.top.dbbox()
    with aside.folder(OUT) as folder:
        strip.layout.write(str(folder / f"{TOP}.gds"))
        # one line, because the fringe tables of every net run to about a megabyte
        (folder / f"{TOP}.wires.json").write_text(json.dumps(
            {"cell": TOP, "width_um": round(box.width(), 3), "height_um": round(box.height(), 3),
             **wire_report(strip)}) + "\n")
    return [OUT / f"{TOP}.gds", OUT / f"{TOP}.wires.json"]
