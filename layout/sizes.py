# Device sizes of the drawn core, as in its netlists

# transistor width, length and fingers, cmim width and length, resistor width
# and length (um)
SIZES = {
    "pair_p": ("nmos", 50, 0.13, 10),
    "pair_n": ("nmos", 50, 0.13, 10),
    "run": ("nmos", 120, 0.13, 24),
    "idle": ("nmos", 60, 0.13, 12),
    "dummy": ("nmos", 60, 0.13, 12),
    "diode": ("nmos", 12, 1.5, 4),
    "tail": ("nmos", 90, 1.5, 30),
    "driver_tail": ("nmos", 33, 1.5, 11),
    "bleed": ("nmos", 3, 1.5, 1),
    "ptat_diode": ("nmos", 6, 1.5, 2),
    "tail_ptat": ("nmos", 108, 1.5, 36),
    "driver_tail_ptat": ("nmos", 33, 1.5, 11),
    "ratio": ("nmos", 18, 1.5, 9),
    "ratio_load": ("pmos", 8, 1.0, 2),
    "ratio_copy": ("pmos", 8, 1.0, 2),
    "steal_diode": ("nmos", 4, 3, 2),
    "steal_copy": ("nmos", 12, 3, 6),
    "drive_p": ("nmos", 12, 0.13, 6),
    "drive_n": ("nmos", 12, 0.13, 6),
    "tank": ("cmim", 3.98, 3.98),          # the trim of fc
    "tap_p": ("cmim", 8.4, 8.4),
    "tap_n": ("cmim", 8.4, 8.4),
    "hold": ("cmim", 12, 12),
    "bias_cap": ("cmim", 13, 13),
    "ptat_cap": ("cmim", 13, 13),
    "damper_p": ("rsil", 4, 1.0),
    "damper_n": ("rsil", 4, 1.0),
    "sense": ("rsil", 0.5, 71),
    "ratio_r": ("rppd", 1, 14.4),
    "bias_p": ("rppd", 0.5, 38),
    "bias_n": ("rppd", 0.5, 38),
    "steal_r": ("rppd", 1, 228),
    "load_p": ("rppd", 2, 2.8),
    "load_n": ("rppd", 2, 2.8),
}

# nets of each transistor, source apart
DRAIN = {
    "pair_p": "tp", "pair_n": "tn", "run": "source", "idle": "tp", "dummy": "tn",
    "diode": "bias", "tail": "tail", "driver_tail": "dsource", "bleed": "source",
    "ptat_diode": "ptat", "tail_ptat": "tail", "driver_tail_ptat": "dsource",
    "ratio": "ratio_drain", "ratio_load": "ratio_drain", "ratio_copy": "ptat",
    "steal_diode": "steal_diode", "steal_copy": "ibias",
    "drive_p": "outn", "drive_n": "outp",
}
GATE = {
    "pair_p": "tn", "pair_n": "tp", "run": "e", "idle": "eb", "dummy": "vss",
    "diode": "bias", "tail": "bias", "driver_tail": "bias", "bleed": "bias",
    "ptat_diode": "ptat", "tail_ptat": "ptat", "driver_tail_ptat": "ptat",
    "ratio": "ibias", "ratio_load": "ratio_drain", "ratio_copy": "ratio_drain",
    "steal_diode": "steal_diode", "steal_copy": "steal_diode",
    "drive_p": "gate_p", "drive_n": "gate_n",
}

# each mirror on a grid of its own, the diode first
MIRRORS = {
    "bias": ["diode", "tail", "driver_tail", "bleed"],
    "ptat": ["ptat_diode", "tail_ptat", "driver_tail_ptat"],
}
MIRROR_ROWS = 2

# Resistors drawn as equal PCell segments in series, which LVS merges into the
# schematic's one device. The 228 um steal resistor is longer than the core is wide.
SEGMENTS = {"steal_r": 4}


def split_sizes():
    transistors = {name: size[1:] for name, size in SIZES.items() if size[0] in ("nmos", "pmos")}
    capacitors = {name: size[1:] for name, size in SIZES.items() if size[0] == "cmim"}
    resistors = {name: size for name, size in SIZES.items() if size[0] in ("rsil", "rppd")}
    return transistors, capacitors, resistors


TRANSISTORS, CAPACITORS, RESISTORS = split_sizes()
