# Quench switches: idle, run and dummy in one row, and the hold capacitor
from layout.common import Row, capacitor, row_dummies, side_pattern, snap
from layout.sizes import CAPACITORS, TRANSISTORS


def rows(plan):
    reach = plan.stack_inner + 2.0
    column_x = plan.column_x
    switch = Row("switch", *side_pattern("idle", "run", "dummy"), 2.0, TRANSISTORS["run"][1], "tail",
                 drain_side={"tp": "top", "source": "top", "tn": "top"},
                 gate_side={"eb": "bottom", "e": "bottom", "vss": "bottom"},
                 widths={"source": 1.2, "tp": 1.5, "tn": 1.5},
                 reach={"tp": (-reach, None), "tn": (None, reach),
                        "source": (-column_x["source"] - 0.6, None),
                        "eb": (-plan.port_x, None), "e": (-plan.port_x, None), "vss": (None, plan.ladder[1])},
                 order=["source", "tp", "tn", "eb", "e", "vss"], strap=0.5, drain_reach=0.5)
    return {"switch": switch}


def draw(core, y):
    switch = core.rows["switch"]
    below, above = switch.measure(core.pcells)
    switch.draw(core.drawing, core.pcells, 0.0, y + 0.5 + below)
    core.columns.add_row(switch)
    row_dummies(core, switch, core.ties[-1][3] - 0.1)


def draw_hold(core):
    """Hold capacitor over the ptat grid, left of the ptat capacitor."""
    drawing, plan = core.drawing, core.plan
    hold_size = CAPACITORS["hold"][0]
    ptat_centre = (core.plates["ptat"][0][1] + core.plates["ptat"][0][3]) / 2
    hold_x = snap(-plan.column_x["tail"] - 1.6 - 0.6 - hold_size)
    hold_plate, hold_bottom = capacitor(drawing, core.pcells, "hold", hold_x, ptat_centre - hold_size / 2)
    island = (-plan.column_x["tail"] - 0.9, ptat_centre - 1.0, -plan.column_x["tail"] + 0.9, ptat_centre + 1.0)
    drawing.rect("TM1", hold_plate[2] - 0.5, island[1], island[2], island[3])
    drawing.stack("M4", "TM1", *island)
