# Output driver: gate bias resistors, the driver row, its loads and the vdd bus
from layout.common import Row, resistor, row_dummies, side_pattern, snap, tie
from layout.sizes import RESISTORS, TRANSISTORS


def rows(plan):
    driver = Row("driver", *side_pattern("drive_p", None, "drive_n"), 2.0, TRANSISTORS["drive_p"][1], "dsource",
                 drain_side={"outn": "top", "outp": "top"}, gate_side={"gate_p": "bottom", "gate_n": "bottom"},
                 widths={"outn": 1.0, "outp": 1.0},
                 reach={"gate_p": (-plan.bias_inner - 0.6, None), "gate_n": (None, plan.bias_inner + 0.6),
                        "outn": (-plan.load_x - plan.load_width - 0.2, None),
                        "outp": (None, plan.load_x + plan.load_width + 0.2)})
    return {"driver": driver}


def draw(core):
    drawing, pcells, plan, columns = core.drawing, core.pcells, core.plan, core.columns
    driver = core.rows["driver"]
    half = plan.half

    # gate bias resistors, inner heads at the driver gates
    y_bias = snap(core.tank_band_top + 1.2)
    bias = {
        "p": resistor(drawing, pcells, "bias_p", -plan.bias_outer + 0.43, y_bias, True),
        "n": resistor(drawing, pcells, "bias_n", plan.bias_inner + 0.43, y_bias, True),
    }

    # driver row and its loads
    y = y_bias + RESISTORS["bias_p"][1] + 1.0
    core.ties.append(tie(drawing, pcells, -half, half, y))
    y += 0.6
    below, above = driver.measure(pcells)
    driver.draw(drawing, pcells, 0.0, y + 0.5 + below)
    columns.add_row(driver)
    row_dummies(core, driver, core.ties[-1][3] - 0.1)
    y_load = driver.top + 1.5
    loads = {
        "n": resistor(drawing, pcells, "load_n", -plan.load_x - plan.load_width, y_load, False),
        "p": resistor(drawing, pcells, "load_p", plan.load_x, y_load, False),
    }
    y_vdd = max(head[3] for pair_heads in loads.values() for head in pair_heads) + 1.0
    core.y_vdd = y_vdd
    drawing.stack("M3", "M4", -half, y_vdd, half, y_vdd + 1.6)
    for net, (low, high) in (("outn", loads["n"]), ("outp", loads["p"])):
        track = driver.tracks[net][0]
        drawing.stack("M1", "M3", low[0], track[1], low[2], low[3])
        drawing.stack("M1", "M3", high[0], high[1], high[2], y_vdd + 0.8)

    # driver gates, from the tap bottom plates and the bias heads
    for sign, net, (plate, bottom), (outer, inner) in ((-1, "gate_p", core.tap_p, bias["p"]),
                                                       (1, "gate_n", core.tap_n, bias["n"][::-1])):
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
    edge_x, edge_width = plan.edge_x, plan.edge_width
    strap = driver.strap
    drawing.rect("M3", -edge_x - edge_width / 2, strap[1], strap[0] + 0.1, strap[3])
    columns.add("dsource", (-edge_x - edge_width / 2, strap[1], strap[0] + 0.1, strap[3]))
    columns.column("dsource", -edge_x, edge_width, core.array_bottom + 0.5, strap[3])
