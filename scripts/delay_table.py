#!/usr/bin/env python3
"""Delay table of sg13_lv inverters, plain and starved, for sizing the shaper."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# signoff corners, then the two crossings of supply against process and temperature
CORNERS = [
    ("tt", "tt", 1.20, 27, "typ"),
    ("ss_cold", "ss", 1.08, -40, "wcs"),
    ("ff_hot", "ff", 1.32, 85, "bcs"),
    ("ss_cold_high", "ss", 1.32, -40, "wcs"),
    ("ff_hot_low", "ff", 1.08, 85, "bcs"),
]

PLAIN_WIDTHS = [0.5, 1.0, 2.0, 4.0]
FANOUTS = [1, 2, 4]

# The starved cell mirrors 100 uA in a bias diode like the core's (w 10u l 1u)
# into a starving nmos between the output and the switch, as in the shaper.
BIAS_UA = 100
STARVE_WIDTHS = [2, 4, 6]
STARVED_FANOUTS = [1, 2, 4]

# The shaper's starved stage as built: 100 uA into the bias input, less the
# supply compensation's steal (59 kohm of rppd into a 4u/3u diode, copied three
# times), through a 1 kohm rsil sense into a 12u/1.5u diode, as in the core. A
# 3u/1.5u copy with 4 kohm of rsil in its source and a 4u/1u pmos mirror feed a
# 3u/0.5u local diode under its own 4 kohm sense, as in the shaper, and the
# starving nmos (l 0.5u, 2u fingers) is gated from that sense's top through the
# 10 kohm rppd and 2.4 pF filter, with 1.1 kohm of rsil under the switch. Loads
# are the chain's next inverter (2u/4u).
STAGE_WIDTHS = [18, 22, 26]
STAGE_FANOUTS = [1, 2, 4]

LENGTH = "0.13u"
PERIOD = 8e-9


def inverter(name, a, y, wn, wp):
    return [
        f"X{name}n {y} {a} 0 0 sg13_lv_nmos w={wn}u l={LENGTH}",
        f"X{name}p {y} {a} vdd vdd sg13_lv_pmos w={wp}u l={LENGTH}",
    ]


def plain_cell(tag, wn, fanout):
    wp = 2 * wn
    lines = [f"* {tag}"]
    lines += inverter(f"{tag}_shape", "in", f"{tag}_a", wn, wp)
    lines += inverter(f"{tag}_dut", f"{tag}_a", f"{tag}_y", wn, wp)
    for k in range(fanout):
        lines += inverter(f"{tag}_load{k}", f"{tag}_y", f"{tag}_z{k}", wn, wp)
    return lines, f"{tag}_a", f"{tag}_y"


def starved_cell(tag, starve_width, fanout):
    lines = [f"* {tag}"]
    lines += inverter(f"{tag}_shape", "in", f"{tag}_a", 1, 2)
    lines += [
        f"I{tag}_bias vdd {tag}_bias {BIAS_UA}u",
        f"X{tag}_diode {tag}_bias {tag}_bias 0 0 sg13_lv_nmos w=10u l=1u",
        f"X{tag}_starve {tag}_y {tag}_bias {tag}_s 0 sg13_lv_nmos w={starve_width}u l=1u",
        f"X{tag}_dutn {tag}_s {tag}_a 0 0 sg13_lv_nmos w=2u l={LENGTH}",
        f"X{tag}_dutp {tag}_y {tag}_a vdd vdd sg13_lv_pmos w=1u l={LENGTH}",
    ]
    for k in range(fanout):
        lines += inverter(f"{tag}_load{k}", f"{tag}_y", f"{tag}_z{k}", 1, 2)
    return lines, f"{tag}_a", f"{tag}_y"


def stage_cell(tag, starve_width, fanout):
    lines = [f"* {tag}"]
    lines += inverter(f"{tag}_shape", "in", f"{tag}_a", 1, 2)
    lines += [
        f"I{tag}_bias vdd {tag}_ibias {BIAS_UA}u",
        f"X{tag}_steal_r vdd {tag}_steal 0 rppd w=1u l=228u",
        f"X{tag}_steal_diode {tag}_steal {tag}_steal 0 0 sg13_lv_nmos w=4u l=3u ng=2",
        f"X{tag}_steal_copy {tag}_ibias {tag}_steal 0 0 sg13_lv_nmos w=12u l=3u ng=6",
        f"X{tag}_sense {tag}_ibias {tag}_bias 0 rsil w=0.5u l=71u",
        f"X{tag}_diode {tag}_bias {tag}_bias 0 0 sg13_lv_nmos w=12u l=1.5u ng=4",
        f"X{tag}_copy {tag}_copy_drain {tag}_ibias {tag}_copy_source 0 sg13_lv_nmos w=3u l=1.5u",
        f"X{tag}_copy_sense {tag}_copy_source 0 0 rsil w=0.5u l=284u",
        f"X{tag}_load {tag}_copy_drain {tag}_copy_drain vdd vdd sg13_lv_pmos w=4u l=1u",
        f"X{tag}_mirror {tag}_local {tag}_copy_drain vdd vdd sg13_lv_pmos w=4u l=1u",
        f"X{tag}_local_sense {tag}_local {tag}_local_gate 0 rsil w=0.5u l=284u",
        f"X{tag}_local_diode {tag}_local_gate {tag}_local_gate 0 0 sg13_lv_nmos w=3u l=0.5u ng=2",
        f"X{tag}_filter {tag}_local {tag}_starve 0 rppd w=0.5u l=19u",
        f"X{tag}_filter_cap {tag}_starve 0 cap_cmim w=40u l=40u",
        f"X{tag}_starve {tag}_y {tag}_starve {tag}_s 0 sg13_lv_nmos w={starve_width}u l=0.5u ng={starve_width // 2}",
        f"X{tag}_dutn {tag}_s {tag}_a {tag}_switch_source 0 sg13_lv_nmos w=2u l={LENGTH}",
        f"X{tag}_dut_sense {tag}_switch_source 0 0 rsil w=0.5u l=78u",
        f"X{tag}_dutp {tag}_y {tag}_a vdd vdd sg13_lv_pmos w=1u l={LENGTH}",
    ]
    for k in range(fanout):
        lines += inverter(f"{tag}_load{k}", f"{tag}_y", f"{tag}_z{k}", 2, 4)
    return lines, f"{tag}_a", f"{tag}_y"


def measures(tag, a, y, vdd):
    mid, low, high = 0.5 * vdd, 0.1 * vdd, 0.9 * vdd
    # The first input edge after 2 ns is a rise of a, so y falls first. A starved
    # stage with four loads is still rising at 1 ns at ss_cold, so the window
    # starts later and the run lasts half a period past the second edge.
    window = "td=2n"
    return [
        f".meas tran {tag}_tphl trig v({a}) val={mid} rise=1 {window} targ v({y}) val={mid} fall=1 {window}",
        f".meas tran {tag}_tplh trig v({a}) val={mid} fall=1 {window} targ v({y}) val={mid} rise=1 {window}",
        f".meas tran {tag}_fall trig v({y}) val={high} fall=1 {window} targ v({y}) val={low} fall=1 {window}",
        f".meas tran {tag}_rise trig v({y}) val={low} rise=1 {window} targ v({y}) val={high} rise=1 {window}",
    ]


def deck(corner):
    name, process, vdd, temp, passive = corner
    cells = []
    for wn in PLAIN_WIDTHS:
        for fanout in FANOUTS:
            tag = f"plain_w{str(wn).replace('.', 'p')}_f{fanout}"
            cells.append(("plain", wn, 2 * wn, fanout, "", tag, plain_cell(tag, wn, fanout)))
    for width in STARVE_WIDTHS:
        for fanout in STARVED_FANOUTS:
            tag = f"starved_w{width}_f{fanout}"
            cells.append(("starved", 2.0, 1.0, fanout, width, tag, starved_cell(tag, width, fanout)))
    for width in STAGE_WIDTHS:
        for fanout in STAGE_FANOUTS:
            tag = f"stage_w{width}_f{fanout}"
            cells.append(("shaper_stage", 2.0, 1.0, fanout, width, tag, stage_cell(tag, width, fanout)))

    lines = [
        f"delay table, corner {name}",
        f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/models/cornerRES.lib res_{passive}",
        f".lib {MODELS}/models/cornerCAP.lib cap_{passive}",
        f".temp {temp}",
        ".option method=gear reltol=1e-4",
        f"Vdd vdd 0 {vdd}",
        # the input edge is 40 ps, as the benches drive clk and data
        f"Vin in 0 pulse(0 {vdd} 0.5n 40p 40p {PERIOD / 2 - 40e-12} {PERIOD})",
    ]
    for cell in cells:
        body, a, y = cell[6]
        lines += body
        lines += measures(cell[5], a, y, vdd)
    lines += [f".tran 1p {0.5e-9 + 1.5 * PERIOD}", ".end"]
    return "\n".join(lines) + "\n", cells


def spiceinit(folder):
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    text = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(text) + "\n")


def run(corner, folder):
    text, cells = deck(corner)
    path = folder / f"delay_{corner[0]}.sp"
    path.write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        sys.exit(f"ngspice failed at {corner[0]}:\n{log[-2000:]}")
    values = {}
    for match in re.finditer(r"^(\S+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    rows = []
    for kind, wn, wp, fanout, current, tag, _ in cells:
        figures = []
        for edge in ("tphl", "tplh", "fall", "rise"):
            key = f"{tag}_{edge}".lower()
            if key not in values:
                sys.exit(f"measure {key} missing at {corner[0]}")
            if values[key] <= 0:
                sys.exit(f"measure {key} is {values[key]:g} at {corner[0]}, not a delay")
            figures.append(f"{values[key] * 1e12:.1f}")
        rows.append([corner[0], kind, f"{wn:g}", f"{wp:g}", str(fanout), str(current)] + figures)
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "tables/delay_lv.csv"))
    parser.add_argument("-j", "--jobs", type=int, default=len(CORNERS), help="corners run at once")
    args = parser.parse_args()

    # one folder and one ngspice run a corner, side by side
    with tempfile.TemporaryDirectory(prefix="delay_table_") as scratch:
        folders = [pathlib.Path(scratch) / corner[0] for corner in CORNERS]
        for folder in folders:
            folder.mkdir()
            spiceinit(folder)
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            tables = list(pool.map(run, CORNERS, folders))
    rows = [row for table in tables for row in table]

    header = ["corner", "cell", "wn_um", "wp_um", "fanout", "starve_w_um",
              "tphl_ps", "tplh_ps", "fall_ps", "rise_ps"]
    text = ["# generated by scripts/delay_table.py, do not edit",
            "# l = 0.13 um, 40 ps input edge through a like inverter, delays 50% to 50%, edges 10% to 90%",
            "# starved rows: 100 uA bias diode w 10u l 1u, starving nmos l 1u of width starve_w_um, loads are 1u/2u inverters",
            "# shaper_stage rows: the shaper's starved stage as built, 100 uA less the supply compensation's steal "
            "through 1 kohm of rsil into a 12u/1.5u diode, a quarter copied into a 3u/0.5u local diode under 4 kohm of rsil, "
            "starving nmos l 0.5u of width starve_w_um behind a 10 kohm "
            "and 2.4 pF filter, 1.1 kohm of rsil under the switch, loads are 2u/4u inverters",
            ",".join(header)]
    text += [",".join(row) for row in rows]
    pathlib.Path(args.out).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
