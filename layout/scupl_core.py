#!/usr/bin/env python3
# SCUPL core layout, kit PCells placed and wired by hand
import argparse
import os
import sys
from types import SimpleNamespace

import gdstk

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout import bias, driver, pair, quench, tank  # noqa: E402
from layout.common import BUILD, ROOT, Columns, Drawing, dummy_name, dummy_size, generate_pcells, snap, tie_name, um  # noqa: E402
from layout.sizes import CAPACITORS, RESISTORS, SEGMENTS, TRANSISTORS  # noqa: E402


def floorplan():
    """x positions shared by the blocks, from the centre line out."""
    plan = SimpleNamespace()
    plan.pair_half = (0.3 + 2 * TRANSISTORS["pair_p"][2] * (TRANSISTORS["pair_p"][1] + 0.38)) / 2
    switch_fingers = sum(TRANSISTORS[d][2] for d in ("idle", "run", "dummy"))
    switch_half = (0.3 + switch_fingers * (TRANSISTORS["run"][1] + 0.38)) / 2

    # inner edges of the tank node stacks, 1 um beyond the pair's end dummies
    plan.stack_inner = snap(plan.pair_half + 0.6 + dummy_size(TRANSISTORS["pair_p"][1]) + 1.0)
    plan.bias_inner = 1.2
    plan.bias_outer = plan.bias_inner + 0.86 + RESISTORS["bias_p"][2]
    plan.half = snap(max(plan.bias_outer + 2.2, switch_half + 0.6 + dummy_size(0.13) + 6.0))
    plan.ladder = (plan.half - 1.3, plan.half - 0.3)
    # dsource rises on the left and vdd on the right, inside the bias resistors' outer heads
    plan.edge_x = snap(plan.bias_outer - 2.2)
    plan.edge_width = 1.2
    plan.port_x = snap(switch_half + 0.6 + dummy_size(0.13) + 1.0)
    cap_half = {name: CAPACITORS[name][0] / 2 for name in CAPACITORS}
    plan.column_x = {"bias": snap(cap_half["bias_cap"] + 2.0),
                     "ptat": snap(cap_half["ptat_cap"] + 2.0),
                     "tail": snap(cap_half["bias_cap"] + 4.7),
                     "source": snap(cap_half["bias_cap"] + 6.6)}
    plan.load_width = RESISTORS["load_p"][1]
    load_x = (0.3 + sum(TRANSISTORS[d][2] for d in ("drive_p", "drive_n")) * (TRANSISTORS["drive_p"][1] + 0.38)) / 2
    plan.load_x = snap(load_x + 0.6 + dummy_size(TRANSISTORS["drive_p"][1]) + 1.5)
    bias.floorplan(plan)
    return plan


def main(path):
    plan = floorplan()
    rows = {}
    rows.update(pair.rows(plan))
    rows.update(quench.rows(plan))
    rows.update(driver.rows(plan))
    rows.update(bias.rows(plan))
    for row in rows.values():
        widths = {TRANSISTORS[d][0] / TRANSISTORS[d][2] for d in row.fingers}
        lengths = {TRANSISTORS[d][1] for d in row.fingers}
        assert len(widths) == 1 and len(lengths) == 1, f"{row.name} mixes finger sizes"
        row.width = widths.pop()

    # kit PCells, one request each
    requests = {row.name: row.pcell() for row in rows.values()}
    for kind, length in sorted({(row.kind, row.length) for row in rows.values()}):
        requests[dummy_name(kind, length)] = [kind, {"w": um(4.0), "l": um(length), "ng": "2"}]
    plan.pair_tie = dummy_size(TRANSISTORS["pair_p"][1])
    for kind, length in (("ptap1", 2 * plan.half), ("ptap1", plan.pair_tie), ("ntap1", plan.copy_span)):
        # An ntap1 1 um tall keeps the kit's buried-layer rule (NBL.a) clean.
        requests[tie_name(kind, length)] = [kind, {"w": um(length), "l": um(0.6 if kind == "ptap1" else 1.0)}]
    for name, (w, l) in CAPACITORS.items():
        requests[name] = ["cmim", {"w": um(w), "l": um(l)}]
    for name, (kind, w, l) in RESISTORS.items():
        requests[name] = [kind, {"w": um(w), "l": um(l / SEGMENTS.get(name, 1))}]
    pcells = generate_pcells(requests)

    library = gdstk.Library("scupl_core", unit=1e-6, precision=1e-9)
    for cell in pcells.values():
        library.add(cell)
    top = gdstk.Cell("scupl_core")
    library.add(top)
    drawing = Drawing(top)
    core = SimpleNamespace(drawing=drawing, columns=Columns(drawing), pcells=pcells, plan=plan, rows=rows, ties=[])

    # bands from the bottom edge up
    y = bias.draw(core)
    y = pair.draw_mirrors(core, y)
    quench.draw(core, y)
    pair.draw_pair(core)
    tank.draw(core)
    driver.draw(core)

    # wiring between the bands
    bias.draw_vdd(core)
    pair.draw_columns(core)
    bias.wire(core)
    pair.draw_decoupling(core)
    quench.draw_hold(core)

    # substrate tie ladder on both edges
    ties = core.ties
    ladder = plan.ladder
    for sign in (-1, 1):
        x0, x1 = sorted((sign * ladder[0], sign * ladder[1]))
        drawing.rect("M1", x0, ties[0][1], x1, ties[-1][3])
        drawing.rect("M2", x0, ties[0][1], x1, ties[-1][3])
        for stripe in ties:
            if stripe[0] < x0 and stripe[2] > x1:
                drawing.vias("V1", x0, stripe[1], x1, stripe[3])
    vss_track = rows["switch"].tracks["vss"][0]
    drawing.stack("M2", "M3", ladder[0], vss_track[1], ladder[1], vss_track[3])

    # ports
    drawing.label("M3", "vdd", 0.0, core.y_vdd + 0.8)
    drawing.label("M2", "vss", ladder[0] + 0.5, ties[0][1] + 0.3)
    for net in ("e", "eb"):
        track = rows["switch"].tracks[net][0]
        drawing.label("M3", net, track[0] + 0.3, (track[1] + track[3]) / 2)
    sense_ibias = core.sense_ibias
    drawing.label("M3", "ibias", (sense_ibias[0] + sense_ibias[2]) / 2, (sense_ibias[1] + sense_ibias[3]) / 2)
    drawing.label("M3", "lp", core.pads["p"][0] + 0.5, (core.pads["p"][1] + core.pads["p"][3]) / 2)
    drawing.label("M3", "ln", core.pads["n"][2] - 0.5, (core.pads["n"][1] + core.pads["n"][3]) / 2)
    for net in ("outp", "outn"):
        track = rows["driver"].tracks[net][0]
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
