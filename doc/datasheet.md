# SCUPL datasheet

SCUPL emits one gated LC-tank pulse at about 8 GHz for every '1' bit of a 500 Mb/s NRZ stream into a 100 ohm differential antenna port. The clock's falling edge launches each pulse, and a '0' leaves the tank quiet. The core is drawn, and every transistor figure below comes from its extracted netlist unless a table says otherwise. The long-stream spectrum comes from a real-number model whose parameters are fitted to block runs at the same corner.

## Operation

The shaper forms c = clk AND data with a NAND2 and an inverter. Data may change only while clk is low, so c falls only at a falling clock edge. When c falls, e rises at once and opens a window for the run switch. Four gates later eb falls and takes the idle switch off, and that edge launches the pulse. An odd chain of three inverters, whose middle stage is starved from the bias current, gives d, and eb rises again when d does. e falls one inverter after d, within about 50 ps of eb's mid-rail rise, so the run switch stops feeding the pair as the idle switch takes the tail back.

In idle the idle switch draws the whole tail current (about 1.2 mA at tt) from tank node tp through the p coil half. When eb falls, the current leaves tp and flows into the common source of the cross-coupled pair through the run switch, which e has already turned on. The current that was flowing in the p coil half becomes a differential start of known sign and size, and because e has settled a period earlier, the pair is ready to take the current at that moment. A 290 ohm resistor in the source of the eb pull-down makes the fall an R C edge of 120 to 135 ps at every corner, so the start is alike at fast and slow corners. The pair's negative conductance exceeds the tank loss 2.6 to 3.3 times, and the envelope grows until eb rises. eb rises through a wide PMOS with 200 ohm of rppd in its source, an R C edge of 127 to 185 ps over the corners, so the current returns to tp over one to two carrier periods and the end of the enable adds no kick whose phase would depend on the enable time. The tank then decays through the coil and the two 4 ohm rsil dampers. We never rely on a random start, so no bench uses an initial condition.

The tail mirrors sit at vdd less a gate voltage, so left alone their current follows the supply and the process, by about 34% from ss at 1.08 V to ff at 1.32 V. The bias block (scupl_bias, drawn inside the core beside the bias input) takes a current from the bias input that grows with vdd less a gate voltage, so the core's diode gets less current at high supply and fast process and more at low supply and slow process. Part of each tail comes from a plain mirror of the bias diode and part from a reference that rises with temperature. The input current passes a 1 kohm rsil sense resistor before its diode, and a branch sets its current by that drop over a 1.9 kohm rppd. Its nmos runs at the bias diode's current per finger, so the two gate voltages cancel and the reference's current is the sense drop over the rppd. The rsil rises by 3100 ppm/K and the rppd by 170 ppm/K, so this current rises with temperature. A pmos mirror of 8 um by 1 um copies it to a reference diode, which the reference parts of both tails mirror at a length of 1.5 um. The long mirror matches better and holds its copy ratio over the supply (18.0 to 20.7 from the slow hot to the fast cold condition, against 19.9 to 25.5 at 0.5 um). The blend holds the pair's growth and the driver's gain over temperature, which the hot rsil loss and the lower gm/ID would otherwise lower. The design note Tail matching gives the sizes against the mismatch of each device.

A capacitive tap (106 fF on about 15 fF of gate, ratio 0.87) feeds a differential common-source driver with 400 ohm rppd loads and a 0.33 mA tail. It isolates the tank from the antenna and gives the port a defined source impedance of about 44 ohm a side. A small bleed of the bias current holds the pair's common source at a fixed voltage in every idle slot, so every pulse starts alike.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 500 MHz clock, CMOS levels. The falling edge launches a pulse |
| data | input | NRZ data, changing only while clk is low |
| ibias | input | 100 uA bias current into the supply compensation, a 1 kohm rsil sense resistor and a diode-connected NMOS, about 0.48 V at tt |
| outp, outn | output | antenna port, 100 ohm differential, no DC path in the load |

The core's own ports are vdd, vss, e, eb, ibias, lp, ln, outp and outn. The coil model sits between vdd and lp, ln outside the core. Each coil half is 1.2854 nH with 5.385 ohm in series (Q of 12 at 8 GHz).

Every bench loads outp and outn with 105 fF each to ground, for the pad and its routing. The value is the kit's default bondpad (an 80 um TopMetal2 octagon with rings of Metal3 to TopMetal1 under its edge) with 150 um of 2 um wide Metal5, extracted with the area and fringe coefficients of the kit's Magic technology file, and it runs from 95 to 115 fF over the kit's low and high capacitance styles. The kit's ngspice bondpad model carries no capacitance, and ESD and metal fill are not counted.

## Figures at the sign-off corners

These figures come from the tx, power and startup benches of the `signoff run signoff/scupl.toml` that `make test` ran in .ci/run on a clean clone of this design, power and startup benches of a `signoff run signoff/scupl.toml` on this design, on the extracted core with the bias block and the shaper as schematics with wire estimates. Each pulse of the pattern 0101011001011010011011101 is judged, and the table gives the range over the 14 pulses.

| Figure | tt (1.2 V, 27 C) | ss_cold (1.08 V, -40 C, wcs) | ff_hot (1.32 V, 85 C, bcs) | Limit |
|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 |
| fc (GHz) | 8.00 to 8.01 | 7.95 to 7.97 | 7.99 to 8.01 | 7.5 to 8.5 |
| 10% width (ns) | 0.907 to 0.928 | 1.025 to 1.042 | 0.891 to 0.918 | 0.75 to 1.2 |
| amplitude (mVpp) | 48.1 to 49.1 | 43.7 to 45.0 | 46.7 to 49.0 | at least 40 |
| extinction (dB) | 41.8 | 42.9 | 38.2 | at least 30 |
| ringing at the next onset (dB) | 50.6 to 60.6 | 40.2 to 44.9 | 44.5 to 51.1 | at least 20 |
| residual at the rising edge (dB) | 9.6 to 10.5 | 3.5 to 3.8 | 15.4 to 17.0 | printed only |
| pulse energy (dBfJ) | 0.01 to 0.22 | -0.60 to -0.54 | -0.43 to -0.15 | stretch, within 1 dB over corners |
| line PSD estimate (dBm/MHz) | -43.30 | -43.84 | -43.77 | model row at most -41.3 |
| -10 dB band estimate (GHz) | 6.81 to 9.15 | 6.83 to 9.13 | 6.85 to 9.19 | model rows, 6 to 10 |
| least tail-drain voltage (V) | 0.33 | 0.19 | 0.48 | printed only |
| start-up margin | 2.79 | 3.14 | 2.55 | at least 1.5 |
| start-up resonance (GHz) | 8.03 | 7.93 | 8.12 | printed only |
| power, all ones (mW) | 2.78 | | | at most 3, tt only |

The energy spread over the three corners is 0.82 dB, which meets the stretch row of 1 dB (1.06 dB before the pulse-end change, 3.84 dB for the first design on its schematic). The same run takes the fast corner cold (fast devices, 1.32 V, -40 C, bcs), where the pulses read 46.6 to 51.3 mVpp, 0.939 to 0.980 ns and a line PSD estimate of -42.55 dBm/MHz, and the slow corner hot (slow devices, 1.08 V, 85 C, wcs), where they read 41.9 to 42.5 mVpp, the least amplitude of all, and -44.93 dBm/MHz.

Under ten fixed-seed mismatch samples in the same run, extinction at tt is 41.3 dB or more. At ff_hot the least amplitude is 44.9 mVpp and the line PSD estimate runs from -44.25 to -43.09 dBm/MHz. At the fast cold condition the least amplitude is 44.5 mVpp and the line PSD estimate runs from -43.03 to -41.84 dBm/MHz, 0.04 dB inside the -41.8 dBm/MHz that we set as our own target. No row holds the amplitude under mismatch at the slow corners, where it is least. Ten samples run outside CI (`signoff sim signoff/scupl.toml tx --corner ss_cold --samples 10`, at -40 C and at 85 C) on this design before its driver tail fingers were split 17 and 18 (18 and 17 there, about 0.25 dB more amplitude at ss_cold in the sign-off run) read a least amplitude of 42.4 mVpp at ss_cold and 40.6 mVpp at the slow corner taken to 85 C, 0.14 dB above the specification's 40 mVpp, with the line PSD estimate at -43.21 dBm/MHz or below. The design note Mismatch and the line PSD at the fast cold crossing traced the 0.7 dB spread of the design before this one: the diode of the temperature reference (6 um by 0.5 um) moved the PSD by 0.21 dB per sigma through both tails, the shaper's starved stage by 0.14 dB per sigma through the enable, and the four devices of the reference branch together gave about two thirds of the variance.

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
| fc (GHz) | 8.005 | 7.953 | 8.002 | 8.021 |
| kick (mV) | 6.31 | 5.17 | 5.79 | 7.40 |
| limit (mV) | 30.6 | 25.4 | 52.3 | 43.3 |
| growth (ps) | 171.0 | 139.2 | 225.9 | 230.8 |
| enable (ps) | 367 | 354 | 385 | 369 |
| decay (ps) | 239.9 | 259.6 | 223.3 | 274.2 |
| leakage (dB) | -49.8 | -51.8 | -47.6 | -48.0 |
| launch (ps) | 382.1 | 586.6 | 279.1 | 269.4 |

The fast cold condition is fast devices, 1.32 V, -40 C with bcs passives, the highest-energy condition, run as the ff_hot corner at -40 C.

The testbench drives one whole period of PRBS15, 32767 bits or 65.5 us, and samples the port every 20 ps. The PSD is the single-sided spectrum of that record in 1 MHz bins with its lines kept, into 100 ohm and a 0 dBi antenna, and the band edges are where it falls 10 dB below its peak. The agreement compares each of the 14 pulses of the specification's pattern, run through the model on a 1 ps grid, with the same pulse of the extracted transistors.

| Figure | tt | ss_cold | ff_hot | fast cold condition | Limit |
|---|---|---|---|---|---|
| peak PSD (dBm/MHz) | -43.15 | -43.87 | -43.71 | -42.24 | at most -41.3 |
| frequency of the peak (GHz) | 8.0 | 8.0 | 8.0 | 8.0 | printed only |
| lower -10 dB edge (GHz) | 6.806 | 6.748 | 6.814 | 6.919 | at least 6 |
| upper -10 dB edge (GHz) | 9.195 | 9.142 | 9.189 | 9.107 | at most 10 |
| energy error against the transistors (dB) | 0.269 | 0.293 | 0.376 | 0.280 | at most 1.5 |
| envelope integral error (dB) | 0.247 | 0.546 | 0.315 | 0.347 | at most 1.5 |
| line PSD estimate of the transistors (dBm/MHz) | -43.30 | -43.84 | -43.77 | -42.55 | printed only |
| model below the line estimate (dB) | -0.146 | 0.026 | -0.065 | -0.310 | at most 0.3 |
| long-stream run (s) | 4.4 | 3.1 | 3.7 | 2.8 | printed only |

These figures come from the model bench in the same sign-off run as the figures above, on the extracted core with the bias block and the shaper as schematics. The line PSD estimate is the tx bench's own, taken from the mean '1' pulse of the tx run that the model bench makes, and the gap is that estimate minus the model's peak PSD, so a positive gap means that the model reads low. The model's PSD rows hold only while the gap stays within 0.3 dB, and the own rows psd_peak_cold_bcs and model_psd_gap_cold_bcs judge the fast cold condition.

The peak lies on the 8 GHz line, a multiple of the 500 MHz bit rate. The model's peak PSD lies 0.44 dB inside our own -41.8 dBm/MHz target at the fast cold condition and 1.3 dB or more inside it at the sign-off corners. At the fast cold condition the model reads 0.31 dB above the transistors. It is fitted to the first '1' of the short run, which follows the operating point, and at that condition the first pulse after the operating point is the strongest: the tx bench's first pulse reads 51.3 mVpp and its settled pulses about 48.5 mVpp, because the shaper's filtered starve node drifts by about 8 mV as the pulses run (design review, Review of the pulse-end change). A long run of zeros in the PRBS15 stream lets it drift back, so the model, which gives every pulse the first pulse's strength, errs high there. The design note Model pulse shape gives the fit.

![Model pulse against the transistors](plots/model_pulse.png)

![Long-stream PSD of the model](plots/model_psd.png)

Both plots come from the tt, ss_cold and ff_hot model bench runs of the same sign-off run and were drawn by scripts/plot_model.py (`make plots`). The model's carrier starts at zero phase at the launch, so the two pulses differ in phase. Their energies are compared in the table above.

A tank capacitor drawn 7.5 um on a side instead of 3.76 um, four times its area, is the planted fault of the model. The model bench at ss_cold then fits fc at 6.50 GHz, and the lower -10 dB edge falls to 5.37 GHz, below the band (`signoff sim signoff/scupl.toml model --corner ss_cold --samples 0` on a patched copy of this design before the tail references were resized). `signoff run` plants it in a copy of the project and requires the band_low row to fail. The fault of the earlier designs, the capacitor drawn 1.5 um on a side, now moves the upper edge at ff_hot only from 9.20 to 9.87 GHz, since the re-centred capacitor is smaller (same kind of run at ff_hot), so it would no longer be caught.

## Crossings

The four rows with passives against the transistors come from the tx, startup and shaper benches and the resistors bench of `signoff sim benches/crossings/passives.toml` at its four corners, as `make passives` runs them (856 s with two jobs), on this design. The slow corner taken hot and the fast corner taken cold are in the sign-off run above. The other crossings of `make crossings` (the slow corner at 1.32 V and the fast corner at 1.08 V) were last run on the design before the tail references were resized, and read there at least 53.6 and 43.6 mVpp and at most -42.13 dBm/MHz.

| Crossing | amplitude (mVpp) | line PSD estimate (dBm/MHz) | width (ns) | fc (GHz) | extinction (dB) | margin | t_en (ns) |
|---|---|---|---|---|---|---|---|
| ff, 1.32 V, 85 C, wcs | 53.0 to 56.3 | -43.44 | 0.867 to 0.896 | 7.80 to 7.81 | 37.9 | 2.38 | 0.34 to 0.35 |
| ss, 1.08 V, -40 C, bcs | 44.7 to 46.8 | -44.14 | 0.990 to 0.998 | 8.09 to 8.10 | 42.9 | 3.14 | 0.26 to 0.28 |
| ff, 1.32 V, -40 C, rsil wcs, rppd bcs | 52.6 to 61.8 | -42.58 | 0.893 to 0.941 | 7.98 to 8.09 | 38.0 | 3.01 | 0.35 to 0.37 |
| ss, 1.08 V, 85 C, rsil bcs, rppd wcs | 44.0 to 44.9 | -45.20 | 0.934 to 0.940 | 7.93 to 7.94 | 43.6 | 2.43 | 0.26 to 0.27 |

Every row of the specification holds at every crossing, and so do our own targets of 42.5 mVpp and -41.8 dBm/MHz. The weakest pulses are at the slow hot skew corner (44.0 mVpp, 0.3 dB above 42.5), and the highest line PSD estimate is at the fast cold skew corner (-42.58 dBm/MHz). The first pulse after the operating point is the strongest at the fast cold conditions (61.8 mVpp at the skew corner against 52.6 to 55 for the settled pulses), as the Model section describes.

The kit's corners move the sheet resistances of rsil and rppd together, while its statistical model draws them apart (sigma 4.67% and 3.3%), so the ratio of the rsil sense to the rppd resistor that sets half of each tail has a sigma near 5.7% that no corner shows. The last two rows take each resistor from the opposite corner. A corner parameter overrides the kit's rppd sheet resistance after its corner library, and the resistors bench of `make passives` reads back what each corner gives the two resistors of the tail reference.

| Corner | rsil sense (ohm) | rppd ratio resistor (ohm) | rsil over rppd |
|---|---|---|---|
| ff, 1.32 V, 85 C, wcs | 1307.8 | 4352.8 | 0.300 |
| ss, 1.08 V, -40 C, bcs | 666.6 | 3509.6 | 0.190 |
| ff, 1.32 V, -40 C, rsil wcs, rppd bcs | 879.0 | 3509.6 | 0.250 |
| ss, 1.08 V, 85 C, rsil bcs, rppd wcs | 991.8 | 4352.8 | 0.228 |

Against the fast cold crossing with bcs passives, the high ratio with wcs rsil reads the same line PSD estimate within 0.01 dB, and against the slow hot crossing with wcs passives, the low ratio with bcs rsil reads 0.2 to 0.6 mVpp more. On the design of commit 6cf91cf the high ratio read 0.83 dB higher.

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
| extracted, 4 ohm dampers, 28 fF tank capacitor, 106 fF taps | 8.03 | 7.95 to 8.01 | `signoff run` of this design |

signoff simulates the extracted devices with pre_layout=0, which assumes that the extraction gives back the gate-to-contact capacitance that this model drops. In the kit's model pre_layout moves only the overlap and contact terms, and the outer fringe term does not depend on it. So the one-finger devices that Magic writes count the fringe once for every finger at either setting, and at pre_layout=1 they also keep the overlap and contact terms beside the extracted wiring. In the review of the model landing (case 19 of the design review), one 50 um pair device at tt has 26.5 fF of gate-drain capacitance with its 25 fingers merged at pre_layout=1, 28.1 fF split at pre_layout=0 and 36.3 fF split at pre_layout=1, figures that were not rerun here. The view that the kit was characterised for is the fingers merged at pre_layout=1. `make merged-view` merges the extracted one-finger devices back into multi-finger devices (same terminals and length, ng the count, w the sum, each net keeping its junction areas) and runs that netlist with its extracted wiring. The 434 extracted fingers become the 17 devices of the schematic and three dummy groups.

| View of the extracted core | fc over tt, ss_cold, ff_hot (GHz) | startup margin | least amplitude (mVpp) | worst line PSD estimate (dBm/MHz) | Run |
|---|---|---|---|---|---|
| split fingers, pre_layout=0 (sign-off) | 7.95 to 8.01 | 2.55 to 3.14 | 43.7 (ss_cold) | -43.30 (tt) | sign-off run in CI |
| split fingers, pre_layout=1 | 7.35 to 7.45 | not recorded | 41 | -42.4 or less | extracted-views, the target that merged-view replaced |
| merged fingers, pre_layout=1 | 8.23 to 8.34 | 2.67 to 3.31 | 45.1 (ss_cold) | -42.70 (tt) | `make merged-view` before the finger split |

The merged view reads fc 0.28 to 0.33 GHz above the sign-off view at the three corners, inside 7.5 to 8.5 GHz, with 0 bit errors and widths of 0.863 to 1.034 ns, and no row of the specification that the tx and startup benches print was missed there. The split view at pre_layout=1 counted the fringe twice and is no longer run. The tank stays centred on the sign-off view, and the merged view has not been run at the crossings, where the sign-off view reaches 8.14 GHz (ss, 1.08 V, -40 C, bcs and ff, 1.08 V, 85 C), so the merged view may pass 8.5 GHz there.

Each damper is about 4.0 ohm of rsil including the kit's contact ends (6.0 ohm before the pulse-end change). The layout adds 0.62 ohm of Via1 and Via2 pads in series with each damper, and 1.55 ohm of Via4 and TopVia1 in series with the tank and tap capacitor plates. The extraction that the rows of signoff/scupl.toml use holds no resistance. In a scratch run of the previous design's extracted core with each damper longer by those 0.62 ohm, the amplitude fell by 0.2 dB at ff_hot and 0.25 dB at ss_cold. With 4 ohm dampers the same wire resistance is a larger share of the loss.

The core's own configuration runs its start-up row on the extraction with wire resistance ("rc"). The rows of signoff/scupl.toml stay on the capacitance-only extraction, because one tx run on the "rc" view takes about 42 minutes on one core. `make core-rc` runs tx and startup on that view at ss_cold and at the fast cold condition. Its run on this design before the driver tail's last finger (0.26 dB less amplitude than the figures above) took 2501 s and 2492 s, each with its extraction, post step and startup run.

| Figure on the extracted core | ss_cold, "rc" | ss_cold, "c" | ff, 1.32 V, -40 C, bcs, "rc" | same, "c" |
|---|---|---|---|---|
| amplitude (mVpp) | 37.6 to 40.5 | 44.2 to 45.5 | 45.1 to 50.8 | 47.0 to 51.7 |
| width (ns) | 0.945 to 0.951 | 1.018 to 1.035 | 0.921 to 0.941 | 0.936 to 0.974 |
| fc (GHz) | 7.92 to 7.93 | 7.95 to 7.97 | 7.99 to 8.06 | 8.02 to 8.04 |
| line PSD estimate (dBm/MHz) | -45.86 | -43.81 | -44.27 | -42.59 |
| tank loss at resonance (mS) | 1.39 | 1.14 | 1.37 | 1.13 |
| startup margin | 2.68 | 3.14 | 2.76 | 3.23 |

The "c" figures come from the sign-off run and the crossing runs of the same design as the "rc" run, before the driver's last finger. With wire resistance the tank loss rises by about a fifth, the pulse is 1.2 to 1.5 dB smaller at ss_cold and the line PSD estimate 1.7 to 2.1 dB lower. At ss_cold the amplitude falls below the specification's 40 mVpp on this view. The 4 ohm dampers leave the wire and via resistance a larger share of the loss than the 6 ohm dampers did (1.0 to 1.5 dB between the views on the previous design). The gap is in the open items.

## Sensitivity

These runs were made on the schematic with wire estimates before the layout, by `make sensitivity-prelayout` and `make sensitivity-wires`. The first puts the post-layout gate model (pre_layout=0) on every core transistor with no wiring to replace it, and the second doubles the wire estimates on tp, tn, e and eb.

| Run | least amplitude (mVpp) | worst line PSD estimate (dBm/MHz) | fc (GHz) | widest pulse (ns) |
|---|---|---|---|---|
| schematic | 42.9 (ss_cold) | -40.46 (ff, -40 C) | 8.06 to 8.31 | 1.165 |
| pre_layout=0 on the core | 47.7 (ss_cold) | -37.51 (ff, -40 C) | 8.81 to 9.01 | 1.197 |
| doubled wire estimates | 43.7 (ss_cold) | -40.47 (ff, -40 C) | 7.80 to 8.14 | 1.196 |

The extracted core replaces both: its gate model is pre_layout=0 and its wiring is extracted, and the tank was trimmed on it. These runs belong to the design before the layout and were not repeated for the pulse-end change.

## Long stream

`make long` runs 80 bits with a run of twelve ones and one of ten zeros, data changing 0.2 ns after each falling edge and 60 ps edges, at ff, 1.32 V, -40 C with bcs passives, the highest-energy crossing. On the extracted core it reads 0 bit errors, 66.4 to 69.1 mVpp, a mean-pulse line PSD estimate of -40.39 dBm/MHz and a band estimate of 7.11 to 9.40 GHz, and the first pulse after the run of zeros is 0.46 dB weaker than the last pulse of the run of ones (-40.28 dBm/MHz and 0.63 dB on the schematic). The run takes 535 s on one core. These figures belong to the design of commit 6cf91cf, before the pulse-end change, and `make long` was not run on this design.

## Shaper timing

These figures come from the shaper bench (`signoff sim signoff/scupl.toml shaper --corner tt,ss_cold,ff_hot --samples 0`) on this design, whose load is the core's run and idle switch gates with their wire. The bench has no row in the signoff configuration.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_en, eb below mid-rail (ns) | 0.31 to 0.32 | 0.27 to 0.28 | 0.33 to 0.35 |
| clk fall to eb fall (ps) | 382 | 587 | 279 |
| e rise to eb fall (ps) | 246 | 385 | 177 |
| eb at 90% to e fall (ps) | -81 to -80 | -52 to -48 | -80 |
| eb fall and rise, 90 to 10% and 10 to 90% (ps) | 138 and 147 | 136 and 183 | 127 and 127 |
| e rise and fall, 10 to 90% (ps) | 96 and 43 | 122 and 57 | 80 and 38 |
| supply current, all ones (uA) | 499 | 404 | 604 |
| e or eb pulses in '0' slots | 0 | 0 | 0 |

The enable of eb is now shorter at ss_cold than at tt, against 0.06 ns longer before, because the starved stage's current comes from the compensated bias diode, which carries more at low supply and slow process. e falls 50 to 80 ps before eb reaches 90% on its rise, which is the gap at the end of each enable described above.

## Pulse width, driver load and start-up

The pulse width is set by the shaper and the damping. The enable (eb low) lasts 0.27 to 0.35 ns over the sign-off corners, the end of e and the R C rise of eb return the current to tp over one to two periods, and the tank then decays through the coil's 5.4 ohm, the dampers' 4 ohm and the driver's load, with the model's fitted decay of 0.22 to 0.27 ns. The 10% width runs from 0.891 ns at ff_hot to 1.042 ns at ss_cold, where the decay is slowest.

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

The design notes give the cause and the fix of each change, with the runs that showed them.

## Sizes

The sizes and the reasons for them are beside each device in the design files. The pair, mirrors and driver were sized from the gm/ID tables in tables/, which scripts/gmid_table.py writes from sg13_lv_nmos sweeps in ngspice, and the shaper from the delay table that scripts/delay_table.py writes. Its shaper_stage rows hold the starved stage as built, mirrored from the core's bias diode with the rsil sense under its switch. With one load that stage delays a falling output by 256 to 296 ps and a rising one by 84 to 190 ps over the table's five corners, and its falling delay is longest at ff_hot, where a plain inverter is fastest.

![gm/ID of sg13_lv_nmos](plots/gmid.png)

![Core layout](plots/scupl_core_layout.png)

The layout picture is made by scripts/plot_layout.py (`make layout-plot`) from the GDS that `make layout` builds.

## Open items

Every row of the specification is met at the sign-off corners, at the fast cold condition and under the mismatch rows. Our own targets for this design are met except a least amplitude of 42.5 mVpp at the slow corner with bcs passives (42.2 mVpp). On the extraction with wire resistance, which CI does not run, the amplitude at ss_cold misses the specification's 40 mVpp (Tank capacitance). The bias block is a schematic outside the drawn core, the pulses depend on how long the circuit has run (Model), the temperature reference no longer runs at the diode's current density, and the views with wire resistance and with merged fingers are run only outside CI. These and the parts of the work still to do are in the open items, which CI prints with their reasons and best figures.
