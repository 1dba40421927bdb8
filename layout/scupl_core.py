#!/usr/bin/env python3
# SCUPL core layout, kit PCells placed and wired by hand
import argparse
import json
import math
import os
import subprocess

import gdstk

# device sizes, as in the core's netlists: transistor width, length and fingers,
# cmim width and length, resistor width and length (um)
SIZES = {
    "pair_p": ("nmos", 50, 0.13, 25),
    "pair_n": ("nmos", 50, 0.13, 25),
    "run": ("nmos", 120, 0.13, 60),
    "idle": ("nmos", 60, 0.13, 30),
    "dummy": ("nmos", 60, 0.13, 30),
    "diode": ("nmos", 12, 0.5, 6),
    "tail": ("nmos", 92, 0.5, 46),
    "driver_tail": ("nmos", 32, 0.5, 16),
    "bleed": ("nmos", 2, 0.5, 1),
    "ptat_diode": ("nmos", 6, 1.5, 3),
    "tail_ptat": ("nmos", 112, 1.5, 56),
    "driver_tail_ptat": ("nmos", 40, 1.5, 20),
    "ratio": ("nmos", 6, 0.5, 3),
    "ratio_load": ("pmos", 8, 1.0, 2),
    "ratio_copy": ("pmos", 8, 1.0, 2),
    "drive_p": ("nmos", 12, 0.13, 6),
    "drive_n": ("nmos", 12, 0.13, 6),
    "tank": ("cmim", 4.25, 4.25),          # the trim of fc
    "tap_p": ("cmim", 8.4, 8.4),
    "tap_n": ("cmim", 8.4, 8.4),
    "hold": ("cmim", 12, 12),
    "bias_cap": ("cmim", 13, 13),
    "ptat_cap": ("cmim", 13, 13),
    "damper_p": ("rsil", 4, 1.0),
    "damper_n": ("rsil", 4, 1.0),
    "sense": ("rsil", 0.5, 71),
    "ratio_r": ("rppd", 1, 7.2),
    "bias_p": ("rppd", 0.5, 38),
    "bias_n": ("rppd", 0.5, 38),
    "load_p": ("rppd", 2, 2.8),
    "load_n": ("rppd", 2, 2.8),
}

# nets of each transistor, source apart
DRAIN = {
    "pair_p": "tp", "pair_n": "tn", "run": "source", "idle": "tp", "dummy": "tn",
    "diode": "bias", "tail": "tail", "driver_tail": "dsource", "bleed": "source",
    "ptat_diode": "ptat", "tail_ptat": "tail", "driver_tail_ptat": "dsource",
    "ratio": "ratio_drain", "ratio_load": "ratio_drain", "ratio_copy": "ptat",
    "drive_p": "outn", "drive_n": "outp",
}
GATE = {
    "pair_p": "tn", "pair_n": "tp", "run": "e", "idle": "eb", "dummy": "vss",
    "diode": "bias", "tail": "bias", "driver_tail": "bias", "bleed": "bias",
    "ptat_diode": "ptat", "tail_ptat": "ptat", "driver_tail_ptat": "ptat",
    "ratio": "ibias", "ratio_load": "ratio_drain", "ratio_copy": "ratio_drain",
    "drive_p": "gate_p", "drive_n": "gate_n",
}

# each mirror on a grid of its own, the diode first
MIRRORS = {
    "bias": ["diode", "tail", "driver_tail", "bleed"],
    "ptat": ["ptat_diode", "tail_ptat", "driver_tail_ptat"],
}
MIRROR_ROWS = 2

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")


def split_sizes():
    transistors = {name: size[1:] for name, size in SIZES.items() if size[0] in ("nmos", "pmos")}
    capacitors = {name: size[1:] for name, size in SIZES.items() if size[0] == "cmim"}
    resistors = {name: size for name, size in SIZES.items() if size[0] in ("rsil", "rppd")}
    return transistors, capacitors, resistors


TRANSISTORS, CAPACITORS, RESISTORS = split_sizes()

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

# Via1 to Via4 are 9 ohm each, TopVia1 2.2 ohm, in the kit's typical ITF
VIA_OHM = {"V1": 9.0, "V2": 9.0, "V3": 9.0, "V4": 9.0, "TV1": 2.2}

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


def pair_pattern(left, right):
    """Two equal devices interleaved, mirror-symmetric with left and right exchanged."""
    pairs, odd = units(left)
    half = len(pairs)
    first = [left if i % 4 in (0, 3) else right for i in range(half)]
    swap = {left: right, right: left}
    order = first + [swap[device] for device in reversed(first)]
    sequence = [(device, device) for device in order]
    assert len(sequence) == 2 * half
    return strips_of(sequence, left if odd else None, right if odd else None)


def side_pattern(left, middle, right):
    """Three groups side by side, the outer two mirrored."""
    sequence = []
    for device in (left, middle, right):
        if device is not None:
            sequence += units(device)[0]
    assert middle is None or not units(middle)[1], f"{middle} needs an even finger count"
    return strips_of(sequence, left if units(left)[1] else None, right if units(right)[1] else None)


def alone_pattern(device):
    """One device in units, its odd finger at the right end."""
    return strips_of(units(device)[0], None, device if units(device)[1] else None)


def end_pattern(outer, inner):
    """One device split between the two row ends around another, for a two-device mirror."""
    fingers = TRANSISTORS[outer][2]
    assert fingers == 2 and TRANSISTORS[inner][2] == 2, "end_pattern takes two fingers of each"
    return [outer, inner, inner, outer], [DRAIN[outer], "S", DRAIN[inner], "S", DRAIN[outer]]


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


def mirror_pattern(devices, rows=MIRROR_ROWS, row_pitch=9.0):
    """Mirror units on a grid, the diode at the centre and every other device balanced round it."""
    diode = devices[0]
    finger_pitch = TRANSISTORS[diode][1] + 0.38
    counts = {device: units(device)[0] for device in devices}
    singles = [device for device in devices if units(device)[1]]
    total = sum(len(pairs) for pairs in counts.values())
    lengths = [total // rows + (1 if r < total % rows else 0) for r in range(rows)]

    # Odd fingers go to the row ends, the diode's first, in point-symmetric order.
    ends = []
    for r in range(rows):
        ends += [(r, 0), (rows - 1 - r, 1)]
    ends = list(dict.fromkeys(ends))
    assert len(singles) <= len(ends), "too many odd mirror devices for the row ends"
    at_end = dict(zip(ends, singles))

    def unit_x(r, c):
        left = 1 if (r, 0) in at_end else 0
        fingers = 2 * lengths[r] + left + (1 if (r, 1) in at_end else 0)
        return (left + 2 * c + 0.5 - (fingers - 1) / 2) * finger_pitch

    def end_x(r, side):
        fingers = 2 * lengths[r] + sum(1 for s in (0, 1) if (r, s) in at_end)
        return (-1 if side == 0 else 1) * (fingers - 1) / 2 * finger_pitch

    def row_y(r):
        return (r - (rows - 1) / 2) * row_pitch

    # mirror pairs of one row, (c, L - 1 - c), and the middle unit of an odd row,
    # nearest the centre first
    groups = []
    for r in range(rows):
        for c in range(lengths[r] // 2):
            groups.append(((r, c), (r, lengths[r] - 1 - c)))
        if lengths[r] % 2:
            groups.append(((r, lengths[r] // 2),))
    groups.sort(key=lambda group: (max(abs(unit_x(*slot)) for slot in group), group[0][0], group))

    # The diode takes the groups nearest the centre, the others follow, the device
    # furthest behind its share first, a whole pair at a time where it can.
    grid = {}
    left = {device: len(counts[device]) for device in devices}
    fixed = set()
    for group in groups:
        for slot in group:
            if left[diode]:
                grid[slot] = diode
                left[diode] -= 1
                fixed.add(slot)
    # Each row aims at its share of every device, in proportion to its free slots.
    room = [sum(1 for c in range(lengths[r]) if (r, c) not in grid) for r in range(rows)]
    spare = sum(room)
    share = {(device, r): len(counts[device]) * room[r] / spare for device in devices[1:] for r in range(rows)}
    for group in groups:
        free = [slot for slot in group if slot not in grid]
        r = group[0][0]
        while free:
            device = max((d for d in devices[1:] if left[d]),
                         key=lambda d: (share[(d, r)] / len(counts[d]), -devices.index(d)))
            take = free[:2] if left[device] >= 2 else free[:1]
            for slot in take:
                grid[slot] = device
                free.remove(slot)
                left[device] -= 1
                share[(device, r)] -= 1

    def cost(layout):
        sums = {device: [0.0, 0.0, 0] for device in devices}
        for (r, c), device in layout.items():
            sums[device][0] += 2 * unit_x(r, c)
            sums[device][1] += 2 * row_y(r)
            sums[device][2] += 2
        for (r, side), device in at_end.items():
            sums[device][0] += end_x(r, side)
            sums[device][1] += row_y(r)
            sums[device][2] += 1
        return sum((x / n) ** 2 + (y / n) ** 2 for x, y, n in sums.values() if n)

    # Whole pairs of one device trade places while the centroids improve, which
    # mostly moves units between rows. The search is deterministic.
    whole = [group for group in groups if len(group) == 2 and not fixed & set(group)
             and grid[group[0]] == grid[group[1]]]
    best = cost(grid)
    improved = True
    while improved:
        improved = False
        for index, first in enumerate(whole):
            for second in whole[index + 1:]:
                if grid[first[0]] == grid[second[0]]:
                    continue
                a, b = grid[first[0]], grid[second[0]]
                for slot in first:
                    grid[slot] = b
                for slot in second:
                    grid[slot] = a
                trial = cost(grid)
                if trial < best - 1e-9:
                    best = trial
                    improved = True
                else:
                    for slot in first:
                        grid[slot] = a
                    for slot in second:
                        grid[slot] = b

    patterns = []
    for r in range(rows):
        sequence = [(grid[(r, c)], grid[(r, c)]) for c in range(lengths[r])]
        patterns.append(strips_of(sequence, at_end.get((r, 0)), at_end.get((r, 1))))
    return patterns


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


def main(path):
    pair_half = (0.3 + 2 * TRANSISTORS["pair_p"][2] * (TRANSISTORS["pair_p"][1] + 0.38)) / 2
    switch_fingers = sum(TRANSISTORS[d][2] for d in ("idle", "run", "dummy"))
    switch_half = (0.3 + switch_fingers * (TRANSISTORS["run"][1] + 0.38)) / 2

    # across the core, from the centre line out
    riser = snap(pair_half + 0.6 + dummy_size(TRANSISTORS["pair_p"][1]) + 2.0)    # tank risers
    riser_low, riser_high = 2.0, 1.2                                              # their widths
    bias_inner = 1.2
    bias_outer = bias_inner + 0.86 + RESISTORS["bias_p"][2]
    half = snap(max(bias_outer + 2.2, switch_half + 0.6 + dummy_size(0.13) + 6.0))
    ladder = (half - 1.3, half - 0.3)
    # dsource rises on the left and vdd on the right, inside the bias resistors' outer heads
    edge_x = snap(bias_outer - 2.2)
    edge_width = 1.2
    port_x = snap(switch_half + 0.6 + dummy_size(0.13) + 1.0)
    cap_half = {name: CAPACITORS[name][0] / 2 for name in CAPACITORS}
    column_x = {"bias": snap(cap_half["bias_cap"] + 2.0),
                "ptat": snap(cap_half["ptat_cap"] + 2.0),
                "tail": snap(cap_half["bias_cap"] + 4.7),
                "source": snap(cap_half["bias_cap"] + 6.6)}
    load_width = RESISTORS["load_p"][1]
    load_x = (0.3 + sum(TRANSISTORS[d][2] for d in ("drive_p", "drive_n")) * (TRANSISTORS["drive_p"][1] + 0.38)) / 2
    load_x = snap(load_x + 0.6 + dummy_size(TRANSISTORS["drive_p"][1]) + 1.5)

    # bias branch along the bottom, from the right: vdd riser, bias and ptat
    # columns down to the sense resistor and the pmos copy, the copy in its
    # NWell, the ratio row and its rppd
    bias_down = snap(edge_x - 2.0)
    ptat_down = snap(edge_x - 3.8)
    copy_fingers = TRANSISTORS["ratio_load"][2] + TRANSISTORS["ratio_copy"][2]
    copy_length = TRANSISTORS["ratio_load"][1]
    copy_span = 0.3 + copy_fingers * (copy_length + 0.38) + 2 * (0.6 + dummy_size(copy_length))
    copy_x = snap(ptat_down - 1.0 - 0.5 - copy_span / 2)
    drain_x = snap(copy_x - copy_span / 2 - 0.5 - 0.9)
    ratio_size = 0.3 + TRANSISTORS["ratio"][2] * (TRANSISTORS["ratio"][1] + 0.38)
    ratio_x = snap(drain_x - 1.0 - dummy_size(TRANSISTORS["ratio"][1]) - 0.6 - ratio_size / 2)
    sense_length = RESISTORS["sense"][2]
    sense_x = snap(-sense_length / 2)

    # rows of the tank, quench and driver
    # The tank tracks stay narrow (0.6 um) because they carry only the pair's
    # current. The idle current reaches the idle switch through its own 1.5 um track.
    pair = Row("pair", *pair_pattern("pair_p", "pair_n"), 2.0, TRANSISTORS["pair_p"][1], "source",
               drain_side={"tp": "top", "tn": "bottom"}, gate_side={"tp": "top", "tn": "bottom"},
               widths={"tp": 0.6, "tn": 0.6},
               reach={"tp": (-riser - riser_low / 2, None), "tn": (None, riser + riser_low / 2)},
               strap=0.4, drain_reach=0.5, bus=False)
    switch = Row("switch", *side_pattern("idle", "run", "dummy"), 2.0, TRANSISTORS["run"][1], "tail",
                 drain_side={"tp": "top", "source": "top", "tn": "top"},
                 gate_side={"eb": "bottom", "e": "bottom", "vss": "bottom"},
                 widths={"source": 1.2, "tp": 1.5, "tn": 1.5},
                 reach={"tp": (-riser - riser_low / 2, None), "tn": (None, riser + riser_low / 2),
                        "source": (-column_x["source"] - 0.6, None),
                        "eb": (-port_x, None), "e": (-port_x, None), "vss": (None, ladder[1])},
                 order=["source", "tp", "tn", "eb", "e", "vss"], strap=0.5, drain_reach=0.5)
    driver = Row("driver", *side_pattern("drive_p", None, "drive_n"), 2.0, TRANSISTORS["drive_p"][1], "dsource",
                 drain_side={"outn": "top", "outp": "top"}, gate_side={"gate_p": "bottom", "gate_n": "bottom"},
                 widths={"outn": 1.0, "outp": 1.0},
                 reach={"gate_p": (-bias_inner - 0.6, None), "gate_n": (None, bias_inner + 0.6),
                        "outn": (-load_x - load_width - 0.2, None), "outp": (None, load_x + load_width + 0.2)})

    # mirror grids, the ptat grid below the bias grid
    mirror_reach = {"dsource": (-edge_x - edge_width / 2 - 0.2, None),
                    "source": (-column_x["source"] - 0.6, -column_x["source"] + 0.6),
                    "bias": (-column_x["bias"] - 0.6, bias_down + 0.6),
                    "ptat": (None, ptat_down + 0.6),
                    "tail": (-column_x["tail"] - 1.0, column_x["tail"] + 1.0)}
    grids = {}
    for group in ("ptat", "bias"):
        grids[group] = [Row(f"{group}_{r}", *pattern, 2.0, TRANSISTORS[MIRRORS[group][0]][1], "mirror_vss",
                            drain_side={"bias": "top", "ptat": "top", "tail": "top", "dsource": "top", "source": "top"},
                            gate_side={"bias": "bottom", "ptat": "bottom"},
                            reach=mirror_reach,
                            order=["tail", "bias", "ptat", "dsource", "source"], strap=1.0)
                        for r, pattern in enumerate(mirror_pattern(MIRRORS[group]))]
    mirrors = grids["ptat"] + grids["bias"]

    ratio = Row("ratio", *alone_pattern("ratio"), 2.0, TRANSISTORS["ratio"][1], "ratio_source",
                drain_side={"ratio_drain": "top"}, gate_side={"ibias": "bottom"},
                reach={"ibias": (sense_x - 0.6, None), "ratio_drain": (None, drain_x + 0.4)})
    copy = Row("copy", *end_pattern("ratio_load", "ratio_copy"), 2.0, copy_length, "vdd",
               drain_side={"ratio_drain": "bottom", "ptat": "top"}, gate_side={"ratio_drain": "bottom"},
               reach={"ptat": (None, ptat_down + 0.4), "ratio_drain": (drain_x - 0.4, None)}, kind="pmos")

    rows = [pair, switch, driver, ratio, copy] + mirrors
    for row in rows:
        widths = {TRANSISTORS[d][0] / TRANSISTORS[d][2] for d in row.fingers}
        lengths = {TRANSISTORS[d][1] for d in row.fingers}
        assert len(widths) == 1 and len(lengths) == 1, f"{row.name} mixes finger sizes"
        row.width = widths.pop()

    # kit PCells, one request each
    requests = {row.name: row.pcell() for row in rows}
    for kind, length in sorted({(row.kind, row.length) for row in rows}):
        requests[dummy_name(kind, length)] = [kind, {"w": um(4.0), "l": um(length), "ng": "2"}]
    pair_tie = dummy_size(TRANSISTORS["pair_p"][1])
    for kind, length in (("ptap1", 2 * half), ("ptap1", pair_tie), ("ntap1", copy_span)):
        # An ntap1 1 um tall keeps the kit's buried-layer rule (NBL.a) clean.
        requests[tie_name(kind, length)] = [kind, {"w": um(length), "l": um(0.6 if kind == "ptap1" else 1.0)}]
    for name, (w, l) in CAPACITORS.items():
        requests[name] = ["cmim", {"w": um(w), "l": um(l)}]
    for name, (kind, w, l) in RESISTORS.items():
        requests[name] = [kind, {"w": um(w), "l": um(l)}]
    pcells = generate_pcells(requests)

    library = gdstk.Library("scupl_core", unit=1e-6, precision=1e-9)
    for cell in pcells.values():
        library.add(cell)
    top = gdstk.Cell("scupl_core")
    library.add(top)
    drawing = Drawing(top)
    columns = Columns(drawing)
    ties = []

    def row_dummies(row, tie_y):
        name = dummy_name(row.kind, row.length)
        for sign in (-1, 1):
            x0 = row.left - 0.6 - dummy_size(row.length) if sign < 0 else row.right + 0.6
            dummy(drawing, pcells, name, x0, row.y0, row.width, row.length, tie_y)

    # sense resistor along the bottom edge, ibias end on the left
    sense_ibias, sense_bias = resistor(drawing, pcells, "sense", sense_x, 0.6, True)
    y = 0.6 + RESISTORS["sense"][1] + 1.0
    ties.append(tie(drawing, pcells, -half, half, y))
    y += 0.6

    # bias branch band
    below, above = ratio.measure(pcells)
    copy_below, copy_above = copy.measure(pcells)
    band = snap(y + 0.5 + max(below, copy_below + 1.0 + 1.0))
    ratio.draw(drawing, pcells, ratio_x, band)
    row_dummies(ratio, ties[-1][3] - 0.1)
    columns.add_row(ratio)

    # The pmos copy sits in its own NWell with an ntap below it.
    copy.draw(drawing, pcells, copy_x, band)
    ntap_x0 = snap(copy_x - copy_span / 2)
    ntap_y = snap(copy.bottom - 1.0 - 0.3)
    ntap = tie(drawing, pcells, ntap_x0, ntap_x0 + copy_span, ntap_y, kind="ntap1")
    row_dummies(copy, ntap[3] - 0.1)
    columns.add_row(copy)
    well = drawing.rect("NWell", ntap_x0 - 0.5, ntap_y - 0.5, ntap_x0 + copy_span + 0.5, copy.top + 0.3)
    # one pSD over the pmos row and its dummies, whose own implants sit too close apart
    drawing.rect("pSD", copy.left - 0.6 - dummy_size(copy.length) - 0.18, copy.y0 - 0.3,
                 copy.right + 0.6 + dummy_size(copy.length) + 0.18, copy.y0 + copy.width + 0.3)
    assert well[1] > ties[-1][3] + 0.5, "NWell too close to the tie below"
    assert well[0] > drain_x + 0.4 + 0.3, "NWell too close to the ratio drain column"

    ratio_r_length = RESISTORS["ratio_r"][2]
    ratio_r_x = snap(ratio.left - 0.6 - dummy_size(ratio.length) - 2.0 - ratio_r_length)
    ratio_r = resistor(drawing, pcells, "ratio_r", ratio_r_x, snap(band + 0.5), True)
    y = max(ratio.top, copy.top + 0.3, ratio_r[1][3]) + 1.0

    # mirror grids, a tie below and above every row
    ties.append(tie(drawing, pcells, -half, half, y))
    y += 0.6
    for row in mirrors:
        below, above = row.measure(pcells)
        row.draw(drawing, pcells, 0.0, y + 0.5 + below)
        columns.add_row(row)
        row_dummies(row, ties[-1][3] - 0.1)
        y = row.top + 0.5
        ties.append(tie(drawing, pcells, -half, half, y))
        y += 0.6
    array_bottom = ties[1][1]

    # switch row, then the pair row with no full tie stripe between them
    below, above = switch.measure(pcells)
    switch.draw(drawing, pcells, 0.0, y + 0.5 + below)
    columns.add_row(switch)
    row_dummies(switch, ties[-1][3] - 0.1)
    below, above = pair.measure(pcells)
    pair_tie_y = snap(switch.top + 0.5)
    pair.draw(drawing, pcells, 0.0, snap(pair_tie_y + 0.6 + 0.8 + below))
    columns.add_row(pair)
    # The pair's end dummies tie to small stripes of their own, so no vss metal
    # runs beside the tank tracks.
    for sign in (-1, 1):
        x0 = pair.left - 0.6 - pair_tie if sign < 0 else pair.right + 0.6
        pair_ties = tie(drawing, pcells, x0, x0 + pair_tie, pair_tie_y)
        dummy(drawing, pcells, dummy_name("nmos", pair.length), x0, pair.y0, pair.width, pair.length, pair_ties[3] - 0.1)
        ties.append(pair_ties)

    # pair source down to the run switch
    source_track = switch.tracks["source"][0]
    count = 2
    for index in range(-count, count):
        x = snap((index + 0.5) * pair_half * 1.6 / (2 * count))
        drawing.stack("M3", "M4", x - 0.3, pair.strap[1], x + 0.3, pair.strap[3])
        drawing.stack("M3", "M4", x - 0.3, source_track[1], x + 0.3, source_track[3])
        drawing.rect("M4", x - 0.3, source_track[1], x + 0.3, pair.strap[3])

    # tank risers, from the switch drain tracks up past the pair row
    tank_y = snap(pair.top + 1.6)
    strip_low, strip_high = tank_y + 1.9, tank_y + 3.9       # TopMetal1 strips to the plates
    damper_width = RESISTORS["damper_p"][1]
    damper_length = RESISTORS["damper_p"][2]
    damper_y = snap(pair.y0 + pair.width / 2 - damper_width / 2)
    for sign, net in ((-1, "tp"), (1, "tn")):
        x = sign * riser
        track = switch.tracks[net][0]
        # wide from the damper down to the switch, where the idle current flows
        drawing.rect("M4", x - riser_low / 2, track[1], x + riser_low / 2, damper_y + damper_width + 1.0)
        drawing.vias("V3", x - riser_low / 2, track[1], x + riser_low / 2, track[3])
        drawing.rect("M4", x - riser_high / 2, damper_y, x + riser_high / 2, strip_high)
        top_vias = drawing.stack("M4", "TM1", x - riser_high / 2 - 0.7, strip_low, x + riser_high / 2 + 0.7, strip_high)

    # Dampers sit level with the pair row with their inner heads close to the
    # risers, so the pads on the tank nodes stay small. The outer pads on lp and
    # ln are wider for more vias.
    pad = 3.0
    inner_gap = 0.8
    dampers = {
        "p": resistor(drawing, pcells, "damper_p", -riser - riser_low / 2 - inner_gap - damper_length, damper_y, True),
        "n": resistor(drawing, pcells, "damper_n", riser + riser_low / 2 + inner_gap, damper_y, True),
    }
    heads = []
    pads = {}
    for sign, key in ((-1, "p"), (1, "n")):
        low_head, high_head = dampers[key]
        outer, inner = (low_head, high_head) if sign < 0 else (high_head, low_head)
        y_low, y_high = inner[1] - 0.3, inner[3] + 0.3
        x = sign * riser
        if sign < 0:
            inner_pad = (inner[0], y_low, x + riser_low / 2, y_high)
            outer_pad = (outer[0] - pad, y_low, outer[2], y_high)
        else:
            inner_pad = (x - riser_low / 2, y_low, inner[2], y_high)
            outer_pad = (outer[0], y_low, outer[2] + pad, y_high)
        # The inner pad covers the pair's track where it meets the riser, so its vias join both.
        pair_track = pair.tracks["tp" if sign < 0 else "tn"][0]
        assert y_low < pair_track[1] and pair_track[3] < y_high, "damper pad misses the pair track"
        inner_counts = drawing.stack("M1", "M3", *inner_pad)
        inner_counts.append(drawing.vias("V3", x - riser_low / 2, y_low, x + riser_low / 2, y_high))
        heads.append(dict(zip(("V1", "V2", "V3"), inner_counts)))
        heads.append(dict(zip(("V1", "V2"), drawing.stack("M1", "M3", *outer_pad))))
        pads[key] = outer_pad
    # Via1 and Via2 of both pads are in series with each damper, Via3 only with the risers.
    series = max(sum(VIA_OHM[via] / heads[index][via] for via in ("V1", "V2"))
                 + sum(VIA_OHM[via] / heads[index + 1][via] for via in ("V1", "V2")) for index in (0, 2))
    print("damper pads: inner " + ", ".join(f"{via} {count}" for via, count in heads[0].items())
          + "; outer " + ", ".join(f"{via} {count}" for via, count in heads[1].items())
          + f"; {series:.3f} ohm of vias in series with each damper")

    print("riser tops: " + ", ".join(f"{via} {count}" for via, count in zip(("V4", "TV1"), top_vias))
          + f"; {sum(VIA_OHM[via] / count for via, count in zip(('V4', 'TV1'), top_vias)):.3f} ohm to the plates")

    # tank capacitor between the taps, top plate to tp and bottom plate to tn
    tank_size = CAPACITORS["tank"][0]
    tap_size = CAPACITORS["tap_p"][0]
    tank_plate, tank_bottom = capacitor(drawing, pcells, "tank", -tank_size / 2, tank_y + 0.6)
    # taps 1.2 um clear of the tn strip to the tank's bottom plate
    tap_y = snap(tank_bottom[1] + 1.0 + 1.2 + 0.6)
    tap_x = snap(riser - riser_high / 2 - 0.7 - 0.6 - 0.4 - tap_size)
    tap_p = capacitor(drawing, pcells, "tap_p", -tap_x - tap_size, tap_y)
    tap_n = capacitor(drawing, pcells, "tap_n", tap_x, tap_y)
    assert tap_n[1][0] > tank_bottom[2] + 1.0, "tap and tank capacitor overlap"
    # tp reaches both top plates on one strip of TopMetal1
    drawing.rect("TM1", -riser - riser_high / 2 - 0.7, strip_low, tank_plate[2], strip_high)
    # tn reaches the tap's top plate on TopMetal1 and the tank's bottom plate on Metal5
    drawing.rect("TM1", tap_n[0][0], strip_low, riser + riser_high / 2 + 0.7, strip_high)
    drawing.rect("M5", tank_bottom[2] - 0.5, tank_bottom[1], riser + riser_high / 2, tank_bottom[1] + 1.0)
    drawing.rect("M5", riser - riser_high / 2, tank_bottom[1], riser + riser_high / 2, strip_high)
    drawing.vias("V4", riser - riser_high / 2, tank_bottom[1], riser + riser_high / 2, tank_bottom[1] + 1.0)
    tank_band_top = max(tap_p[1][3], tank_bottom[3])

    # gate bias resistors, inner heads at the driver gates
    y_bias = snap(tank_band_top + 1.2)
    bias = {
        "p": resistor(drawing, pcells, "bias_p", -bias_outer + 0.43, y_bias, True),
        "n": resistor(drawing, pcells, "bias_n", bias_inner + 0.43, y_bias, True),
    }

    # driver row and its loads
    y = y_bias + RESISTORS["bias_p"][1] + 1.0
    ties.append(tie(drawing, pcells, -half, half, y))
    y += 0.6
    below, above = driver.measure(pcells)
    driver.draw(drawing, pcells, 0.0, y + 0.5 + below)
    columns.add_row(driver)
    row_dummies(driver, ties[-1][3] - 0.1)
    y_load = driver.top + 1.5
    loads = {
        "n": resistor(drawing, pcells, "load_n", -load_x - load_width, y_load, False),
        "p": resistor(drawing, pcells, "load_p", load_x, y_load, False),
    }
    y_vdd = max(head[3] for pair_heads in loads.values() for head in pair_heads) + 1.0
    drawing.stack("M3", "M4", -half, y_vdd, half, y_vdd + 1.6)
    for net, (low, high) in (("outn", loads["n"]), ("outp", loads["p"])):
        track = driver.tracks[net][0]
        drawing.stack("M1", "M3", low[0], track[1], low[2], low[3])
        drawing.stack("M1", "M3", high[0], high[1], high[2], y_vdd + 0.8)

    # driver gates, from the tap bottom plates and the bias heads
    for sign, net, (plate, bottom), (outer, inner) in ((-1, "gate_p", tap_p, bias["p"]),
                                                       (1, "gate_n", tap_n, bias["n"][::-1])):
        track = driver.tracks[net][0]
        centre = (bottom[0] + bottom[2]) / 2
        drawing.rect("M5", centre - 0.5, bottom[3] - 0.5, centre + 0.5, track[3])
        reach = (min(track[0], centre - 0.5), max(track[2], centre + 0.5))
        drawing.rect("M3", reach[0], track[1], reach[1], track[3])
        drawing.stack("M3", "M5", centre - 0.5, track[1], centre + 0.5, track[3])
        drawing.stack("M1", "M3", inner[0] - 0.05, inner[1], inner[2] + 0.05, inner[3] + 0.3)
        drawing.rect("M3", inner[0] - 0.05, inner[1], inner[2] + 0.05, track[3])
        drawing.stack("M1", "M4", outer[0] - 0.05, outer[1], outer[2] + 0.05, outer[3] + 0.4)
        drawing.rect("M4", outer[0] - 0.05, outer[1], outer[2] + 0.05, y_vdd + 1.6)

    # driver source, down the left edge to the mirror grids
    strap = driver.strap
    drawing.rect("M3", -edge_x - edge_width / 2, strap[1], strap[0] + 0.1, strap[3])
    columns.add("dsource", (-edge_x - edge_width / 2, strap[1], strap[0] + 0.1, strap[3]))
    columns.column("dsource", -edge_x, edge_width, array_bottom + 0.5, strap[3])

    # vdd down the right edge on Metal5 to the pmos copy
    columns.add("vdd", (edge_x - 1.0, y_vdd, edge_x + 1.0, y_vdd + 1.6), layer="M4")
    copy_strap = copy.strap
    drawing.rect("M3", copy_strap[2] - 0.1, copy_strap[1], edge_x + edge_width / 2, copy_strap[3])
    columns.add("vdd", (copy_strap[2] - 0.1, copy_strap[1], edge_x + edge_width / 2, copy_strap[3]))
    drawing.stack("M1", "M3", ntap[2] - 1.0, ntap[1], ntap[2], ntap[3])
    drawing.rect("M3", ntap[2] - 1.0, ntap[1], edge_x + edge_width / 2, ntap[3])
    columns.add("vdd", (ntap[2] - 1.0, ntap[1], edge_x + edge_width / 2, ntap[3]))
    columns.column("vdd", edge_x, edge_width, ntap[1], y_vdd + 1.6, layer="M5")

    # Metal4 columns through the mirror grids and up to the switch row
    grid_span = {group: (rows_[0].bottom - 0.3, rows_[-1].top + 0.3) for group, rows_ in grids.items()}
    for sign in (-1, 1):
        columns.column("tail", sign * column_x["tail"], 1.2, array_bottom + 0.5, switch.strap[3])
    columns.column("source", -column_x["source"], 0.8, grid_span["bias"][0], source_track[3])
    for sign in (-1, 1):
        columns.column("bias", sign * column_x["bias"], 0.8, *grid_span["bias"])
    columns.column("ptat", column_x["ptat"], 0.8, *grid_span["ptat"])

    # bias from the sense resistor up the right side
    drawing.stack("M1", "M3", sense_bias[0] - 0.05, sense_bias[1], bias_down + 0.4, sense_bias[3])
    columns.add("bias", (sense_bias[0] - 0.05, sense_bias[1], bias_down + 0.4, sense_bias[3]))
    columns.column("bias", bias_down, 0.8, sense_bias[1], grid_span["bias"][1])

    # ibias from the sense resistor to the ratio gate
    drawing.stack("M1", "M3", sense_ibias[0] - 0.4, sense_ibias[1], sense_ibias[2] + 0.05, sense_ibias[3])
    columns.add("ibias", (sense_ibias[0] - 0.4, sense_ibias[1], sense_ibias[2] + 0.05, sense_ibias[3]))
    columns.column("ibias", sense_ibias[0] - 0.2, 0.8, sense_ibias[1], ratio.tracks["ibias"][0][3])

    # ratio drain to the pmos diode, ratio source through the rppd to the tie
    columns.column("ratio_drain", drain_x, 0.8, copy.tracks["ratio_drain"][0][1], ratio.tracks["ratio_drain"][0][3])
    low_head, high_head = ratio_r
    drawing.stack("M1", "M3", high_head[0] - 0.05, high_head[1], high_head[2] + 0.05, high_head[3])
    drawing.rect("M3", high_head[0] - 0.05, ratio.strap[1], ratio.strap[0] + 0.4, ratio.strap[3])
    drawing.rect("M3", high_head[0] - 0.05, min(high_head[1], ratio.strap[1]), high_head[2] + 0.05,
                 max(high_head[3], ratio.strap[3]))
    drawing.rect("M1", low_head[0] - 0.05, ties[0][1], low_head[2] + 0.05, low_head[3])

    # ptat from the pmos copy up the right side
    columns.column("ptat", ptat_down, 0.8, copy.tracks["ptat"][0][1], grid_span["ptat"][1])

    # Each grid's sources meet vss at one point, its decoupling capacitor's bottom
    # plate level with the diode. Mirror current then never flows through global vss.
    plates = {}
    for group, cap in (("ptat", "ptat_cap"), ("bias", "bias_cap")):
        rows_ = grids[group]
        centre_y = snap((rows_[0].top + rows_[-1].bottom) / 2)
        columns.tracks.pop("mirror_vss", None)
        for row in rows_:
            columns.add("mirror_vss", row.strap)
        columns.column("mirror_vss", 0.0, 2.0, rows_[0].y0, rows_[-1].y0 + rows_[-1].width)
        drawing.vias("V4", -1.0, centre_y - 1.0, 1.0, centre_y + 1.0)
        size = CAPACITORS[cap][0]
        plates[group] = capacitor(drawing, pcells, cap, -size / 2, centre_y - size / 2)

    # decoupling top plates to their columns on the right, bottom plates to the left ladder
    for group, net in (("bias", "bias"), ("ptat", "ptat")):
        plate, bottom = plates[group]
        x = column_x[net]
        y_mid = (plate[1] + plate[3]) / 2 + 3.0
        island = (x - 0.9, y_mid - 1.0, x + 0.9, y_mid + 1.0)
        drawing.rect("TM1", plate[2] - 0.5, island[1], island[2], island[3])
        drawing.stack("M4", "TM1", *island)
        y_strap = (plate[1] + plate[3]) / 2 - 4.0
        drawing.rect("M5", -ladder[1], y_strap - 1.0, bottom[0] + 0.1, y_strap + 1.0)
        drawing.stack("M2", "M5", -ladder[1], y_strap - 1.0, -ladder[0], y_strap + 1.0)

    # hold capacitor over the ptat grid, left of the ptat capacitor
    hold_size = CAPACITORS["hold"][0]
    ptat_centre = (plates["ptat"][0][1] + plates["ptat"][0][3]) / 2
    hold_x = snap(-column_x["tail"] - 1.6 - 0.6 - hold_size)
    hold_plate, hold_bottom = capacitor(drawing, pcells, "hold", hold_x, ptat_centre - hold_size / 2)
    island = (-column_x["tail"] - 0.9, ptat_centre - 1.0, -column_x["tail"] + 0.9, ptat_centre + 1.0)
    drawing.rect("TM1", hold_plate[2] - 0.5, island[1], island[2], island[3])
    drawing.stack("M4", "TM1", *island)

    # substrate tie ladder on both edges
    for sign in (-1, 1):
        x0, x1 = sorted((sign * ladder[0], sign * ladder[1]))
        drawing.rect("M1", x0, ties[0][1], x1, ties[-1][3])
        drawing.rect("M2", x0, ties[0][1], x1, ties[-1][3])
        for stripe in ties:
            if stripe[0] < x0 and stripe[2] > x1:
                drawing.vias("V1", x0, stripe[1], x1, stripe[3])
    vss_track = switch.tracks["vss"][0]
    drawing.stack("M2", "M3", ladder[0], vss_track[1], ladder[1], vss_track[3])

    # ports
    drawing.label("M3", "vdd", 0.0, y_vdd + 0.8)
    drawing.label("M2", "vss", ladder[0] + 0.5, ties[0][1] + 0.3)
    for net in ("e", "eb"):
        track = switch.tracks[net][0]
        drawing.label("M3", net, track[0] + 0.3, (track[1] + track[3]) / 2)
    drawing.label("M3", "ibias", (sense_ibias[0] + sense_ibias[2]) / 2, (sense_ibias[1] + sense_ibias[3]) / 2)
    drawing.label("M3", "lp", pads["p"][0] + 0.5, (pads["p"][1] + pads["p"][3]) / 2)
    drawing.label("M3", "ln", pads["n"][2] - 0.5, (pads["n"][1] + pads["n"][3]) / 2)
    for net in ("outp", "outn"):
        track = driver.tracks[net][0]
        drawing.label("M3", net, (track[0] + track[2]) / 2, (track[1] + track[3]) / 2)

    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {os.path.relpath(path, ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join(BUILD, "gds", "scupl_core.gds"))
    arguments = parser.parse_args()
    main(os.path.abspath(arguments.out))
