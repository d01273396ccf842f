#!/usr/bin/env python3
# Core layout from the kit's PCells: $PYTHON_EXE layout/core.py [out.gds]

import math
import os
import sys

KLAYOUT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT)
sys.path[:0] = [KLAYOUT + "/python", KLAYOUT + "/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Device sizes: W and L in um, fingers as drawn. These follow circuits/*.sp;
# a resize is an edit here. Paired devices (xm1/xm2, both level shifters,
# both follower pairs) are drawn from one entry.
MOS = {
    "ota.xmref": ("pmos", 4, 0.5, 1),
    "ota.xmnref": ("nmos", 8, 2, 1),
    "ota.xmpn": ("pmos", 4, 0.5, 1),
    "ota.xmncd": ("nmos", 1.6, 2, 1),
    "ota.xmpncd": ("pmos", 4, 0.5, 1),
    "ota.xmpcd": ("pmos", 1.5, 1, 1),
    "ota.xmnpcd": ("nmos", 8, 2, 1),
    "ota.xmtail": ("pmos", 70, 0.5, 14),
    "ota.xm1": ("pmos", 80, 0.18, 16),       # and xm2, four units each, common centroid
    "ota.xm3": ("nmos", 140, 2, 28),         # and xm4, interdigitated in two rows
    "ota.xm5": ("nmos", 60, 0.8, 12),        # and xm6
    "ota.xm7": ("pmos", 80, 0.6, 16),        # and xm8
    "ota.xm9": ("pmos", 35, 0.5, 7),         # and xm10
    "ota.xm11": ("nmos", 8, 0.3, 2),         # and xm12
    "ota.xm13": ("pmos", 72, 1, 12),         # and xm14
    "ota.xme1": ("nmos", 16, 0.5, 1),        # and xme2
    "ota.xmet": ("nmos", 64, 2, 4),
    "ota.xmd": ("pmos", 16, 0.5, 2),         # and xmdr
    "ota_nand.xmp": ("pmos", 1, 0.13, 1),    # xmp1 and xmp2
    "ota_nand.xmn": ("nmos", 1, 0.13, 1),    # xmn1 and xmn2
    "ota_inv.xmp": ("pmos", 2, 0.13, 1),
    "ota_inv.xmn": ("nmos", 1, 0.13, 1),
    "ota_fold_short.xn": ("nmos", 4, 0.13, 1),
    "ota_top_short.xp": ("pmos", 8, 0.13, 1),
    "ota_miller_short.xn": ("nmosHV", 1.5, 0.45, 1),
    "ota_cmfb_switch.xn": ("nmosHV", 0.6, 0.45, 1),
    "level_shifter.xsa": ("nmosHV", 3, 0.45, 1),
    "level_shifter.xsgn": ("nmosHV", 4, 0.45, 1),
    "level_shifter.xsgp": ("pmosHV", 12, 0.45, 1),
    "level_shifter.xkeep": ("nmosHV", 0.5, 0.45, 1),
    "follower_pair.xminner": ("nmosHV", 40, 0.45, 8),
    "follower_pair.xmrep": ("nmosHV", 80, 0.45, 16),
    "follower_pair.xmsink1": ("nmosHV", 60, 1, 12),
    "follower_pair.xmsink2": ("nmosHV", 120, 1, 24),
}

# MIM capacitors, W and L in um
CAP = {
    "ota.xcc": (21.3, 21.3),                 # xcc1 and xcc2
    "ota.xcs": (8, 8),                       # xcsp and xcsn
    "ota.xcr": (5.8, 5.8),                   # xcrp and xcrn
    "ota.xccm": (18, 18),
    "ota.xcvcm": (26, 26),
    "ota.xcvamp": (26, 26),
    "ota_nand.xcmid": (3.7, 3.7),
    "level_shifter.xcls": (36.5, 36.5),
    "core.xcvgb": (26, 26),
}

# rppd resistors, W and L in um
RES = {
    "ota.xrz": (1, 2.3),                     # xrz1 and xrz2
    "ota.xre": (1, 10),                      # xre1 and xre2
    "ota.xr1": (0.5, 117),
    "ota.xr2": (0.5, 64.6),
    "ota.xr3": (0.5, 48.5),
    "ota.xr4": (0.5, 117),
    "ota.xr5": (0.5, 113),
}

# Long resistors are cut into equal series segments no taller than this
SEGMENT = 12.0

POWER = ("vdd", "vss", "vddh")

# Nets of the two halves, left (outp side) first: a pair shares a track where
# both fit, and its trunks sit mirrored about the middle
PAIRS = [("sumn", "sump"), ("fold_n", "fold_p"), ("out1n", "out1p"), ("top_n", "top_p"), ("ampp", "ampn"),
         ("ccp", "ccn"), ("gatep", "gaten"), ("fbp", "fbn"), ("outp", "outn"), ("crp_a", "crn_a"),
         ("crp_b", "crn_b"), ("es1", "es2"), ("dtop", "dref")]
PORTS = ("sump sumn fbp fbn outp outn vcm_in vgb vddoff vsink ibias p1 p2 ready p1h "
         "p1hb p2h cms cmg vdd vddh vss").split()

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "nwell": (31, 0), "tgo": (44, 0),
}
METAL_NUMBER = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67}

# Geometry in um
VIA = 0.19           # Via1 to Via4 cut
PAD = 0.29           # metal around a via cut, 0.05 on every side
STACK_PAD = 0.40     # lone Metal3 and Metal4 pads of a via stack meet the minimum area
STUB = 0.22          # Metal2 from a strip to its track
TRACK = 0.30         # Metal3 track
TRACK_POWER = 0.80
TRUNK = 0.30         # Metal4 trunk
TRUNK_POWER = 2.00
SPACE3 = 0.30        # between tracks
SPACE4 = 0.30        # between trunks
GAP = 1.30           # between devices in a row, active to active
GATE_VIA = 0.45      # gate via centre, out from the active edge
SPINE_HALF = 17.0    # half width of the spine, which caps keep clear of

layout = top = layer = None


def start():
    """A fresh layout. The block is built twice: the first pass only finds which nets
    need a trunk and where, so that the second can pack each channel."""
    global layout, top, layer
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
    pins.clear()


def nm(value):
    return int(round(value * 200)) * 5


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cut, lower, upper, x, y, lower_pad=PAD, upper_pad=PAD):
    square(cut, x, y, VIA)
    square(lower, x, y, lower_pad)
    square(upper, x, y, upper_pad)


def um(value):
    return f"{value:.4g}u"


def pcell(name, params, x, y):
    """Place one PCell with its origin at (x, y); returns its shapes by layer, moved into place."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"PCell {name} {params} could not be built")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(nm(x), nm(y)))))
    shapes = {}
    for key in ("activ", "poly", "m1", "m5", "tm1"):
        found = []
        it = cell.begin_shapes_rec(layer[key])
        while not it.at_end():
            found.append(it.shape().dbox.transformed(it.dtrans()).moved(x, y))
            it.next()
        shapes[key] = found
    return shapes


# Routing. Every device sits in a row. Its source, drain and gate strips are
# lifted on Metal2 into the channel just above its row, where each net runs on
# a Metal3 track. A net that meets more than one channel has its own Metal4
# trunk in the spine at the middle of the block, which the caps leave free.
pins = []             # per channel: (net, x, y) of each point lifted to a track
trunk = {}            # net: (x, width) of its Metal4 trunk
ends = {}             # net: track heights where it meets its trunk


def pin(net, x, y, channel):
    pins[channel].append((net, x, y))


# Devices

class Row:
    """One row of devices at y (active bottom), with its channel above."""

    def __init__(self, y, channel):
        self.y = y
        self.channel = channel
        self.left = None
        self.right = None
        self.top = y

    def extend(self, x1, x2, top_y):
        self.left = x1 if self.left is None else min(self.left, x1)
        self.right = x2 if self.right is None else max(self.right, x2)
        self.top = max(self.top, top_y)


def mos(row, kind, w, l, ng, x, gate, strips, gate_side="left"):
    """One PCell; strips are the nets of its source and drain strips from left to right."""
    if len(strips) != ng + 1:
        raise SystemExit(f"{kind} with {ng} fingers needs {ng + 1} strip nets, got {len(strips)}")
    y = row.y
    shapes = pcell(kind, {"w": um(w), "l": um(l), "ng": ng}, x, y)
    finger = w / ng
    centres = sorted({round((box.left + box.right) / 2, 4) for box in shapes["m1"]})
    fingers = sorted({round((box.left + box.right) / 2, 4) for box in shapes["poly"]})
    if len(centres) != ng + 1 or len(fingers) != ng:
        raise SystemExit(f"{kind} {w}/{l}x{ng}: unexpected PCell strips")
    right = max(box.right for box in shapes["activ"])

    # source and drain strips up to the channel
    vias = max(1, min(4, int(finger / 0.8)))
    for cx, net in zip(centres, strips):
        lowest = y + finger - 0.25 - 0.45 * (vias - 1)
        for k in range(vias):
            square("via1", cx, y + finger - 0.25 - 0.45 * k, VIA)
        rect("m1", cx - PAD / 2, lowest - PAD / 2, cx + PAD / 2, y + finger - 0.25 + PAD / 2)
        rect("m2", cx - STUB / 2, lowest - PAD / 2, cx + STUB / 2, y + finger)
        pin(net, cx, y + finger - 0.25, row.channel)

    # gate bar under the active, contacted on every finger
    rect("poly", fingers[0] - 0.15, y - 0.51, fingers[-1] + 0.15, y - 0.18)
    for fx in fingers:
        rect("cont", fx - 0.08, y - 0.44, fx + 0.08, y - 0.28)
    gx = x - GATE_VIA if gate_side == "left" else right + GATE_VIA
    rect("m1", min(gx - PAD / 2, fingers[0] - 0.13), y - 0.49, max(gx + PAD / 2, fingers[-1] + 0.13), y - 0.23)
    via("via1", "m1", "m2", gx, y - 0.36)
    pin(gate, gx, y - 0.36, row.channel)
    row.extend(min(x, gx) - PAD / 2, max(right, gx) + PAD / 2, y + w / ng + 0.18)
    return right


def width_of(l, ng):
    """Active width of a MOS PCell: strips of 0.3 um and fingers at l + 0.38 um."""
    return ng * (l + 0.38) + 0.30


def place_row(row, items, gap=GAP):
    """Place items left to right, centred on x = 0. Each item is (kind, w, l, ng, gate, strips)."""
    total = sum(width_of(l, ng) for kind, w, l, ng, gate, strips in items) + gap * (len(items) - 1)
    x = -total / 2
    for kind, w, l, ng, gate, strips in items:
        size = width_of(l, ng)
        side = "left" if x + size / 2 <= 0 else "right"
        mos(row, kind, w, l, ng, x, gate, strips, side)
        x += size + gap


def alternate(ng, source, drain):
    return [source if k % 2 == 0 else drain for k in range(ng + 1)]


def dummy(kind, l, finger, net):
    """Two-finger dummy with every terminal on one net."""
    return (kind, 2 * finger, l, 2, net, [net] * 3)


# Wells, taps and rings

def rail(row, kind, net):
    """Tap strip under a row, wider than its devices, tied at both ends."""
    height = 0.78 if kind == "ptap1" else 1.0
    x1, x2 = row.left - 1.6, row.right + 1.6
    y2 = row.y - 0.9
    pcell(kind, {"w": um(x2 - x1), "l": um(height)}, x1, y2 - height)
    for px in (x1 + 0.5, x2 - 0.5):
        via("via1", "m1", "m2", px, y2 - height / 2)
        pin(net, px, y2 - height / 2, row.channel)
    return x1, y2 - height, x2, y2


def ring(kind, net, x1, y1, x2, y2, channel):
    """Guard ring of four tap PCells, tied at its top corners."""
    t = 0.78 if kind == "ptap1" else 1.0
    # ntap1 puts its contacts 0.08 um from a short side, so its sides stop 0.3 um
    # short of the top and bottom; Metal1 bridges every corner
    gap = 0.3 if kind == "ntap1" else 0.0
    low = pcell(kind, {"w": um(x2 - x1), "l": um(t)}, x1, y1)["m1"]
    high = pcell(kind, {"w": um(x2 - x1), "l": um(t)}, x1, y2 - t)["m1"]
    for sx in (x1, x2 - t):
        side = pcell(kind, {"w": um(t), "l": um(y2 - y1 - 2 * t - 2 * gap)}, sx, y1 + t + gap)["m1"]
        x_left, x_right = min(b.left for b in side), max(b.right for b in side)
        rect("m1", x_left, min(b.bottom for b in low), x_right, min(b.bottom for b in side) + 0.3)
        rect("m1", x_left, max(b.top for b in side) - 0.3, x_right, max(b.top for b in high))
    for px in (x1 + t / 2, x2 - t / 2):
        via("via1", "m1", "m2", px, y2 - t / 2)
        pin(net, px, y2 - t / 2, channel)


# Passives

def cap(row, w, l, x, top_net, bottom_net, mirror=False, lift=0.0):
    """MIM at (x, row.y + lift); both plates come out on its top edge to Metal2."""
    shapes = pcell("cmim", {"w": um(w), "l": um(l)}, x, row.y + lift)
    plate = shapes["tm1"][0]
    edge = row.y + lift + l
    bottom_x = x + 0.3 if not mirror else x + w - 0.3
    plate_x = plate.right - 0.82 if not mirror else plate.left + 0.82

    # bottom plate: Metal5 tab up to a stack
    rect("m5", bottom_x - 0.3, edge, bottom_x + 0.3, edge + 1.6)
    stack(bottom_x, edge + 1.3)
    pin(bottom_net, bottom_x, edge + 1.3, row.channel)

    # top plate: TopMetal1 tab to TopVia1 on a Metal5 island, then a stack
    island = edge + 1.6
    rect("tm1", plate_x - 0.82, plate.top - 1.0, plate_x + 0.82, island + 0.82)
    square("topvia1", plate_x, island, 0.42)
    rect("m5", plate_x - 0.4, island - 0.4, plate_x + 0.4, island + 1.2)
    stack(plate_x, island + 0.9)
    pin(top_net, plate_x, island + 0.9, row.channel)
    row.extend(x - 0.6, x + w + 0.6, island + 1.3)


def stack(x, y):
    """Vias from Metal5 down to Metal2."""
    via("via4", "m4", "m5", x, y, STACK_PAD, PAD)
    via("via3", "m3", "m4", x, y, STACK_PAD, STACK_PAD)
    via("via2", "m2", "m3", x, y, PAD, STACK_PAD)


def resistor(row, w, l, x, first, second, lift=0.0):
    """rppd in equal series segments joined in Metal1; returns the right edge."""
    count = max(1, math.ceil(l / SEGMENT - 1e-9))
    length = round(l / count, 2)
    pitch = w + 0.36     # implants and salicide block of neighbours merge
    y = row.y + lift
    for k in range(count):
        pcell("rppd", {"w": um(w), "l": um(length)}, x + k * pitch, y)
    low, high = y - 0.28, y + length + 0.28
    for k in range(count - 1):
        yy = high if k % 2 == 0 else low
        rect("m1", x + k * pitch + 0.02, yy - 0.15, x + (k + 1) * pitch + w - 0.02, yy + 0.15)

    # first end: bottom of the first segment, out to the left
    rect("m1", x - 0.75, low - 0.15, x + w - 0.02, low + 0.15)
    via("via1", "m1", "m2", x - 0.6, low)
    pin(first, x - 0.6, low, row.channel)

    # second end: top or bottom of the last segment
    last = x + (count - 1) * pitch
    if count % 2:
        via("via1", "m1", "m2", last + w / 2, high)
        pin(second, last + w / 2, high, row.channel)
        right = last + w
    else:
        rect("m1", last + 0.02, low - 0.15, last + w + 0.75, low + 0.15)
        via("via1", "m1", "m2", last + w + 0.6, low)
        pin(second, last + w + 0.6, low, row.channel)
        right = last + w + 0.75
    row.extend(x - 0.75, right, high + 0.3)
    return right


# Channels and the spine

def channel(row):
    """Tracks of the row's channel above it; returns the y where the next row may start.
    Power nets get a wide track each. The other nets share tracks where their spans,
    out to their trunks, leave room: left edge first, a pair on one track."""
    spans = {}
    for net, x, y in pins[row.channel]:
        x1, x2 = spans.get(net, (x, x))
        spans[net] = (min(x1, x), max(x2, x))
    for net, (x1, x2) in spans.items():
        grow = max(0.2, (1.0 - (x2 - x1)) / 2)
        x1, x2 = x1 - grow, x2 + grow
        if net in trunk:
            tx, tw = trunk[net]
            x1, x2 = min(x1, tx - tw / 2), max(x2, tx + tw / 2)
        spans[net] = (x1, x2)

    def apart(a, b):
        return spans[a][1] + 0.6 <= spans[b][0] or spans[b][1] + 0.6 <= spans[a][0]

    units = [pair for pair in PAIRS if pair[0] in spans and pair[1] in spans and apart(*pair)]
    units += [(net,) for net in spans if net not in POWER and not any(net in unit for unit in units)]
    units.sort(key=lambda unit: (min(spans[net][0] for net in unit), unit))
    lanes = [[net] for net in POWER if net in spans]
    for unit in units:
        for lane in lanes:
            if lane[0] not in POWER and all(apart(net, other) for net in unit for other in lane):
                lane.extend(unit)
                break
        else:
            lanes.append(list(unit))

    y = row.top + 0.8
    height = {}
    for lane in lanes:
        width = TRACK_POWER if lane[0] in POWER else TRACK
        y += width / 2
        for net in lane:
            height[net] = (y, width)
        y += width / 2 + SPACE3
    for net, (x1, x2) in spans.items():
        ty, width = height[net]
        rect("m3", x1, ty - width / 2, x2, ty + width / 2)
        if net in trunk:
            tx, tw = trunk[net]
            via_array("via3", tx, ty, tw, width)
            ends.setdefault(net, []).append(ty)
        elif net in PORTS:
            label(net, "m3", x1 + 0.4, ty, 0.4, width)
    for net, x, py in pins[row.channel]:
        ty = height[net][0]
        rect("m2", x - STUB / 2, py, x + STUB / 2, ty + PAD / 2)
        via("via2", "m2", "m3", x, ty)
    return y + 0.8


def plan_spine():
    """Give every net that meets more than one channel a trunk: pairs mirrored about the
    middle, outermost first, the other nets between them in the order of their pins."""
    where = {}
    for index, channel_pins in enumerate(pins):
        for net, x, y in channel_pins:
            where.setdefault(net, {}).setdefault(index, []).append(x)
    shared = {net for net in where if len(where[net]) > 1}
    mean = {net: sum(sum(xs) for xs in where[net].values()) / sum(len(xs) for xs in where[net].values())
            for net in shared}
    pairs = sorted((pair for pair in PAIRS if set(pair) <= shared), key=lambda pair: (mean[pair[0]] - mean[pair[1]], pair))
    middle = sorted(shared - {net for pair in pairs for net in pair}, key=lambda net: (mean[net], net))
    order = [left for left, right in pairs] + middle + [right for left, right in reversed(pairs)]
    widths = [TRUNK_POWER if net in POWER else TRUNK for net in order]
    total = sum(widths) + SPACE4 * (len(order) - 1)
    if total / 2 > SPINE_HALF:
        raise SystemExit(f"the spine needs {total:.1f} um, more than {2 * SPINE_HALF} um")
    x = -total / 2
    planned = {}
    for net, width in zip(order, widths):
        planned[net] = (x + width / 2, width)
        x += width + SPACE4
    print(f"spine: {len(order)} trunks in {total:.1f} um")
    return planned


def draw_spine():
    for net, (tx, tw) in trunk.items():
        reach = (TRACK_POWER if net in POWER else TRACK) / 2 + 0.1
        rect("m4", tx - tw / 2, min(ends[net]) - reach, tx + tw / 2, max(ends[net]) + reach)
        if net in PORTS:
            label(net, "m4", tx, max(ends[net]), tw, 2 * reach)


def via_array(cut, x, y, w, h):
    """As many cuts as fit where a track crosses its trunk."""
    nx = max(1, int((w - 0.1 + 0.22) / 0.41))
    ny = max(1, int((h - 0.1 + 0.22) / 0.41))
    for i in range(nx):
        for j in range(ny):
            square(cut, x + (i - (nx - 1) / 2) * 0.41, y + (j - (ny - 1) / 2) * 0.41, VIA)


def label(net, metal, x, y, width, height):
    number = METAL_NUMBER[metal]
    box = pya.Box(nm(x - width / 2), nm(y - height / 2), nm(x + width / 2), nm(y + height / 2))
    top.shapes(layout.layer(number, 2)).insert(box)
    top.shapes(layout.layer(number, 25)).insert(pya.Text(net, pya.Trans(pya.Point(nm(x), nm(y)))))


def new_row(y):
    pins.append([])
    return Row(y, len(pins) - 1)


def hv_region(x1, y1, x2, y2):
    rect("tgo", x1, y1, x2, y2)


def nwell(x1, y1, x2, y2):
    rect("nwell", x1, y1, x2, y2)


def sized(name):
    kind, w, l, ng = MOS[name]
    return kind, w, l, ng


def device(name, gate, strips):
    kind, w, l, ng = sized(name)
    return (kind, w, l, ng, gate, strips)


def mirrored(item):
    kind, w, l, ng, gate, strips = item
    return (kind, w, l, ng, gate, list(reversed(strips)))


def follower_pair(side):
    """Inner and replica follower in one PCell, then their sinks: one inner strip for two replica strips."""
    fb, out = "fb" + side, "out" + side
    _, wi, li, ni = sized("follower_pair.xminner")
    _, wr, lr, nr = sized("follower_pair.xmrep")
    _, ws1, ls, ns1 = sized("follower_pair.xmsink1")
    _, ws2, ls2, ns2 = sized("follower_pair.xmsink2")
    if nr != 2 * ni or ns2 != 2 * ns1 or ni % 2 or ns1 % 2 or li != lr or ls != ls2 \
            or abs(wi / ni - wr / nr) > 1e-6 or abs(ws1 / ns1 - ws2 / ns2) > 1e-6:
        raise SystemExit("the follower pair is interdigitated 1:2 with equal fingers; redraw it for these sizes")
    sources = [fb if k % 3 == 0 else out for k in range((ni + nr) // 2)]
    follower = ["vddh"]
    for net in sources:
        follower += [net, "vddh"]
    drains = [fb if k % 3 == 0 else out for k in range((ns1 + ns2) // 2)]
    sink = ["vss"]
    for net in drains:
        sink += [net, "vss"]
    gate = "gate" + side
    return (("nmosHV", wi + wr, li, ni + nr, gate, follower),
            ("nmosHV", ws1 + ws2, ls, ns1 + ns2, "vsink", sink),
            wi / ni, ws1 / ns1)


def cap_row(row, left, right, spacing=3.0, clear=0.0):
    """Caps mirrored about x = 0, top edges in line: left runs outward from the middle,
    right likewise. Each entry is (table name, top plate net, bottom plate net)."""
    tallest = max(CAP[name][1] for name, _, _ in left + right)
    x = -clear
    for name, top_net, bottom_net in left:
        w, l = CAP[name]
        x -= w
        cap(row, w, l, x, top_net, bottom_net, lift=tallest - l)
        x -= spacing
    x = clear
    for name, top_net, bottom_net in right:
        w, l = CAP[name]
        cap(row, w, l, x, top_net, bottom_net, mirror=True, lift=tallest - l)
        x += w + spacing


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
    start()
    build()
    trunk.update(plan_spine())
    start()
    build()
    draw_spine()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    box = top.dbbox()
    print(f"core: {box.width():.1f} x {box.height():.1f} um, {out}")


def build():
    # sinks and followers inside one substrate ring, switches of the level
    # shifters and the CMFB beside the followers
    follow_p, sink_p, finger_f, finger_s = follower_pair("p")
    follow_n, sink_n, _, _ = follower_pair("n")
    _, _, l_sink, _ = sized("follower_pair.xmsink1")
    _, _, l_follow, _ = sized("follower_pair.xminner")
    ring_bottom = 0.0
    sinks = new_row(ring_bottom + 1.9)
    edge = dummy("nmosHV", l_sink, finger_s, "vss")
    place_row(sinks, [edge, sink_p, edge, edge, mirrored(sink_n), edge])
    y = channel(sinks)

    followers = new_row(y + 0.9)
    edge = dummy("nmosHV", l_follow, finger_f, "vss")
    switch = "ota_cmfb_switch.xn"
    place_row(followers, [
        device("level_shifter.xsa", "p1h", ["vamp", "ampp"]),
        device("level_shifter.xsgn", "p1h", ["vgb", "gatep"]),
        device("level_shifter.xkeep", "vddoff", ["gatep", "vgb"]),
        device(switch, "p2h", ["ampp", "crp_a"]),
        device(switch, "p1h", ["cmref", "crp_a"]),
        device(switch, "p1h", ["cmref", "crp_b"]),
        device(switch, "p2h", ["cms", "crp_b"]),
        edge, follow_p, edge, edge, mirrored(follow_n), edge,
        device(switch, "p2h", ["crn_b", "cms"]),
        device(switch, "p1h", ["crn_b", "cmref"]),
        device(switch, "p1h", ["crn_a", "cmref"]),
        device(switch, "p2h", ["crn_a", "ampn"]),
        device("level_shifter.xkeep", "vddoff", ["vgb", "gaten"]),
        device("level_shifter.xsgn", "p1h", ["gaten", "vgb"]),
        device("level_shifter.xsa", "p1h", ["ampn", "vamp"]),
    ])
    x1 = min(sinks.left, followers.left) - 1.2 - 0.78
    x2 = max(sinks.right, followers.right) + 1.2 + 0.78
    y2 = followers.top + 0.6 + 0.78
    ring("ptap1", "vss", x1, ring_bottom, x2, y2, followers.channel)
    followers.extend(x1, x2, y2)
    hv_region(x1 - 0.6, ring_bottom - 0.6, x2 + 0.6, y2 + 0.6)
    y = channel(followers)

    # level-shift and CMFB caps just above their switches
    caps = new_row(y + 0.6)
    cap_row(caps, [("level_shifter.xcls", "gatep", "ampp"), ("ota.xcs", "ampp", "cms"), ("ota.xcr", "crp_a", "crp_b")],
            [("level_shifter.xcls", "gaten", "ampn"), ("ota.xcs", "ampn", "cms"), ("ota.xcr", "crn_a", "crn_b")],
            clear=SPINE_HALF)
    y = channel(caps)

    # Miller caps and zero resistors, with the level-shifter pmos switches in
    # their own vddh well between them
    miller = new_row(y + 2.2)
    w, l = CAP["ota.xcc"]
    rw, rl = RES["ota.xrz"]
    place_row(miller, [device("level_shifter.xsgp", "p1hb", ["vgb", "gatep"]),
                       mirrored(device("level_shifter.xsgp", "p1hb", ["gaten", "vgb"]))], gap=6.0)
    x1, y1, x2, _ = rail(miller, "ntap1", "vddh")
    hv_region(x1 - 0.9, y1 - 0.9, x2 + 0.9, miller.top + 0.9)
    nwell(x1 - 0.7, y1 - 0.7, x2 + 0.7, miller.top + 0.7)
    lift = max(0.0, miller.top - miller.y - l)
    cap(miller, w, l, -SPINE_HALF - w, "ccp", "out1n", lift=lift)
    cap(miller, w, l, SPINE_HALF, "ccn", "out1p", mirror=True, lift=lift)
    resistor(miller, rw, rl, -SPINE_HALF - w - 3.0 - rw, "ampp", "ccp", lift=lift + l - rl)
    resistor(miller, rw, rl, SPINE_HALF + w + 3.0 + 0.75, "ccn", "ampn", lift=lift + l - rl)
    y = channel(miller) + 0.6

    # second stage pmos loads, pmos cascodes and top sources, hold logic
    prow = new_row(y + 2.2)
    place_row(prow, [
        device("ota.xm13", "ibias", alternate(sized("ota.xm13")[3], "vdd", "ampp")),
        device("ota.xm9", "dtop", alternate(sized("ota.xm9")[3], "vdd", "top_n")),
        device("ota.xm7", "vbpc", alternate(sized("ota.xm7")[3], "top_n", "out1n")),
        device("ota_nand.xmp", "p2", ["vdd", "hold"]),
        device("ota_nand.xmp", "ready", ["hold", "vdd"]),
        device("ota_top_short.xp", "release", ["top_n", "top_p"]),
        device("ota_inv.xmp", "hold", ["vdd", "release"]),
        mirrored(device("ota.xm7", "vbpc", alternate(sized("ota.xm7")[3], "top_p", "out1p"))),
        mirrored(device("ota.xm9", "dtop", alternate(sized("ota.xm9")[3], "vdd", "top_p"))),
        mirrored(device("ota.xm13", "ibias", alternate(sized("ota.xm13")[3], "vdd", "ampn"))),
    ])
    x1, y1, x2, _ = rail(prow, "ntap1", "vdd")
    nwell(x1 - 0.5, y1 - 0.5, x2 + 0.5, prow.top + 0.5)
    y = channel(prow) + 0.6

    # second-stage nmos, nmos cascodes, hold logic and the Miller short
    nrow = new_row(y + 2.2)
    place_row(nrow, [
        device("ota.xm11", "out1n", alternate(sized("ota.xm11")[3], "vss", "ampp")),
        device("ota.xm5", "vbnc", alternate(sized("ota.xm5")[3], "fold_n", "out1n")),
        device("ota_nand.xmn", "ready", ["vss", "mid"]),
        device("ota_nand.xmn", "p2", ["mid", "hold"]),
        device("ota_fold_short.xn", "hold", ["fold_n", "fold_p"]),
        device("ota_miller_short.xn", "p1h", ["out1n", "out1p"]),
        device("ota_inv.xmn", "hold", ["release", "vss"]),
        mirrored(device("ota.xm5", "vbnc", alternate(sized("ota.xm5")[3], "fold_p", "out1p"))),
        mirrored(device("ota.xm11", "out1p", alternate(sized("ota.xm11")[3], "vss", "ampn"))),
    ])
    rail(nrow, "ptap1", "vss")
    y = channel(nrow)

    # folding sinks, xm3 and xm4 interdigitated over two rows
    kind, w, l, ng = sized("ota.xm3")
    if ng % 4:
        raise SystemExit("xm3 and xm4 are split ABBA over two rows, so their finger count must be a multiple of 4")
    finger = w / ng
    for pattern in ("ABBA", "BAAB"):
        strips = []
        for k in range(ng // 2):
            strips += ["vss", "fold_n" if pattern[k % 4] == "A" else "fold_p"]
        strips.append("vss")
        fold = new_row(y + 2.2)
        place_row(fold, [dummy(kind, l, finger, "vss"), (kind, w, l, ng, "nbias", strips), dummy(kind, l, finger, "vss")])
        rail(fold, "ptap1", "vss")
        y = channel(fold)

    # input pair: four units a side in two rows, common centroid, in the tail well
    kind, w, l, ng = sized("ota.xm1")
    if ng % 4:
        raise SystemExit("xm1 and xm2 are drawn as four units each, so their finger count must be a multiple of 4")
    unit = ng // 4
    a = (kind, w / 4, l, unit, "sumn", alternate(unit, "tail", "fold_n"))
    b = (kind, w / 4, l, unit, "sump", alternate(unit, "tail", "fold_p"))
    edge = dummy(kind, l, w / ng, "tail")
    ring_bottom = y + 0.6
    pair_rows = []
    for order in ((a, b, b, a), (b, a, a, b)):
        pair = new_row((ring_bottom + 2.2) if not pair_rows else y + 0.9)
        place_row(pair, [edge, *order, edge])
        pair_rows.append(pair)
        if len(pair_rows) == 1:
            y = channel(pair)
    x1 = min(r.left for r in pair_rows) - 1.2 - 1.0
    x2 = max(r.right for r in pair_rows) + 1.2 + 1.0
    y2 = pair_rows[-1].top + 0.6 + 1.0
    ring("ntap1", "tail", x1, ring_bottom, x2, y2, pair_rows[-1].channel)
    nwell(x1 - 0.5, ring_bottom - 0.5, x2 + 0.5, y2 + 0.5)
    pair_rows[-1].extend(x1, x2, y2 + 0.5)
    y = channel(pair_rows[-1]) + 1.2

    # tail and pmos bias
    pbias = new_row(y + 2.2)
    place_row(pbias, [
        device("ota.xmd", "dtop", alternate(sized("ota.xmd")[3], "vdd", "dtop")),
        device("ota.xmref", "ibias", ["vdd", "ibias"]),
        device("ota.xmpn", "ibias", ["vdd", "nbias"]),
        device("ota.xmtail", "ibias", alternate(sized("ota.xmtail")[3], "vdd", "tail")),
        device("ota.xmpncd", "ibias", ["vbnc", "vdd"]),
        device("ota.xmpcd", "vbpc", ["vbpc", "vdd"]),
        mirrored(device("ota.xmd", "dref", alternate(sized("ota.xmd")[3], "vdd", "dref"))),
    ])
    x1, y1, x2, _ = rail(pbias, "ntap1", "vdd")
    nwell(x1 - 0.5, y1 - 0.5, x2 + 0.5, pbias.top + 0.5)
    y = channel(pbias) + 0.6

    # nmos bias and the common-mode error pair
    bias = new_row(y + 2.2)
    place_row(bias, [
        device("ota.xme1", "cmg", ["es1", "dtop"]),
        device("ota.xmnref", "nbias", ["vss", "nbias"]),
        device("ota.xmncd", "vbnc", ["vss", "vbnc"]),
        device("ota.xmet", "nbias", alternate(sized("ota.xmet")[3], "vss", "etail")),
        device("ota.xmnpcd", "nbias", ["vbpc", "vss"]),
        mirrored(device("ota.xme1", "cmref", ["es2", "dref"])),
    ])
    rail(bias, "ptap1", "vss")
    y = channel(bias)

    # resistors: degeneration outside, the level dividers in the middle
    res = new_row(y + 1.2)
    parts = [("ota.xre", "es1", "etail"), ("ota.xr1", "vdd", "cmref"), ("ota.xr2", "cmref", "vcm_in"),
             ("ota.xr3", "vcm_in", "vss"), ("ota.xr4", "vdd", "vamp"), ("ota.xr5", "vamp", "vss"),
             ("ota.xre", "etail", "es2")]
    widths = []
    for name, first, second in parts:
        rw, rl = RES[name]
        count = max(1, math.ceil(rl / SEGMENT - 1e-9))
        widths.append(0.75 + count * (rw + 0.36) - 0.36 + (0.75 if count % 2 == 0 else 0))
    x = -(sum(widths) + 2.0 * (len(parts) - 1)) / 2
    for (name, first, second), size in zip(parts, widths):
        rw, rl = RES[name]
        resistor(res, rw, rl, x + 0.75, first, second)
        x += size + 2.0
    y = channel(res)

    # decoupling of the quiet levels
    decap = new_row(y + 0.6)
    cap_row(decap, [("ota.xcvcm", "vcm_in", "vss"), ("ota.xccm", "cmref", "vss"), ("ota_nand.xcmid", "mid", "vss")],
            [("core.xcvgb", "vgb", "vss"), ("ota.xcvamp", "vamp", "vss")], clear=SPINE_HALF)
    y = channel(decap)

    # p1 reaches no device in the core; it is brought out as a labelled pad
    rect("m3", -1.0, y + 0.2, 1.0, y + 0.5)
    label("p1", "m3", 0, y + 0.35, 2.0, 0.3)

    lonely = {}
    for channel_pins in pins:
        for net, x, y in channel_pins:
            lonely.setdefault(net, []).append((round(x, 2), round(y, 2)))
    for net, places in lonely.items():
        if len(places) == 1 and net not in PORTS and not trunk:
            print(f"warning: {net} has one pin, at {places[0]}")


if __name__ == "__main__":
    main()
