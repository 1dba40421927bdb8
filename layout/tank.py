# Tank: risers, dampers with their pads, tank capacitor and the driver taps
from layout.common import VIA_OHM, capacitor, resistor, snap
from layout.sizes import CAPACITORS, RESISTORS


def draw(core):
    drawing, pcells, plan = core.drawing, core.pcells, core.plan
    pair, switch = core.rows["pair"], core.rows["switch"]
    riser, riser_low, riser_high = plan.riser, plan.riser_low, plan.riser_high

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
    core.pads = {}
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
        core.pads[key] = outer_pad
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
    core.tap_p = capacitor(drawing, pcells, "tap_p", -tap_x - tap_size, tap_y)
    core.tap_n = capacitor(drawing, pcells, "tap_n", tap_x, tap_y)
    assert core.tap_n[1][0] > tank_bottom[2] + 1.0, "tap and tank capacitor overlap"
    # tp reaches both top plates on one strip of TopMetal1
    drawing.rect("TM1", -riser - riser_high / 2 - 0.7, strip_low, tank_plate[2], strip_high)
    # tn reaches the tap's top plate on TopMetal1 and the tank's bottom plate on Metal5
    drawing.rect("TM1", core.tap_n[0][0], strip_low, riser + riser_high / 2 + 0.7, strip_high)
    drawing.rect("M5", tank_bottom[2] - 0.5, tank_bottom[1], riser + riser_high / 2, tank_bottom[1] + 1.0)
    drawing.rect("M5", riser - riser_high / 2, tank_bottom[1], riser + riser_high / 2, strip_high)
    drawing.vias("V4", riser - riser_high / 2, tank_bottom[1], riser + riser_high / 2, tank_bottom[1] + 1.0)
    core.tank_band_top = max(core.tap_p[1][3], tank_bottom[3])
