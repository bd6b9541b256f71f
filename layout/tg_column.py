# ----------------------------------------------------------------------------
# tg_column.py : draws the telltale-gain column with the kit's PCells
# ----------------------------------------------------------------------------

import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "activ":  (1, 0),   "poly":   (5, 0),   "cont":   (6, 0),
    "psd":    (14, 0),  "nwell":  (31, 0),  "tgo":    (44, 0),
    "m1":     (8, 0),   "v1":     (19, 0),  "m2":     (10, 0),
    "v2":     (29, 0),  "m3":     (30, 0),  "v3":     (49, 0),
    "m4":     (50, 0),  "v4":     (66, 0),  "m5":     (67, 0),
    "tv1":    (125, 0), "tm1":    (126, 0),
}
PINS = {"m1": (8, 2, 8, 25), "m2": (10, 2, 10, 25), "m3": (30, 2, 30, 25),
        "m5": (67, 2, 67, 25), "tm1": (126, 2, 126, 25)}

VIA = 0.19            # Via1 to Via4
GRID = 0.005

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev", "sg13g2") or pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("SG13_dev is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

layer_index = {key: layout.layer(*value) for key, value in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.shapes(layer_index[layer]).insert(pya.DBox(x0, y0, x1, y1))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, name, x0, y0, x1, y1):
    pin_layer, pin_type, text_layer, text_type = PINS[layer]
    cell.shapes(layout.layer(pin_layer, pin_type)).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
    text = pya.DText(name, pya.DTrans(pya.DVector(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))
    text.size = 0.2
    cell.shapes(layout.layer(text_layer, text_type)).insert(text)


def pad(cell, layer, x, y, width, height):
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def stack(cell, x, y, low, high):
    """Vias from Metal<low> up to Metal<high> at one point, with a pad on
    every metal in between (at least the 0.144 um^2 area rule)."""
    for level in range(low, high):
        square(cell, "v%d" % level, x, y, VIA)
    for level in range(low, high + 1):
        if level == 1:
            pad(cell, "m1", x, y, 0.29, 0.34)
        elif low < level < high:
            pad(cell, "m%d" % level, x, y, 0.38, 0.38)
        else:
            pad(cell, "m%d" % level, x, y, 0.29, 0.29)


_variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _variants:
        pcell_id = library.layout().pcell_id(name)
        _variants[key] = layout.add_pcell_variant(library, pcell_id, params)
    return _variants[key]


def place(cell, child, x, y, flipped=False):
    if flipped:
        cell.insert(pya.DCellInstArray(child, pya.DTrans(pya.DTrans.M90, pya.DVector(snap(x), snap(y)))))
    else:
        cell.insert(pya.DCellInstArray(child, pya.DTrans(pya.DVector(snap(x), snap(y)))))


def extent(shape, origin, flipped):
    """Left and right edges of a placed device's active area."""
    if flipped:
        return origin - shape["right"], origin - shape["left"]
    return origin + shape["left"], origin + shape["right"]


def gate_centre(shape, origin, flipped):
    return origin - shape["gate"] if flipped else origin + shape["gate"]


# ----------------------------------------------------------------------------
# Gain cell
# ----------------------------------------------------------------------------
# Both halves are one drawing mirrored about the cell's centre line, so rbl
# and rblb, wbl and wblb, sn and snb get the same wiring. The MIM top plates
# (TopMetal1) are the storage nodes, the Metal5 bottom plates are vss, and
# each top plate reaches its node through a tab and a via stack at the edge.

# The read stack is READ_WIDTH wide, and everything above it moves up with it.
READ_WIDTH = 1.0
RISE = READ_WIDTH - 0.5

CELL_WIDTH = 12.0
CELL_HEIGHT = 4.16 + RISE

X_WBL = 4.60
X_RBL = 2.215
X_VSS = 6.00
X_SN = 1.45
Y_SN = 2.10 + RISE
RAIL = (0.0, 0.24)
Y_RWL = (0.45, 0.69)
Y_WWL = (2.90 + RISE, 3.14 + RISE)
LINE = 0.24
READ_LINE = 0.20


def draw_half(half):
    """Left half: xmw, xms and xmr with their wiring; sn, wbl and rbl."""

    # read stack xms (vss, sn) and xmr (rwl, rbl) share the xr diffusion
    x0, y0 = 1.045, 0.90
    read = pcell("nmos", w="%gu" % READ_WIDTH, l="0.13u")
    place(half, read, x0, y0)
    place(half, read, x0 + 0.51, y0)
    box(half, "m1", x0 + 0.045, RAIL[0], x0 + 0.255, y0 + READ_WIDTH)     # vss
    box(half, "m1", x0 + 0.555, y0, x0 + 0.765, y0 + READ_WIDTH)          # xr
    box(half, "m1", x0 + 1.065, y0, x0 + 1.275, y0 + READ_WIDTH)          # rbl
    stack(half, X_RBL, 1.15, 1, 2)

    # xms gate contact above the stack, tied to sn
    gate = x0 + 0.405
    top = y0 + READ_WIDTH
    box(half, "poly", gate - 0.15, top + 0.15, gate + 0.15, top + 0.48)
    square(half, "cont", gate, top + 0.33, 0.16)
    box(half, "m1", gate - 0.16, top + 0.20, gate + 0.16, top + 0.46)

    # xmr gate contact below the stack, up to rwl on Metal3
    gate = x0 + 0.915
    box(half, "poly", gate - 0.15, 0.42, gate + 0.15, y0 - 0.10)
    square(half, "cont", gate, 0.57, 0.16)
    box(half, "m1", x0 + 0.515, 0.44, gate + 0.16, 0.70)
    square(half, "v1", x0 + 0.66, 0.57, VIA)
    pad(half, "m2", x0 + 0.66, 0.57, 0.24, 0.60)
    square(half, "v2", x0 + 0.66, 0.57, VIA)

    # write device xmw (sn, wwl, wbl), thick oxide
    hx, hy = X_SN - 0.15, 2.32 + RISE
    write = pcell("nmosHV", w="0.3u", l="0.7u")
    place(half, write, hx, hy)
    box(half, "tgo", hx - 0.27, hy - 0.52, hx + 1.65, hy + 1.23)
    box(half, "m1", X_SN - 0.16, 1.60 + RISE, X_SN + 0.16, Y_SN + 0.17)   # sn
    box(half, "m1", X_SN - 0.105, 1.60 + RISE, X_SN + 0.105, hy + 0.43)
    stack(half, X_SN, Y_SN, 1, 5)
    box(half, "m1", hx + 1.125, hy, X_WBL + 0.145, hy + 0.30)             # wbl
    stack(half, X_WBL, hy + 0.15, 1, 2)

    # xmw gate contact 0.32 um clear of its active, up to wwl
    gate = hx + 0.69
    box(half, "poly", gate - 0.15, hy + 0.46, gate + 0.15, hy + 0.85)
    square(half, "cont", gate, hy + 0.70, 0.16)
    column = 3.60
    box(half, "m1", gate - 0.16, hy + 0.57, column + 0.145, hy + 0.83)
    square(half, "v1", column, hy + 0.70, VIA)
    pad(half, "m2", column, hy + 0.70, 0.24, 0.60)
    square(half, "v2", column, hy + 0.70, VIA)

    # storage capacitor, top plate to sn through a tab and TopVia1
    mim_x, mim_y = 2.62, (CELL_HEIGHT - 2.6) / 2
    place(half, pcell("cmim", w="2.6u", l="2.6u"), mim_x, mim_y)
    square(half, "tv1", X_SN, Y_SN, 0.42)
    pad(half, "m5", X_SN, Y_SN, 0.62, 0.62)
    box(half, "tm1", 0.82, Y_SN - 0.84, mim_x + 0.1, Y_SN + 0.84)

    # bitlines
    box(half, "m2", X_WBL - LINE / 2, 0, X_WBL + LINE / 2, CELL_HEIGHT)
    box(half, "m2", X_RBL - READ_LINE / 2, 0, X_RBL + READ_LINE / 2, CELL_HEIGHT)


def draw_cell():
    half = layout.create_cell("tg_cell_half")
    draw_half(half)
    cell = layout.create_cell("tg_cell")
    cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans()))
    cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(CELL_WIDTH, 0))))

    # shared by both halves: rail, tie, vss stack, plate and wordlines
    box(cell, "m1", 0, RAIL[0], CELL_WIDTH, RAIL[1])
    place(cell, pcell("ptap1", w="0.78u", l="0.78u"), X_VSS - 0.39, 0.32)
    box(cell, "m1", X_VSS - 0.25, RAIL[0], X_VSS + 0.25, 1.05)
    box(cell, "m1", X_VSS - 0.15, RAIL[0], X_VSS + 0.15, Y_SN + 0.17)
    stack(cell, X_VSS, Y_SN, 1, 5)
    box(cell, "m2", X_VSS - LINE / 2, 0, X_VSS + LINE / 2, CELL_HEIGHT)
    box(cell, "m5", 2.02, 0, CELL_WIDTH - 2.02, CELL_HEIGHT)
    box(cell, "m3", 0, Y_RWL[0], CELL_WIDTH, Y_RWL[1])
    box(cell, "m3", 0, Y_WWL[0], CELL_WIDTH, Y_WWL[1])
    return cell


def label_cell(cell):
    """Ports of a lone gain cell, for a check of the cell by itself."""
    label(cell, "m3", "rwl", 0.0, Y_RWL[0], 0.4, Y_RWL[1])
    label(cell, "m3", "wwl", 0.0, Y_WWL[0], 0.4, Y_WWL[1])
    for name, x in (("wbl", X_WBL), ("rbl", X_RBL), ("rblb", CELL_WIDTH - X_RBL), ("wblb", CELL_WIDTH - X_WBL)):
        label(cell, "m2", name, x - 0.1, CELL_HEIGHT - 0.4, x + 0.1, CELL_HEIGHT)
    label(cell, "m1", "vss", 0.0, RAIL[0], 0.4, RAIL[1])


# ----------------------------------------------------------------------------
# Schematic netlists
# ----------------------------------------------------------------------------

class Device:
    def __init__(self, name, drain, gate, source, body, model, width, length):
        self.name, self.drain, self.gate, self.source, self.body = name, drain, gate, source, body
        self.model, self.width, self.length = model, width, length
        self.kind = "pmos" if model.endswith("pmos") else "nmos"


def read_subckt(path, name):
    text = open(path).read().replace("\n+", " ")
    inside, ports, devices = False, [], []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 6 and words[0].lower().startswith("x") and words[5].startswith("sg13_lv_"):
            values = dict(word.split("=") for word in words[6:])
            devices.append(Device(words[0], *words[1:6], values["w"], values["l"]))
    if not ports:
        raise RuntimeError("no subcircuit %s in %s" % (name, path))
    return ports, devices


# ----------------------------------------------------------------------------
# Device rows and routing channel
# ----------------------------------------------------------------------------
# A block is a row of pmos above its vdd rail, a channel of horizontal Metal3
# tracks, and a row of nmos below its vss rail. Every signal terminal has its
# own column: nmos terminals come down to their track on Metal2, pmos
# terminals come up on Metal4, so no two stubs can meet. A port leaves its
# track on Metal4 at a column of its own and runs up to the block's top edge.

PITCH = 0.46          # column and track pitch
STUB = 0.20           # Metal2 and Metal4 stub width
TRACK = 0.20          # Metal3 track width
SUPPLIES = ("vdd", "vss")


_shapes = {}


def device_shape(cell_index):
    """Contact columns, gate and active height of one PCell variant."""
    if cell_index not in _shapes:
        _shapes[cell_index] = measure_device(cell_index)
    return _shapes[cell_index]


def measure_device(cell_index):
    cell = layout.cell(cell_index)
    contacts = sorted({round((s.bbox().center().x) * layout.dbu, 3) for s in cell.shapes(layer_index["cont"]).each()})
    poly = [s.bbox() for s in cell.shapes(layer_index["poly"]).each()]
    active = pya.Region(cell.shapes(layer_index["activ"])).bbox()
    gate = poly[0]
    return {
        "source": contacts[0], "drain": contacts[-1],
        "gate": gate.center().x * layout.dbu, "gate_width": gate.width() * layout.dbu,
        "height": active.height() * layout.dbu, "right": active.right * layout.dbu, "left": active.left * layout.dbu,
        "poly_low": gate.bottom * layout.dbu, "poly_high": gate.top * layout.dbu,
    }


def slot_offsets(device, flipped):
    """Source, drain and gate columns of a device from the left of its slot,
    and the slot's width. A flipped device is mirrored, gate column first."""
    shape = device_shape(pcell(device.kind, w=device.width, l=device.length))
    source, drain = shape["source"], shape["drain"]
    width = drain + 3 * PITCH - source
    if flipped:
        return drain + PITCH, source + PITCH, source, width
    return source, drain, drain + PITCH, width


def row_positions(rows, flipped, start, spacers=None):
    """Terminal columns of every device. Where a row holds mirrored twins,
    the rows are shifted so that the centre lines between their halves
    meet, and that centre line is returned."""
    spacers = spacers or {}
    placed, centres = {}, {}
    for kind, row in rows.items():
        x, columns, last = start, [], None
        for device in row:
            offsets = slot_offsets(device, device.name in flipped)
            columns.append((device, x, offsets))
            if device.name in flipped and kind not in centres:
                centres[kind] = (last + x + offsets[2]) / 2
            if device.name not in flipped:
                last = x + offsets[2]
            x += offsets[3] + spacers.get(device.name, 0.0)
        placed[kind] = columns
    if not centres:
        return placed, None
    centre = max(centres.values())
    for kind in centres:
        shift = centre - centres[kind]
        placed[kind] = [(device, x + shift, offsets) for device, x, offsets in placed[kind]]
    return placed, centre


def improve_order(rows, port_x, weights, start, twins=None, mirror=False, drops=None, moves=40000):
    """Moves single devices within their row while the weighted sum of the
    net spans falls (annealed, seeded, a fixed number of moves). A device
    with a twin stands in the first half of a group, and its twin in the
    second half, so that both halves are drawn alike: at the same place
    (translated), or mirrored about the centre line when mirror is set."""
    import math
    import random
    rng = random.Random(1)
    twins = twins or {}
    drops = drops or {}
    flipped = set(twins.values()) if mirror else set()

    by_name = {d.name: d for row in rows.values() for d in row}
    second = set(twins.values())
    units, halves = {}, {}
    for kind, row in rows.items():
        halves[kind] = [d for d in row if d.name in twins]
        units[kind] = [d for d in row if d.name not in twins and d.name not in second]
        if halves[kind]:
            units[kind].insert(0, "halves")

    def expand(kind):
        out = []
        for unit in units[kind]:
            if unit == "halves":
                order = reversed(halves[kind]) if mirror else halves[kind]
                out += halves[kind] + [by_name[twins[d.name]] for d in order]
            else:
                out.append(unit)
        return out

    def cost():
        low, high = {}, {}
        for net, x in port_x.items():
            low[net] = high[net] = x
        ordered = {kind: expand(kind) for kind in rows}
        placed, centre = row_positions(ordered, flipped, start)
        if centre is not None:
            for net, offset in drops.items():
                low[net] = high[net] = centre + offset
        for columns in placed.values():
            for device, x, offsets in columns:
                for net, offset in ((device.source, offsets[0]), (device.drain, offsets[1]), (device.gate, offsets[2])):
                    if net in SUPPLIES:
                        continue
                    position = x + offset
                    if net not in low:
                        low[net] = high[net] = position
                    elif position < low[net]:
                        low[net] = position
                    elif position > high[net]:
                        high[net] = position
        return sum(weights.get(net, 1.0) * (high[net] - low[net]) for net in low)

    lists = [units[kind] for kind in rows] + [halves[kind] for kind in rows]
    lists = [items for items in lists if len(items) > 1]
    current = cost()
    for step in range(moves if lists else 0):
        temperature = 5.0 * (1.0 - step / moves) + 0.01
        items = lists[rng.randrange(len(lists))]
        i, j = rng.randrange(len(items)), rng.randrange(len(items))
        item = items.pop(i)
        items.insert(j, item)
        trial = cost()
        if trial <= current or rng.random() < math.exp((current - trial) / temperature):
            current = trial
        else:
            items.pop(j)
            items.insert(i, item)
    return {kind: expand(kind) for kind in rows}, flipped


def device_nets(device):
    return {device.drain, device.gate, device.source} - set(SUPPLIES)


class Block:
    """One strip of the periphery: its devices, ordered, and every column,
    given the x of each of its ports. A drop is a port that comes down on
    Metal2 through the nmos row, at a given offset from the centre line of
    the mirrored twins."""

    def __init__(self, name, devices, port_x, start, weights=None, twins=None, mirror=False, drops=None,
                 isolated=("rbl", "rblb"), split=()):
        self.name, self.port_x, self.start = name, dict(port_x), start
        self.twins, self.isolated, self.split = twins or {}, isolated, set(split)
        for device in devices:
            body = "vss" if device.kind == "nmos" else "vdd"
            if device.body != body or device.gate in SUPPLIES:
                raise RuntimeError("%s: body or gate on an unexpected net" % device.name)
            wrong = "vdd" if device.kind == "nmos" else "vss"
            if wrong in (device.drain, device.source):
                raise RuntimeError("%s: a terminal on the other rail" % device.name)
        rows = {"nmos": [d for d in devices if d.kind == "nmos"],
                "pmos": [d for d in devices if d.kind == "pmos"]}
        self.rows, self.flipped = improve_order(rows, self.port_x, weights or {}, start, twins, mirror, drops)
        self.spacers, self.drop_offsets = {}, dict(drops or {})
        if self.drop_offsets:
            self.open_drops()
        self.plan()

    def drop_x(self, placed, centre):
        """Drop columns, or None where one is closer than 0.41 um to a
        column of the nmos row."""
        columns = [x + offset for _, x, offsets in placed["nmos"] for offset in offsets[:3]]
        drops = {net: centre + offset for net, offset in self.drop_offsets.items()}
        if all(abs(x - c) >= 0.41 for x in drops.values() for c in columns):
            return drops
        return None

    def open_drops(self):
        """Widens the gap in the nmos row under each drop, the same on both
        halves, so that the drop clears every stub."""
        placed, centre = row_positions(self.rows, self.flipped, self.start)
        if self.drop_x(placed, centre):
            return
        names = [d.name for d in self.rows["nmos"]]
        best = None
        for before, after in zip(names, names[1:]):
            if before not in self.twins:
                continue
            for step in range(1, 400):
                width = step * 0.01
                spacers = {before: width}
                # the mirror of the gap after a first-half device lies before its twin
                if after in self.twins:
                    spacers[names[names.index(self.twins[before]) - 1]] = width
                placed, centre = row_positions(self.rows, self.flipped, self.start, spacers)
                if self.drop_x(placed, centre):
                    if best is None or width < best[0]:
                        best = (width, spacers)
                    break
        if best is None:
            raise RuntimeError("%s: no gap in the nmos row takes the drops" % self.name)
        self.spacers = best[1]

    def key(self, net, kind):
        """Track of a terminal: a split net's pmos terminals reach its lower
        half, everything else its upper half."""
        if net in self.split:
            return (net, "low" if kind == "pmos" else "high")
        return net

    def riser_x(self, net):
        """Metal2 riser joining the halves of a split net, in the gap of the
        nmos row nearest the middle of the net, clear of every stub and of
        the other risers and drops."""
        nmos = sorted(c for device, _, _, _, columns, _ in self.slots["nmos"] for c in columns.values())
        taken = list(self.risers.values())
        xs = sorted(x for key, cols in self.columns.items() if key in (net, (net, "low"), (net, "high"))
                    for x, _ in cols)
        middle = xs[len(xs) // 2]
        gaps = [(a + b) / 2 for a, b in zip(nmos, nmos[1:]) if b - a >= 0.82]
        gaps = [x for x in gaps if all(abs(x - t) >= PITCH for t in taken)]
        if not gaps:
            raise RuntimeError("%s: no gap for the riser of %s" % (self.name, net))
        return min(gaps, key=lambda x: abs(x - middle))

    def plan(self):
        placed, centre = row_positions(self.rows, self.flipped, self.start, self.spacers)
        self.centre = centre
        self.drops = self.drop_x(placed, centre) if self.drop_offsets else {}
        if self.drop_offsets and not self.drops:
            raise RuntimeError("%s: a drop meets a stub" % self.name)
        self.slots = {"nmos": [], "pmos": []}
        self.columns = {}
        ends = []
        for kind, columns_of_row in placed.items():
            for device, x, offsets in columns_of_row:
                variant = pcell(kind, w=device.width, l=device.length)
                shape = device_shape(variant)
                flipped = device.name in self.flipped
                columns = {"source": x + offsets[0], "drain": x + offsets[1], "gate": x + offsets[2]}
                if flipped:
                    origin = columns["drain"] + shape["drain"]
                else:
                    origin = columns["source"] - shape["source"]
                self.slots[kind].append((device, variant, shape, origin, columns, flipped))
                for terminal in ("source", "drain", "gate"):
                    net = getattr(device, terminal)
                    if net not in SUPPLIES:
                        self.columns.setdefault(self.key(net, kind), []).append((columns[terminal], kind))
                x += offsets[3]
            ends.append(x)
        for net, x in self.port_x.items():
            self.columns.setdefault(self.key(net, "nmos"), []).append((x, "port"))
        self.risers = dict(self.drops)
        for net in sorted(self.split - set(self.drops)):
            self.risers[net] = self.riser_x(net)
        for net, x in self.risers.items():
            for kind in ("nmos", "pmos"):
                self.columns.setdefault(self.key(net, kind), []).append((x, "port"))
        self.width = round(max(ends) + 0.40, 2)
        self.tracks = assign_tracks(self.columns, self.isolated)
        self.pmos_height = max(s[2]["height"] for s in self.slots["pmos"])
        self.nmos_height = max(s[2]["height"] for s in self.slots["nmos"])


def span(xs):
    """Metal3 from the first to the last via, at least the area rule long."""
    low, high = min(xs) - 0.145, max(xs) + 0.145
    if high - low < 0.80:
        middle = (low + high) / 2
        low, high = middle - 0.40, middle + 0.40
    return low, high


def pack(columns):
    """Left-edge packing of net spans; the index of each net's track."""
    spans = sorted(span([x for x, _ in cols]) + (net,) for net, cols in columns.items())
    ends, packed = [], {}
    for low, high, net in spans:
        for index, end in enumerate(ends):
            if low > end + 0.30:
                ends[index] = high
                packed[net] = index
                break
        else:
            packed[net] = len(ends)
            ends.append(high)
    return packed, len(ends)


def assign_tracks(columns, isolated=()):
    """Packs net spans on tracks. No vertical constraint exists, because
    every terminal has a column of its own, so the tracks are then sorted to
    keep stubs short: tracks whose terminals come from below (pmos) go low,
    those reached from above (nmos, ports) go high. A split net has a lower
    half at the bottom of the channel and an upper half at its top. Each
    isolated net gets an empty track on either side."""
    lower = {key: cols for key, cols in columns.items() if isinstance(key, tuple) and key[1] == "low"}
    upper = {key: cols for key, cols in columns.items() if isinstance(key, tuple) and key[1] == "high"}
    middle = {key: cols for key, cols in columns.items() if not isinstance(key, tuple)}
    packed, count = pack(middle)
    pull = [0.0] * count
    for net, cols in middle.items():
        pull[packed[net]] += sum(-1 if kind == "pmos" else 1 for _, kind in cols)
    groups = []
    for part in (lower, upper):
        inner, inner_count = pack(part)
        groups.append([[key for key in inner if inner[key] == index] for index in range(inner_count)])
    order = sorted(range(count), key=lambda index: (pull[index], index))
    groups.insert(1, [[net for net in packed if packed[net] == index] for index in order])

    tracks, position = {}, 0
    for group in groups:
        for nets in group:
            alone = any((net[0] if isinstance(net, tuple) else net) in isolated for net in nets)
            if alone and (position == 0 or position - 1 in tracks.values()):
                position += 1
            for net in nets:
                tracks[net] = position
            position += 2 if alone else 1
    return tracks


class RowGeometry:
    """Heights of one strip, from its vdd rail up to its vss rail."""

    def __init__(self, block):
        self.pmos_bottom = 1.80
        pmos_top = self.pmos_bottom + block.pmos_height
        self.channel = pmos_top + 0.98
        self.track_count = max(block.tracks.values()) + 1
        channel_top = self.channel + PITCH * self.track_count
        self.nmos_top = channel_top + 0.30 + block.nmos_height + 0.48
        self.vss_rail = (self.nmos_top + 0.45, self.nmos_top + 1.45)
        self.vdd_rail = (0.0, 1.0)
        self.well_top = pmos_top + 0.60
        self.height = self.vss_rail[1]

    def track_y(self, index):
        return self.channel + 0.10 + PITCH * index


def draw_block(block, geometry, width):
    cell = layout.create_cell(block.name)
    g = geometry

    # rails, ties and well
    box(cell, "m1", 0, g.vdd_rail[0], width, g.vdd_rail[1])
    box(cell, "m1", 0, g.vss_rail[0], width, g.vss_rail[1])
    # The well reaches 1.3 um past every tap, so that the tap's buried layer
    # lies inside the one that the DRC deck derives from a wide well (NBL.a).
    box(cell, "nwell", 0, -1.30, width, g.well_top)
    x = 1.4
    while x + 1.0 < width - 0.3:
        place(cell, pcell("ntap1", w="1u", l="1u"), x, g.vdd_rail[0])
        place(cell, pcell("ptap1", w="0.78u", l="0.78u"), x, g.vss_rail[0] + 0.11)
        x += 6.0

    track_y = {net: g.track_y(index) for net, index in block.tracks.items()}

    # pmos row, terminals up to Metal4
    bottom = g.pmos_bottom
    edges = [edge for slot in block.slots["pmos"] for edge in extent(slot[2], slot[3], slot[5])]
    box(cell, "psd", min(edges) - 0.18, bottom - 0.30, max(edges) + 0.18, bottom + block.pmos_height + 0.30)
    for device, variant, shape, origin, columns, flipped in block.slots["pmos"]:
        place(cell, variant, origin, bottom, flipped)
        top = bottom + shape["height"]
        for terminal in ("source", "drain"):
            net, x = getattr(device, terminal), columns[terminal]
            if net == "vdd":
                box(cell, "m1", x - 0.105, g.vdd_rail[1] - 0.1, x + 0.105, top)
                continue
            box(cell, "m1", x - 0.105, min(bottom, top - 0.45), x + 0.105, top)
            up_to_track(cell, x, top - 0.145, track_y[block.key(net, "pmos")])
        gate_contact(cell, gate_centre(shape, origin, flipped), shape["gate_width"], columns["gate"], top,
                     bottom + shape["poly_high"], +1)
        up_to_track(cell, columns["gate"], top + 0.33, track_y[block.key(device.gate, "pmos")])

    # nmos row, terminals down to Metal2
    top = g.nmos_top
    for device, variant, shape, origin, columns, flipped in block.slots["nmos"]:
        bottom = top - shape["height"]
        place(cell, variant, origin, bottom, flipped)
        for terminal in ("source", "drain"):
            net, x = getattr(device, terminal), columns[terminal]
            if net == "vss":
                box(cell, "m1", x - 0.105, bottom, x + 0.105, g.vss_rail[0] + 0.1)
                continue
            box(cell, "m1", x - 0.105, bottom, x + 0.105, max(top, bottom + 0.45))
            down_to_track(cell, x, bottom + 0.145, track_y[block.key(net, "nmos")])
        gate_contact(cell, gate_centre(shape, origin, flipped), shape["gate_width"], columns["gate"], bottom,
                     bottom + shape["poly_low"], -1)
        down_to_track(cell, columns["gate"], bottom - 0.33, track_y[block.key(device.gate, "nmos")])

    # tracks and ports
    for net, cols in block.columns.items():
        track(cell, [x for x, _ in cols], track_y[net])
    for net, x in block.port_x.items():
        y = track_y[block.key(net, "nmos")]
        up, down = block.reach[net]
        square(cell, "v3", x, y, VIA)
        box(cell, "m4", x - STUB / 2, 0.0 if down else y - 0.145, x + STUB / 2, g.height if up else y + 0.145)
    for net, x in block.risers.items():
        low, high = track_y[block.key(net, "pmos")], track_y[block.key(net, "nmos")]
        square(cell, "v2", x, low, VIA)
        square(cell, "v2", x, high, VIA)
        end = g.height if net in block.drops else high + 0.145
        box(cell, "m2", x - READ_LINE / 2, min(low, high) - 0.145, x + READ_LINE / 2, end)
    return cell


def track(cell, xs, y):
    low, high = span(xs)
    box(cell, "m3", low, y - TRACK / 2, high, y + TRACK / 2)


def gate_contact(cell, gate_x, gate_width, column_x, edge, poly_end, direction):
    """Poly pad, contact and Metal1 jog beyond the active edge, over to the
    gate's own column, where Via1 lands."""
    near, far = poly_end - direction * 0.02, edge + direction * 0.48
    half = max(0.15, gate_width / 2)
    box(cell, "poly", gate_x - half, near, gate_x + half, far)
    y = edge + direction * 0.33
    square(cell, "cont", gate_x, y, 0.16)
    if column_x < gate_x:
        box(cell, "m1", column_x - 0.145, y - 0.13, gate_x + 0.16, y + 0.13)
    else:
        box(cell, "m1", gate_x - 0.16, y - 0.13, column_x + 0.145, y + 0.13)
    square(cell, "v1", column_x, y, VIA)


def down_to_track(cell, x, y, track):
    square(cell, "v1", x, y, VIA)
    box(cell, "m2", x - STUB / 2, track - 0.145, x + STUB / 2, y + 0.145)
    square(cell, "v2", x, track, VIA)


def up_to_track(cell, x, y, track):
    square(cell, "v1", x, y, VIA)
    square(cell, "v2", x, y, VIA)
    pad(cell, "m2", x, y, 0.24, 0.60)
    pad(cell, "m3", x, y, 0.24, 0.60)
    square(cell, "v3", x, y, VIA)
    box(cell, "m4", x - STUB / 2, y - 0.145, x + STUB / 2, track + 0.145)
    square(cell, "v3", x, track, VIA)


# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------
# The periphery is drawn as short strips stacked under the array, each one
# stage of the read path: the line head (precharge, keepers, sense inverters
# and the latch with its output buffer) right under the array, the line
# enables, the DOUT flip-flop, the prediction select, the write-back flip-flop
# and the write driver. The latch stays in the mirrored line head, so that
# srbl and srblb keep the same wire; in a strip of its own it was reached
# through port columns at the left, and srblb carried 5 fF more than srbl. A
# flip-flop's clock, master and slave nets stay inside its own strip. A net
# shared by strips runs on one Metal4 column at the left, straight from strip
# to strip; a column port or write line goes on up into the column channel
# under the array. The array is centred over the line head's mirror line,
# and rbl and rblb drop straight into it.

ROWS = 16
ARRAY_LINES = {"wbl": X_WBL, "wblb": CELL_WIDTH - X_WBL}
READ_LINES = {"rbl": X_RBL, "rblb": CELL_WIDTH - X_RBL}
STRIPS = [
    ("tg_colper_lines",  "xper", r"x(ra|rb|foot|k[ab]|s[ab]|sr|q)"),
    ("tg_colper_enable", "xper", r"xe[ab]"),
    ("tg_colper_dout",   "xper", r"xd"),
    ("tg_colper_select", "xper", r"x(md|pp|pc|ke|pk)"),
    ("tg_colper_wback",  "xper", r"xw"),
    ("tg_wdrv",          "xdrv", r"x"),
]
# The rbl half of the latch is its qb half, whose set input is srbl, so that
# each sense output stays on its own side of the mirror line.
TWINS = {                # rbl and rblb halves of the line head
    "xra1p": "xrb1p", "xra2p": "xrb2p", "xra1n": "xrb1n", "xka": "xkb", "xkae": "xkbe",
    "xsap": "xsbp", "xsa1n": "xsb1n", "xsa2n": "xsb2n", "xsr1n": "xsr3n", "xsr2n": "xsr4n",
    "xqd1n": "xqa1n", "xqd2n": "xqa2n", "xqe1n": "xqb1n", "xqe2n": "xqb2n", "xqfn": "xqcn",
    "xqd1p": "xqa1p", "xqd2p": "xqa2p", "xqe1p": "xqb1p", "xqe2p": "xqb2p", "xqfp": "xqcp",
}
WEIGHTS = {
    "tg_colper_lines":  {"rbl": 8.0, "rblb": 8.0, "xper_srbl": 3.0, "xper_srblb": 3.0, "xper_q": 6.0, "xper_qb": 6.0,
                         "xper_qbuf": 4.0},
    "tg_colper_dout":   {"xper_qbuf": 4.0, "xper_dm1": 4.0, "xper_dm2": 4.0, "xper_dck": 3.0, "xper_dckb": 3.0,
                         "xper_dq": 2.0, "xper_dqb": 2.0},
    "tg_colper_enable": {"xper_dq": 2.0, "xper_dqb": 2.0},
    "tg_colper_wback":  {"xper_wd": 2.0},
}
MIRRORED = ("tg_colper_lines",)
# Nets that switch against a neighbour (q and qb, dq and dqb, the enables)
# get an empty track on either side, to cut their coupling.
ISOLATED = {
    "tg_colper_lines":  ("rbl", "rblb", "xper_srbl", "xper_srblb", "xper_q", "xper_qb"),
    "tg_colper_enable": ("xper_en_rbl_b", "xper_en_rblb_b"),
    "tg_colper_dout":   ("xper_dq", "xper_dqb"),
}
# Split nets have a track for their pmos terminals at the bottom of the
# channel and one for the rest at its top, so that no stub of theirs crosses
# the whole channel.
SPLIT = {
    "tg_colper_lines":  ("rbl", "rblb", "xper_srbl", "xper_srblb", "xper_q", "xper_qb"),
    "tg_colper_enable": ("xper_en_rbl_b", "xper_en_rblb_b"),
    "tg_colper_dout":   ("xper_dm2", "xper_dq", "xper_dqb", "xper_dck", "xper_dckb"),
}
# Nets that change only between reads may run in neighbouring port columns;
# every other port column keeps an empty column on either side.
QUIET = ("mode0", "mode1", "pconst", "wb_sel", "wdata", "wr_en", "wr_sel", "clk_wb", "xper_pconstb", "xper_perb")
# port columns nearest the devices, in this order
FIRST_COLUMNS = ("xper_qbuf", "xper_srbl", "xper_srblb", "xper_dq", "xper_dqb", "xper_en_rbl", "xper_en_rblb",
                 "xper_en_rbl_b", "xper_en_rblb_b", "xper_spcb", "xper_sppb")
STRIP_GAP = 1.0        # vss rail to the well of the strip above
STRAP = 0.80           # Metal2 supply straps at the right edge


def read_instances(path, name):
    text = open(path).read().replace("\n+", " ")
    inside, instances = False, {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x") and words[-1].startswith("tg_"):
            instances[words[0]] = (words[1:-1], words[-1])
    return instances


def column_devices():
    """Devices of the periphery and the write driver, with the column's net
    names (an inner net n of xper becomes xper_n)."""
    path = os.path.join(ROOT, "cells", "tg_column.sp")
    ports, _ = read_subckt(path, "tg_column")
    devices = []
    for instance, (nets, subckt) in read_instances(path, "tg_column").items():
        if subckt == "tg_cell":
            continue
        inner_ports, inner = read_subckt(os.path.join(ROOT, "cells", subckt + ".sp"), subckt)
        mapping = dict(zip(inner_ports, nets))
        for d in inner:
            rename = [mapping.get(n, instance + "_" + n) for n in (d.drain, d.gate, d.source, d.body)]
            devices.append(Device(instance + "_" + d.name, *rename, d.model, d.width, d.length))
    return ports, devices


def split_strips(devices):
    groups = {name: [] for name, _, _ in STRIPS}
    for device in devices:
        instance, local = device.name.split("_", 1)
        for name, owner, pattern in STRIPS:
            if owner == instance and re.match(pattern, local):
                groups[name].append(device)
                break
        else:
            raise RuntimeError("%s belongs to no strip" % device.name)
    return groups


def column_spans(ports, channel_nets):
    """First and last strip (index from the top) that each shared net
    reaches; a net that goes on into the column channel starts at -1."""
    spans = {}
    for index, (name, _, _) in enumerate(STRIPS):
        for net in ports[name]:
            low, high = spans.get(net, (index, index))
            spans[net] = (min(low, index), max(high, index))
    return {net: (-1 if net in channel_nets else low, high) for net, (low, high) in spans.items()}


def assign_columns(spans):
    """Slot of each net's Metal4 column, counted leftward from the devices.
    Nets whose spans share a strip never share a slot, and a net that is not
    quiet keeps both neighbouring slots empty over its span. Nets that stay
    between strips come nearest, then those that rise into the channel."""
    used, kept = {}, {}

    def clear(table, slot, span):
        return all(high < span[0] or span[1] < low for low, high in table.get(slot, []))

    def rank(net):
        first, last = spans[net]
        order = FIRST_COLUMNS.index(net) if net in FIRST_COLUMNS else len(FIRST_COLUMNS)
        return (order, first < 0, net in QUIET, last - first, net)

    slots = {}
    for net in sorted(spans, key=rank):
        span, spaced = spans[net], net not in QUIET
        slot = 0
        while not (clear(used, slot, span) and clear(kept, slot, span)
                   and (not spaced or (clear(used, slot - 1, span) and clear(used, slot + 1, span)))):
            slot += 1
        used.setdefault(slot, []).append(span)
        if spaced:
            kept.setdefault(slot - 1, []).append(span)
            kept.setdefault(slot + 1, []).append(span)
        slots[net] = slot
    return slots


def plan_column():
    column_ports, devices = column_devices()
    groups = split_strips(devices)
    outside = set(column_ports) | set(ARRAY_LINES)
    nets = {name: set().union(*(device_nets(d) for d in group)) for name, group in groups.items()}
    ports = {}
    for name in nets:
        others = set().union(*(nets[n] for n in nets if n != name))
        ports[name] = sorted(nets[name] & (others | outside) - set(READ_LINES))

    # port columns
    spans = column_spans(ports, outside)
    slots = assign_columns(spans)
    count = max(slots.values()) + 1
    column_x = {net: 0.40 + PITCH * (count - 1 - slot) for net, slot in slots.items()}
    start = 0.40 + PITCH * count + 0.30

    twins = {"xper_" + a: "xper_" + b for a, b in TWINS.items()}
    blocks = []
    for index, (name, _, _) in enumerate(STRIPS):
        port_x = {net: column_x[net] for net in ports[name]}
        weights = WEIGHTS.get(name, {})
        isolated, split = ISOLATED.get(name, ()), SPLIT.get(name, ())
        if index == 0:
            block = Block(name, groups[name], port_x, start, weights, twins, True,
                          {net: x - CELL_WIDTH / 2 for net, x in READ_LINES.items()}, isolated, split)
        elif name in MIRRORED:
            block = Block(name, groups[name], port_x, start, weights, twins, True, None, isolated, split)
        else:
            block = Block(name, groups[name], port_x, start, weights, isolated=isolated, split=split)
        block.reach = {net: (spans[net][0] < index, spans[net][1] > index) for net in port_x}
        blocks.append(block)
    array_x = blocks[0].centre - CELL_WIDTH / 2
    return column_ports, blocks, array_x, spans, column_x


def draw_column():
    column_ports, blocks, array_x, spans, column_x = plan_column()
    gain_cell = draw_cell()
    width = max(b.width for b in blocks) + 2 * STRAP + 1.3
    top = layout.create_cell("tg_column")

    # strips, bottom up
    y, placed = 1.30, []
    for block in reversed(blocks):
        geometry = RowGeometry(block)
        cell = draw_block(block, geometry, width)
        place(top, cell.cell_index(), 0, y)
        placed.append((block, geometry, y))
        y += geometry.height + STRIP_GAP + 1.30
    placed.reverse()
    head, head_geometry, head_y = placed[0]
    head_top = head_y + head_geometry.height

    # supply straps past the devices, joining every strip's rails
    for name, x in (("vss", width - 0.40 - STRAP / 2), ("vdd", width - 0.90 - 1.5 * STRAP)):
        low = min(y0 + getattr(g, name + "_rail")[0] for _, g, y0 in placed)
        high = max(y0 + getattr(g, name + "_rail")[1] for _, g, y0 in placed)
        box(top, "m2", x - STRAP / 2, low, x + STRAP / 2, high)
        for _, g, y0 in placed:
            rail = getattr(g, name + "_rail")
            for dy in (-0.21, 0.21):
                square(top, "v1", x - 0.21, y0 + sum(rail) / 2 + dy, VIA)
                square(top, "v1", x + 0.21, y0 + sum(rail) / 2 + dy, VIA)

    # column channel
    terminals = {}
    for net, (first, _) in spans.items():
        if first < 0:
            terminals.setdefault(net, []).append((column_x[net], "block"))
    for net, x in ARRAY_LINES.items():
        terminals.setdefault(net, []).append((array_x + x, "array"))
    signals = [p for p in column_ports if p not in SUPPLIES and not re.match(r"[rw]wl\d+$", p)]
    missing = [p for p in signals if p not in terminals and p not in READ_LINES]
    if missing:
        raise RuntimeError("column ports on no strip: " + " ".join(missing))
    tracks = assign_tracks(terminals)
    channel = head_top + 0.50
    array_y = channel + PITCH * (max(tracks.values()) + 1) + 0.50
    for net, cols in terminals.items():
        y = channel + PITCH * tracks[net]
        track(top, [x for x, _ in cols], y)
        for x, kind in cols:
            if kind == "block":
                square(top, "v3", x, y, VIA)
            else:
                square(top, "v2", x, y, VIA)
                box(top, "m2", x - LINE / 2, y - 0.145, x + LINE / 2, array_y + 0.2)
        if net in signals:
            x = cols[0][0]
            label(top, "m3", net, x - 0.1, y - TRACK / 2, x + 0.1, y + TRACK / 2)

    # port columns, from the lowest strip of each net to its highest, or on
    # into the column channel
    for net, (first, last) in spans.items():
        low = placed[last][2] + placed[last][1].height - 0.2
        if first < 0:
            high = channel + PITCH * tracks[net] + 0.145
        elif first < last:
            high = placed[first][2] + 0.2
        else:
            continue
        x = column_x[net]
        box(top, "m4", x - STUB / 2, low, x + STUB / 2, high)

    # read lines straight down into the line head
    for net, x in READ_LINES.items():
        x = array_x + x
        if abs(x - head.drops[net]) > 0.001:
            raise RuntimeError("%s does not meet its drop" % net)
        box(top, "m2", x - READ_LINE / 2, head_top - 0.2, x + READ_LINE / 2, array_y + 0.2)
        if net in signals:
            label(top, "m2", net, x - READ_LINE / 2, head_top, x + READ_LINE / 2, head_top + 0.4)

    # array vss line down to the line head's vss rail
    rail_y = head_y + sum(head_geometry.vss_rail) / 2
    x = array_x + X_VSS
    box(top, "m2", x - LINE / 2, rail_y - 0.145, x + LINE / 2, array_y + 0.2)
    square(top, "v1", x, rail_y, VIA)

    # array
    for row in range(ROWS):
        y = array_y + row * CELL_HEIGHT
        place(top, gain_cell.cell_index(), array_x, y)
        label(top, "m3", "rwl%d" % row, array_x, y + Y_RWL[0], array_x + 0.4, y + Y_RWL[1])
        label(top, "m3", "wwl%d" % row, array_x, y + Y_WWL[0], array_x + 0.4, y + Y_WWL[1])

    # supplies, labelled on the line head's rails
    for name, rail in (("vdd", head_geometry.vdd_rail), ("vss", head_geometry.vss_rail)):
        box(top, "m1", 0.1, head_y + rail[0], 0.6, head_y + rail[1])
        label(top, "m1", name, 0.1, head_y + rail[0], 0.6, head_y + rail[1])
    return top


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    # -rd top=tg_cell draws the gain cell alone, with its own ports labelled
    top_name = globals().get("top", "tg_column")
    out = globals().get("out", os.path.join(ROOT, "build", "gds", top_name + ".gds"))
    if top_name == "tg_cell":
        top_cell = draw_cell()
        label_cell(top_cell)
    elif top_name == "tg_column":
        top_cell = draw_column()
    else:
        raise SystemExit("unknown top cell " + top_name)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    for other in [c for c in layout.top_cells() if c.cell_index() != top_cell.cell_index()]:
        other.prune_cell()
    layout.write(out)
    print("wrote", out)


main()
