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

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Every device, with its W, L, fingers and nets, is read from these decks when
# the script runs, so a resize in circuits/*.sp needs no edit here. The plan
# at the end of this file only says where each device sits.
NETLISTS = ["circuits/ota.sp", "circuits/level_shifter.sp", "circuits/follower_pair.sp", "circuits/core.sp"]
TOP = "core"

PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV",
          "cap_cmim": "cmim", "rppd": "rppd", "rhigh": "rhigh"}

# Matched halves, left (the side of ampp, gatep, fbp and outp) first
PARTNERS = [("xota.xm1", "xota.xm2"), ("xota.xm3", "xota.xm4"), ("xota.xm5", "xota.xm6"),
            ("xota.xm7", "xota.xm8"), ("xota.xm9", "xota.xm10"), ("xota.xm9c", "xota.xm10c"),
            ("xota.xm9t", "xota.xm10t"), ("xota.xm11", "xota.xm12"), ("xota.xm13", "xota.xm14"),
            ("xota.xmbn", "xota.xmbp"), ("xota.xrbln", "xota.xrblp"), ("xota.xcc1", "xota.xcc2"),
            ("xota.xrz1", "xota.xrz2"), ("xota.xcsp", "xota.xcsn"), ("xota.xme1", "xota.xme2"),
            ("xota.xmd", "xota.xmdr"), ("xota.xms1", "xota.xms2"), ("xota.xmsd", "xota.xmsm"),
            ("xota.xmhn", "xota.xmhp")]
PARTNER_INSTANCES = [("xlsp", "xlsn"), ("xfpp", "xfpn")]

POWER = ("vss", "vdd", "vddh")

# Nets whose capacitance costs phase margin or gain: their tracks keep a wider
# space to their neighbours and their trunks are placed first
QUIET = {"sumn", "sump", "fold_n", "fold_p", "out1n", "out1p", "ampp", "ampn", "gatep", "gaten",
         "fbp", "fbn", "g5n", "g5p"}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "tgo": (44, 0),
}
METAL_NUMBER = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67}

# Geometry in um
VIA = 0.19           # Via1 to Via4 cut
PAD = 0.29           # metal around a via cut
STACK_PAD = 0.40     # lone Metal3 and Metal4 pads of a via stack meet the minimum area
STUB = 0.22          # Metal2 from a strip to its track
TRACK = 0.30         # Metal3 track
TRACK_POWER = 0.80
SPACE3 = 0.30
SPACE3_QUIET = 0.80
TRUNK = 0.30         # Metal4 trunk
TRUNK_POWER = 1.60
SPACE4 = 0.40
SPACE4_QUIET = 1.00
GAP = 1.00           # between devices in a row, outline to outline
GAP_WELL = 3.40      # where the well, the oxide or the tap changes
GAP_NTAP = 4.60      # between two nwell tap strips
GAP_PASSIVE = 2.00   # from a tapped device to a resistor or cap
GATE_VIA = 0.45      # gate via centre, out from the active edge
TAP_HEIGHT = {"ntap1": 1.0, "ptap1": 0.78}
RAIL = 0.90          # tap strip, out from the active edge
RAIL_END = 1.00      # tap strip beyond the last device; its vias sit there
CLEAR = 0.30         # row outline to the nearest track
STUB_ROOM = 0.55     # stubs closer than this, from both sides of a channel, order their tracks

layout = top = layer = None


def nm(value):
    return int(round(value * 200)) * 5


def um(value):
    return f"{value:.4g}u"


def size(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def snap(value):
    return round(value * 200) / 200


def square(name, x, y, side):
    x, y = snap(x), snap(y)
    rect(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(net, metal, x, y, width, height):
    number = METAL_NUMBER[metal]
    box = pya.Box(nm(x - width / 2), nm(y - height / 2), nm(x + width / 2), nm(y + height / 2))
    top.shapes(layout.layer(number, 2)).insert(box)
    top.shapes(layout.layer(number, 25)).insert(pya.Text(net, pya.Trans(pya.Point(nm(x), nm(y)))))


# Netlist

class Device:
    def __init__(self, name, model, nodes, params):
        self.name = name
        self.kind = PCELLS[model]
        self.w = size(params.get("w", "0"))
        self.l = size(params.get("l", "0"))
        self.ng = int(params.get("ng", "1"))
        if int(params.get("m", "1")) != 1:
            raise SystemExit(f"{name}: m is not drawn; give every copy its own instance")
        if self.kind in ("nmos", "pmos", "nmosHV", "pmosHV"):
            self.d, self.g, self.s, self.b = nodes
            self.finger = self.w / self.ng
        elif self.kind == "cmim":
            self.top, self.bottom = nodes
        else:
            self.a, self.b, self.body = nodes


def read_decks():
    cells = {}
    body = None
    for path in NETLISTS:
        lines = []
        with open(os.path.join(ROOT, path)) as deck:
            for raw in deck:
                line = raw.split(";")[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                else:
                    lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                body = cells[words[1]] = (words[2:], [])
            elif key == ".ends":
                body = None
            elif body is not None and key.startswith("x"):
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                nodes = [word for word in words[1:] if "=" not in word]
                body[1].append((words[0], nodes[:-1], nodes[-1], params))
    return cells


def flatten(cells):
    """Leaf devices of the top cell by dotted path. Inner nets keep their own
    names (fold_n, not xota.fold_n) unless two cells use the same one."""
    found = []

    def walk(cell, path, mapping):
        ports, body = cells[cell]
        for name, nodes, model, params in body:
            nets = [mapping.get(node, (path, node)) for node in nodes]
            if model in cells:
                walk(model, path + [name], dict(zip(cells[model][0], nets)))
            else:
                found.append((path + [name], model, nets, params))

    walk(TOP, [], {port: ((), port) for port in cells[TOP][0]})
    owners = {}
    for _, _, nets, _ in found:
        for scope, node in nets:
            owners.setdefault(node, set()).add(tuple(scope))
    devices = {}
    for path, model, nets, params in found:
        names = [node if len(owners[node]) == 1 else ".".join(list(scope) + [node]) for scope, node in nets]
        devices[".".join(path)] = Device(".".join(path), model, names, params)
    return devices, cells[TOP][0]


DEVICES, PORTS = flatten(read_decks())


def device(name):
    """A device by its full path or by a unique ending (xm7, xmsh.xn)."""
    if name in DEVICES:
        return DEVICES[name]
    hits = [full for full in DEVICES if full.endswith("." + name)]
    if len(hits) != 1:
        raise SystemExit(f"device {name}: {'no match' if not hits else 'ambiguous: ' + ', '.join(hits)}")
    return DEVICES[hits[0]]


def partner_map():
    names = {}
    for left, right in PARTNERS:
        names[left], names[right] = right, left
    for left, right in PARTNER_INSTANCES:
        for full in DEVICES:
            if full.startswith(left + "."):
                names[full] = right + full[len(left):]
                names[right + full[len(left):]] = full
    return names


PARTNER = partner_map()


# Drawing frames. A row is drawn in its own frame: x as placed, y out from the
# row's gate side, which faces down in an upright row and up in a flipped one.

class Frame:
    def __init__(self, dx, base, sign):
        self.dx, self.base, self.sign = dx, base, sign

    def y(self, local):
        return self.base + self.sign * local

    def rect(self, name, x1, y1, x2, y2):
        rect(name, self.dx + x1, self.y(y1), self.dx + x2, self.y(y2))

    def square(self, name, x, y, side):
        square(name, self.dx + x, self.y(y), side)

    def via1(self, x, y):
        self.square("via1", x, y, VIA)
        self.square("m1", x, y, PAD)
        self.square("m2", x, y, PAD)

    def pcell(self, cell):
        flip = pya.Trans.M0 if self.sign < 0 else pya.Trans.R0
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(flip, nm(self.dx), nm(self.base))))

    def direction(self, side):
        """World direction of the gate side ("near") or the far side of a row."""
        return ("down" if self.sign > 0 else "up") if side == "near" else ("up" if self.sign > 0 else "down")


CACHE = {}


def pcell(kind, params):
    """One kit PCell, built once for each set of parameters."""
    key = (kind, tuple(sorted(params.items())))
    if key not in CACHE:
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"PCell {kind} {params} could not be built")
        CACHE[key] = cell
    return CACHE[key]


def shapes_of(cell, name):
    found = []
    it = cell.begin_shapes_rec(layer[name])
    while not it.at_end():
        found.append(it.shape().dbox.transformed(it.dtrans()))
        it.next()
    return found


# Placed items. Each knows its outline in its own frame, draws itself, and
# hands its pins (net, x, y, direction) to the channel above or below.

class Fingers:
    """One MOS PCell. strips are the source and drain nets from left to right
    and roles what each strip is ("s" or "d") to its fingers; gates the gate
    net of each finger and owners its device. Fingers on a second gate net
    are contacted on the far side."""

    def __init__(self, kind, l, finger, strips, roles, gates, owners, routes, gate_side="left", bulk=None):
        self.kind, self.l, self.finger = kind, l, finger
        self.strips, self.roles, self.gates, self.owners = strips, roles, gates, owners
        self.routes = routes          # role ("s", "d", "g") or "strips": "up" or "down"
        self.gate_side = gate_side
        self.bulk = bulk
        self.ng = len(gates)
        self.width = self.ng * (l + 0.38) + 0.30
        self.gate_nets = list(dict.fromkeys(gates))
        if len(self.gate_nets) > 2:
            raise SystemExit("a finger row takes two gate nets at most")
        self.hv = kind.endswith("HV")
        self.well = bulk if kind.startswith("pmos") else None
        self.tap = ("ntap1", bulk) if self.well else ("ptap1", bulk)

    def extent(self):
        gx = self.gate_x()
        return min(0.0, min(gx) - PAD / 2), max(self.width, max(gx) + PAD / 2)

    def heights(self):
        far = self.finger + (0.55 if len(self.gate_nets) > 1 else 0.0)
        return -0.6, far + (0.75 if self.hv else 0.5 if self.well else 0.2)

    def gate_x(self):
        left, right = -GATE_VIA, self.width + GATE_VIA
        if len(self.gate_nets) == 1:
            return [left if self.gate_side == "left" else right]
        return [left, right] if self.gate_side == "left" else [right, left]

    def mirrored(self):
        """The same PCell for the partner devices, left and right exchanged."""
        owners = [PARTNER.get(o, o) for o in reversed(self.owners)]
        twins = [DEVICES[o] if o else None for o in owners]
        strips = []
        for k, (net, role) in enumerate(zip(reversed(self.strips), reversed(self.roles))):
            beside = [twins[j] for j in (k - 1, k) if 0 <= j < len(twins) and twins[j]]
            strips.append(getattr(beside[0], role) if beside else net)
        gates = [twin.g if twin else net for twin, net in zip(twins, reversed(self.gates))]
        bulk = next((twin.b for twin in twins if twin), self.bulk)
        side = "right" if self.gate_side == "left" else "left"
        return Fingers(self.kind, self.l, self.finger, strips, list(reversed(self.roles)), gates, owners,
                       self.routes, side, bulk)

    def route(self, net, role):
        return self.routes.get(net, self.routes.get(role))

    def draw(self, frame, pins):
        cell = pcell(self.kind, {"w": um(self.finger * self.ng), "l": um(self.l), "ng": self.ng})
        frame.pcell(cell)
        centres = sorted({round((b.left + b.right) / 2, 4) for b in shapes_of(cell, "m1")})
        fingers = sorted({round((b.left + b.right) / 2, 4) for b in shapes_of(cell, "poly")})
        active = max(b.right for b in shapes_of(cell, "activ")) - min(b.left for b in shapes_of(cell, "activ"))
        if len(centres) != self.ng + 1 or len(fingers) != self.ng or abs(active - self.width) > 0.01:
            raise SystemExit(f"{self.kind} {self.finger}/{self.l} x{self.ng}: unexpected PCell strips")
        fw = self.finger

        # source and drain strips to the channel on either side; those on the
        # tap net drop straight onto the tap strip under the gates
        vias = max(1, min(2, int(fw / 0.8)))
        tie = -RAIL - TAP_HEIGHT[self.tap[0]] / 2
        for cx, net, role in zip(centres, self.strips, self.roles):
            way = self.route(net, role) or self.routes["strips"]
            near = way == frame.direction("near")
            if net == self.tap[1]:
                ys = [0.25 + 0.45 * j for j in range(vias)]
                for y in ys + [tie]:
                    frame.square("via1", cx, y, VIA)
                frame.rect("m1", cx - PAD / 2, min(ys) - PAD / 2, cx + PAD / 2, max(ys) + PAD / 2)
                frame.rect("m2", cx - STUB / 2, tie - PAD / 2, cx + STUB / 2, max(ys) + PAD / 2)
                frame.square("m1", cx, tie, PAD)
                frame.square("m2", cx, tie, PAD)
                continue
            ys = [0.25 + 0.45 * j if near else fw - 0.25 - 0.45 * j for j in range(vias)]
            for y in ys:
                frame.square("via1", cx, y, VIA)
            frame.rect("m1", cx - PAD / 2, min(ys) - PAD / 2, cx + PAD / 2, max(ys) + PAD / 2)
            frame.rect("m2", cx - STUB / 2, min(ys) - PAD / 2, cx + STUB / 2, max(ys) + PAD / 2)
            pins.append((net, frame.dx + cx, frame.y(ys[0]), way))

        # gates: a bar on the gate side, or heads on both sides for two nets
        for index, (gate, gx) in enumerate(zip(self.gate_nets, self.gate_x())):
            mine = [fx for fx, net in zip(fingers, self.gates) if net == gate]
            sign = -1 if index == 0 else 1
            edge = 0.0 if index == 0 else fw
            lo, hi = edge + sign * 0.18, edge + sign * 0.51
            if len(self.gate_nets) == 1:
                frame.rect("poly", mine[0] - 0.15, lo, mine[-1] + 0.15, hi)
            else:
                for fx in mine:
                    frame.rect("poly", fx - 0.15, lo, fx + 0.15, hi)
            for fx in mine:
                frame.rect("cont", fx - 0.08, edge + sign * 0.28, fx + 0.08, edge + sign * 0.44)
            reach = [min(gx - PAD / 2, mine[0] - 0.13), max(gx + PAD / 2, mine[-1] + 0.13)]
            frame.rect("m1", reach[0], edge + sign * 0.23, reach[1], edge + sign * 0.49)
            frame.via1(gx, edge + sign * 0.36)
            if gate == self.tap[1] and index == 0:
                frame.rect("m2", gx - STUB / 2, tie, gx + STUB / 2, -0.36)
                frame.via1(gx, tie)
                continue
            way = self.route(gate, "g") or self.routes["strips"]
            pins.append((gate, frame.dx + gx, frame.y(edge + sign * 0.36), way))


def mos(name, routes, gate_side="left", fingers=None, first="s"):
    """A device, or `fingers` of it, as one PCell: sources and drains alternate from the left."""
    dev = device(name)
    ng = fingers or dev.ng
    roles = [("s", "d")[(k + (first == "d")) % 2] for k in range(ng + 1)]
    strips = [getattr(dev, role) for role in roles]
    return Fingers(dev.kind, dev.l, dev.finger, strips, roles, [dev.g] * ng, [dev.name] * ng, routes, gate_side, dev.b)


def split(name, parts, routes, gate_side="left"):
    """A device as several PCells of nearly equal finger counts."""
    ng = device(name).ng
    counts = [ng // parts + (1 if k < ng % parts else 0) for k in range(parts)]
    return [mos(name, routes, gate_side, count) for count in counts]


def interleave(groups, pattern, shared, routes, gate_side="left"):
    """Devices of two groups in one PCell, two fingers at a time around a strip
    of their own, between strips of the shared terminal (role "s" or "d").
    pattern names the group of each finger pair from the left; it, not the
    decks, sets how many fingers each group gets (account() compares)."""
    queue = {letter: [device(name) for name in names] for letter, names in groups.items()}
    used = {letter: 0 for letter in queue}
    first = next(iter(queue.values()))[0]
    other = "d" if shared == "s" else "s"
    strips, gates, owners = [getattr(first, shared)], [], []
    for letter in pattern:
        picked = []
        for _ in range(2):
            devs = queue[letter]
            while len(devs) > 1 and used[letter] == devs[0].ng:
                devs.pop(0)
                used[letter] = 0
            used[letter] += 1
            picked.append(devs[0])
        for dev in picked:
            if (dev.kind, dev.l, round(dev.finger, 4), getattr(dev, shared)) != \
                    (first.kind, first.l, round(first.finger, 4), getattr(first, shared)):
                raise SystemExit(f"{dev.name} does not match {first.name} in kind, length, finger or {shared}")
        if getattr(picked[0], other) != getattr(picked[1], other) or picked[0].g != picked[1].g:
            raise SystemExit(f"{picked[0].name} and {picked[1].name} share a strip but differ in nets")
        strips += [getattr(picked[0], other), getattr(first, shared)]
        gates += [picked[0].g, picked[1].g]
        owners += [picked[0].name, picked[1].name]
    roles = [shared if k % 2 == 0 else other for k in range(len(strips))]
    return Fingers(first.kind, first.l, first.finger, strips, roles, gates, owners, routes, gate_side, first.b)


def dummy(kind, l, finger, net, ng=1):
    """Edge dummy with every terminal on one net."""
    return Fingers(kind, l, finger, [net] * (ng + 1), ["s"] * (ng + 1), [net] * ng, [None] * ng, {"strips": "up"},
                   "left", net)


def common_centroid(pairs):
    """Finger pairs of two devices, A and B, with one centroid: ABBA BAAB
    repeated, so that each end of the row carries a different device (ABBA
    closes a count that is not a multiple of four)."""
    if pairs % 2:
        raise SystemExit(f"a common-centroid row needs an even number of finger pairs a device, not {pairs}")
    return "ABBABAAB" * (pairs // 4) + "ABBA" * (pairs % 4 // 2)


def ratio_pattern(single, double):
    """One A pair to two B pairs, each group of three centred: BAB BAB ..."""
    if double != 2 * single:
        raise SystemExit(f"the 1:2 pattern needs twice the fingers in B: {single} and {double}")
    return "BAB" * single


def stack(x, y):
    """Vias from Metal5 down to a Metal2 pad."""
    for cut, lower, upper, low_pad, high_pad in (("via4", "m4", "m5", STACK_PAD, PAD),
                                                 ("via3", "m3", "m4", STACK_PAD, STACK_PAD),
                                                 ("via2", "m2", "m3", PAD, STACK_PAD)):
        square(cut, x, y, VIA)
        square(lower, x, y, low_pad)
        square(upper, x, y, high_pad)


class Cap:
    """A MIM. Each exit takes a plate ("top" or "bottom") out of the top or
    bottom edge ("up", "down") at a place given as a fraction of the width:
    the top plate through TopMetal1 and TopVia1 onto a Metal5 island, the
    bottom plate on a Metal5 tab, each then down a via stack to Metal2."""

    hv = False
    well = None
    tap = None
    finger = 0.0

    def __init__(self, name, *exits):
        self.dev = device(name)
        self.w, self.l = self.dev.w, self.dev.l
        self.tall = self.l
        self.exits = exits or (("top", "up", 0.9), ("bottom", "up", 0.1))
        self.lift = 0.0
        self.owners = [self.dev.name]

    def extent(self):
        return -0.6, self.w + 0.6

    def heights(self):
        def margin(way):
            return 3.2 if any(side == way for _, side, _ in self.exits) else 0.6
        return self.lift - margin("down"), self.lift + self.l + margin("up")

    def mirrored(self):
        return Cap(PARTNER.get(self.dev.name, self.dev.name),
                   *[(plate, way, 1.0 - at) for plate, way, at in self.exits])

    def draw(self, frame, pins):
        x0, y0 = frame.dx, frame.y(self.lift if frame.sign > 0 else self.lift + self.l)
        top.insert(pya.CellInstArray(pcell("cmim", {"w": um(self.w), "l": um(self.l)}).cell_index(),
                                     pya.Trans(nm(x0), nm(y0))))
        self.stacks = []
        self.shields = [(x0 - 0.6, x0 + self.w + 0.6, {self.dev.top, self.dev.bottom})]
        for plate, way, at in self.exits:
            sign = 1 if way == "up" else -1
            edge = y0 + self.l if way == "up" else y0
            if plate == "bottom":
                x = x0 + min(max(at * self.w, 0.3), self.w - 0.3)
                rect("m5", x - 0.3, edge, x + 0.3, edge + sign * 1.6)
                y = edge + sign * 1.3
            else:
                x = x0 + min(max(at * self.w, 0.82), self.w - 0.82)
                island = edge + sign * 1.6
                rect("tm1", x - 0.82, edge - sign * 0.96, x + 0.82, island + sign * 0.82)
                square("topvia1", x, island, 0.42)
                rect("m5", x - 0.4, island - sign * 0.4, x + 0.4, island + sign * 1.2)
                y = island + sign * 0.9
            stack(x, y)
            self.stacks.append(x)
            pins.append((getattr(self.dev, plate), x, y, way))


class Column:
    """Caps stacked one over the other, the first at the bottom, lined up on
    their left edges (right edges when mirrored)."""

    hv = False
    well = None
    tap = None
    finger = 0.0

    def __init__(self, caps, mirror=False):
        self.caps, self.mirror = caps, mirror
        self.width = max(cap.w for cap in caps)
        self.lift = 0.0
        self.owners = [owner for cap in caps for owner in cap.owners]
        self.place()
        self.tall = caps[-1].lift + caps[-1].l - caps[0].lift

    @staticmethod
    def margins(cap):
        low, high = cap.heights()
        return cap.lift - low, high - cap.lift - cap.l

    def place(self):
        y = self.lift
        for index, cap in enumerate(self.caps):
            if index:
                y += self.margins(self.caps[index - 1])[1] + self.margins(cap)[0]
                # a TopMetal1 tab between two caps keeps 1.64 um from the other plate
                if ("top", "up") in [(p, w) for p, w, _ in self.caps[index - 1].exits] or \
                        ("top", "down") in [(p, w) for p, w, _ in cap.exits]:
                    y += 0.9
            cap.lift = y
            y += cap.l

    def extent(self):
        return -0.6, self.width + 0.6

    def heights(self):
        self.place()
        return self.caps[0].heights()[0], self.caps[-1].heights()[1]

    def mirrored(self):
        return Column([cap.mirrored() for cap in self.caps], not self.mirror)

    def draw(self, frame, pins):
        self.place()
        self.stacks, self.shields = [], []
        rising = []
        for cap in self.caps:
            dx = self.width - cap.w if self.mirror else 0.0
            mine = []
            cap.draw(Frame(frame.dx + dx, frame.base, frame.sign), mine)
            # a stub up from a lower cap runs past the stacks of the caps above
            if any(abs(x - stack) < 0.6 for x in rising for stack in cap.stacks):
                raise SystemExit(f"{cap.dev.name}: a plate stub from below runs into its via stacks")
            rising += [x for _, x, _, way in mine if way == "up"]
            pins += mine
            self.stacks += cap.stacks
            self.shields += cap.shields


class Space:
    """Room left empty in a row."""

    hv = False
    well = None
    tap = None
    finger = 0.0
    lift = 0.0
    tall = 0.0
    owners = []

    def __init__(self, width):
        self.width = width

    def extent(self):
        return 0.0, self.width

    def heights(self):
        return 0.0, 0.0

    def mirrored(self):
        return Space(self.width)

    def draw(self, frame, pins):
        pass


class Res:
    """A poly resistor in equal series segments joined in Metal1. End a sits at
    the bottom of the first segment, end b at the far end of the last."""

    hv = False
    well = None
    tap = None
    finger = 0.0
    lift = 0.0

    def __init__(self, name, routes=None, longest=12.0, mirror=False):
        self.dev = device(name)
        self.routes = routes or {"a": "down", "b": "up"}
        self.longest, self.mirror = longest, mirror
        self.count = max(1, math.ceil(self.dev.l / longest - 1e-9))
        self.length = round(self.dev.l / self.count, 2)
        self.tall = self.length
        self.pitch = self.dev.w + 0.36     # implants and salicide blocks of neighbours merge
        last = (self.count - 1) * self.pitch
        self.span = 0.75 + last + self.dev.w + (0.75 if self.count % 2 == 0 else 0.0)
        self.owners = [self.dev.name]

    def extent(self):
        return 0.0, self.span

    def heights(self):
        return self.lift - 0.7, self.lift + self.length + 0.7

    def mirrored(self):
        return Res(PARTNER.get(self.dev.name, self.dev.name), self.routes, self.longest, not self.mirror)

    def draw(self, frame, pins):
        frame = Frame(frame.dx, frame.y(self.lift), frame.sign)
        w = self.dev.w
        mx = (lambda x: self.span - x) if self.mirror else (lambda x: x)  # noqa: E731
        box = lambda name, x1, y1, x2, y2: frame.rect(name, mx(x1 + 0.75), y1, mx(x2 + 0.75), y2)  # noqa: E731
        cell = pcell(self.dev.kind, {"w": um(w), "l": um(self.length)})
        flip = pya.Trans.M0 if frame.sign < 0 else pya.Trans.R0
        for k in range(self.count):
            left = mx(0.75 + k * self.pitch + (w if self.mirror else 0.0))
            top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(flip, nm(frame.dx + left), nm(frame.base))))
        low, high = -0.28, self.length + 0.28
        for k in range(self.count - 1):
            y = high if k % 2 == 0 else low
            box("m1", k * self.pitch + 0.02, y - 0.15, (k + 1) * self.pitch + w - 0.02, y + 0.15)

        box("m1", -0.75, low - 0.15, w - 0.02, low + 0.15)
        ends = [("a", -0.6, low)]
        last = (self.count - 1) * self.pitch
        if self.count % 2:
            ends.append(("b", last + w / 2, high))
        else:
            box("m1", last + 0.02, low - 0.15, last + w + 0.75, low + 0.15)
            ends.append(("b", last + w + 0.6, low))
        for end, x, y in ends:
            frame.via1(mx(x + 0.75), y)
            pins.append((getattr(self.dev, end), frame.dx + mx(x + 0.75), frame.y(y), self.routes[end]))


# Rows

class Row:
    """Items side by side, centred on x = 0. An upright row has its gates and
    taps below, a flipped one above. Caps in a row line up by their top edges
    if align is "top"."""

    def __init__(self, items, flip=False, gap=GAP, align="bottom", name="", centre=None, towers=()):
        self.items, self.flip, self.gap, self.name = items, flip, gap, name
        self.centre = centre or (0, len(items) - 1)
        self.towers = towers          # items that rise past the rows above, which keep clear of them
        if align == "top":
            tallest = max(item.tall for item in items)
            for item in items:
                item.lift = tallest - item.tall
        self.place()

    def group(self, item):
        return (item.tap, item.hv, item.well)

    def spacing(self, a, b):
        if isinstance(a, Res) and isinstance(b, Res):
            return 0.6
        if self.group(a) == self.group(b) or isinstance(a, Space) or isinstance(b, Space):
            return self.gap
        if not a.tap or not b.tap:
            return GAP_PASSIVE
        if a.tap and b.tap and a.tap[0] == b.tap[0] == "ntap1":
            return GAP_NTAP       # the buried layer of two tap strips
        return GAP_WELL

    def place(self):
        self.x, right = [], None
        for index, item in enumerate(self.items):
            left, width = item.extent()
            if index:
                gap = self.spacing(self.items[index - 1], item)
                self.x.append(right + gap - left)
            else:
                self.x.append(-left)
            right = self.x[-1] + width
        lows = [x + item.extent()[0] for x, item in zip(self.x, self.items)]
        first, last = self.centre
        shift = -(lows[first] + self.x[last] + self.items[last].extent()[1]) / 2
        self.x = [round(x + shift, 2) for x in self.x]
        self.left, self.right = min(lows) + shift, right + shift
        for _, left, right, _, _ in self.runs(lambda item: item.tap):
            self.left, self.right = min(self.left, left - RAIL_END - 0.7), max(self.right, right + RAIL_END + 0.7)
        self.low = min(item.heights()[0] for item in self.items)
        for (kind, _, hv), _, _, _, items in self.runs(lambda item: item.tap and (*item.tap, item.hv)):
            margin = 0.7 if hv and kind == "ntap1" else 0.35 if hv or kind == "ntap1" else 0.1
            self.low = min(self.low, -RAIL - TAP_HEIGHT[kind] - margin)
        self.high = max(item.heights()[1] for k, item in enumerate(self.items) if k not in self.towers)
        self.rising = [(x + self.items[k].extent()[0], x + self.items[k].extent()[1], self.items[k].heights()[1])
                       for k, x in enumerate(self.x) if k in self.towers]
        self.obstacles, self.shields = [], []

    def bottom(self, base):
        return base - self.high if self.flip else base + self.low

    def top_edge(self, base):
        return base - self.low if self.flip else base + self.high

    def runs(self, key):
        """Neighbouring items that share a key value, as (value, left, right, tallest finger, items)."""
        found = []
        for x, item in zip(self.x, self.items):
            value = key(item)
            left, right = x + item.extent()[0], x + item.extent()[1]
            if found and found[-1][0] == value:
                found[-1][2] = right
                found[-1][3] = max(found[-1][3], item.finger)
                found[-1][4].append(item)
            else:
                found.append([value, left, right, item.finger, [item]])
        return [run for run in found if run[0]]

    def draw(self, base):
        sign = -1 if self.flip else 1
        pins = []
        self.obstacles, self.shields = [], []
        for x, item in zip(self.x, self.items):
            item.draw(Frame(x, base, sign), pins)
            if isinstance(item, (Cap, Column)):
                self.obstacles += item.stacks
                self.shields += [shield for shield in item.shields if shield[2] & QUIET]
        frame = Frame(0.0, base, sign)

        # tap strips on the gate side, tied at both ends
        for (kind, net, hv), left, right, _, _ in self.runs(lambda item: item.tap and (*item.tap, item.hv)):
            height = TAP_HEIGHT[kind]
            x1, x2 = left - RAIL_END, right + RAIL_END
            cell = pcell(kind, {"w": um(x2 - x1), "l": um(height)})
            flip = pya.Trans.M0 if sign < 0 else pya.Trans.R0
            top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(flip, nm(x1), nm(frame.y(-RAIL - height)))))
            for px in (x1 + 0.45, x2 - 0.45):
                frame.via1(px, -RAIL - height / 2)
                pins.append((net, px, frame.y(-RAIL - height / 2), frame.direction("near")))

        # wells and thick oxide, over the tap strips
        for net, left, right, tallest, items in self.runs(lambda item: item.well):
            margin = 0.7 if any(item.hv for item in items) else 0.35
            frame.rect("nwell", left - RAIL_END - margin, -RAIL - 1.0 - margin, right + RAIL_END + margin,
                       tallest + margin + 0.15)
        for _, left, right, tallest, items in self.runs(lambda item: item.hv):
            frame.rect("tgo", left - RAIL_END - 0.3, -RAIL - 1.0 - 0.3, right + RAIL_END + 0.3, tallest + 0.75)
        return pins


# Wiring. The pattern is fixed; nothing is routed by search. Every strip,
# gate, tap end and plate is lifted on its own Metal2 stub straight up or down
# into the channel between its row and the next, and source strips on a tap
# net drop onto the tap strip instead. In a channel each net has one Metal3
# track. The tracks are packed left edge first, a net whose stubs rise from
# below kept under a net whose stubs drop from above at the same place. A net
# that meets more than one channel gets one Metal4 trunk, at the free place
# nearest the middle of its pins; vss, vdd and vddh run on trunks at both sides.

class Channel:
    def __init__(self):
        self.pins = []           # (net, x, y, side): side "below" rises from the row under the channel


def pack(channel, trunks, edges):
    """Tracks of one channel: {net: [(x1, x2), ...]}, {net: lane} and the lanes.
    A supply net runs in from each side trunk only as far as its pins on that side."""
    xs = {}
    for net, x, _, _ in channel.pins:
        xs.setdefault(net, []).append(x)
    spans = {}
    for net, places in xs.items():
        if net in POWER:
            left = [x for x in places if x < 0]
            right = [x for x in places if x >= 0]
            spans[net] = ([(edges[net][0] - TRUNK_POWER / 2, max(left) + 0.25)] if left else []) + \
                         ([(min(right) - 0.25, edges[net][1] + TRUNK_POWER / 2)] if right else [])
            continue
        x1, x2 = min(places), max(places)
        grow = max(0.25, (1.0 - (x2 - x1)) / 2)
        x1, x2 = x1 - grow, x2 + grow
        if net in trunks:
            x1, x2 = min(x1, trunks[net] - TRUNK / 2 - 0.1), max(x2, trunks[net] + TRUNK / 2 + 0.1)
        spans[net] = [(x1, x2)]

    # a stub from below and one from above at the same place: the lower net first
    under = {net: set() for net in spans}
    below = [(net, x) for net, x, _, side in channel.pins if side == "below"]
    above = [(net, x) for net, x, _, side in channel.pins if side == "above"]
    for net_b, xb in below:
        for net_a, xa in above:
            if net_a != net_b and abs(xa - xb) < STUB_ROOM:
                under[net_a].add(net_b)

    def apart(a, b):
        room = 1.2 if a in QUIET or b in QUIET else 0.6
        return all(a2 + room <= b1 or b2 + room <= a1 for a1, a2 in spans[a] for b1, b2 in spans[b])

    lane_of, lanes = {}, []
    waiting = set(spans)
    while waiting:
        ready = sorted((net for net in waiting if under[net] <= set(lane_of)), key=lambda n: (spans[n][0][0], n))
        if not ready:
            raise SystemExit(f"{channel.name}: stubs from both sides cross for nets {sorted(waiting)}")
        lane = []
        for net in ready:
            if all(apart(net, other) for other in lane):
                lane.append(net)
        for net in lane:
            lane_of[net] = len(lanes)
            waiting.discard(net)
        lanes.append(lane)
    return spans, lane_of, lanes


class Plan:
    def __init__(self, rows):
        self.rows = rows
        self.channels = [Channel() for _ in range(len(rows) + 1)]
        for index, channel in enumerate(self.channels):
            below = rows[index - 1].name if index else "edge"
            above = rows[index].name if index < len(rows) else "edge"
            channel.name = f"channel {index} ({below} to {above})"

    def collect(self, pins_by_row):
        for channel in self.channels:
            channel.pins = []
        for index, pins in enumerate(pins_by_row):
            for net, x, y, way in pins:
                if way == "up":
                    self.channels[index + 1].pins.append((net, x, y, "below"))
                else:
                    self.channels[index].pins.append((net, x, y, "above"))

    def edges(self):
        """x of the power trunks, left and right, outermost first: vss, vdd, vddh.
        Caps and resistors may reach over them; a cap's via stacks may not."""
        inner = [x for row in self.rows for x in row.obstacles]
        for row in self.rows:
            for _, left, right, _, _ in row.runs(lambda item: item.tap):
                inner += [left - RAIL_END - 0.7, right + RAIL_END + 0.7]
        right = max(-min(inner), max(inner)) + 1.0
        left = -right
        found = {}
        for k, net in enumerate(reversed(POWER)):
            offset = TRUNK_POWER / 2 + k * (TRUNK_POWER + SPACE4)
            found[net] = (left - offset, right + offset)
        return found

    def place_trunks(self):
        reach = {}
        for index, channel in enumerate(self.channels):
            for net, x, _, _ in channel.pins:
                if net not in POWER:
                    reach.setdefault(net, {}).setdefault(index, []).append(x)
        wanted = {net: sorted(x for xs in where.values() for x in xs) for net, where in reach.items() if len(where) > 1}
        span = {net: (min(reach[net]), max(reach[net])) for net in wanted}
        order = sorted(wanted, key=lambda net: (net not in QUIET, span[net][1] - span[net][0], net))
        edges = self.edges()
        lo = edges["vddh"][0] + TRUNK_POWER / 2 + SPACE4 + TRUNK / 2
        hi = edges["vddh"][1] - TRUNK_POWER / 2 - SPACE4 - TRUNK / 2
        placed = {}
        for net in order:
            xs = wanted[net]
            want = xs[len(xs) // 2]
            first, last = span[net]
            blocked = [x for row in self.rows[first:last] for x in row.obstacles]
            # under a cap with a sensitive plate only that plate's own trunk may pass
            shields = [(x1, x2) for row in self.rows[first:last] for x1, x2, nets in row.shields if net not in nets]
            for step in range(0, 4000):
                x = want + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1)
                if not lo <= x <= hi:
                    continue
                if any(x1 - TRUNK / 2 - 1.0 < x < x2 + TRUNK / 2 + 1.0 for x1, x2 in shields):
                    continue
                if any(abs(x - bx) < TRUNK / 2 + STACK_PAD / 2 + SPACE4 for bx in blocked):
                    continue
                clash = False
                for other, ox in placed.items():
                    o1, o2 = span[other]
                    if o2 < first or o1 > last:
                        continue
                    room = SPACE4_QUIET if net in QUIET or other in QUIET else SPACE4
                    if abs(x - ox) < TRUNK + room:
                        clash = True
                        break
                if not clash:
                    placed[net] = round(x, 3)
                    break
            else:
                raise SystemExit(f"no room for the trunk of {net}")
        self.trunks = placed


def lane_heights(lanes):
    """Centre of each lane above the channel floor, and the channel height."""
    y, centres, previous = CLEAR, [], None
    for lane in lanes:
        width = TRACK_POWER if any(net in POWER for net in lane) else TRACK
        quiet = any(net in QUIET for net in lane) or (previous and any(net in QUIET for net in previous))
        if previous is not None:
            y += SPACE3_QUIET if quiet else SPACE3
        centres.append(y + width / 2)
        y += width
        previous = lane
    return centres, max(y + CLEAR, 0.6)


def new_layout():
    global layout, top, layer
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
    CACHE.clear()


def wire(plan, bases, floors):
    """Tracks, stubs and trunks of every channel."""
    edges = plan.edges()
    ends = {}
    labelled = set()
    for index, channel in enumerate(plan.channels):
        spans, lane_of, lanes = plan.packs[index]
        centres, _ = lane_heights(lanes)
        width = {net: TRACK_POWER if net in POWER else TRACK for net in spans}
        ty = {net: floors[index] + centres[lane] for net, lane in lane_of.items()}
        for net, pieces in spans.items():
            for x1, x2 in pieces:
                rect("m3", x1, ty[net] - width[net] / 2, x2, ty[net] + width[net] / 2)
                if net in POWER:
                    side = 0 if x1 < edges[net][0] else 1
                    via_array(edges[net][side], ty[net], TRUNK_POWER, TRACK_POWER)
                    ends.setdefault((net, side), []).append(ty[net])
            if net in plan.trunks:
                via_array(plan.trunks[net], ty[net], TRUNK, TRACK)
                ends.setdefault((net, None), []).append(ty[net])
            if net in PORTS and net not in labelled and net not in plan.trunks and net not in POWER:
                x1, x2 = pieces[0]
                label(net, "m3", x1 + 0.3, ty[net], 0.4, TRACK)
                labelled.add(net)
        landed = {}
        for net, x, y, _ in sorted(channel.pins, key=lambda pin: pin[1]):
            rect("m2", x - STUB / 2, y, x + STUB / 2, ty[net])
            near = landed.get(net)
            if near is not None and x - near < 0.6:
                # a second stub this close shares the via of the first
                rect("m2", near - PAD / 2, ty[net] - PAD / 2, x + PAD / 2, ty[net] + PAD / 2)
                continue
            landed[net] = x
            square("via2", x, ty[net], VIA)
            square("m2", x, ty[net], PAD)
            square("m3", x, ty[net], PAD)

    for (net, side), heights in sorted(ends.items(), key=lambda item: (item[0][0], str(item[0][1]))):
        wide = side is not None
        reach = (TRACK_POWER if wide else TRACK) / 2 + 0.1
        tx = edges[net][side] if wide else plan.trunks[net]
        tw = TRUNK_POWER if wide else TRUNK
        rect("m4", tx - tw / 2, min(heights) - reach, tx + tw / 2, max(heights) + reach)
        if net in PORTS and net not in labelled:
            label(net, "m4", tx, max(heights), tw, 2 * reach)
            labelled.add(net)
    return labelled


def via_array(x, y, w, h):
    """As many Via3 cuts as fit where a track crosses its trunk."""
    nx = max(1, int((w - 0.1 + 0.22) / 0.41))
    ny = max(1, int((h - 0.1 + 0.22) / 0.41))
    for i in range(nx):
        for j in range(ny):
            square("via3", x + (i - (nx - 1) / 2) * 0.42, y + (j - (ny - 1) / 2) * 0.42, VIA)


def account(rows):
    """Every device of the decks drawn once, with all its fingers. A miss is
    reported here by name and left for lvs to fail on."""
    fingers = {}
    for row in rows:
        for item in row.items:
            for owner in item.owners:
                if owner is not None:
                    fingers[owner] = fingers.get(owner, 0) + 1
    problems = []
    for name, dev in DEVICES.items():
        want = dev.ng if dev.kind in ("nmos", "pmos", "nmosHV", "pmosHV") else 1
        if fingers.get(name, 0) != want:
            problems.append(f"{name}: {fingers.get(name, 0)} of {want}")
    problems += [f"{name}: not in the decks" for name in fingers if name not in DEVICES]
    if problems:
        print("warning: drawn fingers differ from the decks, lvs will fail:\n  " + "\n  ".join(problems),
              file=sys.stderr)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"

    # first pass: rows at zero height, for the pins of each channel
    new_layout()
    rows = floorplan()
    account(rows)
    plan = Plan(rows)
    plan.collect([row.draw(0.0) for row in rows])
    plan.place_trunks()
    edges = plan.edges()
    plan.packs = [pack(channel, plan.trunks, edges) for channel in plan.channels]

    # heights: each channel, then the row above it
    floors, bases, y, towers = [], [], 0.0, []
    for index, row in enumerate(rows):
        y = round(y, 2)
        floors.append(y)
        y += lane_heights(plan.packs[index][2])[1]
        base = y + (row.high if row.flip else -row.low)
        base = round(base, 2)
        bases.append(base)
        for x1, x2, top_y in towers:
            if top_y > row.bottom(base) and x1 < row.right and row.left < x2:
                raise SystemExit(f"{row.name}: runs into a cap that rises from a row below")
        towers += [(x1, x2, base + high) for x1, x2, high in row.rising]
        y = row.top_edge(base)
    floors.append(round(y, 2))
    height = max([floors[-1] + lane_heights(plan.packs[-1][2])[1]] + [top_y for _, _, top_y in towers])

    # second pass: the drawing
    new_layout()
    rows = floorplan()
    plan.rows = rows
    plan.collect([row.draw(base) for row, base in zip(rows, bases)])
    labelled = wire(plan, bases, floors)

    # ports that reach no device in the core are brought out as labelled pads
    spare = [net for net in PORTS if net not in labelled]
    for k, net in enumerate(spare):
        x = (k - (len(spare) - 1) / 2) * 3.0
        rect("m3", x - 0.5, height + 0.3, x + 0.5, height + 0.6)
        label(net, "m3", x, height + 0.45, 1.0, 0.3)
    lonely = {}
    for channel in plan.channels:
        for net, x, y, _ in channel.pins:
            lonely.setdefault(net, []).append((round(x, 2), round(y, 2)))
    for net, places in lonely.items():
        if len(places) == 1 and net not in PORTS:
            print(f"warning: {net} has one pin, at {places[0]}")

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    box = top.dbbox()
    print(f"core: {box.width():.1f} x {box.height():.1f} um = {box.width() * box.height():.0f} um2, "
          f"{len(plan.trunks)} trunks, {out}")
    if spare:
        print("ports with no device: " + " ".join(spare))


# Floorplan, bottom to top. Left halves are given; their right halves are the
# mirror images, drawn from the partner devices.

def symmetric(left, centre=()):
    return list(left) + list(centre) + [item.mirrored() for item in reversed(left)]


def names(prefix):
    return [name for name in DEVICES if name.startswith(prefix)]


def chunks(items, count):
    size = len(items) // count
    if size * count != len(items):
        raise SystemExit(f"{len(items)} devices do not split into {count} equal rows")
    return [items[k * size:(k + 1) * size] for k in range(count)]


SINK_ROWS = 2        # rows of follower sinks a side


def floorplan():
    up, down = "up", "down"
    rows = []

    # follower sinks, one inner finger pair to two replica pairs, in two rows
    # sharing one channel
    inner, replica = names("xfpp.xmsink1_"), names("xfpp.xmsink2_")
    sink = device(inner[0])
    for index, (a, b) in enumerate(zip(chunks(inner, SINK_ROWS), chunks(replica, SINK_ROWS))):
        way = up if index % 2 == 0 else down
        pattern = ratio_pattern(len(a) // 2, len(b) // 2)
        sinks = interleave({"A": a, "B": b}, pattern, "s", {"strips": way})
        edge = dummy(sink.kind, sink.l, sink.finger, "vss")
        rows.append(Row(symmetric([edge, sinks, edge]), flip=index % 2 == 1, name="sinks"))

    # followers, with the level-shifter switches between the halves, where
    # the follower gates are tied
    inner, replica = names("xfpp.xminner"), names("xfpp.xmrep")
    follower = device(inner[0])
    followers = interleave({"A": inner, "B": replica}, ratio_pattern(len(inner) // 2, len(replica) // 2), "d",
                           {"strips": up}, gate_side="right")
    edge = dummy(follower.kind, follower.l, follower.finger, "vss")
    rows.append(Row(symmetric([edge, followers, edge, mos("xlsp.xsgn", {"strips": up}),
                               mos("xlsp.xkeep", {"strips": up})],
                              [mos("xlsp.xsgp", {"strips": up}), mos("xlsn.xsgp", {"strips": up}, first="d")]),
                    name="followers"))

    # level-shift caps side by side, gate plates down to the followers; the
    # common-mode sense caps and two decoupling caps are stacked at the ends
    sense = Cap("xcsp", ("top", "up", 0.35), ("bottom", "up", 0.8))
    level = Cap("xlsp.xcls", ("top", "down", 0.97), ("bottom", "up", 0.5))
    rows.append(Row([Column([Cap("xccm", ("top", "up", 0.62), ("bottom", "up", 0.28)), sense]), level,
                     level.mirrored(),
                     Column([Cap("xcmid", ("top", "up", 0.75), ("bottom", "up", 0.25)), sense.mirrored()],
                            mirror=True)],
                    gap=1.5, align="top", name="level caps", centre=(1, 2)))

    # second-stage loads, half in each of two rows that face one channel for
    # their gates; each row has room for the loads at twice their width
    first, second = split("xm13", 2, {"strips": down, "g": up}, gate_side="right")
    second.routes = {"strips": up, "g": down}
    rows.append(Row(symmetric([mos("xlsp.xsa", {"strips": down, "g": up}), first],
                              [mos("xs1.xn", {"strips": down, "g": up})]), flip=True, name="loads"))
    loads = symmetric([second], [mos("xmso.xn", {"strips": up}, first="d"), mos("xmon", {"strips": up}, first="d"),
                                 mos("xmnl", {"strips": up})])
    rows.append(Row([mos("xmpcd", {"strips": up})] + loads, name="loads", centre=(1, len(loads))))

    # second-stage drivers and the zero resistors
    rows.append(Row(symmetric([mos("xm11", {"strips": down, "g": up}, gate_side="right"),
                               Res("xrz1", {"a": up, "b": down})],
                              [mos("xmop", {"strips": down, "g": up}, first="d")]),
                    name="second stage pmos"))

    # Miller caps in the middle, decoupling and the level dividers beside them
    divider = 24.5
    miller = Cap("xcc1", ("top", "down", 0.9), ("top", "up", 0.9), ("bottom", "down", 0.2))
    rows.append(Row([Res("xr1", longest=divider), Res("xr2", longest=divider), Res("xr3", longest=divider),
                     Cap("xcvcm", ("top", "up", 0.5), ("bottom", "up", 0.1)), miller, miller.mirrored(),
                     Cap("xcvamp", ("top", "up", 0.5), ("bottom", "up", 0.9)),
                     Res("xr4", longest=divider), Res("xr5", longest=divider), Res("xrs", longest=divider),
                     Res("xrpl", longest=divider)], gap=1.5, align="top", name="miller",
                    centre=(4, 5)))

    # cascodes, boosters and their loads; the pmos cascodes sit under the
    # input pair, so that no fold stub rises where the pair's drains drop
    rows.append(Row(symmetric([Res("xrbln", {"a": up, "b": up}), mos("xmbn", {"strips": up}),
                               mos("xm5", {"d": down, "s": up, "g": up}, gate_side="right"),
                               mos("xm7", {"d": down, "s": up, "g": up})]),
                    flip=True, name="cascodes"))

    # folding sinks and the input pair, one common-centroid row; the fold
    # short sits beside the pair, balanced by an empty slot
    pair = interleave({"A": ["xm1"], "B": ["xm2"]}, common_centroid(device("xm1").ng // 2), "s",
                      {"d": down, "s": up, "g": up})
    short = mos("xmsh.xn", {"strips": down, "g": up}, first="d")
    folding = mos("xm3", {"d": down, "s": up, "g": up})
    hold = mos("xmhn", {"strips": down, "g": up})
    rows.append(Row([folding, short, hold, pair, hold.mirrored(), Space(short.extent()[1] - short.extent()[0]),
                     folding.mirrored()],
                    flip=True, name="fold"))

    # top current sources
    rows.append(Row(symmetric([mos("xm9", {"strips": down, "g": up}), mos("xm9c", {"strips": down, "g": up}),
                               mos("xm9t", {"strips": down, "g": up})],
                              [mos("xmsp.xp", {"strips": down, "g": up}, first="d")]), name="top sources"))

    # nmos bias and the common-mode error pairs, with the last two
    # decoupling caps at its ends; they rise beside the pmos bias row
    bias = symmetric([mos("xme1", {"strips": down}), mos("xms1", {"strips": down})],
                     [mos("xmnref", {"strips": down}), mos("xmet", {"strips": down}), mos("xmst", {"strips": down}),
                      mos("xmnpcd", {"strips": down}), mos("xmnf", {"strips": down}),
                      mos("xnand.xmn1", {"strips": down}), mos("xnand.xmn2", {"strips": down}),
                      mos("xinv.xmn", {"strips": down}), mos("xnor.xmn1", {"strips": down}),
                      mos("xnor.xmn2", {"strips": down})])
    rows.append(Row([Cap("xcs", ("top", "down", 0.9), ("bottom", "down", 0.8))] + bias +
                    [Cap("xcvgb", ("top", "down", 0.1), ("bottom", "down", 0.2))], name="nmos bias",
                    centre=(1, len(bias)), towers=(0, len(bias) + 1)))

    # pmos bias and hold logic
    rows.append(Row(symmetric([mos("xmd", {"strips": down, "g": up}), mos("xmsd", {"strips": down, "g": up})],
                              [mos("xmref", {"strips": down, "g": up}), mos("xmtail", {"strips": down, "g": up}),
                               mos("xmdf", {"strips": down, "g": up}), mos("xmpn", {"strips": down, "g": up}),
                               mos("xnand.xmp1", {"strips": down, "g": up}),
                               mos("xnand.xmp2", {"strips": down, "g": up}),
                               mos("xinv.xmp", {"strips": down, "g": up}),
                               mos("xnor.xmp1", {"strips": down, "g": up}),
                               mos("xnor.xmp2", {"strips": down, "g": up})]), flip=True, name="pmos bias"))
    return rows


if __name__ == "__main__":
    main()
