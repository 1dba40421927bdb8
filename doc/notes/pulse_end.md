# Pulse end and supply compensation

The design of commit 6cf91cf held every amplitude row on the extracted core but missed the peak PSD by up to 0.9 dB at the slow and fast corners. Two things spread the pulse over corners. The slow corner's pulse was 1.15 ns wide for a 48 mVpp peak, and the tail currents followed the supply and the process by about 34% from ss, 1.08 V to ff, 1.32 V. This note records how both were found and what was changed.

## Where the spread came from

A scratch deck drove the extracted core and the schematic shaper with the bits 0100 and saved the tank, the driver gates and the port (runs not kept). With S the time integral of the port envelope and A its peak, S/A is the width that sets the line PSD for a given amplitude.

| Corner | tank peak (mV, differential) | port peak (mV) | S/A at the tank (ps) | S/A at the port (ps) |
|---|---|---|---|---|
| tt | 597 | 27.4 | 452 | 557 |
| ss_cold | 585 | 24.1 | 587 | 717 |
| ff, 1.32 V, -40 C, bcs | 705 | 34.7 | 416 | 490 |

The tank swing was nearly the same at every corner, but the driver compressed the peak by 1.4 to 1.7 dB, and the port amplitude followed the driver's tail current. A transient operating point of the core schematic in its idle state gave these tail currents.

| Corner | pair tail (uA) | driver tail (uA) | driver source (V) |
|---|---|---|---|
| tt | 1307 | 436 | 0.55 |
| ss_cold | 1031 | 344 | 0.39 |
| ff, 1.32 V, -40 C, bcs | 1385 | 461 | 0.68 |

Both tails sit at vdd less a gate voltage, so their drains follow the supply. At l = 0.5 um a mirror's current moved by about 20% for 0.3 V of drain voltage, and the ss corner loses the same again through its larger gate voltage. At ss_cold the pulse was also long. The window on e ended five gates after d and closed 47 ps after eb crossed mid-rail, the run switch kept the pair running through eb's 297 ps rise, and the port stayed compressed at its top for about 0.3 ns.

## Changes

| Change | Reason |
|---|---|
| A branch on the bias input takes a current that grows with vdd less a gate voltage (SCUPL bias), and the core's diode is halved | the idle pair tail holds within 1.14 to 1.31 mA over tt, ss_cold, ff_hot and the fast cold condition |
| e ends one inverter after d, the NOR's d input and e's pull-down are wider, and eb rises through a wide PMOS with 200 ohm of rppd | e falls within about 50 ps of eb's mid-rail rise at every corner, so the slow pulse ends when its enable does |
| The starved stage is wider and its sense resistor lower, with the d inverter at 2u/4u | the enable is 0.28 to 0.38 ns over the corners, and about 0.1 ns shorter at ss_cold than before |
| Dampers about 4 ohm, pair tail 0.9 and driver tail 0.7 of their widths, taps 106 fF, tank capacitor 28 fF | less loss gives the same swing from less current, and the power came back under 2.85 mW |

## Attempts

Each step below was run on the extracted core of commit 6cf91cf with the shaper and bias as schematics, on a short pattern (0100110) at tt, ss_cold, ff, 1.32 V, -40 C, bcs and ff_hot, in scratch decks that were not kept. The window is 20 log of the least amplitude in mVpp less the worst line PSD estimate, so a window of 74.37 dB meets 42.5 mVpp and -41.8 dBm/MHz together, before mismatch.

| Step | least vpp (mV) | worst line PSD (dBm/MHz) | window (dB) |
|---|---|---|---|
| design of commit 6cf91cf | 48.1 (ss_cold) | -40.52 (ss_cold) | 74.2 |
| supply compensation alone | 57.8 (ss_cold) | -38.89 (ss_cold) | 74.1 |
| and a one-inverter window end | 51.9 (ss_cold) | -39.93 (fast cold) | 74.2 |
| and a wider starved stage | 56.4 (fast cold) | -40.41 (ss_cold) | 75.4 |
| and the faster e fall and d edge | 44.7 (ff_hot) | -43.65 (fast cold) | 76.7 |

Each of the first two steps alone moved the worst corner without widening the window. The supply compensation brought the amplitudes within 1.4 dB, which left the slow pulse's width as the limit, and the shorter window cut the slow pulse, which left the amplitude spread as the limit. Together they gained 2.4 dB. That design drew 3.08 mW at tt in the power bench, over the specification's 3 mW, because the larger steal mirror raised both tails and the faster shaper gates draw about 36 uA more. Lower tank loss, which gives the same swing from less tail current, and lighter tails brought it to 2.84 mW.

These were tried on the way and not kept: a driver gate bias from a two-diode stack, which did not fit under 1.08 V at ss_cold; a replica bias of the driver tail, which cannot hold its drain above its gate; a weak eb pull-up again with the faster e, which narrowed ff_hot to 0.74 ns; more driver current with less pair current, which let the fast cold pulse grow 2.5 dB over the slow one.

## Result

The last steps took 5% off the pair tail and added one driver tail finger. `signoff run signoff/scupl.toml` in .ci/run on a clean clone ends SIGNOFF PASS. It reads a least amplitude of 43.7 mVpp at ss_cold (41.9 at the slow corner taken to 85 C), a model peak PSD of -42.24 dBm/MHz and a line PSD estimate of -42.55 at the fast cold condition, -41.84 at worst over its ten mismatch samples, an energy spread of 0.82 dB and 2.78 mW at tt. The crossings and passives corners (SCUPL datasheet, Crossings) hold every row, with 42.2 mVpp least at the slow corner with bcs passives, run before the driver tail's fingers were split 17 and 18.

Two weak points remain and are in the open items. On the extraction with wire resistance the tank loss at ss_cold rises from 1.14 to 1.39 mS and the amplitude there falls to 37.6 to 40.5 mVpp, because the wire and via resistance is now a larger share of a smaller loss. Under mismatch the slow corner taken to 85 C reads 40.6 mVpp at the least, outside CI.
