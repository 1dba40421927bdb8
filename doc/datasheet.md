# SCUPL datasheet

SCUPL emits one gated LC-tank pulse at about 8 GHz for every '1' bit of a 500 Mb/s NRZ stream into a 100 ohm differential antenna port. The clock's falling edge launches each pulse, and a '0' leaves the tank quiet. The core is drawn, and every transistor figure below comes from its extracted netlist unless a table says otherwise. The long-stream spectrum comes from a real-number model whose parameters are fitted to block runs at the same corner.

## Operation

The shaper forms c = clk AND data with a NAND2 and an inverter. Data may change only while clk is low, so c falls only at a falling clock edge. When c falls, e rises at once and opens a window for the run switch. Four gates later eb falls and takes the idle switch off, and that edge launches the pulse. An odd chain of three inverters, whose middle stage is starved from the bias current, gives d, and eb rises again when d does. e falls five gates after d, so the window of e encloses the whole low time of eb.

In idle the idle switch draws the whole tail current (1.39 mA at tt) from tank node tp through the p coil half. When eb falls, the current leaves tp and flows into the common source of the cross-coupled pair through the run switch, which e has already turned on. The current that was flowing in the p coil half becomes a differential start of known sign and size, and because e has settled a period earlier, the pair is ready to take the current at that moment. A 290 ohm resistor in the source of the eb pull-down makes the fall an R C edge of 120 to 135 ps at every corner, so the start is alike at fast and slow corners. The pair's negative conductance exceeds the tank loss 2.4 to 2.5 times, and the envelope grows until eb rises. eb rises slowly through a weak pull-up, so the current returns to tp over one to two carrier periods and the end of the enable adds no kick whose phase would depend on the enable time. The tank then decays through the coil and the two 6 ohm rsil dampers. We never rely on a random start, so no bench uses an initial condition.

Half of each tail comes from a plain mirror of the bias input and half from a reference that rises with temperature. The input current passes a 1 kohm rsil sense resistor before its diode, and a branch at the diode's current density sets its current by that drop over an rppd. The rsil rises by 3100 ppm/K and the rppd by 170 ppm/K, so this current rises by about 2000 ppm/K, while its resistor corners cancel to within 3%. The blend holds the pair's growth and the driver's gain over temperature, which the hot rsil loss and the lower gm/ID would otherwise lower.

A capacitive tap (60 fF on 17 fF of gate, ratio 0.78) feeds a differential common-source driver with 400 ohm rppd loads and a 0.46 mA tail. It isolates the tank from the antenna and gives the port a defined source impedance of about 44 ohm a side. A small bleed of the bias current holds the pair's common source at a fixed voltage in every idle slot, so every pulse starts alike.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 500 MHz clock, CMOS levels. The falling edge launches a pulse |
| data | input | NRZ data, changing only while clk is low |
| ibias | input | 100 uA bias current into a 1 kohm rsil sense resistor and a diode-connected NMOS, about 0.49 V at tt |
| outp, outn | output | antenna port, 100 ohm differential, no DC path in the load |

The core's own ports are vdd, vss, e, eb, ibias, lp, ln, outp and outn. The coil model sits between vdd and lp, ln outside the core. Each coil half is 1.2854 nH with 5.385 ohm in series (Q of 12 at 8 GHz).

Every bench loads outp and outn with 105 fF each to ground, for the pad and its routing. The value is the kit's default bondpad (an 80 um TopMetal2 octagon with rings of Metal3 to TopMetal1 under its edge) with 150 um of 2 um wide Metal5, extracted with the area and fringe coefficients of the kit's Magic technology file, and it runs from 95 to 115 fF over the kit's low and high capacitance styles. The kit's ngspice bondpad model carries no capacitance, and ESD and metal fill are not counted.

## Figures at the sign-off corners

These figures come from the tx, power and startup benches in the `signoff run` of `make test`, on the extracted core with the shaper as a schematic with wire estimates. Each pulse of the pattern 0101011001011010011011101 is judged, and the table gives the range over the 14 pulses.

| Figure | tt (1.2 V, 27 C) | ss_cold (1.08 V, -40 C, wcs) | ff_hot (1.32 V, 85 C, bcs) | Limit |
|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 |
| fc (GHz) | 8.01 to 8.05 | 7.97 to 7.98 | 8.02 to 8.05 | 7.5 to 8.5 |
| 10% width (ns) | 0.930 to 0.956 | 1.144 to 1.156 | 0.889 to 0.903 | 0.75 to 1.2 |
| amplitude (mVpp) | 54.7 to 55.2 | 48.1 to 48.4 | 63.6 to 64.7 | at least 40 |
| extinction (dB) | 37.4 | 39.8 | 36.7 | at least 30 |
| ringing at the next onset (dB) | 44.7 to 53.9 | 41.5 to 41.9 | 46.3 to 52.1 | at least 20 |
| residual at the rising edge (dB) | 8.6 to 9.7 | 2.5 to 2.7 | 14.2 to 15.0 | printed only |
| pulse energy (dBfJ) | 1.85 to 2.00 | 1.93 to 2.06 | 2.62 to 2.91 | stretch, within 1 dB over corners |
| line PSD estimate (dBm/MHz) | -41.56 | -40.47 | -40.80 | model row at most -41.3 |
| -10 dB band estimate (GHz) | 6.88 to 9.25 | 7.12 to 8.96 | 6.98 to 9.43 | model rows, 6 to 10 |
| least tail-drain voltage (V) | 0.27 | 0.16 | 0.42 | printed only |
| start-up margin | 2.43 | 2.49 | 2.44 | at least 1.5 |
| start-up resonance (GHz) | 7.92 | 7.83 | 8.01 | printed only |
| power, all ones (mW) | 2.90 | | | at most 3, tt only |

The energy spread over the three corners is 1.06 dB, against 3.84 dB for the first design on its schematic. Under ten fixed-seed mismatch samples, extinction at tt is 37.1 dB or more, the amplitude at ff_hot is 62.2 mVpp or more and at the fast cold crossing 64.9 mVpp or more, and the line PSD estimate runs from -40.96 to -40.29 dBm/MHz at ff_hot and from -40.54 to -39.81 dBm/MHz at the fast cold crossing.

The line PSD estimate takes the mean '1' pulse of the run and places OOK lines at multiples of 500 MHz. It misses -41.3 dBm/MHz by up to 0.9 dB at the slow and fast corners. The binding PSD row belongs to the model, below, and the design note Pulse energy over corners records the attempts against this miss. The residual at the rising clock edge is large at ss_cold because the pulse is still decaying 1 ns after launch. This is harmless, because only falling edges launch pulses, and at the next launching edge it is 41 dB down.

The least tail-drain voltage falls at the end of each enable, where e falls while eb is still on its slow rise and neither switch carries the whole current for a moment. A 220 fF hold cap keeps the drain at 0.16 V or more at ss_cold, in the mirror's triode region for that moment. The pulse has decayed by then, and extinction and ringing hold at every corner.

![Antenna port at tt](plots/tx_port_tt.png)

![One pulse at the three corners](plots/port_corners.png)

The first plot was made by scripts/plot_port.py from the tt run of the tx bench in `make test`. The second shows the pulse of the fourth slot, a '1' after a '0', from the tx runs of the model bench (`signoff sim signoff/scupl.toml model --corner tt`, and the same at ss_cold and ff_hot), drawn by scripts/plot_model.py. `make plots` redraws both from the runs of `make test`.

## Model

The model is model/scupl_pulse.sv in real-number SystemVerilog, built with `verilator --binary` together with its testbench model/scupl_pulse_tb.sv. Each falling clock edge samples data, and a '1' launches a pulse a delay launch after the edge. With tau the time since the launch, the envelope grows as the amplitude of an oscillator that compresses at a limit,

    a(tau) = limit / sqrt(1 + (limit^2 / kick^2 - 1) exp(-2 tau / growth)),

until tau reaches the enable time, and then decays as exp(-(tau - enable) / decay) on the carrier sin(2 pi fc tau). A '0' launches the same pulse scaled by the leakage, and pulses overlap freely. The parameters arrive as plusargs, and the model stops on a missing or malformed one.

The model bench runs three block simulations at the corner and fits the eight parameters from them. The shaper bench gives the launch delay and the edges of e and eb (their rise and fall times, e's lead on eb's fall, and e's fall against eb at 90% on its rise). The core alone is driven with those edges through 100 ohm, its tail held on until its envelope is flat and then quenched as the shaper quenches it, and gives the decay. A short run of the shaper and core on the bits 0100 gives fc, the kick (the envelope where eb crosses mid-rail on its fall), the limit and the growth time (fitted to the rise of the '1'), the enable and the leakage (the amplitude ratio of the last '0' to the '1', from their slot energies). The enable is read from the transistor pulse, not from eb. The tail of the '1' from 90% to 10% of its peak is fitted with a line of the held core's decay in ln a, and the enable is where the growth equation reaches that line traced back. The tx bench on the specification's pattern runs beside them and is the reference for the agreement.

| Parameter | tt | ss_cold | ff_hot | fast cold condition |
|---|---|---|---|---|
| fc (GHz) | 8.014 | 7.972 | 8.045 | 8.081 |
| kick (mV) | 5.70 | 6.61 | 5.92 | 7.20 |
| limit (mV) | 32.7 | 25.8 | 44.3 | 39.3 |
| growth (ps) | 177.6 | 186.3 | 175.0 | 158.0 |
| enable (ps) | 477 | 597 | 446 | 386 |
| decay (ps) | 194.9 | 220.8 | 189.2 | 231.4 |
| leakage (dB) | -50.1 | -53.3 | -48.2 | -47.5 |
| launch (ps) | 348.2 | 531.1 | 254.7 | 245.9 |

The fast cold condition is fast devices, 1.32 V, -40 C with bcs passives, the highest-energy condition, run as the ff_hot corner at -40 C.

The testbench drives one whole period of PRBS15, 32767 bits or 65.5 us, and samples the port every 20 ps. The PSD is the single-sided spectrum of that record in 1 MHz bins with its lines kept, into 100 ohm and a 0 dBi antenna, and the band edges are where it falls 10 dB below its peak. The agreement compares each of the 14 pulses of the specification's pattern, run through the model on a 1 ps grid, with the same pulse of the extracted transistors.

| Figure | tt | ss_cold | ff_hot | fast cold condition | Limit |
|---|---|---|---|---|---|
| peak PSD (dBm/MHz) | -41.65 | -40.54 | -40.74 | -40.74 | at most -41.3, missed at ss_cold, ff_hot and the fast cold condition |
| frequency of the peak (GHz) | 8.0 | 8.0 | 8.0 | 8.0 | printed only |
| lower -10 dB edge (GHz) | 6.864 | 7.023 | 6.820 | 6.870 | at least 6 |
| upper -10 dB edge (GHz) | 9.160 | 8.901 | 9.275 | 9.284 | at most 10 |
| energy error against the transistors (dB) | 0.485 | 0.250 | 0.220 | 0.702 | at most 1.5 |
| envelope integral error (dB) | 0.484 | 0.420 | 0.370 | 0.836 | at most 1.5 |
| line PSD estimate of the transistors (dBm/MHz) | -41.56 | -40.47 | -40.80 | -40.44 | printed only |
| model below the line estimate (dB) | 0.094 | 0.068 | -0.065 | 0.301 | at most 0.3, missed at the fast cold condition |
| long-stream run (s) | 2.4 | 2.0 | 2.1 | 4.5 | printed only |

These figures come from `signoff sim signoff/scupl.toml model --corner tt --samples 0`, the same at ss_cold, `--corner ff_hot --at temp=85` and `--corner ff_hot --at temp=-40`, on the extracted core with the shaper as a schematic. The tx run beside the block runs took 164 to 222 s on one core, and the runs shared the machine. The line PSD estimate is the tx bench's own, taken from the mean '1' pulse of the tx run that the model bench makes, and the gap is that estimate minus the model's peak PSD, so a positive gap means that the model reads low. The model's PSD rows hold only while the gap stays within 0.3 dB, and the own rows psd_peak_cold_bcs and model_psd_gap_cold_bcs judge the fast cold condition.

The peak lies on the 8 GHz line, a multiple of the 500 MHz bit rate. At the sign-off corners each model pulse carries between 0.49 dB less and 0.07 dB more energy than the same transistor pulse. At tt the transistors hold their top about 50 ps past the model's enable and then fall faster, so the integrals agree better than the energies. At the fast cold condition the model's pulses carry 0.33 to 0.70 dB less energy than the transistors', because the model is fitted to the first '1' of the short run and the transistor pulses grow stronger over the pattern there. The gap misses its 0.3 dB by 0.001 dB for that reason. The design note Model pulse shape gives the cause, the fix and the figures before it.

![Model pulse against the transistors](plots/model_pulse.png)

![Long-stream PSD of the model](plots/model_psd.png)

Both plots come from the three model bench runs of the first model, before the change of its edges and enable, and were drawn by scripts/plot_model.py. They were not redrawn. The model's carrier starts at zero phase at the launch, so the two pulses differ in phase. Their energies are compared in the table above.

A tank capacitor drawn 1.5 um on a side instead of 4.5 um is the planted fault of the model. The model bench at ff_hot then fits fc at 8.76 GHz, and the upper -10 dB edge moves from 9.27 to 10.08 GHz, past the band (scratch run of `signoff sim` on a patched copy). `signoff run` plants it in a copy of the project and requires the band_high row to fail.

## Crossings

The first four rows come from the tx, startup and shaper benches run with `signoff sim signoff/scupl.toml ... --at`, as `make crossings` runs them, and the last four from `make passives`, which has corners of its own with the passives against the transistors. All run on the extracted core.

| Crossing | amplitude (mVpp) | line PSD estimate (dBm/MHz) | width (ns) | fc (GHz) | extinction (dB) | margin | t_en (ns) |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C, wcs | 48.8 to 49.4 | -41.12 | 1.101 to 1.112 | 7.91 to 7.93 | 38.7 | 1.93 | 0.58 to 0.59 |
| ss, 1.32 V, -40 C, wcs | 56.1 to 58.7 | -40.42 | 1.001 to 1.024 | 7.99 to 8.01 | 37.4 | 2.80 | 0.49 to 0.50 |
| ff, 1.32 V, -40 C, bcs | 67.5 to 69.3 | -40.44 | 0.892 to 0.924 | 8.08 to 8.10 | 36.4 | 3.18 | 0.41 to 0.42 |
| ff, 1.08 V, 85 C, bcs | 53.1 to 54.0 | -42.79 | 0.889 to 0.892 | 8.01 to 8.04 | 37.6 | 2.25 | 0.47 to 0.48 |
| ff, 1.32 V, 85 C, wcs | 60.9 to 61.5 | -41.16 | 0.908 to 0.919 | 7.79 to 7.82 | 36.2 | 2.19 | 0.46 |
| ss, 1.08 V, -40 C, bcs | 50.8 to 51.6 | -40.92 | 1.116 to 1.127 | 8.21 to 8.22 | 40.2 | 2.75 | 0.52 to 0.54 |
| ff, 1.32 V, -40 C, rsil wcs, rppd bcs | 69.6 to 71.2 | -39.61 | 0.903 to 0.932 | 8.06 to 8.09 | 36.8 | 3.09 | 0.42 to 0.43 |
| ss, 1.08 V, 85 C, rsil bcs, rppd wcs | 46.7 to 47.3 | -41.54 | 1.108 to 1.119 | 7.94 to 7.95 | 39.6 | 2.02 | 0.56 to 0.57 |

Every row of the specification holds at these crossings except the line PSD estimate. The energy over the nine corners and crossings lies within 2.2 dB.

The kit's corners move the sheet resistances of rsil and rppd together, while its statistical model draws them apart (sigma 4.67% and 3.3%), so the ratio of the rsil sense to the rppd resistor that sets half of each tail has a sigma near 5.7% that no corner shows. The last two rows take each resistor from the opposite corner. A corner parameter overrides the kit's rppd sheet resistance after its corner library, and the resistors bench of `make passives` reads back what each corner gives the two resistors of the tail reference.

| Corner | rsil sense (ohm) | rppd ratio resistor (ohm) | rsil over rppd |
|---|---|---|---|
| ff, 1.32 V, 85 C, wcs | 1307.8 | 4352.8 | 0.300 |
| ss, 1.08 V, -40 C, bcs | 666.6 | 3509.6 | 0.190 |
| ff, 1.32 V, -40 C, rsil wcs, rppd bcs | 879.0 | 3509.6 | 0.250 |
| ss, 1.08 V, 85 C, rsil bcs, rppd wcs | 991.8 | 4352.8 | 0.228 |

Against the fast cold crossing with bcs passives, the high ratio with wcs rsil reads 1.9 mVpp more and a line PSD estimate 0.83 dB higher. Against the slow hot crossing with wcs passives, the low ratio with bcs rsil reads 2.1 mVpp less, 46.7 mVpp at the least. Every row of the specification holds at both, and the line PSD estimate misses at the fast one. The tx and startup figures of these two rows come from one run on the design of commit 6cf91cf (`signoff sim benches/crossings/passives.toml tx startup --corner ff_cold_rsil_high,ss_hot_rsil_low`, 319 s on one core), t_en from a shaper bench run at the same two corners (52 s), and the resistor figures from the resistors bench at the four corners of the table.

The model bench at the fast cold crossing (`signoff sim signoff/scupl.toml model --corner ff_hot --at temp=-40`, fast devices, 1.32 V, bcs) reads a peak PSD of -40.74 dBm/MHz, a band of 6.870 to 9.284 GHz and an energy error of 0.702 dB. Its own rows psd_peak_cold_bcs and model_psd_gap_cold_bcs are open (Model, above).

## Tank capacitance

The tank is budgeted against the extracted parasitics. The wire estimates of the schematic were replaced by the extraction of the drawn core, and the tank capacitor then re-centred fc.

| Net | Schematic estimate (fF) | Extracted wiring (fF) |
|---|---|---|
| tp, tn | 15, 15 | 31.7, 32.9 (11 to 12 to vss, 8 to 9 to the pair source, 7.5 to tail, 2.2 between them) |
| pair source | 5 | 44.6 |
| tail drain | 8 | 128.8 |
| driver gates | 2, 2 | 5.4, 5.6 |
| outp, outn | 10, 10 | 4.0, 4.4 |
| ibias | 6 | 6.2 |

The extracted devices themselves hold more capacitance than the schematic's. Magic writes each finger as a device with one gate, and the kit's model divides its outer fringe by the gate count, so each finger carries the fringe that a multi-finger device spreads over its fingers. In scratch runs at tt, not kept, the extracted devices without their wiring resonated at 8.10 GHz against 8.31 GHz for the schematic, and the tank wiring took them to 7.61 GHz. The layout note Core layout, Device capacitance against the schematic, gives the steps.

| Tank | Startup resonance at tt (GHz) | tx fc over the sign-off corners (GHz) | Run |
|---|---|---|---|
| schematic with wire estimates, 42 fF tank capacitor, 73 fF taps | 8.07 | 8.09 to 8.31 | `make test` before the layout |
| extracted, 42 fF tank capacitor, 73 fF taps | 7.61 | not run | startup bench of scupl_core.toml |
| extracted, 31 fF tank capacitor, 60 fF taps | 7.92 | 7.97 to 8.05 | `make test` |

signoff simulates the extracted devices with pre_layout=0, which assumes that the extraction gives back the gate-to-contact capacitance that this model drops. In the kit's model pre_layout moves only the overlap and contact terms, and the outer fringe term does not depend on it. So the one-finger devices that Magic writes count the fringe once for every finger at either setting, and at pre_layout=1 they also keep the overlap and contact terms beside the extracted wiring. In the review of the model landing (case 19 of the design review), one 50 um pair device at tt has 26.5 fF of gate-drain capacitance with its 25 fingers merged at pre_layout=1, 28.1 fF split at pre_layout=0 and 36.3 fF split at pre_layout=1, figures that were not rerun here. The view that the kit was characterised for is the fingers merged at pre_layout=1. `make merged-view` merges the extracted one-finger devices back into multi-finger devices (same terminals and length, ng the count, w the sum, each net keeping its junction areas) and runs that netlist with its extracted wiring. The 434 extracted fingers become the 17 devices of the schematic and three dummy groups.

| View of the extracted core | fc over tt, ss_cold, ff_hot (GHz) | startup margin | least amplitude (mVpp) | worst line PSD estimate (dBm/MHz) | Run |
|---|---|---|---|---|---|
| split fingers, pre_layout=0 (sign-off) | 7.97 to 8.05 | 2.43 to 2.49 | 48.1 | -40.80 (ff_hot) | `make test` |
| split fingers, pre_layout=1 | 7.35 to 7.45 | not recorded | 41 | -42.4 or less | extracted-views, the target that merged-view replaced |
| merged fingers, pre_layout=1 | 8.23 to 8.32 | 2.55 to 2.62 | 51.3 (ss_cold) | -40.43 (ff_hot) | `make merged-view` on the design of commit 6cf91cf, 74 s |

The merged view reads fc 0.2 to 0.3 GHz above the sign-off view at the three corners, inside 7.5 to 8.5 GHz, with 0 bit errors and widths of 0.886 to 1.156 ns, and no row of the specification that the tx and startup benches print was missed there. The split view at pre_layout=1 counted the fringe twice and is no longer run. The tank stays centred on the sign-off view, and the merged view has not been run at the crossings, where the sign-off view reaches 8.22 GHz (ss, 1.08 V, -40 C, bcs).

Each damper is 6.0 ohm of rsil including the kit's contact ends. The layout adds 0.62 ohm of Via1 and Via2 pads in series with each damper, and 1.55 ohm of Via4 and TopVia1 in series with the tank and tap capacitor plates. The extraction that the rows of signoff/scupl.toml use holds no resistance. In a scratch run of the extracted core with each damper longer by those 0.62 ohm, the amplitude fell by 0.2 dB at ff_hot and 0.25 dB at ss_cold, and the line PSD estimate improved by 0.3 to 0.4 dB.

The core's own configuration runs its start-up row on the extraction with wire resistance ("rc"), where the tank loss reads 1.66 mS at tt, 1.60 mS at ss_cold and 1.69 mS at ff_hot, and the margin 2.25, 2.19 and 2.35 (`signoff run signoff/scupl_core.toml` on the design of commit 6cf91cf, which ended SIGNOFF PASS). The rows of signoff/scupl.toml stay on the capacitance-only extraction, because one tx run on the "rc" view takes about 33 minutes on one core. `make core-rc` runs tx and startup on that view at ss_cold and at the fast cold crossing, and its first run on the design of commit 6cf91cf took 2140 s and 2093 s, each with its extraction, post step and startup run.

| Figure on the extracted core | ss_cold, "rc" | ss_cold, "c" | ff, 1.32 V, -40 C, bcs, "rc" | same, "c" |
|---|---|---|---|---|
| amplitude (mVpp) | 43.0 to 43.5 | 48.1 least | 56.5 to 59.9 | 67.5 to 69.3 |
| width (ns) | 1.070 to 1.082 | 1.156 widest | 0.777 to 0.799 | 0.892 to 0.924 |
| fc (GHz) | 7.88 to 7.89 | within 7.97 to 8.05 | 7.84 to 7.89 | 8.08 to 8.10 |
| line PSD estimate (dBm/MHz) | -42.11 | -40.47 | -42.91 | -40.44 |
| startup margin | 2.19 | 2.43 to 2.49 over the sign-off corners | 2.87 | 3.18 |

The "c" figures are those of `make test` and `make crossings` above. With wire resistance the pulse is 1.0 to 1.5 dB smaller and 0.07 to 0.12 ns shorter, fc is 0.1 to 0.2 GHz lower, and the line PSD estimate is 1.6 to 2.5 dB lower. Both runs hold every row of the specification that tx and startup print, but the fast cold pulse is only 27 ps wider than the 0.75 ns limit. The other corners, crossings and mismatch samples have not been run on this view, and the open items keep it.

## Sensitivity

These runs were made on the schematic with wire estimates before the layout, by `make sensitivity-prelayout` and `make sensitivity-wires`. The first puts the post-layout gate model (pre_layout=0) on every core transistor with no wiring to replace it, and the second doubles the wire estimates on tp, tn, e and eb.

| Run | least amplitude (mVpp) | worst line PSD estimate (dBm/MHz) | fc (GHz) | widest pulse (ns) |
|---|---|---|---|---|
| schematic | 42.9 (ss_cold) | -40.46 (ff, -40 C) | 8.06 to 8.31 | 1.165 |
| pre_layout=0 on the core | 47.7 (ss_cold) | -37.51 (ff, -40 C) | 8.81 to 9.01 | 1.197 |
| doubled wire estimates | 43.7 (ss_cold) | -40.47 (ff, -40 C) | 7.80 to 8.14 | 1.196 |

The extracted core replaces both: its gate model is pre_layout=0 and its wiring is extracted, and the tank was trimmed on it.

## Long stream

`make long` runs 80 bits with a run of twelve ones and one of ten zeros, data changing 0.2 ns after each falling edge and 60 ps edges, at ff, 1.32 V, -40 C with bcs passives, the highest-energy crossing. On the extracted core it reads 0 bit errors, 66.4 to 69.1 mVpp, a mean-pulse line PSD estimate of -40.39 dBm/MHz and a band estimate of 7.11 to 9.40 GHz, and the first pulse after the run of zeros is 0.46 dB weaker than the last pulse of the run of ones (-40.28 dBm/MHz and 0.63 dB on the schematic). The run takes 535 s on one core.

## Shaper timing

These figures come from the shaper bench (`signoff sim signoff/scupl.toml shaper --corner tt,ss_cold,ff_hot --samples 0`), whose load is the core's run and idle switch gates with their wire. The bench has no row in the signoff configuration.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_en, eb below mid-rail (ns) | 0.48 to 0.49 | 0.53 to 0.54 | 0.44 to 0.45 |
| clk fall to eb fall (ps) | 348 | 531 | 255 |
| e rise to eb fall (ps) | 226 | 349 | 164 |
| eb at 90% to e fall (ps) | -133 | -109 to -99 | -130 |
| eb fall and rise, 90 to 10% and 10 to 90% (ps) | 127 and 208 | 134 and 276 | 118 and 167 |
| e rise, 10 to 90% (ps) | 91 | 114 | 75 |
| supply current, all ones (uA) | 452 | 381 | 534 |
| e or eb pulses in '0' slots | 0 | 0 | 0 |

The negative figure in the fourth row is the gap at the end of each enable described above: e falls while eb is still below 90% on its slow rise.

## Pulse width, driver load and start-up

The pulse width is set by the shaper and the damping. The enable (eb low) lasts 0.44 to 0.54 ns over the sign-off corners, and its slow end adds one to two periods while the current returns to tp. After that the tank decays through the coil's 5.4 ohm, the damper's 6 ohm and the driver's load, with a time constant of about 0.21 ns (twice the differential tank capacitance over the 1.52 mS loss of the startup bench at tt), so the 10% width is the enable plus about 0.45 ns. The widest pulse, 1.156 ns at ss_cold, comes from the slow corner's longer enable and slower return.

The driver gives the antenna a defined load. Each output sees 400 ohm of rppd to vdd beside half of the antenna, about 44 ohm, and the tap isolates the tank from the port. In the first design the 105 fF pads moved fc at tt by less than 0.01 GHz.

The tail is sized for start-up margin at every corner. The pair's negative conductance is half its gm, 3.5 to 3.9 mS at the sign-off corners, against a tank loss of 1.4 to 1.6 mS, which gives a margin of 2.4 to 2.5, and 1.93 at the slow hot crossing with wcs resistors, the least of all. The temperature blend of the tail holds the hot margin, where the rsil loss is highest and the pair's gm/ID lowest.

## What changed and why

| Change | Why | Before | After | Run |
|---|---|---|---|---|
| Shaper enable shortened to about 0.61 ns at tt | pulses ran across the next launching edge | 8 bit errors, extinction 7.0 dB, widths 1.33 to 1.53 ns at tt | 0 bit errors, 36.5 dB, 0.92 to 0.95 ns | tx at tt |
| Bleed of about 8 uA on the pair's common source | the floating source made each pulse depend on the idle time before it | 25.7 to 31.2 mVpp at tt, 28.4 to 33.1 at ff_hot | 28.0 to 35.6 at tt, 34.6 to 35.9 at ff_hot | tx at tt and ff_hot |
| Driver tap raised from 23 fF to 97 fF | the weakest pulse was below the amplitude limit | 28.0 mVpp least at tt, line PSD -45.3 dBm/MHz at ss_cold | 42.4 mVpp least at tt, -42.2 dBm/MHz at ss_cold | tx at three corners |
| Wider steering switches, wider tail mirror, 600 fF on the tail drain | the tail drain fell into triode at each handover | 0.13 V least at ss_cold | 0.34 V least at ss_cold | development deck, then tx at ss_cold |
| eb from a NOR2 of c and d, a hot tail beside the main tail, dampers from 9.9 to 7.5 ohm, driver tail from 0.8 to 0.46 mA | amplitude hot and PSD cold at the crossings | 20.0 mVpp at ss 85 C wcs, -41.14 dBm/MHz at ff -40 C bcs, 2.87 mW | 41.3 mVpp, -41.46 dBm/MHz, 2.67 mW | tx and power in `signoff run`, `make crossings` |
| 105 fF pad and routing on each port in every bench | the port carried no pad | 41.3 mVpp least at ff_hot | 39.7 mVpp at ff_hot and 39.8 at ss 85 C wcs, with the design unchanged | tx at ten corners, scratch configuration |
| e as an early window and the fall of eb as the launch, soft return of the current, no hold cap, pair 70 to 30 um with a 64 fF tank capacitor, plain tail | the energy went as exp(t_en / tau_growth), and the start and end kicks depended on timing | energy spread 3.84 dB over the sign-off corners, before the pads | 0.6 dB, but 33 mVpp at ss 85 C wcs, before the pads | tx at ten corners, scratch configuration |
| Half of each tail from the rsil over rppd reference, pair 50 um, run switch 120 um | the new launch left the full temperature effect | 33 to 68 mVpp over the ten corners, before the pads | 43.5 to 76.7 mVpp with the pads | tx at ten corners, scratch configuration |
| eb pull-down with a 290 ohm source resistor, 220 fF hold cap, dampers 3.8 to 6 ohm, tap 0.81 | fast corners took a sharper kick, the tail drain fell to 0.05 V | line PSD -38.05 dBm/MHz at ff -40 C bcs | -40.46 dBm/MHz, energy spread 1.67 dB, every amplitude row with 42.9 mVpp or more | `make test` on the schematic |
| rshunt of 1e12 ohm in every configuration | the operating point failed at ss_cold in two sizings | transient op failed, timestep too small | a solution at every corner tried | tx at ss_cold |
| Core drawn, wire estimates replaced by its extraction, tank capacitor 42 to 31 fF and taps 73 to 60 fF | the extracted tank resonated 8% low | fc 8.09 to 8.31 GHz on the schematic, 7.61 GHz startup resonance on the extracted core before the trim | fc 7.97 to 8.05 GHz, energy spread 1.06 dB | `make test` |
| PSD and band judged on the model's PRBS15 stream instead of the mean transistor pulse, circuit unchanged | the line PSD estimate takes one mean pulse and no pattern | line PSD estimate -40.80 dBm/MHz and band 6.98 to 9.43 GHz at ff_hot | model -40.67 dBm/MHz and 6.822 to 9.272 GHz at ff_hot | tx in `make test`, model bench at ff_hot |
| Held core driven with the shaper's edges at its own corner, the model's enable read from the transistor pulse, circuit unchanged | the model read the PSD low at ss_cold | model -41.44 dBm/MHz against a line estimate of -40.47 at ss_cold, integral error 1.308 dB, and -40.05 dBm/MHz at the fast cold condition | -40.54 dBm/MHz at ss_cold, 0.068 dB below the line estimate, integral error 0.420 dB, and -40.74 dBm/MHz, 0.301 dB below, at the fast cold condition | model bench at ss_cold and at ff_hot, -40 C |

The design notes give the cause and the fix of each change, with the runs that showed them.

## Sizes

The sizes and the reasons for them are beside each device in the design files. The pair, mirrors and driver were sized from the gm/ID tables in tables/, which scripts/gmid_table.py writes from sg13_lv_nmos sweeps in ngspice, and the shaper from the delay table that scripts/delay_table.py writes. Its shaper_stage rows hold the starved stage as built, mirrored from the core's bias diode with the rsil sense under its switch. With one load that stage delays a falling output by 256 to 296 ps and a rising one by 84 to 190 ps over the table's five corners, and its falling delay is longest at ff_hot, where a plain inverter is fastest.

![gm/ID of sg13_lv_nmos](plots/gmid.png)

![Core layout](plots/scupl_core_layout.png)

The layout picture is made by scripts/plot_layout.py (`make layout-plot`) from the GDS that `make layout` builds.

## Open items

The peak PSD of the model misses -41.3 dBm/MHz at ss_cold, at ff_hot and at the fast cold condition by up to 0.76 dB, the model reads 0.301 dB below the transistors at the fast cold condition against at most 0.3, and the line PSD rows of the transistors at the fast cold crossing and in mismatch miss as well. These, the own targets that are not met, and the parts of the work still to do are in the open items, which CI prints with their reasons and best figures.
