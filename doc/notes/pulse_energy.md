# Pulse energy over corners

The first landed design met every transistor row on the schematic with a few tenths of a dB to spare, and lost that margin to the port pad load, to doubled wire estimates, to the post-layout gate model and to the passives-against-transistors crossings. Its pulse is still growing when e falls, so the peak goes as the start kick times exp(t_en / tau_growth), and every effect that moves t_en or the growth rate moves the energy exponentially. This note records what was tried against that, what was kept, and what is still missed.

## What sets the energy

One-at-a-time runs of the tx bench at 27 C, moving one thing from the typical corner, gave the energy changes below for the first design. The enable time alone explains most of them: at tt the energy moves by about 0.4 dB for each percent of t_en.

| Change from tt | Energy change (dB), first design |
|---|---|
| 1.08 V | +1.3 |
| 1.32 V | -4.5 (t_en 0.55 ns against 0.61 ns) |
| ss devices | +1.2 |
| ff devices | -2.5 |
| 85 C / -40 C | +0.3 / -1.0 |
| wcs / bcs resistors | -0.5 / +0.4 |
| wcs / bcs capacitors | -0.2 / +0.1 |

The start kick was the second weakness. With the first shaper, e rises and eb falls one gate apart, so the tail current leaves tp in two steps a fraction of a period apart, and the kick adds or cancels with that spacing. The end of the enable returns the current to tp in one step, which is a second kick of about the same size (I_tail times sqrt(L/C), 90 mV differential at 1.4 mA) whose phase follows t_en times fc. With e and eb driven from ideal sources in a scratch deck, moving t_en from 0.26 to 0.30 ns changed the amplitude at tt from 39 to 61 mVpp, and moving eb against e by 0 to 120 ps changed it by 25%.

A true current limit would make the amplitude independent of timing, but the pair does not limit hard. Its common source sits at a low impedance at twice the carrier (the run switch in triode to a 600 fF hold cap), and with a 0.7 ns enable the tank climbed to 0.7 to 1.1 V differential, set by device strength and supply. Clipping in the driver does hold the peak-to-peak amplitude, but it widens the envelope, and the pulse integral that sets the PSD then grows faster than the amplitude does.

## Attempts

Each attempt ran the tx and startup benches at the three sign-off corners, the four crossings of `make crossings` and the two passives-against-transistors crossings, in a scratch configuration with those ten corners. Attempt 1 ran before the port pads went into the benches, the others with them. The figures are the least amplitude, the worst line PSD estimate and the energy spread over the sign-off corners.

| Attempt | Change | least vpp (mV) | worst line PSD (dBm/MHz) | spread (dB) |
|---|---|---|---|---|
| before | first design with the 105 fF pads | 34.5 (ff, 85 C, wcs) | -40.71 (ss, -40 C, bcs) | 3.75 |
| 1 | e rises a window early and the fall of eb alone launches the pulse, a weak eb pull-up returns the current over one to two periods, no hold cap, 30 um pair with a 64 fF tank cap, 3.8 ohm dampers, plain 1.37 mA tail | 33.1 (ss, 85 C, wcs) | -39.59 (ss, 1.32 V, -40 C) | 0.6 |
| 2 | half of each tail from a reference that rises with rsil over rppd, 50 um pair, 120 um run switch | 43.5 (ss_cold) | -38.05 (ff, -40 C, bcs) | 3.4 |
| 3 | eb pull-down 40 um with a 290 ohm source resistor that sets its fall, 220 fF hold cap, dampers 3.8 to 6 ohm, tap 0.85 to 0.81 | 42.9 (ss_cold) | -40.46 (ff, -40 C, bcs) | 1.7 |

Attempt 1 removed the timing sensitivity: in the scratch deck with ideal e and eb, a t_en from 0.22 to 0.34 ns with the soft return moves the amplitude at tt by only ±0.5 dB, and with the real shaper the energy at the sign-off corners lies within 0.6 dB. It left the temperature effect in full, 33 mVpp hot with wcs resistors against 68 mVpp cold with bcs. Attempt 2 made the core flat over temperature and passives (54.5 to 55.9 mVpp at tt from -40 to 85 C and over the resistor corners), which left supply (±1.1 dB from the tail mirrors' output conductance) and process (ss -0.5 dB, ff +1 dB, driven by the speed of the eb edge) as the main terms. Attempt 3 took 1.9 dB of line PSD off the fast corners against attempt 2, of which the R C edge of eb gave 0.6 dB.

These did not help and were not kept:
- the hot tail of the first design with the new shaper, whose process dependence left ss_cold at 34 mVpp;
- a cascode on the pair tail and the driver tail, for supply, which left the pair tail in triode at ss_cold (22 mVpp);
- a triode NMOS from the bias diode to vss with its gate at vdd, to take supply out of the mirrors, which drew more at ss and made the process spread worse;
- a Widlar reference, delta vgs over rppd, whose operating point failed to converge at ss, -40 C, bcs;
- a lower driver tail with wider driver devices, to clip the fast corners, which compressed too little;
- mirrors of l = 1 um, which halved neither supply term and lengthened the pulses;
- the first shaper with the new core, where the fast hot corner's short enable left 18 to 28 mVpp.

A Nelder-Mead search over tap, tail blend, eb pull-up, damper, starved stage and hold cap at the five corners that the locked rows use found no point with both the least amplitude at 42 mVpp and the line PSD at -41.8 dBm/MHz. The two trade against each other at about 2 dB short.

## Result

Attempt 3 is the design. It holds the energy within 1.7 dB over the sign-off corners (the first design with the pads, 3.75 dB), every amplitude row with the pads, and every width, frequency, extinction, ringing, power and start-up row. It misses the line PSD estimate by 0.8 to 1.1 dB at the fast corners, and that miss and the targets below that are not met stay in the open items. The figures come from `signoff run signoff/scupl.toml`, `make crossings`, `make passives`, `make sensitivity-prelayout`, `make sensitivity-wires` and `make long` on commit c6c6910, on the schematic with wire estimates. The same design on its extracted core, after the trim of the tank, is in the SCUPL datasheet.

| Target | Before (first design, pads) | After, schematic | Met |
|---|---|---|---|
| amplitude at least 44 mVpp | 34.5 at ff, 85 C, wcs | 42.9 at ss_cold, 43.7 at ss_cold with doubled wires | no |
| line PSD estimate at most -42.3 dBm/MHz | -40.71 at ss, -40 C, bcs | -40.46 at ff, -40 C, bcs, -40.01 in mismatch at ff_hot, -37.51 with pre_layout=0 before a trim | no |
| width 0.80 to 1.15 ns | 0.87 to 1.19 | 0.895 to 1.165 (ss_cold) | no, by 15 ps |
| -10 dB band estimate inside 6.2 to 9.8 GHz | 6.17 to 10.02 | 6.95 to 9.58, 10.12 with pre_layout=0 before a trim | yes before trim |
| fc 7.6 to 8.4 GHz after the extraction trim | not possible, the first tank had 13 fF to remove | 7.95 to 8.50 on the schematic, trimmed on the extracted core | see the layout |
| energy spread over the sign-off corners at most 2 dB | 3.75 | 1.67 | yes |

The longer stream of `make long` (80 bits with runs of twelve ones and ten zeros, data 0.2 ns after the falling edge, 60 ps edges) at ff, 1.32 V, -40 C, bcs reads -40.28 dBm/MHz, and the pulse after the long run of zeros is 0.63 dB weaker than the last pulse of the run of ones.

The design note Pulse end and supply compensation continues from this design. It narrowed the slow pulse and took the supply out of the tails, and every PSD and amplitude row is now met.
