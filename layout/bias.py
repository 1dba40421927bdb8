# Bias branch: supply steal, sense resistor, temperature reference and its pmos copy
from layout.common import Row, dummy_size, resistor, row_dummies, snap, strips_of, tie, units
from layout.sizes import DRAIN, RESISTORS, SEGMENTS, TRANSISTORS


def alone_pattern(device):
    """One device in units, its odd finger at the right end."""
    return strips_of(units(device)[0], None, device if units(device)[1] else None)


def end_pattern(outer, inner):
    """One device split between the two row ends around another, for a two-device mirror."""
    fingers = TRANSISTORS[outer][2]
    assert fingers == 2 and TRANSISTORS[inner][2] == 2, "end_pattern takes two fingers of each"
    return [outer, inner, inner, outer], [DRAIN[outer], "S", DRAIN[inner], "S", DRAIN[outer]]


def centred_pattern(diode, copy):
    """The diode's units at the centre, the copy's fingers shared out to both sides."""
    diode_units, diode_odd = units(diode)
    assert not diode_odd, f"{diode} needs an even finger count"
    fingers = TRANSISTORS[copy][2]
    left = fingers // 2
    right = fingers - left
    sequence = [(copy, copy)] * (left // 2) + diode_units + [(copy, copy)] * (right // 2)
    return strips_of(sequence, copy if left % 2 else None, copy if right % 2 else None)


def floorplan(plan):
    # From the right: vdd riser, bias and ptat columns down to the sense resistor
    # and the pmos copy, the copy in its NWell, the ratio row and its rppd.
    plan.bias_down = snap(plan.edge_x - 2.0)
    plan.ptat_down = snap(plan.edge_x - 3.8)
    copy_fingers = TRANSISTORS["ratio_load"][2] + TRANSISTORS["ratio_copy"][2]
    copy_length = TRANSISTORS["ratio_load"][1]
    plan.copy_span = 0.3 + copy_fingers * (copy_length + 0.38) + 2 * (0.6 + dummy_size(copy_length))
    plan.copy_x = snap(plan.ptat_down - 1.0 - 0.5 - plan.copy_span / 2)
    plan.drain_x = snap(plan.copy_x - plan.copy_span / 2 - 0.5 - 0.9)
    ratio_size = 0.3 + TRANSISTORS["ratio"][2] * (TRANSISTORS["ratio"][1] + 0.38)
    plan.ratio_x = snap(plan.drain_x - 1.0 - dummy_size(TRANSISTORS["ratio"][1]) - 0.6 - ratio_size / 2)
    plan.sense_x = snap(-RESISTORS["sense"][2] / 2)

    # Supply steal along the bottom edge: its row on the right, the rppd segments
    # above it with both free heads on the right, vdd's and the diode's.
    steal_fingers = TRANSISTORS["steal_diode"][2] + TRANSISTORS["steal_copy"][2]
    steal_length = TRANSISTORS["steal_diode"][1]
    steal_size = 0.3 + steal_fingers * (steal_length + 0.38)
    steal_right = snap(plan.edge_x - plan.edge_width / 2 - 1.0 - dummy_size(steal_length) - 0.6)
    plan.steal_x = snap(steal_right - steal_size / 2)
    plan.steal_r_x = snap(plan.steal_x + steal_size / 2 - RESISTORS["steal_r"][2] / SEGMENTS["steal_r"])
    plan.steal_column_x = snap(plan.steal_r_x + RESISTORS["steal_r"][2] / SEGMENTS["steal_r"] + 0.28)
    plan.ibias_x = snap(plan.sense_x - 0.33 - 0.2)


def rows(plan):
    ratio = Row("ratio", *alone_pattern("ratio"), 2.0, TRANSISTORS["ratio"][1], "ratio_source",
                drain_side={"ratio_drain": "top"}, gate_side={"ibias": "bottom"},
                reach={"ibias": (plan.sense_x - 0.6, None), "ratio_drain": (None, plan.drain_x + 0.4)})
    copy = Row("copy", *end_pattern("ratio_load", "ratio_copy"), 2.0, TRANSISTORS["ratio_load"][1], "vdd",
               drain_side={"ratio_drain": "bottom", "ptat": "top"}, gate_side={"ratio_drain": "bottom"},
               reach={"ptat": (None, plan.ptat_down + 0.4), "ratio_drain": (plan.drain_x - 0.4, None)}, kind="pmos")
    steal = Row("steal", *centred_pattern("steal_diode", "steal_copy"), 2.0, TRANSISTORS["steal_diode"][1], "vss",
                drain_side={"steal_diode": "top", "ibias": "top"}, gate_side={"steal_diode": "bottom"},
                reach={"ibias": (plan.ibias_x - 0.6, None), "steal_diode": (None, plan.steal_column_x + 0.6)},
                order=["ibias", "steal_diode"])
    return {"ratio": ratio, "copy": copy, "steal": steal}


def draw(core):
    """The band along the bottom edge, returning the height above it."""
    drawing, pcells, plan, ties = core.drawing, core.pcells, core.plan, core.ties
    ratio, copy = core.rows["ratio"], core.rows["copy"]

    # supply steal row on the bottom tie
    steal = core.rows["steal"]
    ties.append(tie(drawing, pcells, -plan.half, plan.half, 0.0))
    below, above = steal.measure(pcells)
    steal.draw(drawing, pcells, plan.steal_x, 0.6 + 0.5 + below)
    row_dummies(core, steal, ties[-1][3] - 0.1)
    core.columns.add_row(steal)

    # steal resistor, segments joined at alternate ends from the diode's head up to vdd's
    segments = SEGMENTS["steal_r"]
    width = RESISTORS["steal_r"][1]
    y = snap(steal.top + 1.0)
    heads = []
    for index in range(segments):
        heads.append(resistor(drawing, pcells, "steal_r", plan.steal_r_x, y, True))
        y = snap(y + width + 1.4)
    for index in range(segments - 1):
        end = index % 2 == 0
        first, second = heads[index][0 if end else 1], heads[index + 1][0 if end else 1]
        drawing.rect("M1", first[0], first[1], second[2], second[3])
    assert segments % 2 == 0, "both free heads of the steal resistor on the right"
    core.steal_heads = heads[0][1], heads[-1][1]

    # sense resistor over the steal, ibias end on the left
    core.sense_ibias, core.sense_bias = resistor(drawing, pcells, "sense", plan.sense_x, y, True)
    y = y + RESISTORS["sense"][1] + 1.0
    ties.append(tie(drawing, pcells, -plan.half, plan.half, y))
    core.sense_tie = ties[-1]
    y += 0.6

    below, above = ratio.measure(pcells)
    copy_below, copy_above = copy.measure(pcells)
    band = snap(y + 0.5 + max(below, copy_below + 1.0 + 1.0))
    ratio.draw(drawing, pcells, plan.ratio_x, band)
    row_dummies(core, ratio, ties[-1][3] - 0.1)
    core.columns.add_row(ratio)

    # The pmos copy sits in its own NWell with an ntap below it.
    copy.draw(drawing, pcells, plan.copy_x, band)
    ntap_x0 = snap(plan.copy_x - plan.copy_span / 2)
    ntap_y = snap(copy.bottom - 1.0 - 0.3)
    core.ntap = tie(drawing, pcells, ntap_x0, ntap_x0 + plan.copy_span, ntap_y, kind="ntap1")
    row_dummies(core, copy, core.ntap[3] - 0.1)
    core.columns.add_row(copy)
    well = drawing.rect("NWell", ntap_x0 - 0.5, ntap_y - 0.5, ntap_x0 + plan.copy_span + 0.5, copy.top + 0.3)
    # one pSD over the pmos row and its dummies, whose own implants sit too close apart
    drawing.rect("pSD", copy.left - 0.6 - dummy_size(copy.length) - 0.18, copy.y0 - 0.3,
                 copy.right + 0.6 + dummy_size(copy.length) + 0.18, copy.y0 + copy.width + 0.3)
    assert well[1] > ties[-1][3] + 0.5, "NWell too close to the tie below"
    assert well[0] > plan.drain_x + 0.4 + 0.3, "NWell too close to the ratio drain column"

    ratio_r_length = RESISTORS["ratio_r"][2]
    ratio_r_x = snap(ratio.left - 0.6 - dummy_size(ratio.length) - 2.0 - ratio_r_length)
    core.ratio_r = resistor(drawing, pcells, "ratio_r", ratio_r_x, snap(band + 0.5), True)
    return max(ratio.top, copy.top + 0.3, core.ratio_r[1][3]) + 1.0


def draw_vdd(core):
    """vdd down the right edge on Metal5 to the pmos copy and the steal resistor."""
    drawing, plan, columns = core.drawing, core.plan, core.columns
    edge_x, edge_width, ntap = plan.edge_x, plan.edge_width, core.ntap
    head = core.steal_heads[1]
    steal_pad = (head[0] - 0.05, head[1] - 0.2, head[2] + 0.5, head[3] + 0.2)
    drawing.stack("M1", "M3", *steal_pad)
    drawing.rect("M3", steal_pad[0], steal_pad[1], edge_x + edge_width / 2, steal_pad[3])
    columns.add("vdd", (steal_pad[0], steal_pad[1], edge_x + edge_width / 2, steal_pad[3]))
    columns.add("vdd", (edge_x - 1.0, core.y_vdd, edge_x + 1.0, core.y_vdd + 1.6), layer="M4")
    copy_strap = core.rows["copy"].strap
    drawing.rect("M3", copy_strap[2] - 0.1, copy_strap[1], edge_x + edge_width / 2, copy_strap[3])
    columns.add("vdd", (copy_strap[2] - 0.1, copy_strap[1], edge_x + edge_width / 2, copy_strap[3]))
    drawing.stack("M1", "M3", ntap[2] - 1.0, ntap[1], ntap[2], ntap[3])
    drawing.rect("M3", ntap[2] - 1.0, ntap[1], edge_x + edge_width / 2, ntap[3])
    columns.add("vdd", (ntap[2] - 1.0, ntap[1], edge_x + edge_width / 2, ntap[3]))
    columns.column("vdd", edge_x, edge_width, steal_pad[1], core.y_vdd + 1.6, layer="M5")


def wire(core):
    drawing, plan, columns = core.drawing, core.plan, core.columns
    ratio, copy = core.rows["ratio"], core.rows["copy"]
    sense_ibias, sense_bias = core.sense_ibias, core.sense_bias

    # bias from the sense resistor up the right side
    drawing.stack("M1", "M3", sense_bias[0] - 0.05, sense_bias[1], plan.bias_down + 0.4, sense_bias[3])
    columns.add("bias", (sense_bias[0] - 0.05, sense_bias[1], plan.bias_down + 0.4, sense_bias[3]))
    columns.column("bias", plan.bias_down, 0.8, sense_bias[1], core.grid_span["bias"][1])

    # ibias from the steal copy past the sense resistor to the ratio gate
    drawing.stack("M1", "M3", sense_ibias[0] - 0.4, sense_ibias[1], sense_ibias[2] + 0.05, sense_ibias[3])
    columns.add("ibias", (sense_ibias[0] - 0.4, sense_ibias[1], sense_ibias[2] + 0.05, sense_ibias[3]))
    steal = core.rows["steal"]
    columns.column("ibias", plan.ibias_x, 0.8, steal.tracks["ibias"][0][1], ratio.tracks["ibias"][0][3])

    # steal diode, its drain, gates and the resistor's lower head on one column
    head = core.steal_heads[0]
    pad = (head[0] - 0.05, head[1] - 0.2, head[2] + 0.05, head[3] + 0.2)
    drawing.stack("M1", "M3", *pad)
    columns.add("steal_diode", pad)
    columns.column("steal_diode", plan.steal_column_x, 0.8, min(box[1] for box in steal.tracks["steal_diode"]), pad[3])

    # steal sources to the vss ladder
    strap = steal.strap
    drawing.rect("M3", strap[2] - 0.1, strap[1], plan.ladder[1], strap[3])
    drawing.stack("M2", "M3", plan.ladder[0], strap[1], plan.ladder[1], strap[3])

    # ratio drain to the pmos diode, ratio source through the rppd to the tie
    columns.column("ratio_drain", plan.drain_x, 0.8, copy.tracks["ratio_drain"][0][1], ratio.tracks["ratio_drain"][0][3])
    low_head, high_head = core.ratio_r
    drawing.stack("M1", "M3", high_head[0] - 0.05, high_head[1], high_head[2] + 0.05, high_head[3])
    drawing.rect("M3", high_head[0] - 0.05, ratio.strap[1], ratio.strap[0] + 0.4, ratio.strap[3])
    drawing.rect("M3", high_head[0] - 0.05, min(high_head[1], ratio.strap[1]), high_head[2] + 0.05,
                 max(high_head[3], ratio.strap[3]))
    drawing.rect("M1", low_head[0] - 0.05, core.sense_tie[1], low_head[2] + 0.05, low_head[3])

    # ptat from the pmos copy up the right side
    columns.column("ptat", plan.ptat_down, 0.8, copy.tracks["ptat"][0][1], core.grid_span["ptat"][1])
