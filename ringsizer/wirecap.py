import json
import math
import re
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import numpy as np

from ringsizer import kit

# Magic's planes for sky130, bottom up; gates, the rest of poly and diff share the active plane
PLANES = {"nwell": 1, "poly": 2, "gate": 2, "diff": 2, "li1": 3, "met1": 4, "met2": 5, "met3": 6}
WIRES = ("poly", "li1", "met1", "met2", "met3")

# Magic's sidehalo for sky130A (um): the reach of sidewall coupling and of an edge's fringe.
HALO = 8.0

# Magic spreads the fringe of an edge over the distance d beyond it as 0.6366 atan(0.02 c d), where c is
# the area capacitance (aF/um^2) of the pair of layers, or of the layer to substrate.  The 0.02 is a
# constant of Magic's extractor, not a value of the kit's technology file.
FRINGE = 0.02
SPREAD = 0.6366

# type lists of the kit's extract section, by the layers that they stand for here
TYPES = {
    "*poly": ("poly",), "allpolynonres": ("poly", "gate"), "allactivenonfet": ("diff",), "allactive": ("diff", "gate"),
    "nwell,pwell": ("nwell",), "allli": ("li1",), "allm1": ("met1",), "allm2": ("met2",), "allm3": ("met3",),
}
NOMINAL = "nominal"

# the kit's variants for the typical, high and low capacitance corners
VARIANTS = {NOMINAL: "()", "high": "(hrhc)", "low": "(lrlc)"}

# rows of the box index (dbu)
BIN = 2000


class WirecapError(RuntimeError):
    pass


# boxes

def _boxes(region):
    """(n, 4) integer array of disjoint boxes covering a Manhattan region."""
    slanted = region.non_rectilinear()
    if not slanted.is_empty():
        corner = slanted.bbox()
        raise WirecapError(f"a shape at ({corner.left}, {corner.bottom}) dbu is not Manhattan")
    found = [polygon.bbox() for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]
    return np.array([(box.left, box.bottom, box.right, box.top) for box in found], dtype=np.int64).reshape(-1, 4)


def _pairs(a, b):
    """Index pairs (i, j), each once, of boxes a[i] and b[j] that overlap with a positive area."""
    if not len(a) or not len(b):
        return np.zeros(0, dtype=np.int64), np.zeros(0, dtype=np.int64)

    def spread(boxes):
        low, high = boxes[:, 1] // BIN, (boxes[:, 3] - 1) // BIN
        counts = high - low + 1
        index = np.repeat(np.arange(len(boxes)), counts)
        starts = np.repeat(np.cumsum(counts) - counts, counts)
        bins = low[index] + np.arange(len(index)) - starts
        order = np.argsort(bins, kind="stable")
        return low, bins[order], index[order]

    a_low, a_bins, a_index = spread(a)
    b_low, b_bins, b_index = spread(b)
    found_a, found_b = [], []
    for value in np.intersect1d(a_bins, b_bins):
        first = a_index[np.searchsorted(a_bins, value):np.searchsorted(a_bins, value, "right")]
        second = b_index[np.searchsorted(b_bins, value):np.searchsorted(b_bins, value, "right")]
        left, right = a[first], b[second]
        hit = ((left[:, None, 0] < right[None, :, 2]) & (right[None, :, 0] < left[:, None, 2])
               & (left[:, None, 1] < right[None, :, 3]) & (right[None, :, 1] < left[:, None, 3])
               & (np.maximum(a_low[first][:, None], b_low[second][None, :]) == value))
        i, j = np.nonzero(hit)
        found_a.append(first[i])
        found_b.append(second[j])
    if not found_a:
        return np.zeros(0, dtype=np.int64), np.zeros(0, dtype=np.int64)
    return np.concatenate(found_a), np.concatenate(found_b)


def _clip(a, b):
    return np.stack([np.maximum(a[:, 0], b[:, 0]), np.maximum(a[:, 1], b[:, 1]),
                     np.minimum(a[:, 2], b[:, 2]), np.minimum(a[:, 3], b[:, 3])], axis=1)


class _Layer:
    """Disjoint boxes of one layer, each with the index of its net."""

    def __init__(self, regions):
        parts = [(_boxes(region), net) for net, region in regions.items() if not region.is_empty()]
        self.boxes = np.concatenate([boxes for boxes, _net in parts]) if parts else np.zeros((0, 4), dtype=np.int64)
        self.nets = np.concatenate([np.full(len(boxes), net) for boxes, net in parts]) if parts else np.zeros(0, dtype=np.int64)


# nets of the flattened layout

def _nets(layout, cell, layers, label):
    """{net name: {layer: Region}} for the conductors, with poly split into gates and the rest, and the contact
    cuts in each wiring layer."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell.name)
    index = {}
    for key, number in layers.items():
        index[key] = flat.layer(*number)
        top.shapes(index[key]).insert(db.Region(cell.begin_shapes_rec(layout.layer(*number))))
    # only the cell's own labels name nets, as in the sign-off extraction
    text_layer = flat.layer(*label)
    top.shapes(text_layer).insert(db.Texts(cell.shapes(layout.layer(*label))))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    drawn = {key: l2n.make_layer(index[key], key) for key in layers}
    source = drawn["diff"] - drawn["poly"]
    ntap = drawn["tap"] & drawn["nsdm"]
    l2n.register(source, "source")
    l2n.register(ntap, "ntap")
    labels = l2n.make_text_layer(text_layer, "labels")
    for conductor in (drawn["poly"], source, drawn["tap"]):
        l2n.connect(conductor)
        l2n.connect(conductor, drawn["licon"])
    for lower, cut, upper in (("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3")):
        l2n.connect(drawn[lower], drawn[cut])
        l2n.connect(drawn[cut], drawn[upper])
    for key in ("nwell", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"):
        l2n.connect(drawn[key])
    l2n.connect(drawn["licon"], drawn["li1"])
    l2n.connect(drawn["nwell"], ntap)
    l2n.connect(ntap, drawn["tap"])
    l2n.connect(drawn["met1"], labels)
    l2n.extract_netlist()

    conductors = {"nwell": drawn["nwell"], "poly": drawn["poly"], "source": source, "tap": drawn["tap"],
                  **{key: drawn[key] for key in ("li1", "met1", "met2", "met3")}}
    circuit = l2n.netlist().circuit_by_name(cell.name)
    nets = defaultdict(lambda: defaultdict(db.Region))
    unnamed = []
    for net in circuit.each_net():
        shapes = {key: l2n.shapes_of_net(net, region, True) for key, region in conductors.items()}
        if all(region.is_empty() for region in shapes.values()):
            continue
        names = sorted({text.string for text in l2n.shapes_of_net(net, labels, True).each()})
        if len(names) > 1:
            raise WirecapError(f"the labels {', '.join(names)} sit on one net, which shorts them")
        if names:
            name = names[0]
        else:
            corner = db.Region()
            for region in shapes.values():
                corner += region
            box = corner.bbox().to_dtype(layout.dbu)
            unnamed.append((box.left, box.bottom, box.right, box.top, corner.area(), shapes))
            continue
        for key, region in shapes.items():
            nets[name][key] += region

    # unlabelled nets, named after their corner, with a count where two share one
    for left, bottom, *_rest, shapes in sorted(unnamed, key=lambda found: found[:5]):
        name = base = f"net_{left:g}_{bottom:g}"
        count = 1
        while name in nets:
            count += 1
            name = f"{base}_{count}"
        for key, region in shapes.items():
            nets[name][key] += region

    plain = {key: db.Region(top.begin_shapes_rec(index[key])) for key in ("diff", "poly", "licon", "mcon", "via", "via2")}
    cuts = {"poly": plain["licon"] & plain["poly"], "li1": plain["licon"] + plain["mcon"],
            "met1": plain["mcon"] + plain["via"], "met2": plain["via"] + plain["via2"], "met3": plain["via2"]}
    diff = plain["diff"]
    return {name: {"nwell": layers_of["nwell"].merged(),
                   "poly": (layers_of["poly"] - diff).merged(),
                   "gate": (layers_of["poly"] & diff).merged(),
                   "diff": (layers_of["source"] + layers_of["tap"]).merged(),
                   **{key: layers_of[key].merged() for key in ("li1", "met1", "met2", "met3")}}
            for name, layers_of in nets.items()}, {key: region.merged() for key, region in cuts.items()}


# geometry

def _group(keys, values):
    """The distinct rows of the integer key columns, and the sum of values over each."""
    table = np.stack(keys, axis=1).astype(np.int64)
    if not len(table):
        return table, np.zeros(0)
    order = np.lexsort(table.T[::-1])
    table, values = table[order], np.asarray(values, dtype=float)[order]
    change = np.ones(len(table), dtype=bool)
    change[1:] = np.any(table[1:] != table[:-1], axis=1)
    starts = np.nonzero(change)[0]
    return table[starts], np.add.reduceat(values, starts)


def _reach(edges, depth):
    """Boxes that reach depth outward from each edge, along its whole length."""
    position, start, end, outward = edges[:, :4].T
    depth = np.broadcast_to(depth, position.shape)
    boxes = np.empty((len(edges), 4), dtype=np.int64)
    for way, (x1, y1, x2, y2) in enumerate((
            (position, start, position + depth, end), (position - depth, start, position, end),
            (start, position, end, position + depth), (start, position - depth, end, position))):
        chosen = outward == way
        boxes[chosen] = np.stack([x1, y1, x2, y2], axis=1)[chosen]
    return boxes


def _span(edges, boxes):
    """For boxes beyond edges: (near distance, far distance, start along, end along)."""
    position, _start, _end, outward = edges[:, :4].T
    x1, y1, x2, y2 = boxes.T
    near = np.select([outward == 0, outward == 1, outward == 2], [x1 - position, position - x2, y1 - position], position - y2)
    far = np.select([outward == 0, outward == 1, outward == 2], [x2 - position, position - x1, y2 - position], position - y1)
    across = outward < 2
    return near, far, np.where(across, y1, x1), np.where(across, y2, x2)


def _sides(material, union, gates, cuts, dbu):
    """Sides of a layer's shapes that face open space, as (position, start, end, outward, cut) rows, and the net
    of each.  outward is 0 for +x, 1 for -x, 2 for +y and 3 for -y; cut is 1 where a contact cut touches the side."""
    sides = union.edges() - gates.edges()
    touched = sides & cuts.edges()
    rows = [(edge.x1, edge.y1, edge.x2, edge.y2, flag)
            for flag, found in ((0, sides - touched), (1, touched)) for edge in found.each()]
    x1, y1, x2, y2, flag = np.array(rows, dtype=np.int64).reshape(-1, 5).T
    slanted = np.nonzero((x1 != x2) & (y1 != y2))[0]
    if len(slanted):
        raise WirecapError(f"an edge at ({x1[slanted[0]] * dbu:g}, {y1[slanted[0]] * dbu:g}) um is not Manhattan")
    vertical = x1 == x2
    edges = np.column_stack([np.where(vertical, x1, y1),
                             np.where(vertical, np.minimum(y1, y2), np.minimum(x1, x2)),
                             np.where(vertical, np.maximum(y1, y2), np.maximum(x1, x2)),
                             np.where(vertical, np.where(y2 > y1, 1, 0), np.where(x2 > x1, 2, 3)), flag])

    # the net of each side is that of the shape just inside it
    inward = edges.copy()
    inward[:, 3] ^= 1
    first, second = _pairs(_reach(inward, 1), material.boxes)
    owner = np.full(len(edges), -1, dtype=np.int64)
    owner[first] = material.nets[second]
    if np.any(owner < 0):
        raise WirecapError("a side of a shape has no shape inside it")
    return edges, owner


def _pieces(edges, material, halo):
    """Split each edge where its nearest shape of the same layer changes: (edge, start, end, distance, net) rows.

    The distance and the net are -1 where no shape lies within the halo."""
    count = len(edges)
    if not count:
        return np.zeros((0, 5), dtype=np.int64)
    found_edge, found_box = _pairs(_reach(edges, halo), material.boxes)
    near, _far, start, end = _span(edges[found_edge], material.boxes[found_box])
    start = np.maximum(start, edges[found_edge, 1])
    end = np.minimum(end, edges[found_edge, 2])
    nets = material.nets[found_box]

    # points along each edge where a neighbour begins or ends
    point_edge = np.concatenate([np.arange(count), np.arange(count), found_edge, found_edge])
    point_value = np.concatenate([edges[:, 1], edges[:, 2], start, end])
    low = point_value.min()
    width = point_value.max() - low + 1
    key = np.unique(point_edge * width + point_value - low)
    point_edge, point_value = key // width, key % width + low

    # the nearest neighbour over each stretch between two points
    first = np.searchsorted(key, found_edge * width + start - low)
    last = np.searchsorted(key, found_edge * width + end - low)
    spans = last - first
    candidate = np.repeat(np.arange(len(first)), spans)
    position = first[candidate] + np.arange(len(candidate)) - np.repeat(np.cumsum(spans) - spans, spans)
    order = np.lexsort((near[candidate], position))
    position, candidate = position[order], candidate[order]
    keep = np.ones(len(position), dtype=bool)
    keep[1:] = position[1:] != position[:-1]
    gap = np.full(len(key), -1, dtype=np.int64)
    neighbour = np.full(len(key), -1, dtype=np.int64)
    gap[position[keep]] = near[candidate[keep]]
    neighbour[position[keep]] = nets[candidate[keep]]

    stretch = np.nonzero(point_edge[1:] == point_edge[:-1])[0]
    rows = np.column_stack([point_edge[stretch], point_value[stretch], point_value[stretch + 1],
                            gap[stretch], neighbour[stretch]])

    # join neighbouring stretches that see the same shape
    change = np.ones(len(rows), dtype=bool)
    change[1:] = np.any(rows[1:, [0, 3, 4]] != rows[:-1, [0, 3, 4]], axis=1) | (rows[1:, 1] != rows[:-1, 2])
    starts = np.nonzero(change)[0]
    ends = np.append(starts[1:], len(rows)) - 1
    joined = rows[starts].copy()
    joined[:, 2] = rows[ends, 2]
    return joined


class _Shields:
    """Conductors between two planes, and each layer's boxes split into those they leave open and those they cover."""

    def __init__(self, conductors, union):
        self.conductors, self.union = conductors, union
        self.shields, self.found = {}, {}

    def between(self, first, second):
        low, high = sorted((PLANES[first], PLANES[second]))
        if (low, high) not in self.shields:
            shield = db.Region()
            for key, region in self.union.items():
                if low < PLANES[key] < high:
                    shield += region
            self.shields[low, high] = shield.merged()
        return self.shields[low, high]

    def targets(self, layer, other, hidden=False):
        """Boxes of the other layer, each with its net, that no conductor between the two layers covers, or
        with hidden, those that one covers."""
        key = (layer, other, hidden)
        if key not in self.found:
            between = self.between(layer, other)
            part = _Layer({0: self.union[other] & between if hidden else self.union[other] - between})
            first, second = _pairs(self.conductors[other].boxes, part.boxes)
            target = _Layer({})
            target.boxes = _clip(self.conductors[other].boxes[first], part.boxes[second])
            target.nets = self.conductors[other].nets[first]
            self.found[key] = target
        return self.found[key]


def _entry(region, dbu):
    return {"layout_area_um2": round(region.area() * dbu * dbu, 6), "substrate_area_um2": 0.0, "perimeter_um": 0.0,
            "over_um2": defaultdict(dict), "sides": defaultdict(list), "open_um": 0.0,
            "fringe": defaultdict(lambda: defaultdict(list)), "hidden_fringe": defaultdict(lambda: defaultdict(list))}


def report(layout, cell, layers, label, halo=HALO):
    """Each net's wiring geometry per layer, as a 2.5-D extractor takes it, from the flattened cell.

    layers maps the names nwell, diff, tap, nsdm, poly, licon, li1, mcon, met1, via, met2, via2 and met3 to
    (layer, datatype); label is the met1 label layer, whose texts name the nets.  An unlabelled net is named
    net_X_Y after the lower left corner of its shapes (um).  The result is {"halo_um": halo, "nets": {net:
    {layer: entry}}} for the wiring layers poly (outside diffusion), li1, met1, met2 and met3, each entry with

        layout_area_um2     the net's area on the layer
        substrate_area_um2  the part of it over no lower conductor
        perimeter_um        the length of its sides that face open space (not those of poly that meet a gate)
        over_um2            {lower layer: {net: area}} over other nets' shapes that no conductor between covers
        sides               {net: [[spacing, length], ...]}, the length of sides that face a shape of the layer
                            within the halo, by the nearest such shape's net and spacing (the net's own included)
        open_um             the length of sides that face no shape of the layer within the halo
        fringe              {other layer: {net: [[near, far, length], ...]}}, the shapes of other layers between
                            each side and its nearest neighbour (or the halo) that no conductor between the two
                            layers covers, as distances from the side and a length along it; the net's own shapes
                            are listed on lower layers only
        hidden_fringe       the same for other nets' shapes that a conductor between does cover, seen from the
                            parts of sides that a contact cut touches

    Lower conductors are nwell, diff (source, drain and tap), gate, poly and the wiring layers below.
    """
    dbu = layout.dbu
    reach = round(halo / dbu)
    shapes, cuts = _nets(layout, cell, layers, label)
    names = sorted(shapes)

    conductors = {key: _Layer({n: shapes[name][key] for n, name in enumerate(names)}) for key in PLANES}
    union = {key: db.Region() for key in PLANES}
    for name in names:
        for key in PLANES:
            union[key] += shapes[name][key]
    union = {key: region.merged() for key, region in union.items()}
    shields = _Shields(conductors, union)

    def um(values, power=1):
        return np.round(np.asarray(values) * dbu ** power, 6 if power == 2 else 4).tolist()

    nets = defaultdict(dict)
    for layer in WIRES:
        material = conductors[layer]
        entries = {n: _entry(shapes[name][layer], dbu) for n, name in enumerate(names) if not shapes[name][layer].is_empty()}
        others = [key for key in PLANES if PLANES[key] != PLANES[layer]]
        below = [other for other in others if PLANES[other] < PLANES[layer]]

        # areas over lower conductors
        covered = defaultdict(float)
        for other in below:
            target = shields.targets(layer, other)
            first, second = _pairs(material.boxes, target.boxes)
            box = _clip(material.boxes[first], target.boxes[second])
            keys, areas = _group([material.nets[first], target.nets[second]], (box[:, 2] - box[:, 0]) * (box[:, 3] - box[:, 1]))
            for (a, b), total, value in zip(keys.tolist(), areas.tolist(), um(areas, 2)):
                covered[a] += total
                if a != b:
                    entries[a]["over_um2"][other][names[b]] = value

        # sides, split where their nearest neighbour on the layer changes
        edges, owner = _sides(material, union[layer], union["gate"] if layer == "poly" else db.Region(), cuts[layer], dbu)
        pieces = _pieces(edges, material, reach)
        piece_edges = edges[pieces[:, 0]].copy()
        piece_edges[:, 1], piece_edges[:, 2] = pieces[:, 1], pieces[:, 2]
        piece_owner = owner[pieces[:, 0]]
        keys, lengths = _group([piece_owner, pieces[:, 4], pieces[:, 3]], pieces[:, 2] - pieces[:, 1])
        for (a, b, _gap), total, gap, length in zip(keys.tolist(), lengths.tolist(), um(keys[:, 2]), um(lengths)):
            entries[a]["perimeter_um"] += total
            if b < 0:
                entries[a]["open_um"] = length
            else:
                entries[a]["sides"][names[b]].append([gap, length])

        # fringe over other layers, between each side and its neighbour or out to the halo
        bands = _reach(piece_edges, np.where(pieces[:, 3] < 0, reach, pieces[:, 3]))
        touched = np.nonzero(piece_edges[:, 4] == 1)[0]
        for key, chosen in (("fringe", np.arange(len(bands))), ("hidden_fringe", touched)):
            for other in others:
                if key == "hidden_fringe" and shields.between(layer, other).is_empty():
                    continue
                target = shields.targets(layer, other, hidden=key == "hidden_fringe")
                first, second = _pairs(bands[chosen], target.boxes)
                first = chosen[first]
                near, far, start, end = _span(piece_edges[first], _clip(bands[first], target.boxes[second]))
                found, lengths = _group([piece_owner[first], target.nets[second], near, far], end - start)
                rows = zip(found[:, 0].tolist(), found[:, 1].tolist(), um(found[:, 2]), um(found[:, 3]), um(lengths))
                for a, b, low, high, length in rows:
                    # only a lower layer of the same net takes fringe away from the substrate
                    if b != a or (key == "fringe" and other in below):
                        entries[a][key][other][names[b]].append([low, high, length])

        for n, entry in entries.items():
            entry["substrate_area_um2"] = um(shapes[names[n]][layer].area() - covered[n], 2)
            entry["perimeter_um"] = um(entry["perimeter_um"])
            for key in ("over_um2", "sides"):
                entry[key] = dict(entry[key])
            for key in ("fringe", "hidden_fringe"):
                entry[key] = {other: dict(value) for other, value in entry[key].items()}
            nets[names[n]][layer] = entry
    return {"halo_um": halo, "nets": {name: nets[name] for name in names if name in nets}}


# the kit's coefficients

def _extract_lines(path):
    if not path.exists():
        raise WirecapError(f"{path}: no Magic technology file")
    lines, inside = [], False
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            return lines
        lines.append((number, words))
    raise WirecapError(f"{path}: no complete extract section")


def coefficients(variant=NOMINAL, path=None):
    """The kit's parasitic coefficients for the first extraction style, in aF/um^2, aF/um and um.

    variant is nominal, high (hrhc), low (lrlc) or any variant that the style declares, without its parentheses.
    """
    path = Path(path) if path else kit.tech_file()
    lines = _extract_lines(path)
    declared, active, style_seen = None, None, False
    table = {"halo_um": None, "plane": {}, "areacap": {}, "perimeter": {}, "sidewall": {}, "overlap": defaultdict(dict),
             "sideoverlap": defaultdict(dict)}
    order = {}
    wanted = VARIANTS.get(variant, f"({variant})")

    def value(number, word):
        try:
            return float(word)
        except ValueError:
            raise WirecapError(f"{path}:{number}: '{word}' is not a number") from None

    for number, words in lines:
        key = words[0]
        if key == "style":
            if style_seen:
                break
            style_seen = True
            found = re.search(r"variants\s+(\S+)", " ".join(words))
            declared = found[1].split(",") if found else ["()"]
            if wanted not in declared:
                raise ValueError(f"the extraction style in {path} has no variant {variant}; it has "
                                 f"{', '.join('nominal' if name == '()' else name.strip('()') for name in declared)}")
            active = set(declared)
            continue
        if key == "variants":
            listed = [name.strip() for name in "".join(words[1:]).split(",")]
            active = set(declared) if "*" in listed else set(listed)
            continue
        if active is None or wanted not in active:
            continue
        if key == "sidehalo":
            table["halo_um"] = value(number, words[1])
        elif key == "planeorder":
            order[words[1]] = int(value(number, words[2]))
        elif key in ("defaultareacap", "defaultperimeter", "defaultsidewall") and words[1] in TYPES:
            if len(words) < 4:
                raise WirecapError(f"{path}:{number}: {key} needs types, a plane and a value")
            layer = TYPES[words[1]][0]
            table["plane"][layer] = words[2]
            if key == "defaultsidewall":
                table["sidewall"][layer] = (value(number, words[3]), value(number, words[4]) if len(words) > 4 else 0.0)
            elif len(words) == 4:
                table["areacap" if key == "defaultareacap" else "perimeter"][layer] = value(number, words[3])
        elif key in ("defaultoverlap", "defaultsideoverlap") and words[1] in TYPES and words[3:4] and words[3] in TYPES:
            if len(words) != 6:
                raise WirecapError(f"{path}:{number}: {key} needs types, a plane, other types, their plane and a value")
            layer, coefficient = TYPES[words[1]][0], value(number, words[5])
            for other in TYPES[words[3]]:
                # Magic keeps the first overlap value of a pair of types but adds up every sideoverlap rule that
                # names a type, so an edge of metal3 over a gate takes both the active and the poly rule.
                if key == "defaultoverlap":
                    table["overlap"][layer].setdefault(other, coefficient)
                else:
                    table["sideoverlap"][layer][other] = table["sideoverlap"][layer].get(other, 0.0) + coefficient

    if declared is None:
        raise WirecapError(f"{path}: the extract section declares no style")
    missing = [f"{kind} {layer}" for kind in ("areacap", "perimeter", "sidewall") for layer in WIRES if layer not in table[kind]]
    missing += [f"overlap {layer} over {other}" for layer in WIRES for other in PLANES
                if PLANES[other] < PLANES[layer] and other not in table["overlap"][layer]]
    missing += [f"sideoverlap {layer} to {other}" for layer in WIRES for other in PLANES
                if PLANES[other] != PLANES[layer] and other not in table["sideoverlap"][layer]]
    if table["halo_um"] is None:
        missing.append("sidehalo")
    if missing:
        raise WirecapError(f"{path}: the extract section gives no {', '.join(missing[:4])}"
                           f"{' and more' if len(missing) > 4 else ''} for the {variant} variant")
    planes = {layer: order.get(name) for layer, name in table["plane"].items()}
    if [layer for layer in WIRES if planes.get(layer) is None] or sorted(WIRES, key=planes.get) != list(WIRES):
        raise WirecapError(f"{path}: the planeorder lines do not stack poly, li1, met1, met2 and met3 in that order")
    table["plane"], table["overlap"], table["sideoverlap"] = planes, dict(table["overlap"]), dict(table["sideoverlap"])
    return table


def sheet_resistance(layer, variant=NOMINAL, path=None):
    """The sheet resistance (ohm per square) of a metal layer (met1 to met5) in the first extraction style.

    Magic states it in milliohms per square, on a resist line for the layer's types.
    """
    path = Path(path) if path else kit.tech_file()
    types = f"(all{layer.replace('met', 'm')})"
    wanted = VARIANTS.get(variant, f"({variant})")
    declared, active, found = None, None, None
    for number, words in _extract_lines(path):
        if words[0] == "style":
            if declared is not None:
                break
            listed = re.search(r"variants\s+(\S+)", " ".join(words))
            declared = listed[1].split(",") if listed else ["()"]
            if wanted not in declared:
                raise ValueError(f"the extraction style in {path} has no variant {variant}")
            active = set(declared)
        elif words[0] == "variants":
            listed = [name.strip() for name in "".join(words[1:]).split(",")]
            active = set(declared) if "*" in listed else set(listed)
        elif (words[0] == "resist" and len(words) >= 3 and words[1].split("/")[0] == types and active is not None
              and wanted in active and found is None):
            try:
                found = float(words[2]) / 1000
            except ValueError:
                raise WirecapError(f"{path}:{number}: '{words[2]}' is not a number") from None
    if found is None:
        raise WirecapError(f"{path}: the extract section gives no resist line for {layer} in the {variant} variant")
    return found


# capacitance

def _spread(mult, near, far):
    return SPREAD * (np.arctan(mult * far) - np.arctan(mult * near))


def net_capacitance(report, variant=NOMINAL, table=None):
    """{net: {"total_f": farads, "to": {other net or "substrate": farads}}} from the place stage's wire report.

    report is the report itself or the path of its JSON file.
    """
    source = "the wire report"
    if not isinstance(report, dict):
        source = str(report)
        try:
            report = json.loads(Path(report).read_text())
        except (OSError, ValueError) as error:
            raise WirecapError(f"{source}: cannot read the wire report ({error})") from None
    table = table or coefficients(variant)
    if "nets" not in report or "halo_um" not in report:
        raise WirecapError(f"{source}: no nets or no halo_um; rebuild it with 'ringsizer place'")
    if not math.isclose(report["halo_um"], table["halo_um"]):
        raise WirecapError(f"{source}: made with a halo of {report['halo_um']} um, "
                           f"but the kit extracts with {table['halo_um']} um")

    to = defaultdict(lambda: defaultdict(float))

    def couple(a, b, attofarads):
        to[a][b] += attofarads
        to[b][a] += attofarads

    try:
        for name, layers in report["nets"].items():
            for layer, entry in layers.items():
                if layer not in WIRES:
                    raise WirecapError(f"{source}: net {name} has the layer {layer}, which is not a wiring layer")
                perimeter = table["perimeter"][layer]
                substrate = FRINGE * table["areacap"][layer]
                wall, offset = table["sidewall"][layer]
                to[name]["substrate"] += (table["areacap"][layer] * entry["substrate_area_um2"]
                                          + perimeter * entry["perimeter_um"])
                for other, area in entry["over_um2"].items():
                    for net, value in area.items():
                        couple(name, net, table["overlap"][layer][other] * value)
                for net, rows in entry["sides"].items():
                    gap, length = np.array(rows, dtype=float).reshape(-1, 2).T
                    to[name]["substrate"] -= perimeter * float(np.sum(length * (1 - SPREAD * np.arctan(substrate * gap))))
                    if net != name:
                        # Magic counts half of the sidewall value from each of the two facing sides
                        couple(name, net, 0.5 * wall * float(np.sum(length / (gap + offset))))
                for key in ("fringe", "hidden_fringe"):
                    for other, nets in entry[key].items():
                        below = PLANES[other] < PLANES[layer]
                        upper, lower = (layer, other) if below else (other, layer)
                        mult = FRINGE * table["overlap"][upper][lower]
                        for net, rows in nets.items():
                            near, far, length = np.array(rows, dtype=float).reshape(-1, 3).T
                            if below and key == "fringe":
                                to[name]["substrate"] -= perimeter * float(np.sum(length * _spread(substrate, near, far)))
                            if net != name:
                                spread = float(np.sum(length * _spread(mult, near, far)))
                                couple(name, net, table["sideoverlap"][layer][other] * spread)
    except (KeyError, TypeError, ValueError) as error:
        raise WirecapError(f"{source}: malformed entry ({error!r}); rebuild it with 'ringsizer place'") from None

    return {name: {"total_f": sum(values.values()) * 1e-18,
                   "to": {other: value * 1e-18 for other, value in sorted(values.items())}}
            for name, values in sorted(to.items())}
