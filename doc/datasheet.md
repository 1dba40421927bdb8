# SCUPL datasheet

SCUPL emits one gated LC-tank pulse at about 8 GHz for every '1' bit of a 500 Mb/s NRZ stream into a 100 ohm differential antenna port. The clock's falling edge launches each pulse, and a '0' leaves the tank quiet. The core is drawn, and every transistor figure below comes from its extracted netlist unless a table says otherwise. The long-stream spectrum comes from a real-number model whose parameters are fitted to block runs at the same corner.

## Operation

The shaper forms c = clk AND data with a NAND2 and an inverter. Data may change only while clk is low, so c falls only at a falling clock edge. When c falls, e rises at once and opens a window for the run switch. Four gates later eb falls and takes the idle switch off, and that edge launches the pulse. An odd chain of three inverters, whose middle stage is starved from the bias current, gives d, and eb rises again when d does. e falls one inverter after d, within about 50 ps of eb's mid-rail rise, so the run switch stops feeding the pair as the idle switch takes the tail back.

In idle the idle switch draws the whole tail current (about 1.2 mA at tt) from tank node tp through the p coil half. When eb falls, the current leaves tp and flows into the common source of the cross-coupled pair through the run switch, which e has already turned on. The current that was flowing in the p coil half becomes a differential start of known sign and size, and because e has settled a period earlier, the pair is ready to take the current at that moment. A 290 ohm resistor in the source of the eb pull-down makes the fall an R C edge of 120 to 135 ps at every corner, so the start is alike at fast and slow corners. The pair's negative conductance exceeds the tank loss 2.6 to 3.3 times, and the envelope grows until eb rises. eb rises through a wide PMOS with 200 ohm of rppd in its source, an R C edge of 127 to 185 ps over the corners, so the current returns to tp over one to two carrier periods and the end of the enable adds no kick whose phase would depend on the enable time. The tank then decays through the coil and the two 4 ohm rsil dampers. We never rely on a random start, so no bench uses an initial condition.

The tail mirrors sit at vdd less a gate voltage, so left alone their current follows the supply and the process, by about 34% from ss at 1.08 V to ff at 1.32 V. The bias block (scupl_bias, drawn inside the core beside the bias input) takes a current from the bias input that grows with vdd less a gate voltage, so the core's diode gets less current at high supply and fast process and more at low supply and slow process. Part of each tail comes from a plain mirror of the bias diode and part from a reference that rises with temperature. The input current passes a 1 kohm rsil sense resistor before its diode, and a branch sets its current by that drop over a 3.8 kohm rppd. Its nmos runs at a third of the bias diode's current density, so the difference of the two gate voltages adds to the sense drop. The rsil rises by 3100 ppm/K, the rppd by 170 ppm/K and the gate difference with temperature too, so this current rises with temperature. The bias diode and every tail mirror are 1.5 um long. A pmos mirror of 8 um by 1 um copies it to a reference diode, which the reference parts of both tails mirror at a length of 1.5 um. The long mirror matches better and holds its copy ratio over the supply (18.0 to 20.7 from the slow hot to the fast cold condition, against 19.9 to 25.5 at 0.5 um). The blend holds the pair's growth and the driver's gain over temperature, which the hot rsil loss and the lower gm/ID would otherwise lower. The design note Tail matching gives the sizes against the mismatch of each device.

A capacitive tap (106 fF on about 15 fF of gate, ratio 0.87) feeds a differential common-source driver with 400 ohm rppd loads and a 0.40 mA tail. It isolates the tank from the antenna and gives the port a defined source impedance of about 44 ohm a side. A small bleed of the bias current holds the pair's common source at a fixed voltage in every idle slot, so every pulse starts alike.

After power-up, and after the bias current returns, the enable is longer and the pulses are wider than the specification's 1.2 ns until the shaper's starve filter has charged, so data must wait for it.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 500 MHz clock, CMOS levels. The falling edge launches a pulse |
| data | input | NRZ data, changing only while clk is low |
| ibias | input | 100 uA bias current into the supply compensation, a 1 kohm rsil sense resistor and a diode-connected NMOS, about 0.52 V at tt. The figures of this datasheet were made with 100 uA in parallel with 100 kohm from the supply, about 107 uA into the pin at tt (the bias power of the power bench at tt). The amplitude follows this current. With 10% less than 100 uA it falls below the specification's 40 mVpp at tt, 1.32 V, 85 C. |
| outp, outn | output | antenna port, 100 ohm differential, no DC path in the load |

The core's own ports are vdd, vss, e, eb, ibias, lp, ln, outp and outn. The coil model sits between vdd and lp, ln outside the core. Each coil half is 1.2854 nH with 5.385 ohm in series (Q of 12 at 8 GHz).

Every bench loads outp and outn with 105 fF each to ground, for the pad and its routing. The value is the kit's default bondpad (an 80 um TopMetal2 octagon with rings of Metal3 to TopMetal1 under its edge) with 150 um of 2 um wide Metal5, extracted with the area and fringe coefficients of the kit's Magic technology file, and it runs from 95 to 115 fF over the kit's low and high capacitance styles. The kit's ngspice bondpad model carries no capacitance, and ESD and metal fill are not counted.

Every bench feeds vdd through 1 nH and 0.3 ohm of bond wire and ties vss to ground with no inductance, and the figures assume that ground. With a ground bond wire as well and 100 uA into ibias, the amplitude falls below the specification's 40 mVpp at tt, 1.32 V, 85 C.

## Figures at the sign-off corners

These figures come from the tx, power and startup benches of the `signoff run signoff/scupl.toml` that `make test` ran in .ci/run on a clean clone of this design, on the extracted core (with the bias block drawn inside it) and the shaper as a schematic with wire estimates. Each pulse of the pattern 0101011001011010011011101 is judged, and the table gives the range over the 14 pulses.

| Figure | tt (1.2 V, 27 C) | ss_cold (1.08 V, -40 C, wcs) | ff_hot (1.32 V, 85 C, bcs) | Limit |
|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 |
| fc (GHz) | 8.01 to 8.03 | 8.00 to 8.01 | 7.95 to 7.97 | 7.5 to 8.5 |
| 10% width (ns) | 0.883 to 0.888 | 1.042 to 1.054 | 0.890 to 0.907 | 0.75 to 1.2 |
| amplitude (mVpp) | 52.4 to 53.1 | 48.4 to 48.6 | 45.6 to 46.6 | at least 40 |
| extinction (dB) | 41.6 | 42.3 | 37.1 | at least 30 |
| ringing at the next onset (dB) | 52.7 to 56.7 | 39.9 to 44.2 | 43.5 to 50.2 | at least 20 |
| residual at the rising edge (dB) | 11.3 to 11.4 | 3.2 to 3.3 | 16.3 to 17.2 | printed only |
| pulse energy (dBfJ) | 0.18 to 0.22 | 0.63 to 0.69 | -1.18 to -1.00 | stretch, within 1 dB over corners |
| line PSD estimate (dBm/MHz) | -43.39 | -42.50 | -44.64 | model row at most -41.3 |
| -10 dB band estimate (GHz) | 6.77 to 9.22 | 6.96 to 9.20 | 6.77 to 9.14 | model rows, 6 to 10 |
| least tail-drain voltage (V) | 0.34 | 0.21 | 0.50 | printed only |
| start-up margin | 2.84 | 3.38 | 2.51 | at least 1.5 |
| start-up resonance (GHz) | 8.04 | 7.95 | 8.13 | printed only |
| power, all ones (mW) | 2.78 | | | at most 3, tt only |

The energy spread over the three corners is 1.87 dB, which misses the stretch row of 1 dB. The bias block lowers both tails at high supply, which lifts the slow corners against the fast hot one. The same run takes the fast corner cold (fast devices, 1.32 V, -40 C, bcs), where the pulses read 47.1 to 48.3 mVpp, 0.958 to 0.969 ns and a line PSD estimate of -42.85 dBm/MHz, and the slow corner hot (slow devices, 1.08 V, 85 C, wcs), where they read 47.9 to 48.0 mVpp, 0.981 to 0.996 ns and -43.41 dBm/MHz.

Under ten fixed-seed mismatch samples in the same run, extinction at tt is 41.1 dB or more. The own mismatch rows run on the short deck, the tx pattern's first ten bits. At ff_hot its least amplitude is 45.13 mVpp (sample 2) and its line PSD estimate runs from -45.10 to -44.43 dBm/MHz. At the fast cold condition the least amplitude is 46.29 mVpp and the line PSD estimate runs from -43.32 to -42.62 dBm/MHz (sample 6), 0.82 dB inside the -41.8 dBm/MHz that we set as our own target. At the slow corner taken hot the least amplitude is 46.85 mVpp (sample 9), 0.85 dB above our 42.5 mVpp. The pulses drift by at most 0.21 dB along the pattern (design note Enable time moving from pulse to pulse), so the short deck reads close to the whole pattern. The idle tails vary by 0.74% (pair) and 0.61% (driver) at the slow corner taken hot and by 1.27% and 1.06% at the fast cold condition, within our 1.5% (tails bench, sigma over mean of ten samples). The design notes Tail matching and Starved stage on the long bias diode give the devices behind these figures.

The line PSD estimate takes the mean '1' pulse of the run and places OOK lines at multiples of 500 MHz. The binding PSD row belongs to the model, below. The residual at the rising clock edge is large at ss_cold because the pulse is still decaying 1 ns after launch. This is harmless, because only falling edges launch pulses, and at the next launching edge it is 40 dB down.

The least tail-drain voltage falls at the end of each enable, where e falls as eb rises and neither switch carries the whole current for a moment. A 220 fF hold cap keeps the drain at 0.19 V or more at ss_cold. The pulse has decayed by then, and extinction and ringing hold at every corner.

![Antenna port at tt](plots/tx_port_tt.png)

![One pulse at the three corners](plots/port_corners.png)

The first plot was made by scripts/plot_port.py from the tt run of the tx bench in the sign-off run above. The second shows the pulse of the fourth slot, a '1' after a '0', from the tx runs of the model bench in the same run, drawn by scripts/plot_model.py. `make plots` redraws both from the runs of `make test`.

## Model

The model is model/scupl_pulse.sv in real-number SystemVerilog, built with `verilator --binary` together with its testbench model/scupl_pulse_tb.sv. Each falling clock edge samples data, and a '1' launches a pulse a delay launch after the edge. With tau the time since the launch, the envelope grows as the amplitude of an oscillator that compresses at a limit,

    a(tau) = limit / sqrt(1 + (limit^2 / kick^2 - 1) exp(-2 tau / growth)),

until tau reaches the enable time, and then decays as exp(-(tau - enable) / decay) on the carrier sin(2 pi fc tau). A '0' launches the same pulse scaled by the leakage, and pulses overlap freely. The parameters arrive as plusargs, and the model stops on a missing or malformed one.

The model bench runs three block simulations at the corner and fits the eight parameters from them. The shaper bench gives the launch delay and the edges of e and eb (their rise and fall times, e's lead on eb's fall, and e's fall against eb at 90% on its rise). The core alone is driven with those edges through 100 ohm, its tail held on until its envelope is flat and then quenched as the shaper quenches it, and gives the decay. A short run of the shaper and core on the bits 0100 gives fc, the kick (the envelope where eb crosses mid-rail on its fall), the limit and the growth time (fitted to the rise of the '1'), the enable and the leakage (the amplitude ratio of the last '0' to the '1', from their slot energies). The enable is read from the transistor pulse, not from eb. The tail of the '1' from 90% to 10% of its peak is fitted with a line of the held core's decay in ln a, and the enable is where the growth equation reaches that line traced back. The tx bench on the specification's pattern runs beside them and is the reference for the agreement.

| Parameter | tt | ss_cold | ff_hot | fast cold condition |
|---|---|---|---|---|
| fc (GHz) | 8.012 | 8.003 | 7.954 | 7.989 |
| kick (mV) | 5.63 | 5.34 | 4.92 | 6.48 |
| limit (mV) | 31.4 | 26.7 | 48.8 | 52.3 |
| growth (ps) | 168.6 | 129.0 | 233.4 | 243.0 |
| enable (ps) | 354 | 383 | 393 | 377 |
| decay (ps) | 245.4 | 270.7 | 232.1 | 283.5 |
| leakage (dB) | -49.6 | -52.2 | -46.3 | -47.3 |
| launch (ps) | 382.8 | 587.1 | 279.7 | 270.0 |

The fast cold condition is fast devices, 1.32 V, -40 C with bcs passives, run as the ff_hot corner at -40 C. Slow devices at 1.32 V and -40 C with wcs passives carry more pulse energy than the fast cold condition, and the model's PSD has not been run there.

The testbench drives one whole period of PRBS15, 32767 bits or 65.5 us, and samples the port every 20 ps. The PSD is the single-sided spectrum of that record in 1 MHz bins with its lines kept, into 100 ohm and a 0 dBi antenna, and the band edges are where it falls 10 dB below its peak. The agreement compares each of the 14 pulses of the specification's pattern, run through the model on a 1 ps grid, with the same pulse of the extracted transistors.

| Figure | tt | ss_cold | ff_hot | fast cold condition | Limit |
|---|---|---|---|---|---|
| peak PSD (dBm/MHz) | -43.62 | -42.42 | -44.84 | -42.71 | at most -41.3 |
| frequency of the peak (GHz) | 8.0 | 8.0 | 8.0 | 8.0 | printed only |
| lower -10 dB edge (GHz) | 6.797 | 6.862 | 6.796 | 6.919 | at least 6 |
| upper -10 dB edge (GHz) | 9.215 | 9.133 | 9.112 | 9.050 | at most 10 |
| energy error against the transistors (dB) | 0.718 | 0.324 | 0.761 | 0.414 | at most 1.5 |
| envelope integral error (dB) | 0.524 | 0.544 | 0.507 | 0.212 | at most 1.5 |
| line PSD estimate of the transistors (dBm/MHz) | -43.39 | -42.50 | -44.64 | -42.85 | printed only |
| model below the line estimate (dB) | 0.228 | -0.076 | 0.199 | -0.137 | at most 0.3 |
| long-stream run (s) | 2.5 | 2.4 | 4.3 | 2.7 | printed only |

These figures come from the model bench in the same sign-off run as the figures above, on the extracted core with the shaper as a schematic. The line PSD estimate is the tx bench's own, taken from the mean '1' pulse of the tx run that the model bench makes, and the gap is that estimate minus the model's peak PSD, so a positive gap means that the model reads low. The model's PSD rows hold only while the gap stays within 0.3 dB, and the own rows psd_peak_cold_bcs and model_psd_gap_cold_bcs judge the fast cold condition.

The peak lies on the 8 GHz line, a multiple of the 500 MHz bit rate. The model's peak PSD lies 0.91 dB inside our own -41.8 dBm/MHz target at the fast cold condition and 0.62 dB or more inside it at the sign-off corners. The model reads each pulse's energy 0.15 to 0.76 dB below the transistors', and the line PSD estimate up to 0.23 dB above its peak PSD (tt), inside the 0.3 dB that its PSD rows need. The model is fitted to the first '1' after the operating point. While the shaper's starve node drifted along the pattern that pulse was the strongest and hid part of this, and with the larger starve filter cap it is like the settled ones (design note Enable time moving from pulse to pulse). The design note Model pulse shape gives the fit.

![Model pulse against the transistors](plots/model_pulse.png)

![Long-stream PSD of the model](plots/model_psd.png)

Both plots come from the tt, ss_cold and ff_hot model bench runs of the same sign-off run and were drawn by scripts/plot_model.py (`make plots`). The model's carrier starts at zero phase at the launch, so the two pulses differ in phase. Their energies are compared in the table above.

The plain part of the driver tail drawn with 22 fingers instead of 11, in the schematic and the layout alike, is the planted fault of the model. It raises the port amplitude and the model's peak PSD, and `signoff run` plants it in a copy of the project and requires the psd_peak row to fail. The earlier fault on the tank capacitor no longer serves. Drawn 1.5 um on a side instead of 3.76 um it moves the upper -10 dB edge at ff_hot only from 9.20 to 9.87 GHz (`signoff sim signoff/scupl.toml model --corner ff_hot` on a patched copy before the tail references were resized), since the re-centred capacitor is small. Drawn 7.5 um on a side it takes the lower edge at ss_cold to 5.37 GHz in the same kind of run, but in the clean-clone run it stopped the pulses at ff_hot, where the model bench then failed, so the faults check could not count it as caught.

## Crossings

The four rows with passives against the transistors come from the tx, startup and shaper benches and the resistors bench of `signoff sim benches/crossings/passives.toml` at its four corners, as `make passives` runs them (166 s with three jobs), on this design. The slow corner taken hot and the fast corner taken cold are in the sign-off run above. The other crossings of `make crossings` (the slow corner at 1.32 V and the fast corner at 1.08 V) were last run on the design before the tail references were resized, and read there at least 53.6 and 43.6 mVpp and at most -42.13 dBm/MHz.

| Crossing | amplitude (mVpp) | line PSD estimate (dBm/MHz) | width (ns) | fc (GHz) | extinction (dB) | margin | t_en (ns) |
|---|---|---|---|---|---|---|---|
| ff, 1.32 V, 85 C, wcs | 48.7 to 49.4 | -44.31 | 0.863 to 0.876 | 7.79 to 7.80 | 37.3 | 2.42 | 0.357 to 0.359 |
| ss, 1.08 V, -40 C, bcs | 47.5 to 47.7 | -43.22 | 0.999 to 1.010 | 8.14 to 8.16 | 42.8 | 3.55 | 0.295 to 0.299 |
| ff, 1.32 V, -40 C, rsil wcs, rppd bcs | 55.8 to 57.7 | -43.07 | 0.896 to 0.912 | 8.02 to 8.08 | 37.3 | 3.14 | 0.366 to 0.370 |
| ss, 1.08 V, 85 C, rsil bcs, rppd wcs | 46.2 to 46.4 | -44.17 | 0.936 to 0.944 | 7.94 to 7.95 | 43.4 | 2.63 | 0.293 to 0.295 |

Every row of the specification holds at every crossing, and so do our own targets of 42.5 mVpp and -41.8 dBm/MHz. The weakest pulses are at the slow hot skew corner (46.2 mVpp, 1.7 dB above 42.5), and the highest line PSD estimate is at the fast cold skew corner (-43.07 dBm/MHz).

The kit's corners move the sheet resistances of rsil and rppd together, while its statistical model draws them apart (sigma 4.67% and 3.3%), so the ratio of the rsil sense to the rppd resistor that sets half of each tail has a sigma near 5.7% that no corner shows. The last two rows take each resistor from the opposite corner. A corner parameter overrides the kit's rppd sheet resistance after its corner library, and the resistors bench of `make passives` reads back what each corner gives the two resistors of the tail reference.

| Corner | rsil sense (ohm) | rppd ratio resistor (ohm) | rsil over rppd |
|---|---|---|---|
| ff, 1.32 V, 85 C, wcs | 1307.8 | 4181.3 | 0.313 |
| ss, 1.08 V, -40 C, bcs | 666.6 | 3372.2 | 0.198 |
| ff, 1.32 V, -40 C, rsil wcs, rppd bcs | 879.0 | 3372.2 | 0.261 |
| ss, 1.08 V, 85 C, rsil bcs, rppd wcs | 991.8 | 4181.3 | 0.237 |

Against the fast cold crossing with bcs passives, the high ratio with wcs rsil reads a line PSD estimate 0.22 dB lower, and against the slow hot crossing with wcs passives, the low ratio with bcs rsil reads 1.5 to 1.7 mVpp less. The resistors bench reads the 14.4 um rppd of this design at its 37 uA, where the runs before read a 15 um one.

## Tank capacitance

The tank is budgeted against the extracted parasitics. The wire estimates of the schematic were replaced by the extraction of the drawn core, and the tank capacitor then re-centred fc.

| Net | Schematic estimate (fF) | Extracted wiring (fF) |
|---|---|---|
| tp, tn | 15, 15 | 32.1, 33.4 |
| pair source | 5 | 43.6 |
| tail drain | 8 | 115.8 |
| driver gates | 2, 2 | 5.9, 6.1 |
| outp, outn | 10, 10 | 4.0, 4.4 |
| ibias | 6 | 6.2 |

The extracted devices themselves hold more capacitance than the schematic's. Magic writes each finger as a device with one gate, and the kit's model divides its outer fringe by the gate count, so each finger carries the fringe that a multi-finger device spreads over its fingers. In scratch runs at tt, not kept, the extracted devices without their wiring resonated at 8.10 GHz against 8.31 GHz for the schematic, and the tank wiring took them to 7.61 GHz. The layout note Core layout, Device capacitance against the schematic, gives the steps.

| Tank | Startup resonance at tt (GHz) | tx fc over the sign-off corners (GHz) | Run |
|---|---|---|---|
| schematic with wire estimates, 42 fF tank capacitor, 73 fF taps | 8.07 | 8.09 to 8.31 | `make test` before the layout |
| extracted, 42 fF tank capacitor, 73 fF taps | 7.61 | not run | startup bench of scupl_core.toml |
| extracted, 31 fF tank capacitor, 60 fF taps | 7.92 | 7.97 to 8.05 | `make test` on commit 6cf91cf |
| extracted, bias block and new shaper, 6 ohm dampers, 31 fF tank capacitor, 60 fF taps | not run | 7.89 to 7.92 at tt | tx at tt during the pulse-end change |
| extracted, 4 ohm dampers, 28 fF tank capacitor, 106 fF taps | 8.03 | 7.95 to 8.01 | `signoff run` of commit d8205e4 |
| extracted, via-stack tank nodes, 22 fF tank capacitor | not run | 7.997 to 8.011 at tt | tx at tt before the tail references were resized |
| extracted, via-stack tank nodes, 22 fF tank capacitor, resized tails | 8.03 | 7.94 to 7.99 | clean-clone sign-off run of commit 8e7b8bc |
| extracted, 5 um pair and switch fingers, mirrors at 1.5 um, 25 fF tank capacitor | 8.04 | 7.95 to 8.03 | clean-clone sign-off run |

signoff simulates the extracted devices with pre_layout=0, which assumes that the extraction gives back the gate-to-contact capacitance that this model drops. In the kit's model pre_layout moves only the overlap and contact terms, and the outer fringe term does not depend on it. So the one-finger devices that Magic writes count the fringe once for every finger at either setting, and at pre_layout=1 they also keep the overlap and contact terms beside the extracted wiring. In the review of the model landing (case 19 of the design review), one 50 um pair device at tt has 26.5 fF of gate-drain capacitance with its 25 fingers merged at pre_layout=1, 28.1 fF split at pre_layout=0 and 36.3 fF split at pre_layout=1, figures that were not rerun here. The view that the kit was characterised for is the fingers merged at pre_layout=1. `make merged-view` merges the extracted one-finger devices back into multi-finger devices (same terminals and length, ng the count, w the sum, each net keeping its junction areas) and runs that netlist with its extracted wiring. On this design the 236 extracted transistors become the devices of the schematic and the dummy groups.

| View of the extracted core | fc over tt, ss_cold, ff_hot (GHz) | startup margin | least amplitude (mVpp) | worst line PSD estimate (dBm/MHz) | Run |
|---|---|---|---|---|---|
| split fingers, pre_layout=0 (sign-off), this design | 7.95 to 8.03 | 2.51 to 3.38 | 45.6 (ff_hot) | -42.50 (ss_cold) | sign-off run in CI |
| split fingers, pre_layout=0 (sign-off), before the finger split | 7.95 to 8.01 | 2.55 to 3.14 | 43.7 (ss_cold) | -43.30 (tt) | sign-off run in CI |
| split fingers, pre_layout=1 | 7.35 to 7.45 | not recorded | 41 | -42.4 or less | extracted-views, the target that merged-view replaced |
| merged fingers, pre_layout=1 | 8.23 to 8.34 | 2.67 to 3.31 | 45.1 (ss_cold) | -42.70 (tt) | `make merged-view` before the finger split |
| merged fingers, pre_layout=1, this design | 8.18 to 8.31 | 2.60 to 3.53 | 49.4 (ss_cold) | -42.73 (ss_cold) | `make merged-view` |

On this design the merged view reads fc 0.23 to 0.28 GHz above the sign-off view at the three corners (0.28 to 0.33 GHz before the finger split), inside 7.5 to 8.5 GHz, with 0 bit errors and widths of 0.867 to 1.054 ns, and no row of the specification that the tx and startup benches print was missed there. The split view at pre_layout=1 counted the fringe twice and is no longer run. The tank stays centred on the sign-off view, and the merged view has not been run at the crossings, where the sign-off view reaches 8.16 GHz (ss, 1.08 V, -40 C, bcs), so the merged view may pass 8.4 GHz there.

Each damper is about 4.0 ohm of rsil including the kit's contact ends. Each tank node is a via stack from Metal1 to TopMetal1 between the pair's end and its damper, with the tap over it, so the layout adds at most 0.3 ohm of wiring and vias in series on each side from the coil pad through the damper to the tank and tap capacitor plates. `make layout` prints each side's parts and total, 0.228 ohm on tp and 0.236 ohm on tn on this layout, from the kit's sheet and via resistances, and a pytest case holds the figure. The first layout had 0.62 ohm of vias beside each damper and 1.55 ohm from the risers to the plates. The stacks and the TopMetal1 plane add about 11 fF on tp and 6 fF on tn, which the smaller tank capacitor gives back. The count leaves out the pair's own drain and gate wiring along its row.

The rows of signoff/scupl.toml stay on the capacitance-only extraction ("c"), and the core's own configuration runs its start-up row on the extraction with wire resistance ("rc"). One run of the short deck (the tx pattern's first ten bits) takes 4 to 7 minutes on one core on the "rc" view of this design, so `make core-rc` runs it outside CI with the startup bench at ss_cold, at the slow corner taken hot and at the fast cold condition, with the specification's amplitude as a row. Runs that keep the wire resistance of one group of nets at a time put the loss of the first layout in the tank's wiring (design note Wire resistance and the pulse amplitude). The "rc" view also drops the kit's resistor heads, which the extraction is meant to carry as wiring.

| Short deck, least to greatest of five pulses | ss_cold (mVpp) | ss, 1.08 V, 85 C, wcs (mVpp) | Run |
|---|---|---|---|
| first layout, "rc" | 37.13 to 39.12 | 39.20 to 39.74 | per-group study, before the change |
| via stacks, driver tail of 15 and 18 fingers, "c" | 47.90 to 48.48 | 44.45 to 44.84 | `signoff sim signoff/scupl.toml tx_short` |
| same design, "rc" | 44.10 to 45.72 | 43.29 to 43.74 | `signoff sim benches/crossings/core_rc.toml tx_short` |
| via stacks, commit 8e7b8bc, "rc" | 45.90 to 47.62 | 44.97 to 45.41 | same |
| this design, "c" | 48.42 to 48.60 | 47.86 to 47.93 | `signoff sim signoff/scupl.toml tx_short` |
| this design, "rc" | 45.68 to 45.92 | 42.43 to 42.62 | `make core-rc` |

The views of this design differ by 0.51 dB at ss_cold and 1.05 dB hot on the least pulse (1.53 and 0.60 dB with the first layout), so the 0.5 dB that we set is missed at both. At the fast cold condition "rc" reads 51.01 to 51.50 mVpp against 47.42 to 48.27 on "c". On the "rc" view the slow corner taken hot keeps 0.51 dB above the specification's 40 mVpp and falls 0.01 dB below our own 42.5 mVpp, with widths of 0.921 to 0.924 ns and fc of 7.90 to 7.91 GHz. On the design before this one the slow hot loss sat in the tank nets (open item core_wire_resistance), and a pair in narrower fingers did not change it.

## Sensitivity

These runs were made on the schematic with wire estimates before the layout, by `make sensitivity-prelayout` and `make sensitivity-wires`. The first puts the post-layout gate model (pre_layout=0) on every core transistor with no wiring to replace it, and the second doubles the wire estimates on tp, tn, e and eb.

| Run | least amplitude (mVpp) | worst line PSD estimate (dBm/MHz) | fc (GHz) | widest pulse (ns) |
|---|---|---|---|---|
| schematic | 42.9 (ss_cold) | -40.46 (ff, -40 C) | 8.06 to 8.31 | 1.165 |
| pre_layout=0 on the core | 47.7 (ss_cold) | -37.51 (ff, -40 C) | 8.81 to 9.01 | 1.197 |
| doubled wire estimates | 43.7 (ss_cold) | -40.47 (ff, -40 C) | 7.80 to 8.14 | 1.196 |

The extracted core replaces both: its gate model is pre_layout=0 and its wiring is extracted, and the tank was trimmed on it. These runs belong to the design before the layout and were not repeated for the pulse-end change.

## Long stream

`make long` runs 80 bits with a run of twelve ones and one of ten zeros, data changing 0.2 ns after each falling edge and 60 ps edges, at ff, 1.32 V, -40 C with bcs passives. On the extracted core it reads 0 bit errors, 66.4 to 69.1 mVpp, a mean-pulse line PSD estimate of -40.39 dBm/MHz and a band estimate of 7.11 to 9.40 GHz, and the first pulse after the run of zeros is 0.46 dB weaker than the last pulse of the run of ones (-40.28 dBm/MHz and 0.63 dB on the schematic). The run takes 535 s on one core. These figures belong to the design of commit 6cf91cf, before the pulse-end change, and `make long` was not run on this design.

## Shaper timing

These figures come from the shaper bench (`signoff sim signoff/scupl.toml shaper --corner tt,ss_cold,ff_hot --samples 0`) on this design, whose load is the core's run and idle switch gates with their wire. The bench has no row in the signoff configuration.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_en, eb below mid-rail (ns) | 0.336 to 0.338 | 0.305 to 0.307 | 0.350 to 0.352 |
| clk fall to eb fall (ps) | 383 | 587 | 280 |
| e rise to eb fall (ps) | 247 | 385 | 178 |
| eb at 90% to e fall (ps) | -83 | -60 to -59 | -81 |
| eb fall and rise, 90 to 10% and 10 to 90% (ps) | 139 and 149 | 142 and 184 | 128 and 128 |
| e rise and fall, 10 to 90% (ps) | 97 and 43 | 122 and 57 | 81 and 38 |
| supply current, all ones (uA) | 535 | 444 | 637 |
| e or eb pulses in '0' slots | 0 | 0 | 0 |

The enable of eb is shorter at ss_cold than at tt, because the starved stage's current is a copy of the compensated bias diode's, which carries more at low supply and slow process. The copy goes through a short diode in the shaper, since the core's diode is as long as the tail mirrors (design note Starved stage on the long bias diode), and its two branches draw about 33 uA. e falls 59 to 83 ps before eb reaches 90% on its rise, which is the gap at the end of each enable described above.

## Pulse width, driver load and start-up

The pulse width is set by the shaper and the damping. The enable (eb low) lasts 0.30 to 0.35 ns over the sign-off corners, the end of e and the R C rise of eb return the current to tp over one to two periods, and the tank then decays through the coil's 5.4 ohm, the dampers' 4 ohm and the driver's load, with the model's fitted decay of 0.22 to 0.27 ns. The 10% width runs from 0.891 ns at ff_hot to 1.042 ns at ss_cold, where the decay is slowest.

The driver gives the antenna a defined load. Each output sees 400 ohm of rppd to vdd beside half of the antenna, about 44 ohm, and the tap isolates the tank from the port. In the first design the 105 fF pads moved fc at tt by less than 0.01 GHz.

The tail is sized for start-up margin at every corner. The pair's negative conductance is half its gm, 3.5 to 3.6 mS at the sign-off corners, against a tank loss of 1.14 to 1.36 mS, which gives a margin of 2.55 to 3.14, and 2.45 at the slow hot crossing with wcs passives, the least of the crossings run. The temperature blend of the tail holds the hot margin, where the rsil loss is highest and the pair's gm/ID lowest.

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
| A bias block that takes a current from the bias input growing with vdd less a gate voltage, and the core's bias diode halved | the tail mirrors' drains follow the supply, so the tails and the port amplitude followed supply and process | idle pair tail 1.03 to 1.39 mA from ss_cold to the fast cold condition, 48.1 to 69.3 mVpp over the same | 1.14 to 1.31 mA over tt, ss_cold, ff_hot and the fast cold condition, 43.7 to 51.3 mVpp | transient operating point of the core schematic, tx in `signoff run` |
| Window of e ends one inverter after d, faster NOR pull-down and e fall, R C rise of eb, wider starved stage with a lower sense resistor | the slow pulse held its top while eb rose slowly and e stayed high | at ss_cold t_en 0.53 to 0.54 ns, width 1.144 to 1.156 ns, line PSD estimate -40.47 dBm/MHz | t_en 0.27 to 0.28 ns, width 1.025 to 1.042 ns, -43.84 dBm/MHz | shaper and tx in `signoff run` |
| Dampers 6 to 4 ohm, pair tail 290 to 248 um, driver tail 96 to 70 um, taps 60 to 106 fF, tank capacitor 31 to 28 fF | the first two changes drew 3.08 mW, and lower tank loss gives the same swing from less tail current | 3.08 mW at tt (2.90 mW before the change), fc 7.89 to 7.92 GHz at tt | 2.78 mW, fc 8.00 to 8.01 GHz at tt | power and tx |
| The three changes above together | the peak PSD missed at the slow and fast corners | model peak PSD -40.74 dBm/MHz at ff_hot and at the fast cold condition, least amplitude 48.1 mVpp, energy spread 1.06 dB | -43.71 at ff_hot and -42.24 at the fast cold condition, 43.7 mVpp, 0.82 dB | model and tx in `signoff run` |
| Bias and ptat decoupling capacitors 14 to 13 um | the shorter mirror grids brought their Metal5 plates within 0.56 um | own wide-metal spacing check 1 | 0 | rule rows in `signoff run` |
| Reference nmos at the bias diode's current per finger over a 1.9 kohm rppd, reference pmos mirror 8 um by 1 um, reference diode and the reference parts of both tails at l = 1.5 um, pair tail 248 to 204 um, driver tail 70 to 68 um with a larger reference part | ten mismatch samples at the slow corner taken hot read below 40 mVpp, and the reference's gate voltages did not cancel | idle tail sigma 1.60% (pair) and 2.09% (driver) at the slow corner taken hot, 2.35% and 3.04% at the fast cold condition | 1.28% and 1.17%, 1.93% and 1.70% | tails bench, ten samples, before on a copy of commit d8205e4 with the bench added, after in the clean-clone sign-off run |
| Tank nodes as via stacks beside the pair with the taps over them, tank capacitor 4.25 to 3.76 um | the wiring and vias of the tank added about 2.2 ohm a side, which the capacitance-only view does not see | 0.62 ohm of damper vias and 1.55 ohm to the plates, fc 7.99 to 8.01 GHz at tt | 0.278 ohm (tp) and 0.261 ohm (tn) in all, fc 7.997 to 8.011 GHz at tt | `make layout`, tx at tt |
| Bias block drawn inside the core, its 228 um rppd as four segments | the block that sets every tail was a schematic outside the drawn core | core 84.6 by 92.6 um, bias block with wire estimates | 84.6 by 114.6 um, inside the core's LVS and extraction | `make layout`, `signoff run signoff/scupl_core.toml` |
| Own mismatch rows on the short deck, the tx pattern's first ten bits | the tx runs of the mismatch rows took most of CI | 35 tx runs of the 52 ns pattern in the sign-off run | 15 tx runs and 30 short runs, and a clean clone took 51 min 40 s, since one tx run now takes twice as long | clean-clone .ci/run |
| Bias diode and every tail mirror at 1.5 um in 3 um fingers, pair and quench switches in 5 um fingers, reference nmos at a third of the diode's current density, a short diode in the shaper fed with a quarter of the bias diode's current, tank capacitor 3.76 to 3.98 um | the 0.5 um diode set the cold tail sigma, and the time of every transistor run followed the finger count | tail sigma 1.93% and 1.70% at the fast cold condition, 383 transistors in the extracted core, a clean clone in 46 min 23 s | 1.27% and 1.06%, 236 transistors, 8 min 57 s | tails bench in the clean-clone sign-off runs of commit 8e7b8bc and of this design |
| Starve filter cap 0.94 to 2.4 pF | the starve node settled lower along a run of ones, and the enable grew by 16 ps | fast cold pulses 58.8 falling to 47.9 mVpp along the pattern, ff_hot 48.9 falling to 45.3 | 47.1 to 48.3 and 45.6 to 46.6 mVpp | clean-clone sign-off runs of commit 4ae3b0e and of this design |
| All of the above, at the conditions of design review case 32 and 33 | the slow corners under mismatch and on the view with wire resistance were below the specification's 40 mVpp | 39.89 mVpp least of ten samples at ss, 1.08 V, 85 C, wcs (tx deck), 37.1 to 37.7 mVpp at ss_cold and 39.5 to 39.6 at the slow corner taken hot on the view with wire resistance (bits 01010), 41.0 mVpp at ss, 1.08 V, -40 C, bcs | 46.85 mVpp (short deck, sample 9), 45.68 to 45.92 and 42.43 to 42.62 mVpp (short deck), 47.5 mVpp | clean-clone sign-off run, `make core-rc`, `make passives`, on this design |

The design notes give the cause and the fix of each change, with the runs that showed them.

## Sizes

The sizes and the reasons for them are beside each device in the design files. The pair, mirrors and driver were sized from the gm/ID tables in tables/, which scripts/gmid_table.py writes from sg13_lv_nmos sweeps in ngspice, and the shaper from the delay table that scripts/delay_table.py writes. Its shaper_stage rows hold the starved stage as built, mirrored from the shaper's short diode, which copies the core's bias diode, with the rsil sense under its switch. With one load the 22 um stage delays a falling output by 273 to 323 ps and a rising one by 115 to 270 ps over the table's five corners, and its falling delay is longest at ff_hot, where a plain inverter is fastest.

![gm/ID of sg13_lv_nmos](plots/gmid.png)

![Core layout](plots/scupl_core_layout.png)

The layout picture is made by scripts/plot_layout.py (`make layout-plot`) from the GDS that `make layout` builds.

## Open items

Every row of the specification is met at the sign-off corners, at the fast cold condition, at the slow corner taken hot, under the mismatch rows and at the passives crossings, on the extracted core, and so are our own targets, with 0.52 dB at the ff_hot mismatch sample and 0.82 dB at the fast cold one. A clean clone passes .ci/run in 8 min 57 s. Missed: the energy spread over the corners (1.87 dB against 1 dB, stretch), and on the view with wire resistance the slow hot amplitude (42.43 mVpp, 0.01 dB below our 42.5 mVpp) and the agreement of the two views (0.51 dB at ss_cold and 1.05 dB hot against 0.5 dB). The model reads each pulse's energy 0.15 to 0.76 dB low, and the views with wire resistance and with merged fingers are run only outside CI. These and the parts of the work still to do are in the open items, which CI prints with their reasons and best figures.
