# Wire resistance and the pulse amplitude

The core extracted with wire resistance ("rc") reads less amplitude than the extraction with wiring capacitance only ("c"). On the short deck the least amplitude falls by 1.53 dB at ss_cold and by 0.60 dB at the slow corner taken to 85 C, to 37.13 and 39.20 mVpp, below the specification's 40 mVpp at both. The runs below trace that loss to the nets whose resistance causes it. Most of it is the tank's wiring between the dampers, the pair and the tank capacitor.

## Two differences between the views

The views differ in two ways, not one. The rc view adds Magic's resistance of every wire, contact and via. It also gives the kit's rsil and rppd devices postsim=1, which drops each resistor's head resistance from the kit's model, because the extraction is meant to carry it as wiring. The c view keeps the heads. For a 4 um wide rsil the kit's model gives about 1.1 ohm at each end, so a 4 ohm damper becomes about 1.75 ohm of body in the rc view, and the rest comes back only through the extracted wiring. The driver's 2 um wide rppd loads lose about 17.5 ohm at each end in the same way.

A variant of the rc netlist with every wire resistor shorted ("none") therefore is not the c view. It has the c view's devices, nets and capacitance, with the resistor heads gone. The table compares each group with that variant.

## Resistance of one group at a time

Each variant keeps the wire resistance of one group of nets and shorts every other net's pieces into one node (scripts/rc_groups.py). The short deck (the tx pattern's first ten bits, five pulses) ran on each variant at ss_cold and at ss_cold taken to 85 C.

| Variant | Nets whose resistance is kept | Wire resistors | ss_cold (mVpp) | Change (dB) | ss_cold, 85 C (mVpp) | Change (dB) |
|---|---|---|---|---|---|---|
| c view | none, resistor heads kept | 0 | 44.28 to 44.98 | | 42.00 to 42.49 | |
| none | none | 0 | 47.31 to 48.09 | 0 | 47.52 to 48.04 | 0 |
| tank | tp, tn, lp, ln | 235 | 39.41 to 39.92 | -1.59 | 37.81 to 38.31 | -1.99 |
| gates | e, eb | 25 | 47.29 to 48.06 | -0.00 | 47.51 to 48.01 | -0.00 |
| tail | source, tail | 610 | 46.80 to 47.62 | -0.09 | 46.95 to 47.54 | -0.10 |
| mirror | bias, ptat | 96 | 48.22 to 49.01 | +0.17 | 47.76 to 48.30 | +0.04 |
| supply | vdd, vss | 2465 | 49.71 to 50.10 | +0.43 | 47.98 to 48.50 | +0.08 |
| others | outp, outn, ibias, driver and ratio nets | 101 | 47.06 to 47.80 | -0.05 | 46.97 to 47.47 | -0.10 |
| all | every net | 3532 | 37.13 to 39.12 | -2.10 | 39.20 to 39.74 | -1.67 |

Each change is the least amplitude against the least amplitude of "none" at the same condition. The c view's figures are the first five pulses of the tx deck, which the short deck repeats.

## What it points to

The tank's wiring costs 1.6 dB at ss_cold and 2.0 dB at 85 C, the only large loss of any group. Read from the extracted netlist (`python3 scripts/rc_groups.py build/extracted/scupl_core.spice --between NET FROM TO`), each damper's tank-side end sits 3.07 ohm from the pair's drains taken together, and 3.86 ohm (tp) and 3.21 ohm (tn) from the tank capacitor's plates. The coil side adds one 1.67 ohm piece between lp or ln and the damper. With the damper's 1.75 ohm body, that is about 6.5 ohm of series resistance a side where the c view counts 4 ohm, and far above the 0.3 ohm of wiring a side that the plan allows. The pair's cross-coupled gates sit a further 5.04 ohm from the drains on each side.

The switch gates cost nothing measurable, and the pair source and tail, the outputs and the driver nets about 0.1 dB each. The supply nets and the mirror gates raise the amplitude, by 0.43 and 0.17 dB at ss_cold and less at 85 C. These runs do not show why. The supply nets hold the vdd ends of the driver's rppd loads, whose dropped heads this wiring may partly give back, and the mirror gates may sit above the bias diode's drain and see a higher voltage.

The runs split the difference between the views in two parts that move apart with temperature, which is why the views differ by 1.5 dB cold and only 0.6 dB hot. The heads that the rc view drops are worth 0.57 dB at ss_cold and 1.07 dB at 85 C (c view against "none"), and the wiring that it adds costs 2.10 and 1.67 dB.

The groups do not add up. Their single changes sum to -1.13 dB at ss_cold and -2.07 dB at 85 C, against -2.10 and -1.67 dB on the full view. At ss_cold the full view's pulses also grow from 37.13 to 39.12 mVpp over the five pulses, while on the c view and on every single group they shrink slowly, so some nets act together there. Runs that keep every group but one would show which, and were not made.

Lowering the tank's wiring resistance is the fix: wider and shorter runs from each damper to the pair's drains and the plate, more vias at the damper ends, and the pair's drain contacts. The layout is not changed here.

## Runs

Every run used the short deck, benches/tx_short.sp, through a scratch configuration that `python3 scripts/rc_groups.py build/extracted/scupl_core.spice build/rc_groups` writes with each variant's netlist as the core's `extracted`, after `signoff extract signoff/scupl_core.toml scupl_core`. Each variant ran as `signoff sim build/rc_groups/VARIANT.toml tx_short --corner ss_cold --samples 0 --out build/rc_groups/VARIANT.ss_cold`, and again with `--at temp=85`. `make rc-groups` runs them all one after another. The post step of the two runs on the full rc view failed, because their scratch configuration named the deck's pattern wrongly, so their figures come from the same post step run by hand on their port.txt (`SIGNOFF_DIR=build/rc_groups/all.ss_cold/spec/tx_short/ss_cold python3 benches/tx_post.py tx_short`). The c view's figures come from `signoff sim signoff/scupl.toml tx --corner ss_cold --samples 0` and the same with `--at temp=85`.

| Run | Wall time, one core, machine shared |
|---|---|
| short deck, rc view, ss_cold | 986 s |
| short deck, rc view, 85 C | 1029 s |
| short deck, one group kept | 142 to 177 s, supply 216 to 269 s |
| short deck, c view | 156 s |
| tx deck, c view | 319 to 471 s |

## After the tank wiring change

The tank nodes are now via stacks from Metal1 to TopMetal1 between the pair's ends and the dampers, with the taps over them, the tank capacitor's bottom plate against the tn stack and a TopMetal1 plane from the tp stack to its top plate (note Core layout). The layout script counts at most 0.3 ohm of wiring a side from the coil pads through the dampers to the plates, 0.278 ohm on tp and 0.261 ohm on tn, and a pytest case holds that figure. The count leaves out the pair's drain and gate wiring along its row. The tank capacitor went from 4.25 to 3.76 um to keep fc, because the stacks and the plane add about 11 fF on tp and 6 fF on tn.

| Design | View | ss_cold (mVpp) | ss_cold, 85 C (mVpp) |
|---|---|---|---|
| before the change | rc | 37.13 to 39.12 | 39.20 to 39.74 |
| via stacks, driver tail 15 and 18 fingers | c | 47.90 to 48.48 | 44.45 to 44.84 |
| via stacks, driver tail 15 and 18 fingers | rc | 44.10 to 45.72 | 43.29 to 43.74 |
| via stacks, driver tail 16 and 18 fingers (this design) | rc | 45.90 to 47.62 | 44.97 to 45.41 |

The views now differ by 0.72 dB at ss_cold and by 0.23 dB at 85 C on the least pulse, against 1.53 and 0.60 dB before. The cold gap still misses the 0.5 dB that we set, and the amplitude on the rc view keeps 0.49 dB above our 42.5 mVpp target hot and 0.67 dB cold. The per-group runs were not repeated on this layout, so where the remaining 0.7 dB goes is not known. Every figure here is the short deck, `signoff sim signoff/scupl.toml tx_short --corner ss_cold --samples 0` (and `--at temp=85`) for the c view and the same on benches/crossings/core_rc.toml for the rc view, which `make core-rc` runs.
