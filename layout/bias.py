# Bias branch: sense resistor, temperature reference and its pmos copy
from layout.common import Row, dummy_size, resistor, row_dummies, snap, strips_of, tie, units
from layout.sizes import DRAIN, RESISTORS, TRANSISTORS


def alone_pattern(device):
    """One device in units, its odd finger at the right end."""
    return strips_of(units(device)[0], None, device if units(device)[1] else None)


def end_pattern(outer, inner):
    """One device split between the two row ends around another, for a two-device mirror."""
    fingers = TRANSISTORS[outer][2]
    assert fingers == 2 and TRANSISTORS[inner][2] == 2, "end_pattern takes two fingers of each"
    return [outer, inner, inner, outer], [DRAIN[outer], "S", DRAIN[inner], "S", DRAIN[outer]]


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


def rows(plan):
    ratio = Row("ratio", *alone_pattern("ratio"), 2.0, TRANSISTORS["ratio"][1], "ratio_source",
                drain_side={"ratio_drain": "top"}, gate_side={"ibias": "bottom"},
                reach={"ibias": (plan.sense_x - 0.6, None), "ratio_drain": (None, plan.drain_x + 0.4)})
    copy = Row("copy", *end_pattern("ratio_load", "ratio_copy"), 2.0, TRANSISTORS["ratio_load"][1], "vdd",
               drain_side={"ratio_drain": "bottom", "ptat": "top"}, gate_side={"ratio_drain": "bottom"},
               reach={"ptat": (None, plan.ptat_down + 0.4), "ratio_drain": (plan.drain_x - 0.4, None)}, kind="pmos")
    return {"ratio": ratio, "copy": copy}


def draw(core):
    """The band along the bottom edge, returning the height above it."""
    drawing, pcells, plan, ties = core.drawing, core.pcells, core.plan, core.ties
    ratio, copy = core.rows["ratio"], core.rows["copy"]

    # sense resistor along the bottom edge, ibias end on the left
    core.sense_ibias, core.sense_bias = resistor(drawing, pcells, "sense", plan.sense_x, 0.6, True)
    y = 0.6 + RESISTORS["sense"][1] + 1.0
    ties.append(tie(drawing, pcells, -plan.half, plan.half, y))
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
    """vdd down the right edge on Metal5 to the pmos copy."""
    drawing, plan, columns = core.drawing, core.plan, core.columns
    edge_x, edge_width, ntap = plan.edge_x, plan.edge_width, core.ntap
    columns.add("vdd", (edge_x - 1.0, core.y_vdd, edge_x + 1.0, core.y_vdd + 1.6), layer="M4")
    copy_strap = core.rows["copy"].strap
    drawing.rect("M3", copy_strap[2] - 0.1, copy_strap[1], edge_x + edge_width / 2, copy_strap[3])
    columns.add("vdd", (copy_strap[2] - 0.1, copy_strap[1], edge_x + edge_width / 2, copy_strap[3]))
    drawing.stack("M1", "M3", ntap[2] - 1.0, ntap[1], ntap[2], ntap[3])
    drawing.rect("M3", ntap[2] - 1.0, ntap[1], edge_x + edge_width / 2, ntap[3])
    columns.add("vdd", (ntap[2] - 1.0, ntap[1], edge_x + edge_width / 2, ntap[3]))
    columns.column("vdd", edge_x, edge_width, ntap[1], core.y_vdd + 1.6, layer="M5")


def wire(core):
    drawing, plan, columns = core.drawing, core.plan, core.columns
    ratio, copy = core.rows["ratio"], core.rows["copy"]
    sense_ibias, sense_bias = core.sense_ibias, core.sense_bias

    # bias from the sense resistor up the right side
    drawing.stack("M1", "M3", sense_bias[0] - 0.05, sense_bias[1], plan.bias_down + 0.4, sense_bias[3])
    columns.add("bias", (sense_bias[0] - 0.05, sense_bias[1], plan.bias_down + 0.4, sense_bias[3]))
    columns.column("bias", plan.bias_down, 0.8, sense_bias[1], core.grid_span["bias"][1])

    # ibias from the sense resistor to the ratio gate
    drawing.stack("M1", "M3", sense_ibias[0] - 0.4, sense_ibias[1], sense_ibias[2] + 0.05, sense_ibias[3])
    columns.add("ibias", (sense_ibias[0] - 0.4, sense_ibias[1], sense_ibias[2] + 0.05, sense_ibias[3]))
    columns.column("ibias", sense_ibias[0] - 0.2, 0.8, sense_ibias[1], ratio.tracks["ibias"][0][3])

    # ratio drain to the pmos diode, ratio source through the rppd to the tie
    columns.column("ratio_drain", plan.drain_x, 0.8, copy.tracks["ratio_drain"][0][1], ratio.tracks["ratio_drain"][0][3])
    low_head, high_head = core.ratio_r
    drawing.stack("M1", "M3", high_head[0] - 0.05, high_head[1], high_head[2] + 0.05, high_head[3])
    drawing.rect("M3", high_head[0] - 0.05, ratio.strap[1], ratio.strap[0] + 0.4, ratio.strap[3])
    drawing.rect("M3", high_head[0] - 0.05, min(high_head[1], ratio.strap[1]), high_head[2] + 0.05,
                 max(high_head[3], ratio.strap[3]))
    drawing.rect("M1", low_head[0] - 0.05, core.ties[0][1], low_head[2] + 0.05, low_head[3])

    # ptat from the pmos copy up the right side
    columns.column("ptat", plan.ptat_down, 0.8, copy.tracks["ptat"][0][1], core.grid_span["ptat"][1])
