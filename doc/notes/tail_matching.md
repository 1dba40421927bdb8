# Tail matching

The pair tail and the driver tail are each a plain mirror of the bias diode (12 um by 0.5 um until the section Diode at the mirrors' length, 12 um by 1.5 um since) beside a mirror of the temperature reference's diode. The reference sets its current by the rsil sense drop over an rppd, against the difference between the gate voltages of the bias diode and the reference's nmos. On the design of commit d8205e4 the amplitude at the slow corner taken hot (slow devices, 1.08 V, 85 C, wcs) read 41.9 mVpp nominally, and ten fixed-seed samples read 39.89 mVpp at the least with a sigma of 3.5% (design review case 32, not rerun here). This note records which devices set that spread, what was resized and what it gave.

## Which devices set the spread

Each device's threshold was moved by one kit sigma (3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos, over the square root of its gate area) with a small offset in series with its gate, in scratch copies of the schematic at ss, 1.08 V, 85 C, wcs. The tails come from the idle operating point. The amplitude comes from a short deck of the bits 01010 on the schematic (least of its two pulses, 44.17 mVpp nominally), run directly for the rows marked so. For the other rows it is taken from the tails, with the amplitude sensitivities of that deck (0.65 per unit of relative pair tail and 0.92 per unit of driver tail, from runs with either tail 5% wider).

| Group | Device | Sigma (mV) | Pair tail (%) | Driver tail (%) | Amplitude (%) |
|---|---|---|---|---|---|
| bias diode | 12 um / 0.5 um, 6 fingers | 1.59 | +1.09 | +1.06 | +1.47, direct |
| reference diode | 6 um / 0.5 um, 3 fingers | 2.25 | +0.91 | +0.98 | +1.27, direct |
| reference nmos | 6 um / 0.5 um, 3 fingers | 2.25 | -0.34 | -0.36 | -0.55 |
| reference pmos load | 4 um / 0.5 um, 2 fingers | 1.56 | +0.32 | +0.34 | +0.52 |
| reference pmos copy | 4 um / 0.5 um, 2 fingers | 1.56 | -0.34 | -0.36 | -0.55 |
| driver tail, plain part | 34 um / 0.5 um | 0.95 | 0 | -0.52 | -0.48 |
| driver tail, reference part | 36 um / 0.5 um | 0.92 | 0 | -0.42 | -0.39 |
| pair tail, plain part | 128 um / 0.5 um | 0.49 | -0.28 | 0 | -0.18 |
| pair tail, reference part | 120 um / 0.5 um | 0.50 | -0.21 | 0 | -0.14 |
| steal diode (SCUPL bias) | 4 um / 3 um | 1.13 | -0.21 | -0.21 | -0.33 |
| steal copy (SCUPL bias) | 12 um / 3 um | 0.65 | +0.15 | +0.15 | +0.24 |
| shaper, chain2_n, chain3_p, bdrive_n, bdrive_r | minimum gates, 2 by 2 um rppd | 7.6, 3.1, 1.7, 0.75% | | | -0.10, -0.12, -0.06, -0.09, direct |
| pair device, driver device, drain load, damper, tap | | | | | 0.04 or less, direct |

Adding the mobility and length terms of the kit's statistics (0.5% um for the nmos current factor, 2 nm of length a finger) gives a tail sigma of 1.63% for the pair and 1.77% for the driver at the slow corner taken hot, 2.28% and 2.48% at ss_cold, and 2.48% and 2.67% at the fast corner taken cold. Thirty samples of the tails bench on the extracted core read 1.53% and 1.77%, 2.14% and 2.47%, and 2.33% and 2.65% at those conditions. The list accounts for about 2.3% of amplitude sigma at the slow corner taken hot. The rest of the 3.5% was not traced. Ten samples hold about a quarter of uncertainty on a sigma, and the shaper's gates were not all run.

The two diodes drive every tail finger of their mirror, so each moves both tails together, and the amplitude follows both. The reference's nmos ran at 7.7 uA a finger against 11.5 uA in the bias diode at tt, so 13 to 30 mV of gate-voltage difference stood in the reference's current.

## Changes

| Device | Before | After | Reason |
|---|---|---|---|
| reference nmos | 6 um / 0.5 um, 23 uA at tt | 6 um / 0.5 um, 33 uA at tt | the bias diode's current per finger, so the two gate voltages cancel (within 3 mV at tt) |
| reference rppd | 1 um by 15 um | 1 um by 7.2 um, about 1.9 kohm | sets the 33 uA |
| reference pmos mirror | 4 um / 0.5 um | 8 um / 1 um | four times the area at the same current density, 0.78 mV |
| reference diode and the reference parts of both tails | l = 0.5 um | l = 1.5 um, 3, 56 and 20 fingers | 1.30 mV on the diode, and a copy ratio that follows the drain voltage less |
| pair tail, plain part | 64 fingers | 46 fingers | blend and power |
| driver tail, plain part | 17 fingers | 16 fingers | blend |
| bias diode, sense resistor, steal mirror | | unchanged | |

The bias diode keeps its size, because its gate voltage also starves the shaper's delay stage. A scratch run with every mirror at l = 1 um, the diode too, left the tails at the slow corner taken hot where they were but narrowed the pulse from 0.95 to 0.91 ns and cost 4% of amplitude there, because the diode's higher gate voltage sped up the starved stage. Its offset is now the largest term. It gives 1.0% on both tails at the slow corner taken hot and 1.5 to 1.6% at the cold corners, through the plain mirror and through the reference's gate.

At l = 0.5 um the reference mirror's copy ratio followed its drain voltage, from 19.9 at the slow corner taken hot to 25.5 at the fast corner taken cold, so the tails rose with the supply more than the steal of the bias block took back. At 1.5 um the ratio runs from 18.0 to 20.7. The driver's idle tail also grew from 0.37 to 0.43 mA at tt on the tails bench and the pair's fell from 1.31 to 1.21 mA, since the driver raises the slow hot amplitude a little more than the fast cold line (0.39 dB against 0.37 dB for 5% more current, 0.28 against 0.32 dB for the pair), and for less current. Together these lift the slow hot amplitude by 0.86 dB on the short deck while the fast cold line estimate falls by 0.04 dB, a tilt that no common gain gives. Both ends then had room for a common gain within the power target. Each mirror grid in the layout script is drawn at its own diode's length, which needed one line outside the size table.

By the same sums the tail sigma is now 1.35% for the pair and 1.40% for the driver at the slow corner taken hot, 1.93% and 2.01% at ss_cold, and 2.16% and 2.23% at the fast corner taken cold.

## Results

The before column is the design of commit d8205e4, the after column this design, both on the extracted core with the bias block and the shaper as schematics. `make layout` and `signoff run signoff/scupl_core.toml -j 2` on this design end SIGNOFF PASS (no DRC error, an LVS match, start-up margins of 2.20 to 2.63 on the resistive extraction, the layout fault caught).

| Figure | Before | After | Command |
|---|---|---|---|
| pair tail sigma, slow corner taken hot, 10 samples | 1.60% | 1.12% | `signoff sim signoff/scupl.toml tails --corner ss_cold --at temp=85 --samples 10 -j 1` |
| driver tail sigma, slow corner taken hot, 10 samples | 2.09% | 1.09% | same run |
| pair tail sigma, fast corner taken cold, 10 samples | 2.35% | 1.63% | `signoff sim signoff/scupl.toml tails --corner ff_hot --at temp=-40 --samples 10 -j 1` |
| driver tail sigma, fast corner taken cold, 10 samples | 3.04% | 1.57% | same run |
| amplitude, slow corner taken hot, nominal | 41.9 mVpp | 46.41 mVpp | `signoff sim signoff/scupl.toml tx --corner ss_cold --at temp=85 --samples 10 -j 2` |
| amplitude, slow corner taken hot, least of 10 samples | 39.89 mVpp | 45.25 mVpp | same run |
| amplitude sigma over the 10 samples (sample means) | 1.48 mV, 3.5% | 1.41 mV, 3.0% | same run |
| amplitude, ss_cold | 43.7 mVpp | 49.51 mVpp (width 0.997 to 1.016 ns, line PSD estimate -43.02 dBm/MHz) | `signoff sim signoff/scupl.toml tx --corner ss_cold --samples 0 -j 1` |
| line PSD estimate, fast corner taken cold, nominal | -42.55 dBm/MHz | -42.55 dBm/MHz | `signoff sim signoff/scupl.toml tx --corner ff_hot --at temp=-40 --samples 10 -j 2` |
| line PSD estimate, fast corner taken cold, worst of 10 | -41.84 dBm/MHz | -41.62 dBm/MHz, sample 8 | same run |
| model peak PSD, fast corner taken cold | -42.24 dBm/MHz | not run | |
| width and fc, slow corner taken hot | not recorded | 0.925 to 0.932 ns, 7.90 to 7.93 GHz | tx run above |
| power, tt | 2.78 mW | 2.76 mW | `signoff sim signoff/scupl.toml power --corner tt --samples 0 -j 1` |
| start-up margin, ss_cold | 3.14 | 3.08 | `signoff sim signoff/scupl.toml startup --corner ss_cold --samples 0 -j 1` |

The before figures of the amplitude, the line PSD estimate, the model's peak PSD, power and start-up are those of the SCUPL datasheet and of design review case 32, and were not rerun here. The before tail figures ran on a copy of the landed design with the tails bench added.

## Open

The line PSD estimate at the fast corner taken cold reads -42.55 dBm/MHz nominally, as before, but its worst sample of ten now reads -41.62 dBm/MHz (-41.82 the next), above our own -41.8 dBm/MHz target and inside the specification's -41.3. Its samples spread by 0.44 dB (standard deviation) and the amplitude there by 4.6%, so the tails, now 1.6% there, are not what spreads that line. The slow hot amplitude has 0.54 dB above its 42.5 mVpp target at the least sample, so about 3% less tail current (for example 45 and 54 pair fingers, 16 and 19 driver fingers) would trade about 0.3 dB of it for about 0.35 dB of line PSD. That change was not simulated. The model bench at that condition was not run on this design.

The tail sigma misses 1.5% at the fast corner taken cold (rows pair_tail_sigma_cold_bcs and driver_tail_sigma_cold_bcs), and by the sums above also at ss_cold, which has no row. The bias diode alone gives 1.5 to 1.6% there. A larger bias diode at the same gate voltage needs its own plain mirror at a longer length and a shaper bias that no longer reads the diode's gate, which was not tried. The amplitude sigma at the slow corner taken hot fell only from 3.5% to 3.0%, while the tails account for about 1.7% of it, so another source remains. The shaper's enable is the likely one (design note Mismatch and the line PSD at the fast cold crossing), and its gates were not run one by one here.

## As built

The tank wiring was redrawn at the same time (design note Wire resistance and the pulse amplitude), and its smaller tank capacitor gave every pulse about 0.4 dB. The driver tail was then set by the two own mismatch rows on the short deck, which move apart by sample. With 15 plain and 18 reference fingers the slow hot sample least read 42.26 mVpp and the fast cold line at most -42.58 dBm/MHz, with 16 and 19 fingers 46.62 mVpp and -41.98 dBm/MHz (`signoff sim signoff/scupl.toml tx_short --corner ss_cold --at temp=85 --samples 10` and the same at ff_hot with `--at temp=-40`). The design keeps 16 and 18 fingers.

| Figure, clean-clone sign-off run of this design | Value |
|---|---|
| pair and driver tail sigma, slow corner taken hot | 1.28% and 1.17% |
| pair and driver tail sigma, fast corner taken cold | 1.93% and 1.70%, missed |
| amplitude, slow corner taken hot, nominal (tx deck) | 45.9 to 46.5 mVpp |
| amplitude, slow corner taken hot, least of 10 samples (short deck) | 43.26 mVpp, sample 6 |
| line PSD estimate, fast corner taken cold, nominal (tx deck) | -42.74 dBm/MHz |
| line PSD estimate, fast corner taken cold, worst of 10 samples (short deck) | -41.87 dBm/MHz, sample 8 |
| model peak PSD, fast corner taken cold | -42.42 dBm/MHz |
| power, tt | 2.74 mW |

The fast cold tail sigma reads higher in this run than in the sizing runs above (1.63% and 1.57%), within what ten samples can tell apart. Both own targets are met with little room, 0.16 dB of amplitude and 0.07 dB of line PSD, because the samples spread by about 1.5 dB of line PSD at the fast cold condition, far more than the tails explain.

## Diode at the mirrors' length

The bias diode is now 12 um by 1.5 um in four fingers, the length of every tail mirror, and the shaper biases its starved stage from a short diode of its own (design note Starved stage on the long bias diode). Every mirror is drawn in 3 um fingers and the pair and the quench switches in 5 um fingers, which took the extracted core from 383 to 236 transistors (design note Run time of the transistor benches).

With equal lengths the temperature reference's two gate voltages matched at equal current density, and the tails rose less with temperature, 1.08 times from the fast corner taken cold to ff_hot against 1.12 before. The amplitude at ff_hot fell to 37.8 mVpp on the tx deck, with 1.15 mA of pair tail. The reference nmos now runs at a third of the diode's current density (18 um in 9 fingers over 14.4 um of rppd), so the difference of the two gate voltages adds to the sense drop and rises with temperature, and the tails rise 1.14 times. A larger share of the reference in the tails (23 plain and 46 reference fingers) gave only 1.09 times. The pair tail then has 30 plain and 36 reference fingers and the driver tail 11 and 11, which hold the idle pair tail at 1.22 mA and the driver tail at 0.40 mA at tt.

| Figure | Commit 8e7b8bc | Commit 4ae3b0e | Run on commit 4ae3b0e |
|---|---|---|---|
| pair and driver tail sigma, fast corner taken cold, 10 samples | 1.93% and 1.70% | 1.27% and 1.06% | `signoff sim signoff/scupl.toml tails --corner ff_hot -j 2` |
| pair and driver tail sigma, slow corner taken hot, 10 samples | 1.28% and 1.17% | 0.74% and 0.61% | `signoff sim signoff/scupl.toml tails --corner ss_cold -j 1` |
| amplitude, ff_hot, least pulse | 45.2 mVpp | 45.30 mVpp | `signoff sim signoff/scupl.toml tx --corner ff_hot --samples 0 -j 3` |
| amplitude, slow corner taken hot, least pulse | 45.9 mVpp | 47.49 mVpp | the same at ss_cold |
| line PSD estimate, fast corner taken cold | -42.74 dBm/MHz | -42.58 dBm/MHz | the ff_hot run above |
| amplitude, ff_hot, least of 10 samples (short deck) | 43.2 mVpp | 44.27 mVpp, sample 5 | `signoff sim signoff/scupl.toml tx_short --corner ff_hot -j 4` |
| amplitude, slow corner taken hot, least of 10 samples (short deck) | 43.26 mVpp | 46.56 mVpp, sample 5 | `signoff sim signoff/scupl.toml tx_short --corner ss_cold -j 3` |
| line PSD estimate, fast corner taken cold, worst of 10 samples (short deck) | -41.87 dBm/MHz | -42.35 dBm/MHz, sample 10 | the ff_hot short run above |
| model peak PSD, fast corner taken cold | -42.42 dBm/MHz | -42.63 dBm/MHz | `signoff sim signoff/scupl.toml model --corner ff_hot -j 3` |
| pulse energy over tt, ss_cold and ff_hot | -1.44 to 0.36 dBfJ | -1.10 to 0.55 dBfJ | the three tx runs |
| power, tt | 2.74 mW | 2.78 mW | `signoff sim signoff/scupl.toml power --corner tt --samples 0 -j 1` |

The figures of commit 8e7b8bc are those of its clean-clone sign-off run, and the clean-clone sign-off run of commit 4ae3b0e read the same as the single runs named. Both cold tail sigma rows are met. The starve filter cap of the shaper that followed (design note Enable time moving from pulse to pulse) moved the pulse figures to those in the SCUPL datasheet, with 45.58 mVpp least at ff_hot, -42.85 dBm/MHz at the fast cold condition and 1.87 dB of energy spread over the sign-off corners, against our own 1 dB. The tails did not change.

