# Drawing pieces shared by the core's blocks
import json
import math
import os
import subprocess

import gdstk

from layout.sizes import DRAIN, GATE, RESISTORS, TRANSISTORS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
    "TV1": (125, 0), "TM1": (126, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIAS = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1"}

# via size, space and the enclosure that we keep on both metals
VIA_RULES = {"V1": (0.19, 0.29, 0.05), "V2": (0.19, 0.29, 0.05), "V3": (0.19, 0.29, 0.05),
             "V4": (0.19, 0.29, 0.05), "TV1": (0.42, 0.42, 0.42), "Cont": (0.16, 0.18, 0.07)}

# typical via and sheet resistances of the kit's Magic extraction deck (ohm, ohm a square)
VIA_OHM = {"V1": 9.0, "V2": 9.0, "V3": 9.0, "V4": 9.0, "TV1": 2.2}
SHEET_OHM = {"M1": 0.110, "M2": 0.088, "M3": 0.088, "M4": 0.088, "M5": 0.088, "TM1": 0.018}

GRID = 0.005
SPACE = 0.4         # between tracks of one side
TRACK = 0.8         # default track width
POLY_EXTENSION = 0.18
LEVEL = 0.5         # gate bar pitch
BAR = 0.30          # gate bar height


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def vias(self, via, x0, y0, x1, y1):
        """Fill a box with as many vias as fit, inside the enclosure."""
        size, space, enclosure = VIA_RULES[via]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        count = []
        for low, high in ((x0, x1), (y0, y1)):
            room = high - low - 2 * enclosure
            count.append(max(1, int((room - size) // (size + space) + 1 + 1e-6)))
        pitch = size + space
        start_x = (x0 + x1) / 2 - (count[0] * size + (count[0] - 1) * space) / 2
        start_y = (y0 + y1) / 2 - (count[1] * size + (count[1] - 1) * space) / 2
        for i in range(count[0]):
            for j in range(count[1]):
                vx = snap(start_x + i * pitch)
                vy = snap(start_y + j * pitch)
                self.rect(via, vx, vy, vx + size, vy + size)
        return count[0] * count[1]

    def stack(self, low, high, x0, y0, x1, y1):
        """Metals from low to high on one box, with via arrays between them."""
        first, last = METALS.index(low), METALS.index(high)
        vias = []
        for index in range(first, last + 1):
            self.rect(METALS[index], x0, y0, x1, y1)
            if index < last:
                vias.append(self.vias(VIAS[METALS[index]], x0, y0, x1, y1))
        return vias

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=25))


# PCells from the kit

def generate_pcells(requests):
    folder = os.path.join(BUILD, "pcells")
    os.makedirs(folder, exist_ok=True)
    request = os.path.join(folder, "request.json")
    with open(request, "w") as handle:
        json.dump(requests, handle, indent=1)
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set, the kit's PCells can't be generated")
    for old in os.listdir(folder):
        if old.endswith(".gds"):
            os.remove(os.path.join(folder, old))
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    script = os.path.join(ROOT, "layout", "pcells.py")
    subprocess.run(["klayout", "-zz", "-rd", f"request={request}", "-rd", f"folder={folder}", "-r", script],
                   check=True, env=environment, stdout=subprocess.DEVNULL)
    cells = {}
    for name in requests:
        source = gdstk.read_gds(os.path.join(folder, f"{name}.gds"))
        cell = next(cell for cell in source.cells if cell.name == name)
        # The PCells' texts name devices for KLayout's own LVS and would become net names.
        cell.remove(*cell.labels)
        cells[name] = cell
    return cells


def um(value):
    return f"{value:.4g}u"



# finger patterns

def units(device):
    """Units of two fingers that share a drain, and a single finger if the count is odd."""
    fingers = TRANSISTORS[device][2]
    return [(device, device)] * (fingers // 2), fingers % 2



def strips_of(sequence, left_single=None, right_single=None):
    fingers, strips = [], []
    if left_single:
        fingers.append(left_single)
        strips.append(DRAIN[left_single])
    strips.append("S")
    for first, second in sequence:
        assert DRAIN[first] == DRAIN[second]
        fingers += [first, second]
        strips += [DRAIN[first], "S"]
    if right_single:
        fingers.append(right_single)
        strips.append(DRAIN[right_single])
    return fingers, strips



def side_pattern(left, middle, right):
    """Three groups side by side, the outer two mirrored."""
    sequence = []
    for device in (left, middle, right):
        if device is not None:
            sequence += units(device)[0]
    assert middle is None or not units(middle)[1], f"{middle} needs an even finger count"
    return strips_of(sequence, left if units(left)[1] else None, right if units(right)[1] else None)


# one transistor row, its strips, gates and tracks

class Row:
    def __init__(self, name, fingers, strips, width, length, source, drain_side, gate_side,
                 widths=None, reach=None, order=None, strap=0.6, drain_reach=0.8, kind="nmos", layers=None, bus=True):
        self.name, self.fingers, self.strips = name, fingers, strips
        self.width, self.length, self.source = width, length, source
        self.pitch = length + 0.38
        self.drain_side, self.gate_side = drain_side, gate_side
        self.widths = widths or {}
        self.reach = reach or {}
        self.order = order or []
        self.size = 0.3 + len(fingers) * self.pitch
        self.strap_height = strap
        self.drain_reach = drain_reach
        self.kind = kind
        self.layers = layers or {}
        self.bus = bus

    def pcell(self):
        return [self.kind, {"w": um(self.width * len(self.fingers)), "l": um(self.length),
                            "ng": str(len(self.fingers))}]

    def strip_x(self, index):
        return self.x0 + 0.15 + index * self.pitch

    def gate_x(self, index):
        left = self.x0 + 0.34 + index * self.pitch
        return left, left + self.length

    def side_y(self, side, near, far):
        if side == "top":
            return self.y0 + self.width + near, self.y0 + self.width + far
        return self.y0 - far, self.y0 - near

    def draw(self, drawing, pcells, x_centre, y0):
        self.x0 = snap(x_centre - self.size / 2)
        self.y0 = snap(y0)
        drawing.cell.add(gdstk.Reference(pcells[self.name], (self.x0, self.y0)))
        width = self.width
        self.tracks, self.extent, self.gate_bus = {}, {}, {}

        # gate groups, consecutive fingers of one gate net
        groups = []
        for index, device in enumerate(self.fingers):
            net = GATE[device]
            if groups and groups[-1][0] == net and groups[-1][2] == index - 1:
                groups[-1][2] = index
            else:
                groups.append([net, index, index])

        # connections per side, net to the x of its stubs
        connections = {"top": {}, "bottom": {}}
        for index, net in enumerate(self.strips):
            if net != "S":
                side = self.drain_side[net]
                connections[side].setdefault(net, []).append(self.strip_x(index))

        # gate levels, nets whose ranges overlap get their own level
        levels = {}
        spans = {}
        for net, first, last in groups:
            low, high = self.gate_x(first)[0] - 0.4, self.gate_x(last)[1] + 0.4
            old = spans.get(net, (low, high))
            spans[net] = (min(old[0], low), max(old[1], high))
        for side in ("top", "bottom"):
            taken = []
            for net in [n for n in self.order if n in spans] + sorted(spans):
                if net in levels or self.gate_side.get(net) != side:
                    continue
                level = 0
                while any(l == level and not (spans[net][1] + 0.6 < s[0] or s[1] + 0.6 < spans[net][0])
                          for l, s in taken):
                    level += 1
                levels[net] = level
                taken.append((level, spans[net]))
        depth = {side: 0 for side in ("top", "bottom")}
        for net, level in levels.items():
            side = self.gate_side[net]
            depth[side] = max(depth[side], POLY_EXTENSION + (level + 1) * LEVEL)

        # gate stacks at free source strips along each gate bus, about 2 um apart
        claimed = set()
        stacks = {"top": {}, "bottom": {}}
        sources = [index for index, net in enumerate(self.strips) if net == "S"]
        patches = []
        if not self.bus:
            # Without a bus each gate group has its own contact patch and stub, at the
            # strip nearest its centre that has no stub of its own on that side.
            for net, first, last in groups:
                side = self.gate_side[net]
                free = [strip for strip in range(first, last + 2)
                        if (self.strips[strip] == "S" or self.drain_side[self.strips[strip]] != side)
                        and (strip, side) not in claimed]
                assert free, f"{self.name}: gate group of {net} at {first} has no free strip"
                strip = min(free, key=lambda s: (abs(s - (first + last + 1) / 2), s))
                claimed.add((strip, side))
                stacks[side].setdefault(net, []).append(self.strip_x(strip))
                patches.append((net, first, last, self.strip_x(strip)))
                connections[side].setdefault(net, [])
        for net in sorted(spans, key=lambda n: (self.order.index(n) if n in self.order else 99, n)):
            if not self.bus:
                break
            side = self.gate_side[net]
            chosen = []
            for strip in sources:
                x = self.strip_x(strip)
                if (strip, side) in claimed or not spans[net][0] + 0.3 < x < spans[net][1] - 0.3:
                    continue
                if chosen and x - chosen[-1] < 2.0:
                    continue
                claimed.add((strip, side))
                chosen.append(x)
            assert chosen, f"{self.name}: no source strip left for a gate contact of {net}"
            stacks[side][net] = chosen
            connections[side].setdefault(net, [])

        # tracks, nets whose ranges do not overlap share one
        start = {side: max(0.3, depth[side] - 0.1) for side in ("top", "bottom")}
        ranges = {}
        for side in ("top", "bottom"):
            for net, xs in connections[side].items():
                xs = xs + stacks[side].get(net, [])
                if not xs:
                    continue
                low, high = min(xs) - 0.5, max(xs) + 0.5
                # reach extends a track to a column or port, None leaves that end as drawn
                to_low, to_high = self.reach.get(net, (None, None))
                low = low if to_low is None else min(low, to_low)
                high = high if to_high is None else max(high, to_high)
                ranges[(side, net)] = (low, high)
        assignment = {}
        for side in ("top", "bottom"):
            nets = [n for n in self.order if (side, n) in ranges]
            nets += sorted(n for s, n in ranges if s == side and n not in nets)
            rows = []
            for net in nets:
                low, high = ranges[(side, net)]
                for index, members in enumerate(rows):
                    if all(high + 1.0 < ranges[(side, m)][0] or ranges[(side, m)][1] + 1.0 < low
                           for m in members):
                        members.append(net)
                        break
                else:
                    rows.append([net])
            near = start[side]
            for members in rows:
                thickness = max(self.widths.get(net, TRACK) for net in members)
                for net in members:
                    assignment[(side, net)] = (near, near + thickness)
                near += thickness + SPACE
            self.extent[side] = near - SPACE
        for (side, net), (near, far) in assignment.items():
            low, high = ranges[(side, net)]
            y_low, y_high = self.side_y(side, near, far)
            self.tracks.setdefault(net, []).append(drawing.rect(self.layers.get(net, "M3"), low, y_low, high, y_high))

        # source strips, to the strap over the active area
        half = min(self.strap_height / 2, width / 2 - 0.1)
        strap_low, strap_high = self.y0 + width / 2 - half, self.y0 + width / 2 + half
        # Metal2 pieces are 0.56 um tall at least, the kit's minimum Metal2 area.
        piece = max(half, 0.28)
        for index, net in enumerate(self.strips):
            x = self.strip_x(index)
            if net == "S":
                drawing.rect("M1", x - 0.13, strap_low, x + 0.13, strap_high)
                drawing.rect("M2", x - 0.13, self.y0 + width / 2 - piece, x + 0.13, self.y0 + width / 2 + piece)
                drawing.vias("V1", x - 0.13, strap_low, x + 0.13, strap_high)
                drawing.vias("V2", x - 0.13, strap_low, x + 0.13, strap_high)
        self.strap = drawing.rect("M3", self.x0, strap_low, self.x0 + self.size, strap_high)
        self.tracks.setdefault(self.source, []).append(self.strap)

        # drain strips, M2 stubs out to their tracks
        for index, net in enumerate(self.strips):
            if net == "S":
                continue
            x = self.strip_x(index)
            side = self.drain_side[net]
            near, far = assignment[(side, net)]
            # Vias sit at the strip's outer end only, so the drain metal stays narrow
            # beside the source strips and adds little coupling to them.
            reach = min(self.drain_reach, width - 0.1)
            if side == "top":
                low, high = self.y0 + width - 0.05 - reach, self.y0 + width - 0.05
            else:
                low, high = self.y0 + 0.05, self.y0 + 0.05 + reach
            drawing.rect("M1", x - 0.13, low, x + 0.13, high)
            drawing.vias("V1", x - 0.13, low, x + 0.13, high)
            track_low, track_high = self.side_y(side, near, far)
            if side == "top":
                drawing.rect("M2", x - 0.13, low, x + 0.13, track_high)
            else:
                drawing.rect("M2", x - 0.13, track_low, x + 0.13, high)
            if self.layers.get(net, "M3") == "M3":
                drawing.vias("V2", x - 0.13, track_low, x + 0.13, track_high)

        # gates, poly bars and M1 buses by level
        bars = {}
        for net, first, last in groups:
            side = self.gate_side[net]
            level = levels[net]
            bar_near = POLY_EXTENSION + level * LEVEL
            bar_low, bar_high = self.side_y(side, bar_near, bar_near + BAR)
            low, high = self.gate_x(first)[0], self.gate_x(last)[1]
            if high - low < BAR:
                grow = (BAR - (high - low)) / 2
                low, high = low - grow, high + grow
            for index in range(first, last + 1):
                gx0, gx1 = self.gate_x(index)
                finger_low, finger_high = self.side_y(side, POLY_EXTENSION - 0.01, bar_near + 0.01)
                if level:
                    drawing.rect("GatPoly", gx0, finger_low, gx1, finger_high)
            drawing.rect("GatPoly", low, bar_low, high, bar_high)
            if self.bus:
                drawing.vias("Cont", low, bar_low, high, bar_high)
            else:
                bars[first] = (low, high)
        for net, first, last, x in patches:
            side = self.gate_side[net]
            bar_near = POLY_EXTENSION + levels[net] * LEVEL
            bar_low, bar_high = self.side_y(side, bar_near, bar_near + BAR)
            patch_low, patch_high = self.side_y(side, bar_near + 0.02, bar_near + BAR - 0.02)
            low, high = bars[first]
            drawing.vias("Cont", max(low, x - 0.4), bar_low, min(high, x + 0.4), bar_high)
            drawing.rect("M1", x - 0.4, patch_low, x + 0.4, patch_high)
            near, far = assignment[(side, net)]
            track_low, track_high = self.side_y(side, near, far)
            drawing.vias("V1", x - 0.13, patch_low, x + 0.13, patch_high)
            drawing.rect("M2", x - 0.13, min(patch_low - 0.03, track_low), x + 0.13, max(patch_high + 0.03, track_high))
            if self.layers.get(net, "M3") == "M3":
                drawing.vias("V2", x - 0.13, track_low, x + 0.13, track_high)
        for net, level in levels.items():
            if not self.bus:
                break
            side = self.gate_side[net]
            bar_near = POLY_EXTENSION + level * LEVEL
            bus_low, bus_high = self.side_y(side, bar_near + 0.02, bar_near + BAR - 0.02)
            low, high = spans[net]
            low, high = low + 0.04, high - 0.04
            self.gate_bus[net] = drawing.rect("M1", low, bus_low, high, bus_high)
            if (side, net) not in assignment:
                continue
            near, far = assignment[(side, net)]
            track_low, track_high = self.side_y(side, near, far)
            for x in stacks[side].get(net, []):
                drawing.vias("V1", x - 0.13, bus_low, x + 0.13, bus_high)
                drawing.rect("M2", x - 0.13, min(bus_low - 0.03, track_low), x + 0.13, max(bus_high + 0.03, track_high))
                if self.layers.get(net, "M3") == "M3":
                    drawing.vias("V2", x - 0.13, track_low, x + 0.13, track_high)

        self.top = self.y0 + width + max(self.extent["top"], depth["top"])
        self.bottom = self.y0 - max(self.extent["bottom"], depth["bottom"])
        self.left, self.right = self.x0, self.x0 + self.size

    def measure(self, pcells):
        """Heights below and above the active area, from a draw into a scratch cell."""
        self.draw(Drawing(gdstk.Cell("scratch")), pcells, 0.0, 0.0)
        return -self.bottom, self.top



# placed PCells and their terminals

def boxes(cell, layer):
    number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


def place(drawing, cell, x, y, turn=0):
    """Place a cell, turned clockwise by quarter turns, and map its boxes to the top cell."""
    drawing.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=-turn * math.pi / 2))

    def mapped(box):
        x0, y0, x1, y1 = box
        if turn % 4 == 1:
            x0, y0, x1, y1 = y0, -x1, y1, -x0
        return (x + x0, y + y0, x + x1, y + y1)
    return mapped


def resistor(drawing, pcells, name, x, y, along_x):
    """A resistor body with its low corner at x, y, returning its two heads (low end first)."""
    cell = pcells[name]
    _, w, l = RESISTORS[name]
    if along_x:
        mapped = place(drawing, cell, x, y + w, turn=1)
    else:
        mapped = place(drawing, cell, x, y)
    heads = sorted((mapped(box) for box in boxes(cell, "M1")), key=lambda box: (box[0], box[1]))
    return heads[0], heads[-1]


def capacitor(drawing, pcells, name, x, y):
    """A MIM with its low corner at x, y, returning the top plate and the bottom plate."""
    cell = pcells[name]
    mapped = place(drawing, cell, x, y)
    return mapped(boxes(cell, "TM1")[0]), mapped(boxes(cell, "M5")[0])


def dummy(drawing, pcells, name, x0, y0, width, length, tie_y):
    """Two fingers beside a row end, gate, source and drain tied to the tie below."""
    pitch = length + 0.38
    drawing.cell.add(gdstk.Reference(pcells[name], (snap(x0), snap(y0))))
    strips = [x0 + 0.15 + i * pitch for i in range(3)]
    for x in strips:
        drawing.rect("M1", x - 0.08, y0 - 0.46, x + 0.08, y0 + 0.2)
    drawing.rect("GatPoly", x0 + 0.34, y0 - 0.48, x0 + 0.34 + pitch + length, y0 - 0.17)
    drawing.vias("Cont", x0 + 0.34, y0 - 0.48, x0 + 0.34 + pitch + length, y0 - 0.17)
    drawing.rect("M1", strips[0] - 0.08, y0 - 0.46, strips[2] + 0.08, y0 - 0.2)
    drawing.rect("M1", strips[1] - 0.15, tie_y, strips[1] + 0.15, y0 - 0.2)


def dummy_size(length):
    return 0.3 + 2 * (length + 0.38)


def dummy_name(kind, length):
    return f"dummy_{kind}_{length:g}".replace(".", "p")


def tie_name(kind, length):
    return f"tie_{kind}_{snap(length):g}".replace(".", "p")


def tie(drawing, pcells, x0, x1, y, kind="ptap1"):
    """Tie stripe from x0 to x1, returning its metal."""
    drawing.cell.add(gdstk.Reference(pcells[tie_name(kind, x1 - x0)], (snap(x0), snap(y))))
    if kind == "ptap1":
        return drawing.rect("M1", x0 + 0.23, y + 0.1, x1 - 0.23, y + 0.5)
    return drawing.rect("M1", x0 + 0.18, y + 0.08, x1 - 0.18, y + 0.92)


class Columns:
    """Vertical wires that pick up every track of their net that they cross."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.tracks = {}

    def add(self, net, box, layer="M3"):
        self.tracks.setdefault(net, []).append((layer, box))

    def add_row(self, row):
        for net, rects in row.tracks.items():
            for box in rects:
                self.add(net, box, row.layers.get(net, "M3") if box is not row.strap else "M3")

    def column(self, net, x, width, y0, y1, layer="M4"):
        x0, x1 = x - width / 2, x + width / 2
        self.drawing.rect(layer, x0, y0, x1, y1)
        for track_layer, (bx0, by0, bx1, by1) in self.tracks.get(net, []):
            low_x, high_x = max(x0, bx0), min(x1, bx1)
            low_y, high_y = max(y0, by0), min(y1, by1)
            if high_x - low_x >= 0.29 and high_y - low_y >= 0.29:
                self.drawing.stack(track_layer, layer, low_x, low_y, high_x, high_y)
        return (x0, y0, x1, y1)



def row_dummies(core, row, tie_y):
    """Dummies at both ends of a drawn row."""
    name = dummy_name(row.kind, row.length)
    for sign in (-1, 1):
        x0 = row.left - 0.6 - dummy_size(row.length) if sign < 0 else row.right + 0.6
        dummy(core.drawing, core.pcells, name, x0, row.y0, row.width, row.length, tie_y)
