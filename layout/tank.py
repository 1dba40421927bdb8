# Tank: node stacks, dampers and their port pads, tank capacitor and the driver taps
from layout.common import METALS, SHEET_OHM, VIA_OHM, VIAS, capacitor, resistor, snap
from layout.sizes import CAPACITORS, RESISTORS

STACK_WIDTH = 6.0       # node stack across the core
PLANE_HEIGHT = 11.0     # tp plane to the tank capacitor
STACK_HEIGHT = 6.0      # node stacks above the pair row
PAD_WIDTH = 8.0         # lp and ln pads
PAD_HEIGHT = 9.7
TM1_SPACE = 1.7         # TopMetal1 between tp and tn, the kit's 1.64 um and a margin
PLATE_GAP = 1.1         # tap bottom plates over the node stacks and the tank capacitor


# series resistance of the tank wiring

def via_array(via, count):
    if count < 1:
        raise ValueError(f"no {via} in the array")
    return VIA_OHM[via] / count


def strip(metal, length, width):
    """A strip that carries the current along its length."""
    length = round(length, 6)
    if length < 0 or width <= 0:
        raise ValueError(f"{metal} strip of {length} by {width} um")
    return SHEET_OHM[metal] * length / width


def fed_plate(metal, length, width):
    """A plate that takes the current in at one edge and hands it on through a via
    array spread evenly over it, a third of its squares along the flow."""
    length = round(length, 6)
    if length < 0 or width <= 0:
        raise ValueError(f"{metal} plate of {length} by {width} um")
    return SHEET_OHM[metal] * length / (3 * width)


def side_total(parts, branches):
    """Shared parts plus the worse of the branches to the plates."""
    shared = sum(ohms for _, ohms in parts)
    return shared + max(sum(ohms for _, ohms in branch) for branch in branches.values())


def report(net, parts, branches):
    text = ", ".join(f"{name} {ohms:.3f}" for name, ohms in parts)
    for plate, branch in branches.items():
        text += f"; to the {plate} " + ", ".join(f"{name} {ohms:.3f}" for name, ohms in branch)
        text += f" ({sum(ohms for _, ohms in parts) + sum(ohms for _, ohms in branch):.3f})"
    return f"tank wiring {net}: {text}; {side_total(parts, branches):.3f} ohm in series"


def array(drawing, via, box):
    return drawing.vias(via, *box)


def draw(core):
    drawing, pcells, plan = core.drawing, core.pcells, core.plan
    pair, switch = core.rows["pair"], core.rows["switch"]
    inner_x = plan.stack_inner
    outer_x = inner_x + STACK_WIDTH

    # Each tank node is one stack of Metal1 to TopMetal1 between the pair's end and
    # its damper. It takes the switch drain track, the pair track and the damper's
    # inner head on its lower metals and the plates on Metal5 and TopMetal1.
    damper_width = RESISTORS["damper_p"][1]
    damper_y = snap(pair.y0 + pair.width / 2 - damper_width / 2)
    stack_low = switch.tracks["tp"][0][1]
    assert abs(stack_low - switch.tracks["tn"][0][1]) < 1e-6
    via_low = snap(switch.tracks["tp"][0][3] + 0.3)
    plane_low = snap(pair.top + 0.6)

    # tank capacitor against the tn stack, bottom plate to tn, top plate to tp
    tank_size = CAPACITORS["tank"][0]
    tank_plate, tank_bottom = capacitor(drawing, pcells, "tank", inner_x - 0.6 - tank_size, plane_low + 0.6)
    stack_top = snap(max(tank_bottom[3], plane_low + STACK_HEIGHT))
    drawing.rect("M5", tank_bottom[2] - 0.3, tank_bottom[1], inner_x + 0.3, tank_bottom[3])

    # taps over the node stacks, their top plates on the stacks' TopMetal1
    tap_size = CAPACITORS["tap_p"][0]
    tap_x = snap((inner_x + outer_x) / 2 - tap_size / 2)
    tap_y = snap(stack_top + PLATE_GAP + 0.6)
    core.tap_p = capacitor(drawing, pcells, "tap_p", -tap_x - tap_size, tap_y)
    core.tap_n = capacitor(drawing, pcells, "tap_n", tap_x, tap_y)
    core.tank_band_top = max(core.tap_p[1][3], core.tap_n[1][3])

    # dampers level with the pair row, inner heads on the stacks
    dampers = {
        "p": resistor(drawing, pcells, "damper_p", -outer_x - 1.07, damper_y, True),
        "n": resistor(drawing, pcells, "damper_n", outer_x + 0.07, damper_y, True),
    }
    pad_low = snap(switch.tracks["tp"][0][3] + 0.6)
    core.pads = {}
    reports = {}
    for sign, key, net in ((-1, "p", "tp"), (1, "n", "tn")):
        low_head, high_head = dampers[key]
        outer, inner = (low_head, high_head) if sign < 0 else (high_head, low_head)
        assert min(abs(inner[0]), abs(inner[2])) >= inner_x and max(abs(inner[0]), abs(inner[2])) <= outer_x + 1e-6, \
            "damper head off its stack"

        def box(x0, y0, x1, y1):
            return (min(sign * x0, sign * x1), y0, max(sign * x0, sign * x1), y1)

        # port pad, Metal1 to Metal3 over the outer head
        head_x = abs(outer[2] if sign < 0 else outer[0])
        pad = box(head_x, pad_low, head_x + PAD_WIDTH, pad_low + PAD_HEIGHT)
        pad_vias = drawing.stack("M1", "M3", *pad)
        core.pads[key] = pad

        # node stack, Metal1 to Metal3 as far as the damper, Metal4 up to the tank band
        # Metal1 and Metal2 start above the switch track, whose stubs carry Via2 of their own.
        lower = box(inner_x, via_low, outer_x, stack_top)
        upper = box(inner_x, stack_low, outer_x, stack_top)
        lower_vias = drawing.stack("M1", "M2", *lower)
        lower_vias.append(array(drawing, "V2", lower))
        drawing.rect("M3", *upper)
        lower_vias.append(array(drawing, "V3", upper))
        drawing.rect("M4", *upper)
        drawing.rect("M5", *upper)
        v4 = array(drawing, "V4", upper)
        # TopMetal1 of the tn stack keeps its space to the tank capacitor's top plate.
        top_inner = inner_x if sign < 0 else max(inner_x, snap(tank_plate[2] + TM1_SPACE))
        top = box(top_inner, stack_low, outer_x, stack_top)
        drawing.rect("TM1", *top)
        tv1 = array(drawing, "TV1", top)

        parts = [("pad V1", via_array("V1", pad_vias[0])), ("pad V2", via_array("V2", pad_vias[1])),
                 ("pad Metal1", fed_plate("M1", PAD_WIDTH, PAD_HEIGHT)),
                 ("stack Metal1", fed_plate("M1", STACK_WIDTH, stack_top - via_low)),
                 ("V1", via_array("V1", lower_vias[0])), ("V2", via_array("V2", lower_vias[1])),
                 ("V3", via_array("V3", lower_vias[2])), ("V4", via_array("V4", v4))]
        tap_plate = (core.tap_p if sign < 0 else core.tap_n)[0]
        # TopMetal1 up the stack to its tap's top plate
        drawing.rect("TM1", *box(top_inner, stack_top - 0.5, outer_x, tap_plate[3]))
        width = outer_x - top_inner
        to_tap = [("TopVia1", via_array("TV1", tv1)), ("stack TopMetal1", fed_plate("TM1", stack_top - stack_low, width)),
                  ("TopMetal1", strip("TM1", tap_plate[1] - stack_top, width))]
        if sign < 0:
            # tp plane from the stack across the pair's end to the tank capacitor's top plate
            plane_top = plane_low + PLANE_HEIGHT
            plane_right = snap(core.tap_n[0][0] - TM1_SPACE)
            drawing.rect("TM1", -inner_x - 0.5, plane_low, plane_right, plane_top)
            plane = strip("TM1", min(tank_plate[0], plane_right) + inner_x, plane_top - plane_low)
            # A small tank capacitor lies beyond the plane, which reaches over its whole
            # plate, since TopMetal1 beside a MIM keeps 0.6 um from it.
            if tank_plate[0] + 0.5 > plane_right - 0.5:
                assert tank_bottom[3] < core.tap_n[0][1] - TM1_SPACE, "tp bridge too close to tap_n"
                drawing.rect("TM1", plane_right - 0.5, plane_low, tank_plate[2], tank_bottom[3])
                plane += strip("TM1", max(0.0, tank_plate[0] - plane_right), tank_bottom[3] - plane_low)
            branches = {
                "tap": to_tap,
                "tank capacitor": [("TopVia1", via_array("TV1", tv1)),
                                   ("stack TopMetal1", fed_plate("TM1", STACK_WIDTH, stack_top - stack_low)),
                                   ("TopMetal1", plane)],
            }
        else:
            # The tank capacitor's bottom plate joins the stack's Metal5.
            branches = {
                "tap": to_tap,
                "tank capacitor": [("stack Metal5", fed_plate("M5", STACK_WIDTH, stack_top - stack_low)),
                                   ("Metal5", strip("M5", inner_x - tank_bottom[2], tank_bottom[3] - tank_bottom[1]))],
            }
        reports[net] = (parts, branches)
        print(report(net, parts, branches))
    core.tank_wiring = {net: side_total(*value) for net, value in reports.items()}
