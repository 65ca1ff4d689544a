# ------------------------------------------------------------------------------
# kq_core.py -- kq_core layout drawn with the kit's PCells
# ------------------------------------------------------------------------------

import argparse
import itertools
import math
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Layers and rules (nm)
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
LABEL  = 25

TRACK      = 600    # pitch of every Metal2 track and Metal3 spine
WIRE       = 300    # their width
STUB       = 160    # Metal1 stub width
VIA        = 190
PAD        = 290    # Metal1 around a Via1
PAD_STACK  = 390    # Metal3 and Metal4 pads of a stack (min area)
TAP_EVERY  = 14000  # substrate and well ties along a row (LU.a, LU.b at 20 um)
CHANNEL    = 500    # device edge to the first track
CAP_REACH  = 1500   # plate edge to the stacks of a lone MIM
CAP_DROP   = -1100  # their height, below the plate

# Cut size, lower and upper enclosure for each cut
CUT_RULES = {
    "Via1":    (190, 50, 50),
    "Via2":    (190, 50, 50),
    "Via3":    (190, 50, 50),
    "Via4":    (190, 50, 50),
    "TopVia1": (420, 100, 420),
    "TopVia2": (900, 500, 500),
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------


class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    def um(self, key, default=None):
        text = self.params.get(key)
        if text is None:
            if default is None:
                sys.exit(f"kq_core.py: {self.name} has no {key}")
            return default
        match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
        if not match:
            sys.exit(f"kq_core.py: cannot read {key}={text} of {self.name}")
        return float(match[1]) * (1 if match[2] else 1e6)

    def count(self, key):
        return int(self.params.get(key, "1"))


def read_subckt(path, name):
    """Instances of one .subckt, in file order, with continuation lines joined."""
    lines, inside, devices, ports = [], False, {}, None
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append(text.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            if "m" in params:
                sys.exit(f"kq_core.py: {words[0]} has m=; repeat the instance instead")
            devices[words[0]] = Device(words[0], nodes[:-1], nodes[-1], params)
    if ports is None:
        sys.exit(f"kq_core.py: no .subckt {name} in {path}")
    return ports, devices


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)

    def via(self, lower, upper, x, y):
        """Cuts from metal lower to metal upper at (x, y), with a pad on every metal between."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            need = [CUT_RULES[CUTS[level]][0] + 2 * CUT_RULES[CUTS[level]][1]] if level < last else []
            if level > first:
                need.append(CUT_RULES[CUTS[level - 1]][0] + 2 * CUT_RULES[CUTS[level - 1]][2])
            if first < level < last:
                need.append(620 if METALS[level] == "Metal5" else 1900 if METALS[level] == "TopMetal1" else PAD_STACK)
            self.square(METALS[level], x, y, max(need + [PAD]))
            if level < last:
                self.square(CUTS[level], x, y, CUT_RULES[CUTS[level]][0])

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, LABEL)).insert(pya.Text(text, x, y))

    def place(self, cell, x, y, mirror=False):
        trans = pya.Trans(2, True, x, y) if mirror else pya.Trans(0, False, x, y)  # mirror: x to -x
        self.cell.insert(pya.CellInstArray(cell.cell_index(), trans))


class Kit:
    """One PCell variant per parameter set, created one at a time."""

    def __init__(self, layout):
        self.layout, self.cells, self.plated = layout, {}, {}

    def get(self, name, **params):
        key = (name, *sorted(params.items()))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
            if cell is None or cell.bbox().empty():
                sys.exit(f"kq_core.py: the kit drew nothing for {name} {params}")
            self.cells[key] = cell
        return self.cells[key]

    def boxes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        return sorted((polygon.bbox() for polygon in region.each_merged()), key=lambda box: box.left)


def um(value):
    return f"{value:.4g}u"


def nm(value):
    return int(round(value * 1000))


# ------------------------------------------------------------------------------
# Row items
# ------------------------------------------------------------------------------
# Every item sits on y = 0. Its terminals reach a channel of tracks above
# (drains, sources, taps, resistor tops) or below (gates, resistor bottoms).


class Item:
    def __init__(self, kind, name, cell, width, top, bottom, terminals, mirror=False, decor=None, margin=0):
        self.kind, self.name, self.cell = kind, name, cell
        self.width, self.top, self.bottom, self.margin = width, top, bottom, margin
        self.terminals = terminals  # (net, x centre, y where the stub starts, "up" or "down")
        self.mirror, self.decor = mirror, decor or []
        self.x = 0


def mos_item(kit, device, nets, w, ng, mirror=False):
    kind = "pmos" if device.model == "sg13_lv_pmos" else "nmos"
    l = device.um("l")
    cell = kit.get(kind, w=um(w), l=um(l), ng=ng)
    width = kit.boxes(cell, "Activ")[0].right
    height = nm(w / ng)
    strips = [box for box in kit.boxes(cell, "Metal1") if box.height() >= height]
    gates = kit.boxes(cell, "GatPoly")
    drain, gate, source = nets
    terminals, decor = [], []
    for index, strip in enumerate(strips):
        centre = strip.center().x
        terminals.append((source if index % 2 == 0 else drain, width - centre if mirror else centre, height, "up"))
    for box in gates:
        x0, x1 = (width - box.right, width - box.left) if mirror else (box.left, box.right)
        centre = (x0 + x1) // 2
        if x1 - x0 >= 300:
            decor.append(("GatPoly", x0, -710, x1, -180))
            count = max(1, (x1 - x0 - 140 + 180) // 340)
            span = count * 160 + (count - 1) * 180
            first = centre - span // 2
            for n in range(count):
                decor.append(("Cont", first + n * 340, -640, first + n * 340 + 160, -480))
            decor.append(("Metal1", first - 50, -690, first + span + 50, -430))
        else:
            decor.append(("GatPoly", x0, -410, x1, -180))
            decor.append(("GatPoly", centre - 150, -710, centre + 150, -410))
            decor.append(("Cont", centre - 80, -640, centre + 80, -480))
            decor.append(("Metal1", centre - 130, -690, centre + 130, -430))
        terminals.append((gate, centre, -430, "down"))
    top = height + (310 if kind == "pmos" else 0)
    return Item(kind, device.name, cell, width, top, -710, terminals, mirror, decor)


def res_item(kit, name, nets, w, l):
    cell = kit.get("rppd", w=um(w), l=um(l), b=0)
    width, length = nm(w), nm(l)
    return Item("res", name, cell, width, length + 610, -610,
                [(nets[0], width // 2, -430, "down"), (nets[1], width // 2, length + 430, "up")], margin=200)


def cap_item(kit, device):
    """A lone cap_cmim with both plates brought down to Metal1 below its bottom edge."""
    w, l = device.um("w"), device.um("l")
    mim = kit.get("cmim", w=um(w), l=um(l))
    plate = mim.bbox()
    width, height = plate.width(), plate.height()
    if (w, l) not in kit.plated:
        cell = kit.layout.create_cell(f"kq_cmim_{nm(w)}x{nm(l)}")
        canvas = Canvas(kit.layout, cell)
        canvas.place(mim, -plate.left, -plate.bottom)

        # bottom plate: Metal5 tab down to a stack
        canvas.box("Metal5", CAP_REACH - 400, CAP_DROP - 300, CAP_REACH + 400, 0)
        canvas.via("Metal1", "Metal5", CAP_REACH, CAP_DROP)

        # top plate: TopMetal1 strap past the plate edge onto a TopVia1 and a
        # Metal5 island of its own, then a stack
        x = width - CAP_REACH
        canvas.box("TopMetal1", x - 820, CAP_DROP - 820, x + 820, -plate.bottom + 2000)
        canvas.via("Metal1", "TopMetal1", x, CAP_DROP)
        kit.plated[(w, l)] = cell
    top, bottom = device.nodes[:2]
    return Item("cap", device.name, kit.plated[(w, l)], width, height, CAP_DROP - 820,
                [(bottom, CAP_REACH, CAP_DROP, "down"), (top, width - CAP_REACH, CAP_DROP, "down")])


def tap_item(kit, kind, net):
    cell = kit.get(kind, w="1u", l="1u")
    return Item(kind, kind, cell, 1000, 1240 if kind == "ntap1" else 1000, -240, [(net, 500, 970, "up")])


def gap(left, right):
    kinds = {left.kind, right.kind}
    if "res" in kinds:
        return 1400
    if kinds & {"ptap1", "ntap1"}:
        return 900
    return 600


# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------


class Block:
    """A rectangle of rows with one channel of tracks above and one below each."""

    def __init__(self, canvas):
        self.canvas, self.rows = canvas, []

    def add_row(self, items, tap=None, kit=None, groups=()):
        if tap:
            items = with_taps(kit, items, tap, groups)
        x = 0
        for previous, item in zip([None, *items], items):
            if previous:
                x += gap(previous, item)
            x += item.margin
            item.x = x
            x += item.width
        self.rows.append(items)

    def draw(self, spine_x, ports, spine_at=None, bottom_margin=800):
        """Places the rows bottom up and returns {net: spine x}. Port spines run down to y = 0."""
        canvas, y, tracks = self.canvas, 0, []  # tracks: (net, y, [x ...])
        spines = {}
        for items in self.rows:
            down = ordered({t[0] for item in items for t in item.terminals if t[3] == "down"})
            up = ordered({t[0] for item in items for t in item.terminals if t[3] == "up"})
            low = min(item.bottom for item in items) - CHANNEL
            if tracks:
                y += CHANNEL + (len(down) - 1) * TRACK - low + 300
            else:
                y = -low + (len(down) - 1) * TRACK + bottom_margin
            base = y
            down_y = {net: base + low - n * TRACK for n, net in enumerate(down)}
            top = max(item.top for item in items) + CHANNEL
            up_y = {net: base + top + n * TRACK for n, net in enumerate(up)}
            points = {("down", net): [] for net in down} | {("up", net): [] for net in up}
            for item in items:
                canvas.place(item.cell, item.x + (item.width if item.mirror else 0), base, item.mirror)
                for layer, x0, y0, x1, y1 in item.decor:
                    canvas.box(layer, item.x + x0, base + y0, item.x + x1, base + y1)
                for net, cx, start, side in item.terminals:
                    x = item.x + cx
                    target = (down_y if side == "down" else up_y)[net]
                    canvas.box("Metal1", x - STUB // 2, base + start, x + STUB // 2, target)
                    points[(side, net)].append(x)
            self.wells(items, base)
            for (side, net), xs in points.items():
                tracks.append((net, (down_y if side == "down" else up_y)[net], xs))
            y = base + top + (len(up) - 1) * TRACK + 300

        # spines for nets on several channels and for ports
        uses = {}
        for net, _, _ in tracks:
            uses[net] = uses.get(net, 0) + 1
        spine_nets = ordered(net for net in uses if uses[net] > 1 or net in ports)
        spine_at = spine_at or {}
        for n, net in enumerate(net for net in spine_nets if net not in spine_at):
            spines[net] = spine_x - n * TRACK
        spines |= {net: x for net, x in spine_at.items() if net in spine_nets}
        for net, ty, xs in tracks:
            pads = merge_pads(xs)
            for x0, x1 in pads:
                canvas.box("Metal1", x0, ty - PAD // 2, x1, ty + PAD // 2)
            for x in xs:
                canvas.square("Via1", x, ty, VIA)
            ends = [min(xs) - 200, max(xs) + 200]
            if net in spines:
                ends += [spines[net] - 200, spines[net] + 200]
                canvas.square("Via2", spines[net], ty, VIA)
            canvas.box("Metal2", min(ends), ty - WIRE // 2, max(ends), ty + WIRE // 2)
        for net, x in spines.items():
            ys = [ty for name, ty, _ in tracks if name == net]
            low = 0 if net in ports else min(ys) - 200
            canvas.box("Metal3", x - WIRE // 2, low, x + WIRE // 2, max(ys) + 200)
        self.right = max(item.x + item.width for items in self.rows for item in items)
        return spines

    def wells(self, items, base):
        """NWell over every PMOS row, and one pSD run over neighbouring PMOS so no narrow gap is left."""
        pmos = [item for item in items if item.kind == "pmos"]
        if not pmos:
            return
        ends = [item for item in items if item.kind in ("pmos", "ntap1")]
        height = max(item.top for item in pmos)
        # The deck grows a buried layer 1 um inside every wide NWell. Each ntap1
        # draws its own, which must lie wholly inside that one (NBL.a), so the
        # well reaches 1.4 um past every tie.
        top = max(height + 100, 2500)
        self.canvas.box("NWell", ends[0].x - 1400, base - 1400, ends[-1].x + ends[-1].width + 1400, base + top)
        run = []
        for item in items + [None]:
            if item is not None and item.kind == "pmos":
                run.append(item)
                continue
            if run:
                top = max(r.top for r in run) - 310 + 300
                self.canvas.box("pSD", run[0].x - 180, base - 300, run[-1].x + run[-1].width + 180, base + top)
            run = []


def merge_pads(xs):
    pads = []
    for x in sorted(xs):
        if pads and x - PAD // 2 - pads[-1][1] < 400:
            pads[-1][1] = x + PAD // 2
        else:
            pads.append([x - PAD // 2, x + PAD // 2])
    return pads


# Track and spine order. xo takes the first and x+ the last, so that no output
# lies beside another. Next to each other, xo would couple in phase into x+ and
# in antiphase into x-, which unbalances A against B.
TRACK_ORDER = {"xo": (0,), "xp": (2,)}


def ordered(nets):
    return sorted(set(nets), key=lambda net: (TRACK_ORDER.get(net, (1,)), net))


def with_taps(kit, items, kind, groups=()):
    """Ties at both ends and every TAP_EVERY along the row. A tie inside a
    mirrored group, given as (first, last + 1) item indices, gets a twin at the
    mirror place, so that the group's centroids stay on its centre."""
    net = "vdd" if kind == "ntap1" else "vss"
    length = sum(item.width + 800 for item in items)
    count = max(1, math.ceil(length / TAP_EVERY))
    places = {math.floor(j * len(items) / count + 0.5) for j in range(count + 1)}
    for start, end in groups:
        places |= {start + end - place for place in places if start < place < end}
    result = []
    for index, item in enumerate(items + [None]):
        if index in places:
            result.append(tap_item(kit, kind, net))
        if item is not None:
            result.append(item)
    return result


# ------------------------------------------------------------------------------
# Matched groups
# ------------------------------------------------------------------------------


def interleave(counts):
    """An order of names in which each name's share stays even along the row."""
    total, placed, order = sum(counts.values()), {name: 0 for name in counts}, []
    for step in range(total):
        name = max(counts, key=lambda n: (counts[n] * (step + 1) / total - placed[n], counts[n]))
        placed[name] += 1
        order.append(name)
    return order


def mirrored_group(kit, devices, names, split, nets_of):
    """Single-finger pieces, the second half a mirror image of the first, so every centroid is the group's centre."""
    pieces, half = {}, {}
    for name in names:
        device = devices[name]
        count = device.count("ng") * split
        if count % 2:
            sys.exit(f"kq_core.py: {name} has {count} pieces, which cannot be mirrored about the group's centre")
        pieces[name] = device.um("w") / count
        half[name] = count // 2
    order = interleave(half)
    items = [mos_item(kit, devices[n], nets_of(n), pieces[n], 1) for n in order]
    items += [mos_item(kit, devices[n], nets_of(n), pieces[n], 1, mirror=True) for n in reversed(order)]
    return items


# ------------------------------------------------------------------------------
# Section placement
# ------------------------------------------------------------------------------
# One section is drawn once. Section A is placed as drawn and section B as its
# mirror image, so the two match by construction. Rows run bottom up; each
# group is ("single", names), ("mirror", names, pieces per finger), ("res", names)
# or ("cap", names). A "fold" group, ("fold", names, pieces per finger, rows),
# is a mirrored group laid row by row over rows of its own, so the upper half
# is the lower turned half a turn and each device is common-centroid in both
# directions.

SECTION_ROWS = [
    ("ptap1", [("single", ["XS0", "XS1", "XS2", "XS3", "XS4", "XS5"])]),
    ("ptap1", [("res", ["XRb", "XRz", "XRd", "XRta", "XRtb", "XRl"]), ("cap", ["XCap", "XCan"])]),
    ("ptap1", [("single", ["XMta"]), ("mirror", ["XMa", "XMb"], 1), ("single", ["XMtb", "XMb1"]),
               ("single", ["XMXk", "XMYk", "XMOk", "XMKc", "XMKd", "XMLc"])]),
    ("ptap1", [("single", ["XM1p"]), ("mirror", ["XM2p", "XM3p"], 2), ("single", ["XM4p", "XM1n"]),
               ("mirror", ["XM2n", "XM3n"], 2), ("single", ["XM4n"])]),
    ("ntap1", [("single", ["XMPp", "XMPb", "XMPk", "XMPl", "XMPn"]), ("mirror", ["XMPd", "XMPc"], 1)]),
    ("ptap1", [("fold", ["XMN1", "XMN2", "XMXn", "XMYn", "XMOn"], 2, 3)]),
    ("ntap1", [("fold", ["XML1", "XML2", "XMC1", "XMC2", "XMXp", "XMYp", "XMOp"], 2, 3)]),
]

# Section nets that leave the section cell
SECTION_PORTS = ["pin", "nin", "xp", "xn", "xo", "vref", "vctl", "bias", "vdd", "vss",
                 "b0", "b1", "b2", "b3", "b4", "b5", "code0", "code1", "code2", "code3", "code4", "code5"]

# Fixed C units of kq_allpass, which go to the shared array. Any other
# cap_cmim of the section is drawn in the section.
FIXED_UNIT = r"XC_\d+"


def section_devices(allpass, bank):
    """Devices of one section with section nets; XR and the fixed C units go to the shared arrays."""
    devices = {}
    for name, device in allpass.items():
        if not re.fullmatch(r"XR\d*", name) and not re.fullmatch(FIXED_UNIT, name):
            devices[name] = device
    rename = {"top": "in", "bot": "nin"}
    for name, device in bank.items():
        if device.model != "cap_cmim":
            devices[name] = Device(name, [rename.get(n, n) for n in device.nodes], device.model, device.params)
    return devices


def check_bodies(devices):
    for device in devices.values():
        if device.model == "cap_cmim":
            continue
        body = device.nodes[3] if device.model.startswith("sg13_lv") else device.nodes[2]
        wanted = "vdd" if device.model == "sg13_lv_pmos" else "vss"
        if body != wanted:
            sys.exit(f"kq_core.py: {device.name} has its body on {body}; the drawing ties it to {wanted}")


def draw_section(layout, kit, devices, placed):
    cell = layout.create_cell("kq_section")
    canvas = Canvas(layout, cell)
    block = Block(canvas)
    for tap, groups in SECTION_ROWS:
        items, mirrored = [], []
        for group in groups:
            kind, names = group[0], group[1]
            missing = [name for name in names if name not in devices]
            if missing:
                sys.exit(f"kq_core.py: the placement names {', '.join(missing)}, which the netlists do not hold")
            if kind == "single":
                for name in names:
                    device = devices[name]
                    items.append(mos_item(kit, device, device.nodes[:3], device.um("w"), device.count("ng")))
            elif kind in ("mirror", "fold"):
                first = len(items)
                items += mirrored_group(kit, devices, names, group[2], lambda n: devices[n].nodes[:3])
                mirrored.append((first, len(items)))
            elif kind == "cap":
                for name in names:
                    if devices[name].model != "cap_cmim":
                        sys.exit(f"kq_core.py: {name} is placed as a capacitor but is a {devices[name].model}")
                    items.append(cap_item(kit, devices[name]))
            else:
                for name in names:
                    device = devices[name]
                    items.append(res_item(kit, name, device.nodes[:2], device.um("w"), device.um("l")))
            placed.update(names)
        folds = [group for group in groups if group[0] == "fold"]
        if folds:
            if len(groups) != 1:
                sys.exit("kq_core.py: a folded group must have its rows to itself")
            count = folds[0][3]
            if len(items) % count:
                sys.exit(f"kq_core.py: {len(items)} pieces of {', '.join(folds[0][1])} do not fill {count} equal rows")
            size = len(items) // count
            for row in range(count):
                block.add_row(items[row * size:(row + 1) * size], tap, kit, [(0, size)])
        else:
            block.add_row(items, tap, kit, mirrored)
    spines = block.draw(-1500, set(SECTION_PORTS))
    return cell, block, spines


# ------------------------------------------------------------------------------
# Interdigitated R of both sections
# ------------------------------------------------------------------------------


def chain(allpass):
    """The XR segments in order from in to pin, each with its two nets."""
    segments = {name: d for name, d in allpass.items() if re.fullmatch(r"XR\d*", name)}
    order, net = [], "in"
    while segments:
        step = next((d for d in segments.values() if net in d.nodes[:2]), None)
        if step is None:
            sys.exit(f"kq_core.py: the XR segments do not run from in to pin ({', '.join(segments)} left at {net})")
        far = step.nodes[1] if step.nodes[0] == net else step.nodes[0]
        order.append((step, net, far))
        del segments[step.name]
        net = far
    if net != "pin":
        sys.exit(f"kq_core.py: the XR chain ends at {net}, not pin")
    return order


def resistor_array(layout, kit, canvas, allpass, placed, x_centre, y_base):
    order = chain(allpass)
    count = len(order)
    if count % 2:
        sys.exit(f"kq_core.py: XR has {count} segments; an even count keeps both of its ends at the bottom")
    half = ("ABBA" * count)[:count]
    pattern = half + "".join("B" if c == "A" else "A" for c in reversed(half))
    positions = {side: [i for i, c in enumerate(pattern) if c == side] for side in "AB"}
    if abs(sum(positions["A"]) - sum(positions["B"])) > 0:
        sys.exit("kq_core.py: the R pattern is not common-centroid")
    slots = [None] * (2 * count)
    for side, prefix in (("A", "a_"), ("B", "b_")):
        where = positions[side] if side == "A" else [2 * count - 1 - p for p in positions["A"]]
        for k, (device, near, far) in enumerate(order):
            bottom, top = (near, far) if k % 2 == 0 else (far, near)
            slots[where[k]] = (prefix + bottom, prefix + top, device)
    cell = layout.create_cell("kq_resistors")
    local = Canvas(layout, cell)
    block = Block(local)
    items = []
    w, l = order[0][0].um("w"), order[0][0].um("l")
    for device, _, _ in order:
        if (device.um("w"), device.um("l")) != (w, l):
            sys.exit(f"kq_core.py: {device.name} differs from the other XR segments; interdigitation needs equal ones")
    items.append(res_item(kit, "dummy", ["vss", "vss"], w, l))
    for bottom, top, device in slots:
        items.append(res_item(kit, device.name, [bottom, top], w, l))
    items.append(res_item(kit, "dummy", ["vss", "vss"], w, l))
    block.add_row(items)
    width = block.rows[0][-1].x + block.rows[0][-1].width
    middle = width // 2
    spine_at = {"a_in": middle - 1500, "a_pin": middle - 900, "vss": middle, "b_pin": middle + 900, "b_in": middle + 1500}
    spines = block.draw(0, set(spine_at), spine_at)
    placed.update(device.name for device, _, _ in order)
    canvas.place(cell, x_centre - middle, y_base)
    return {net: x_centre - middle + x for net, x in spines.items()}


# ------------------------------------------------------------------------------
# Common-centroid capacitor array
# ------------------------------------------------------------------------------
# Sixteen active columns in the order ABBAABBA BAABBAAB, so section B is the
# mirror image of section A and both centroids sit on the centre. Columns
# {0, 7, 9, 14} and {3, 4, 10, 13} each have their centroid on the centre, so
# a weight made of those columns on rows placed evenly about the middle row is
# centred exactly. The two smallest weights take the cells nearest the centre.

PATTERN = "ABBAABBABAABBAAB"
QUADS   = [(0, 7, 9, 14), (3, 4, 10, 13)]
PLATE   = 8500   # Metal5 plate of one 7.3 um unit
ROW_GAP = 700
MID_GAP = 700

# Every femtofarad on an open switch's bottom plate adds to C, so the column
# tracks and the buses of the bank nets are spaced well apart.
COLUMN_TRACK = 1800
BUS_TRACK    = 1200


def assign_units(fixed, weights):
    """{(column, row): bottom net or None for a spare} for section A; weights is {net: units}."""
    columns = [c for c, side in enumerate(PATTERN) if side == "A"]
    total = fixed + sum(weights.values())
    rows = math.ceil(total / len(columns)) | 1  # odd, so the middle row holds centred quadruples
    centre = ((len(PATTERN) - 1) / 2, (rows - 1) / 2)
    free = {(c, r) for c in columns for r in range(rows)}

    def distance(cell):
        return math.hypot((cell[0] - centre[0]) * 1.5, cell[1] - centre[1])

    orbits = []
    for r in range(rows // 2):
        for quad in QUADS:
            orbits.append({(c, rr) for c in quad for rr in (r, rows - 1 - r)})
    if rows % 2:
        for quad in QUADS:
            orbits.append({(c, rows // 2) for c in quad})
    orbits.sort(key=lambda orbit: (sum(map(distance, orbit)) / len(orbit), len(orbit)))
    given = {}
    for net, count in sorted(weights.items(), key=lambda item: item[1]):
        chosen = []
        if count >= 4:
            for orbit in orbits:
                if orbit <= free and len(orbit) <= count - len(chosen):
                    chosen += sorted(orbit)
                    free -= orbit
                if len(chosen) == count:
                    break
        if len(chosen) < count:
            nearest = sorted(free, key=lambda cell: (distance(cell), cell[1] < centre[1], cell))
            extra = nearest[:count - len(chosen)]
            chosen += extra
            free -= set(extra)
        for cell in chosen:
            given[cell] = net
    # Spares go in pairs about the middle row on the outer rows, chosen so that
    # what is left for the fixed C keeps its centroid on the centre.
    spares = len(free) - fixed
    if spares < 0:
        sys.exit(f"kq_core.py: the array holds {len(free)} cells for {fixed} fixed units")
    pairs = [((c, r), (c, rows - 1 - r)) for r in range(rows // 2) for c in columns
             if (c, r) in free and (c, rows - 1 - r) in free]
    pairs.sort(key=lambda pair: (-distance(pair[0]), pair[0]))
    pairs = pairs[:max(spares, 2 * len(columns))]
    offset = sum(c - centre[0] for c, _ in free)
    best = min(itertools.combinations(pairs, spares // 2),
               key=lambda chosen: (abs(2 * sum(p[0][0] - centre[0] for p in chosen) - offset),
                                   -sum(distance(p[0]) for p in chosen)))
    chosen = [cell for pair in best for cell in pair]
    if spares % 2:
        chosen += sorted(free - set(chosen), key=lambda cell: (-distance(cell), cell))[:1]
    for cell in chosen:
        given[cell] = None
        free.discard(cell)
    for cell in free:
        given[cell] = "nin"
    return given, rows


def capacitor_array(canvas, kit, units, rows, top_y):
    """Draws the array with its top ring row's plates ending at top_y. Returns column edges, row origins and tracks."""
    cell = kit.get("cmim", w="7.3u", l="7.3u")
    columns = len(PATTERN)
    half = columns // 2

    # column tracks: bottom nets of each column, the same order on both sides
    nets_in = {}
    for (c, r), net in units.items():
        if net:
            nets_in.setdefault(c, set()).add(net.split("_")[-1])
    tracks = max(len(v) for v in nets_in.values())
    gap_width = COLUMN_TRACK * tracks + 1400
    left = {}
    x = -MID_GAP // 2 - PLATE
    for c in range(half - 1, -1, -1):
        left[c] = x
        x -= gap_width + PLATE
    left[-1] = x
    for c in list(left):
        left[columns - 1 - c] = -left[c] - PLATE
    pitch = PLATE + ROW_GAP
    bottom = top_y - (rows + 2) * pitch + ROW_GAP

    def row_y(r):
        return bottom + (r + 1) * pitch

    # units and dummies
    ring = [(c, r) for c in range(-1, columns + 1) for r in range(-1, rows + 1) if c in (-1, columns) or r in (-1, rows)]
    for (c, r) in [*units, *ring]:
        canvas.place(cell, left[c] + 600, row_y(r) + 600)
    dummies = ring + [place for place, net in units.items() if net is None]
    for c, r in dummies:
        side = "left" if c < half else "right"
        if r in (-1, rows) and c not in (-1, columns):
            side = "down" if r == -1 else "up"
        short(canvas, left[c], row_y(r), side)
    for (c, r), (c2, r2) in zip(ring_order(columns, rows), ring_order(columns, rows)[1:]):
        strap(canvas, left, row_y, (c, r), (c2, r2))

    # Spares join the ring through their neighbours. A shorted spare left on
    # its own is a net of capacitors alone, which leaves ngspice's operating
    # point singular.
    for one, other in spare_links(ring, [place for place, net in units.items() if net is None]):
        strap(canvas, left, row_y, one, other)

    # bottom plates to column tracks
    track_x, track_low = {}, {}
    for (c, r), net in sorted(units.items()):
        if not net:
            continue
        order = sorted(nets_in[c])
        k = order.index(net.split("_")[-1])
        edge = left[c] if c < half else left[c] + PLATE
        sign = -1 if c < half else 1
        x = edge + sign * (TRACK + k * COLUMN_TRACK)
        y = row_y(r) + PLATE // 2
        canvas.box("Metal5", edge, y - 500, x + sign * 200, y + 500)
        canvas.via("Metal4", "Metal5", x, y)
        track_x[(c, net)] = x
        track_low[(c, net)] = min(track_low.get((c, net), y), y)
    return left, row_y, track_x, track_low


def spare_links(ring, spares):
    """(parent, spare) pairs that tie every spare to the ring by the shortest chain, upright links first."""
    depth = {cell: 0 for cell in ring}
    frontier, left = list(ring), set(spares)
    while frontier and left:
        reached = [cell for cell in sorted(left)
                   if any((cell[0] + dc, cell[1] + dr) in frontier for dc, dr in ((0, 1), (0, -1), (1, 0), (-1, 0)))]
        for cell in reached:
            depth[cell] = depth[frontier[0]] + 1
        left -= set(reached)
        frontier = reached
    if left:
        sys.exit(f"kq_core.py: spare cells {sorted(left)} touch neither the ring nor another spare")
    links = []
    for c, r in spares:
        for dc, dr in ((0, 1), (0, -1), (1, 0), (-1, 0)):
            parent = (c + dc, r + dr)
            if depth.get(parent) == depth[(c, r)] - 1:
                links.append((parent, (c, r)))
                break
    return links


def ring_order(columns, rows):
    path = [(-1, r) for r in range(-1, rows + 1)]
    path += [(c, rows) for c in range(0, columns + 1)]
    path += [(columns, r) for r in range(rows - 1, -2, -1)]
    path += [(c, -1) for c in range(columns - 1, -1, -1)]
    return path


def strap(canvas, left, row_y, one, other):
    (c, r), (c2, r2) = one, other
    if r == r2:
        x0, x1 = sorted([left[c], left[c2]])
        y = row_y(r) + PLATE // 2
        canvas.box("Metal5", x0 + PLATE, y - 1000, x1, y + 1000)
    else:
        x = left[c] + PLATE // 2
        y0, y1 = sorted([row_y(r), row_y(r2)])
        canvas.box("Metal5", x - 1000, y0 + PLATE, x + 1000, y1)


def short(canvas, x0, y0, side):
    """Top plate to bottom plate of a dummy, through a TopVia1 beside its MIM."""
    cx, cy = x0 + PLATE // 2, y0 + PLATE // 2
    reach = 900
    if side in ("left", "right"):
        sign = -1 if side == "left" else 1
        edge = x0 if side == "left" else x0 + PLATE
        via_x = edge + sign * (reach - 310)
        canvas.box("Metal5", edge, cy - 1150, edge + sign * reach, cy + 1150)
        canvas.box("TopMetal1", cx, cy - 820, via_x + sign * 640, cy + 820)
        canvas.square("TopVia1", via_x, cy, 420)
    else:
        sign = -1 if side == "down" else 1
        edge = y0 if side == "down" else y0 + PLATE
        via_y = edge + sign * (reach - 310)
        canvas.box("Metal5", cx - 1150, edge, cx + 1150, edge + sign * reach)
        canvas.box("TopMetal1", cx - 820, cy, cx + 820, via_y + sign * 640)
        canvas.square("TopVia1", cx, via_y, 420)


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

OUTPUTS = ["xp", "xn", "xo"]


def sections_of(core, allpass_ports, bank_ports):
    """For each kq_allpass of the core, in order, {section net: core net} with its trim bank joined."""
    sections = []
    for name, device in core.items():
        if device.model == "kq_allpass":
            nets = dict(zip(allpass_ports, device.nodes))
            sections.append((name, nets))
    if len(sections) != 2:
        sys.exit(f"kq_core.py: the core holds {len(sections)} kq_allpass; the drawing has two mirrored sections")
    used = {name for name, _ in sections}
    for name, nets in sections:
        bank = next((d for d in core.values() if d.model == "kq_trim_bank" and d.nodes[0] == nets["in"]), None)
        if bank is None:
            sys.exit(f"kq_core.py: no kq_trim_bank sits on {nets['in']} beside {name}")
        for port, net in zip(bank_ports, bank.nodes):
            local = {"top": "in", "bot": "nin"}.get(port, port)
            if local in nets and nets[local] != net:
                sys.exit(f"kq_core.py: {bank.name} joins {port} to {net}, but {name} has {local} on {nets[local]}")
            nets.setdefault(local, net)
        for k in range(6):
            nets[f"b{k}"] = f"{bank.name.lower()}_b{k}"
        used.add(bank.name)
    others = [name for name in core if name not in used]
    if others:
        sys.exit(f"kq_core.py: the drawing places no {', '.join(others)} of kq_core")
    return sections


def build(gds_path):
    allpass_ports, allpass = read_subckt(ROOT / "cells/kq_allpass.spice", "kq_allpass")
    bank_ports, bank = read_subckt(ROOT / "cells/kq_trim_bank.spice", "kq_trim_bank")
    core_ports, core = read_subckt(ROOT / "cells/kq_core.spice", "kq_core")
    (name_a, nets_a), (name_b, nets_b) = sections_of(core, allpass_ports, bank_ports)

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    kit = Kit(layout)
    top = layout.create_cell("kq_core")
    canvas = Canvas(layout, top)
    placed = set()

    # sections
    devices = section_devices(allpass, bank)
    check_bodies(devices)
    section, block, spines = draw_section(layout, kit, devices, placed)
    drops = []  # (net, x, kind)

    # resistors
    r_spines = resistor_array(layout, kit, canvas, allpass, placed, 0, 0)
    for net, x in r_spines.items():
        core_net = {"a_in": nets_a["in"], "a_pin": nets_a["pin"], "b_in": nets_b["in"], "b_pin": nets_b["pin"]}.get(net, net)
        drops.append((core_net, x, "spine"))

    # capacitor units of section A, mirrored for B
    fixed = [d for name, d in allpass.items() if re.fullmatch(FIXED_UNIT, name)]
    units = [d for d in bank.values() if d.model == "cap_cmim"]
    for device in fixed + units:
        if device.model != "cap_cmim":
            sys.exit(f"kq_core.py: {device.name} is a {device.model}; the array holds cap_cmim units only")
        if (device.um("w"), device.um("l")) != (7.3, 7.3):
            sys.exit(f"kq_core.py: {device.name} is no 7.3 um unit; the array holds equal units only")
    if any(d.nodes[:2] != ["in", "nin"] for d in fixed):
        sys.exit("kq_core.py: every fixed unit must sit from in to nin")
    weights = {}
    for device in units:
        weights[device.nodes[1]] = weights.get(device.nodes[1], 0) + 1
    placed.update(d.name for d in fixed + units)
    given, rows = assign_units(len(fixed), weights)
    cells = {}
    for (c, r), local in given.items():
        cells[(c, r)] = nets_a[local] if local else None
        cells[(len(PATTERN) - 1 - c, r)] = nets_b[local] if local else None

    # buses between the sections and the array
    shared = ["vdd", "vss", "vref", "vctl", "bias"] + [f"code{k}" for k in range(5, -1, -1)]
    own = [nets[key] for nets in (nets_a, nets_b) for key in ["in", "pin", "nin"] + [f"b{k}" for k in range(6)]]
    bus_nets = [nets_a[n] for n in shared] + own
    probed = [nets[key] for nets in (nets_a, nets_b) for key in ("pin", "nin")]  # read by section_ac
    bus_y = {net: -900 - k * BUS_TRACK for k, net in enumerate(bus_nets)}
    lowest = min(bus_y.values())
    tm_b = lowest - 3500
    tm_a = tm_b - 4000
    left, row_y, track_x, track_low = capacitor_array(canvas, kit, cells, rows, tm_a - 5000)

    # column tracks up to their buses
    for (c, net), x in track_x.items():
        canvas.box("Metal4", x - 100, track_low[(c, net)] - 300, x + 100, bus_y[net] + 200)
        canvas.via("Metal2", "Metal4", x, bus_y[net])
        drops.append((net, x, "track"))

    # top plates: TopMetal2 per column onto a TopMetal1 bus per section
    columns = len(PATTERN)
    ends = {nets_a["in"]: [], nets_b["in"]: []}
    for c in range(columns):
        members = [r for r in range(rows) if cells.get((c, r))]
        net = nets_a["in"] if PATTERN[c] == "A" else nets_b["in"]
        bus = tm_a if PATTERN[c] == "A" else tm_b
        x = left[c] + PLATE // 2
        canvas.box("TopMetal2", x - 1000, row_y(0) + PLATE // 2 - 1000, x + 1000, bus + 1000)
        for r in members:
            canvas.square("TopVia2", x, row_y(r) + PLATE // 2, 900)
        canvas.square("TopVia2", x, bus, 900)
        ends[net].append(x)
    riser_a = left[-1] - 6000
    riser_b = left[columns] + PLATE + 6000
    for net, bus, riser in ((nets_a["in"], tm_a, riser_a), (nets_b["in"], tm_b, riser_b)):
        xs = ends[net] + [riser]
        canvas.box("TopMetal1", min(xs) - 1000, bus - 1000, max(xs) + 1000, bus + 1000)
        canvas.via("Metal3", "TopMetal1", riser, bus)
        canvas.box("Metal3", riser - WIRE // 2, bus, riser + WIRE // 2, bus_y[net] + 200)
        canvas.square("Via2", riser, bus_y[net], VIA)
        drops.append((net, riser, "riser"))

    # dummy ring to vss at its two top corners
    for c, sign in ((-1, -1), (columns, 1)):
        edge = left[c] if sign < 0 else left[c] + PLATE
        y = row_y(rows) + PLATE - 900
        x = edge + sign * 3000
        canvas.box("Metal5", edge, y - 500, x + sign * 400, y + 500)
        canvas.via("Metal3", "Metal5", x, y)
        canvas.box("Metal3", x - WIRE // 2, y, x + WIRE // 2, bus_y["vss"] + 200)
        canvas.square("Via2", x, bus_y["vss"], VIA)
        drops.append(("vss", x, "riser"))

    # sections, with their spines outside the array so that no spine meets a column track's stack
    x_a = min(-18000 - block.right, riser_a - 1500)
    canvas.place(section, x_a, 0)
    canvas.place(section, -x_a, 0, mirror=True)
    for local, x in spines.items():
        if local not in SECTION_PORTS:
            continue
        for nets, at in ((nets_a, x_a + x), (nets_b, -(x_a + x))):
            if local in OUTPUTS:
                canvas.label("Metal3", nets[local], at, 300)
            else:
                drops.append((nets[local], at, "spine"))

    # spine drops and the buses themselves
    for net, x, kind in drops:
        if kind == "spine":
            canvas.box("Metal3", x - WIRE // 2, bus_y[net] - 200, x + WIRE // 2, 200)
            canvas.square("Via2", x, bus_y[net], VIA)
    for net, y in bus_y.items():
        xs = [x for name, x, _ in drops if name == net]
        if len(xs) < 2:
            sys.exit(f"kq_core.py: the bus of {net} reaches fewer than two places")
        canvas.box("Metal2", min(xs) - 200, y - WIRE // 2, max(xs) + 200, y + WIRE // 2)
        if net in core_ports or net in probed:
            canvas.label("Metal2", net, min(xs), y)

    # every device of the netlists must be placed
    wanted = set(allpass) | set(bank)
    missing = sorted(wanted - placed)
    if missing:
        sys.exit(f"kq_core.py: the drawing does not place {', '.join(missing)}")

    top.flatten(True)
    layout.cleanup()
    os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
    layout.write(str(gds_path))
    return layout, top


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------


def picture(gds_path, png_path, caption):
    layout = pya.Layout()
    layout.read(str(gds_path))
    top = layout.top_cell()
    box = top.bbox()
    height = box.height() // 30
    text = pya.TextGenerator.default_generator().text(caption, layout.dbu, height * layout.dbu)
    text.move(box.left, box.bottom - 2 * height)
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(text)
    scratch = Path(png_path).with_suffix(".caption.gds")
    layout.write(str(scratch))
    view = pya.LayoutView()
    view.load_layout(str(scratch))
    props = KIT.parent / "tech/sg13g2.lyp"
    if props.exists():
        view.load_layer_props(str(props))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(str(png_path), 900, 900)
    scratch.unlink()


def main():
    parser = argparse.ArgumentParser(description="Draws kq_core from the kit's PCells")
    parser.add_argument("--gds", default="build/layout/kq_core.gds")
    parser.add_argument("--png", default="")
    args = parser.parse_args()
    build(args.gds)
    if args.png:
        picture(args.gds, args.png, "kq_core, make layout")


if __name__ == "__main__":
    main()
