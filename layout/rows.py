import math
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import pya  # noqa: E402,F401
import sg13g2_pycell_lib  # noqa: E402,F401

# LAYERS
ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = (50, 25)

# PITCHES
SLOT = 1.2  # stub pitch of one row; the other row sits half a pitch over
WIRE = 0.3  # stub and track width
TRACK = 0.8  # track pitch in the channel
BAR = {"s": -0.65, "d": -1.35}  # source and drain bars under the device
GATE = 0.48  # gate bar centre above the channel end
EDGE = 2.8  # from the channel end of a row to its outermost pin metal
CHAIN = 1.5  # segment pitch of a resistor chain


class Block:
    def __init__(self, name, swap):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.swap = swap
        self.stubs = []  # (x, y, net, side, via2)
        self.origin = {"n": 0.0, "p": 0.0}
        self.rail = {}

    def box(self, layer, x0, y0, x1, y1, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, level, x, y, cell=None, size=None):
        size = size or (0.42 if level == 5 else 0.19 if level else 0.16)
        self.box(VIA.get(level, CONT), x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    def pcell(self, kind, params):
        return self.layout.create_cell(kind, "SG13_dev", params)

    def shapes(self, cell, layer):
        found = set()
        shapes = cell.begin_shapes_rec(self.layout.layer(*layer))
        while not shapes.at_end():
            b = shapes.shape().dbbox().transformed(shapes.dtrans())
            found.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
            shapes.next()
        return sorted(found)


def snap(value):
    return round(value / 0.005) * 0.005


# DEVICES
def mos(block, kind, w, l, ng, span):
    """A transistor with its source and drain bars under it and its gate bar over it, in a cell of width span."""
    cell = block.layout.create_cell(f"{kind}_{w:g}_{l:g}_{ng}_{span:g}".replace(".", "p"))
    device = block.pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
    finger = round(w / ng, 3)
    width = device.dbbox().width() if kind == "nmos" else device.dbbox().width() - 0.62  # pmos cells carry their NWell
    offset = snap((span - width) / 2)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(offset, 0)))

    # source and drain strips down to their bars
    strips = {}
    for a, bottom, b, top in block.shapes(device, METAL[1]):
        strips[(a + b) / 2] = min(bottom, strips.get((a + b) / 2, bottom))
    for index, (x, bottom) in enumerate(sorted(strips.items())):
        x += offset
        y = BAR["s" if index % 2 == 0 else "d"]
        block.box(METAL[1], x - 0.08, y, x + 0.08, bottom + 0.1, cell)
        block.box(METAL[1], x - 0.145, y - 0.145, x + 0.145, y + 0.145, cell)
        block.via(1, x, y, cell)

    # gate fingers joined over the channel end
    fingers = sorted({(a, b) for a, _, b, _ in block.shapes(device, POLY)})
    left, right = fingers[0][0] + offset, fingers[-1][1] + offset
    middle = (left + right) / 2
    left, right = min(left, middle - 0.15), max(right, middle + 0.15)
    top = finger + GATE
    for a, b in fingers:
        block.box(POLY, a + offset, finger, b + offset, top + 0.18, cell)
    block.box(POLY, left, top - 0.18, right, top + 0.18, cell)
    block.box(METAL[1], left, top - 0.18, right, top + 0.18, cell)
    count = int((right - left - 0.30 + 1e-6) / 0.34) + 1
    start = middle - (count - 1) * 0.34 / 2
    for index in range(count):
        block.via(0, snap(start + index * 0.34), top, cell)
    block.via(1, snap(middle), top, cell)

    # bars across the whole span
    for y in (BAR["s"], BAR["d"], top):
        block.box(METAL[2], 0.15, y - WIRE / 2, span - 0.15, y + WIRE / 2, cell)
    return cell, {"s": BAR["s"], "d": BAR["d"], "g": top}


def rsil(block, w, l, span):
    """A silicided poly resistor standing on its first end, with both ends brought down to the bars."""
    cell = block.layout.create_cell(f"rsil_{w:g}_{l:g}_{span:g}".replace(".", "p"))
    device = block.pcell("rsil", {"w": f"{w:g}u", "l": f"{l:g}u"})
    offset, lift = snap((span - w) / 2), 0.9
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(offset, lift)))
    x, side = offset + w / 2, offset + w + 0.4

    # first end straight down, second end down beside the body
    block.box(METAL[1], x - 0.145, BAR["s"] - 0.145, x + 0.145, lift - 0.1, cell)
    block.via(1, x, BAR["s"], cell)
    block.box(METAL[1], offset + 0.02, lift + l + 0.07, side + 0.145, lift + l + 0.33, cell)
    block.box(METAL[1], side - 0.145, BAR["d"] - 0.145, side + 0.145, lift + l + 0.33, cell)
    block.via(1, side, BAR["d"], cell)
    for y in (BAR["s"], BAR["d"]):
        block.box(METAL[2], 0.15, y - WIRE / 2, span - 0.15, y + WIRE / 2, cell)
    return cell, {"a": BAR["s"], "b": BAR["d"]}


def chain(block, w, l, count, span):
    """Unsalicided poly resistors side by side in series, joined at alternate ends; an even count leaves both ends down."""
    cell = block.layout.create_cell(f"rppd_{w:g}_{l:g}_{count}_{span:g}".replace(".", "p"))
    device = block.pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u"})
    lift = 0.9
    offset = snap((span - (count - 1) * CHAIN - w) / 2)
    xs = [offset + index * CHAIN for index in range(count)]
    for x in xs:
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, lift)))

    # links at the far ends, then the near ends
    for index in range(count - 1):
        y = lift + l + 0.13 if index % 2 == 0 else lift - 0.43
        block.box(METAL[1], xs[index] + 0.02, y, xs[index + 1] + w - 0.02, y + 0.3, cell)

    # first and last segment straight down to their bars
    for x, bar in ((xs[0], "s"), (xs[-1], "d")):
        x += w / 2
        block.box(METAL[1], x - 0.145, BAR[bar] - 0.145, x + 0.145, lift - 0.13, cell)
        block.via(1, x, BAR[bar], cell)
    for y in (BAR["s"], BAR["d"]):
        block.box(METAL[2], 0.15, y - WIRE / 2, span - 0.15, y + WIRE / 2, cell)
    return cell, {"a": BAR["s"], "b": BAR["d"]}


def cmim(block, side, span, slots):
    """A MIM capacitor whose plates come down to two stacks on the channel side, at the local x of two slots."""
    cell = block.layout.create_cell(f"cmim_{side:g}_{slots[0]:g}_{slots[1]:g}".replace(".", "p").replace("-", "m"))
    device = block.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})
    offset = snap((span - side) / 2)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(offset, 0.6)))
    bottom, top = slots

    # bottom plate: Metal5 tab down to a stack
    block.box(METAL[5], bottom - 0.4, 0.0, bottom + 0.4, -1.4, cell)
    block.via(4, bottom, -1.0, cell)
    block.box(METAL[4], bottom - 0.25, -1.25, bottom + 0.25, -0.75, cell)
    block.via(3, bottom, -1.0, cell)

    # top plate: TopMetal1 tab over an island of Metal5, clear of the bottom plate; the tab reaches
    # 0.3 um into the plate's TopMetal1, whose inset grows with the plate
    reach = 0.6 + min(y for _, y, _, _ in block.shapes(device, METAL[6])) + 0.3
    block.box(METAL[6], top - 0.82, max(1.1, reach), top + 0.82, -2.38, cell)
    block.box(METAL[5], top - 0.4, -1.35, top + 0.4, -2.7, cell)
    block.via(5, top, -1.75, cell)
    block.via(4, top, -2.4, cell)
    block.box(METAL[4], top - 0.25, -2.65, top + 0.25, -2.15, cell)
    block.via(3, top, -2.4, cell)
    return cell, {"t": (top, -2.4), "b": (bottom, -1.0)}


# ROWS
def slots(side, lo, hi):
    phase = 0.0 if side == "n" else SLOT / 2
    found = []
    x = phase + math.ceil((lo + 0.3 - phase) / SLOT - 1e-9) * SLOT
    while x <= hi - 0.3 + 1e-9:
        if x >= lo + 0.3 - 1e-9:
            found.append(round(x, 3))
        x += SLOT
    return found


def span_of(width, pins):
    span = max(width + 1.2, (pins + 1) * SLOT)
    return round(-(-span // 0.6) * 0.6, 3)


def place(block, side, item, lo, mirror):
    """Place one item at x = lo, or its mirror image about x = 0 with its nets swapped."""
    kind, nets, span = item["kind"], dict(item["nets"]), item["span"]
    if mirror:
        nets = {key: block.swap.get(net, net) for key, net in nets.items()}
    flip = side == "n"
    if mirror:
        choices = sorted(-x for x in slots(side, -lo - span, -lo))
    else:
        choices = slots(side, lo, lo + span)

    def transform(x, y):
        return (-x if mirror else x), block.origin[side] + (-y if flip else y)

    trans = db.DCplxTrans(db.DVector(lo, 0)) * db.DCplxTrans(1, 0, flip, 0, 0)
    if mirror:
        trans = db.DCplxTrans(1, 180, True, 0, 0) * trans
    trans = db.DCplxTrans(db.DVector(0, block.origin[side])) * trans

    if kind == "cap":
        left = lo + snap((span - item["side"]) / 2)
        bottom = [x for x in choices if left + 0.5 <= x <= left + item["side"] - 0.5]
        top = [x for x in choices if left + 0.9 <= x <= left + item["side"] - 0.9]
        assert top[-1] - bottom[0] >= SLOT - 1e-6, f"{item['name']} is too small for two pins"
        cell, pins = cmim(block, item["side"], span, [bottom[0] - lo, top[-1] - lo])
        for term, (x, y) in pins.items():
            block.stubs.append((*transform(lo + x, y), nets[term], side, False))
    elif kind == "tie":
        cell = None
        block.stubs.append((transform(choices[0], 0)[0], block.rail[side], nets["rail"], side, True))
    else:
        if kind == "res":
            cell, pins = rsil(block, item["w"], item["l"], span)
        elif kind == "chain":
            assert item["count"] % 2 == 0, f"{item['name']} needs an even count"
            cell, pins = chain(block, item["w"], item["l"], item["count"], span)
        else:
            cell, pins = mos(block, kind, item["w"], item["l"], item["ng"], span)
        terms = [term for term in ("s", "g", "d", "a", "b") if term in nets]
        picks = [choices[round(i * (len(choices) - 1) / max(1, len(terms) - 1))] for i in range(len(terms))]
        for term, x in zip(terms, picks):
            block.stubs.append((*transform(x, pins[term]), nets[term], side, True))
    if cell is not None:
        block.top.insert(db.DCellInstArray(cell.cell_index(), trans))


def item(kind, name, nets, **size):
    if kind in ("nmos", "pmos"):
        size["w"] = round(snap(size["w"] / size["ng"]) * size["ng"], 4)  # fingers on the 5 nm grid
    found = {"kind": kind, "name": name, "nets": nets, **size}
    if kind == "cap":
        found["span"] = span_of(size["side"] + 1.8, 2)
    elif kind == "tie":
        found["span"] = 1.8
    elif kind == "res":
        found["span"] = span_of(size["w"] + 0.8, 2)
    elif kind == "chain":
        found["span"] = span_of((size["count"] - 1) * CHAIN + size["w"] + 1.2, 2)
    else:
        pitch = size["l"] + 0.38
        found["span"] = span_of(size["ng"] * pitch + 0.3, len(nets))
    return found


def nmos(name, d, g, s, w, l, ng=1):
    return item("nmos", name, {"d": d, "g": g, "s": s}, w=w, l=l, ng=ng)


def pmos(name, d, g, s, w, l, ng=1):
    return item("pmos", name, {"d": d, "g": g, "s": s}, w=w, l=l, ng=ng)


def cap(name, top, bottom, side):
    return item("cap", name, {"t": top, "b": bottom}, side=side)


def height(entry):
    """How far an item reaches from its channel end into its row."""
    if entry["kind"] == "cap":
        return entry["side"] + 1.2
    if entry["kind"] == "tie":
        return 0.0
    if entry["kind"] in ("res", "chain"):
        return entry["l"] + 1.5
    return entry["w"] / entry["ng"] + GATE + 0.18


def row(block, side, center=(), pairs=(), left=(), right=()):
    """Lay out a row from its centre outwards: the centre as listed, pairs mirrored with their nets swapped, then singles."""
    entries = [*center, *pairs, *left, *right]
    depth = max(height(entry) for entry in entries)
    if side == "n":
        block.rail[side] = block.origin[side] - depth - 1.0
    else:
        block.rail[side] = block.origin[side] + depth + 1.0

    width = sum(entry["span"] for entry in center)
    half = -(-width / 2 // 0.6) * 0.6
    x = -width / 2
    for entry in center:
        place(block, side, entry, snap(x), False)
        x += entry["span"]
    x = -half
    for entry in pairs:
        x -= entry["span"]
        place(block, side, entry, x, False)
        place(block, side, entry, x, True)
    for entry in left:
        x -= entry["span"]
        place(block, side, entry, x, False)
    lo, x = x, half + sum(entry["span"] for entry in pairs)
    for entry in right:
        place(block, side, entry, x, False)
        x += entry["span"]
    hi = x

    # well, taps and the supply rail
    tap = block.pcell("ptap1" if side == "n" else "ntap1", {"w": f"{hi - lo - 1.0:g}u", "l": "1u"})
    block.top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(lo + 0.5, block.rail[side] - 0.5)))
    y = block.rail[side]
    block.box(METAL[2], lo + 0.15, y - 0.2, hi - 0.15, y + 0.2)
    x = lo + 1.2
    while x < hi - 1.2:
        block.via(1, x, y)
        x += 2.4
    if side == "p":
        block.box(NWELL, lo, block.origin[side] - 0.6, hi, y + 1.0)
    return lo, hi


def open_channel(block, nets):
    """Set the pmos row's channel end from the number of tracks."""
    block.origin["p"] = block.origin["n"] + 2 * (EDGE + 1.1) + (len(nets) - 1) * TRACK


def channel(block, tracks, ports):
    """Metal4 tracks between the rows, reached by Metal3 stubs from the pins. Nets joined by / share a track."""
    base = block.origin["n"] + EDGE + 1.1
    used = {net for _, _, net, _, _ in block.stubs}
    missing = used - {net for track in tracks for net in track.split("/")}
    assert not missing, f"no track for {sorted(missing)}"
    taken = {}
    for x, y, net, side, via2 in block.stubs:
        key = round(x, 3)
        assert key not in taken, f"two stubs at x = {x}: {taken[key]} and {net}"
        taken[key] = net
    for index, track in enumerate(tracks):
        y = base + index * TRACK
        spans = []
        for net in track.split("/"):
            stubs = [stub for stub in block.stubs if stub[2] == net]
            xs = [stub[0] for stub in stubs] or [0.0]
            left, right = min(xs) - 0.15, max(xs) + 0.15
            if right - left < 0.6:
                left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
            assert all(right + 0.3 <= a or b + 0.3 <= left for a, b in spans), f"{track} overlap"
            spans.append((left, right))
            block.box(METAL[4], left, y - WIRE / 2, right, y + WIRE / 2)
            for x, start, _, side, via2 in stubs:
                end = y + (0.15 if side == "n" else -0.15)
                start += -0.15 if side == "n" else 0.15
                block.box(METAL[3], x - WIRE / 2, start, x + WIRE / 2, end)
                block.via(3, x, y)
                if via2:
                    block.via(2, x, start + (0.15 if side == "n" else -0.15))
            if net in ports:
                block.top.shapes(block.layout.layer(*LABEL)).insert(db.DText(net, db.DTrans((left + right) / 2, y)))


def write(block, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    block.layout.write(path)
    box = block.top.dbbox()
    print(f"{block.top.name}: {box.width():.2f} um by {box.height():.2f} um, {len(block.stubs)} pins")
