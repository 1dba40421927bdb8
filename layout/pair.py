# Cross-coupled pair and the tail mirror grids
from layout.common import Row, capacitor, dummy, dummy_name, row_dummies, snap, strips_of, tie, units
from layout.sizes import CAPACITORS, MIRROR_ROWS, MIRRORS, TRANSISTORS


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

def rows(plan):
    # The tank tracks stay narrow (0.6 um) because they carry only the pair's
    # current. The idle current reaches the idle switch through its own 1.5 um track.
    reach = plan.stack_inner + 2.0
    column_x = plan.column_x
    found = {"pair": Row("pair", *pair_pattern("pair_p", "pair_n"), 2.0, TRANSISTORS["pair_p"][1], "source",
                         drain_side={"tp": "top", "tn": "bottom"}, gate_side={"tp": "top", "tn": "bottom"},
                         widths={"tp": 0.6, "tn": 0.6},
                         reach={"tp": (-reach, None), "tn": (None, reach)},
                         strap=0.4, drain_reach=0.5, bus=False)}

    # mirror grids, the ptat grid below the bias grid
    mirror_reach = {"dsource": (-plan.edge_x - plan.edge_width / 2 - 0.2, None),
                    "source": (-column_x["source"] - 0.6, -column_x["source"] + 0.6),
                    "bias": (-column_x["bias"] - 0.6, plan.bias_down + 0.6),
                    "ptat": (None, plan.ptat_down + 0.6),
                    "tail": (-column_x["tail"] - 1.0, column_x["tail"] + 1.0)}
    for group in ("ptat", "bias"):
        for r, pattern in enumerate(mirror_pattern(MIRRORS[group])):
            found[f"{group}_{r}"] = Row(f"{group}_{r}", *pattern, 2.0, TRANSISTORS[MIRRORS[group][0]][1], "mirror_vss",
                                        drain_side={"bias": "top", "ptat": "top", "tail": "top", "dsource": "top",
                                                    "source": "top"},
                                        gate_side={"bias": "bottom", "ptat": "bottom"},
                                        reach=mirror_reach,
                                        order=["tail", "bias", "ptat", "dsource", "source"], strap=1.0)
    return found


def grids(core):
    return {group: [core.rows[f"{group}_{r}"] for r in range(MIRROR_ROWS)] for group in ("ptat", "bias")}


def draw_mirrors(core, y):
    """Mirror grids with a tie below and above every row, returning the height above them."""
    drawing, pcells, ties = core.drawing, core.pcells, core.ties
    ties.append(tie(drawing, pcells, -core.plan.half, core.plan.half, y))
    y += 0.6
    for group, grid in grids(core).items():
        for row in grid:
            below, above = row.measure(pcells)
            row.draw(drawing, pcells, 0.0, y + 0.5 + below)
            core.columns.add_row(row)
            row_dummies(core, row, ties[-1][3] - 0.1)
            y = row.top + 0.5
            ties.append(tie(drawing, pcells, -core.plan.half, core.plan.half, y))
            y += 0.6
    core.array_bottom = ties[1][1]
    return y


def draw_pair(core):
    """Pair row over the switch row, with no full tie stripe between them."""
    drawing, pcells, plan = core.drawing, core.pcells, core.plan
    pair, switch = core.rows["pair"], core.rows["switch"]
    below, above = pair.measure(pcells)
    pair_tie_y = snap(switch.top + 0.5)
    pair.draw(drawing, pcells, 0.0, snap(pair_tie_y + 0.6 + 0.8 + below))
    core.columns.add_row(pair)
    # The pair's end dummies tie to small stripes of their own, so no vss metal
    # runs beside the tank tracks.
    for sign in (-1, 1):
        x0 = pair.left - 0.6 - plan.pair_tie if sign < 0 else pair.right + 0.6
        pair_ties = tie(drawing, pcells, x0, x0 + plan.pair_tie, pair_tie_y)
        dummy(drawing, pcells, dummy_name("nmos", pair.length), x0, pair.y0, pair.width, pair.length, pair_ties[3] - 0.1)
        core.ties.append(pair_ties)

    # pair source down to the run switch
    source_track = switch.tracks["source"][0]
    count = 2
    for index in range(-count, count):
        x = snap((index + 0.5) * plan.pair_half * 1.6 / (2 * count))
        drawing.stack("M3", "M4", x - 0.3, pair.strap[1], x + 0.3, pair.strap[3])
        drawing.stack("M3", "M4", x - 0.3, source_track[1], x + 0.3, source_track[3])
        drawing.rect("M4", x - 0.3, source_track[1], x + 0.3, pair.strap[3])


def draw_columns(core):
    """Metal4 columns through the mirror grids and up to the switch row."""
    plan, columns = core.plan, core.columns
    found = grids(core)
    switch = core.rows["switch"]
    core.grid_span = {group: (rows_[0].bottom - 0.3, rows_[-1].top + 0.3) for group, rows_ in found.items()}
    for sign in (-1, 1):
        columns.column("tail", sign * plan.column_x["tail"], 1.2, core.array_bottom + 0.5, switch.strap[3])
    columns.column("source", -plan.column_x["source"], 0.8, core.grid_span["bias"][0], switch.tracks["source"][0][3])
    for sign in (-1, 1):
        columns.column("bias", sign * plan.column_x["bias"], 0.8, *core.grid_span["bias"])
    columns.column("ptat", plan.column_x["ptat"], 0.8, *core.grid_span["ptat"])


def draw_decoupling(core):
    drawing, pcells, plan, columns = core.drawing, core.pcells, core.plan, core.columns
    found = grids(core)

    # Each grid's sources meet vss at one point, its decoupling capacitor's bottom
    # plate level with the diode. Mirror current then never flows through global vss.
    core.plates = {}
    for group, cap in (("ptat", "ptat_cap"), ("bias", "bias_cap")):
        rows_ = found[group]
        centre_y = snap((rows_[0].top + rows_[-1].bottom) / 2)
        columns.tracks.pop("mirror_vss", None)
        for row in rows_:
            columns.add("mirror_vss", row.strap)
        columns.column("mirror_vss", 0.0, 2.0, rows_[0].y0, rows_[-1].y0 + rows_[-1].width)
        drawing.vias("V4", -1.0, centre_y - 1.0, 1.0, centre_y + 1.0)
        size = CAPACITORS[cap][0]
        core.plates[group] = capacitor(drawing, pcells, cap, -size / 2, centre_y - size / 2)

    # decoupling top plates to their columns on the right, bottom plates to the left ladder
    for group, net in (("bias", "bias"), ("ptat", "ptat")):
        plate, bottom = core.plates[group]
        x = plan.column_x[net]
        y_mid = (plate[1] + plate[3]) / 2 + 3.0
        island = (x - 0.9, y_mid - 1.0, x + 0.9, y_mid + 1.0)
        drawing.rect("TM1", plate[2] - 0.5, island[1], island[2], island[3])
        drawing.stack("M4", "TM1", *island)
        y_strap = (plate[1] + plate[3]) / 2 - 4.0
        drawing.rect("M5", -plan.ladder[1], y_strap - 1.0, bottom[0] + 0.1, y_strap + 1.0)
        drawing.stack("M2", "M5", -plan.ladder[1], y_strap - 1.0, -plan.ladder[0], y_strap + 1.0)
