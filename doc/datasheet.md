# SCUPL datasheet

SCUPL emits one gated LC-tank pulse at about 8 GHz for every '1' bit of a 500 Mb/s NRZ stream into a 100 ohm differential antenna port. The clock's falling edge launches each pulse. A '0' leaves the tank quiet, and the pulse of a '1' has decayed more than 31 dB below its peak before the next falling edge.

## Operation

The shaper forms c = clk AND data with a NAND2 and an inverter. Data may change only while clk is low, so c falls only at a falling clock edge. A three-inverter chain whose middle stage is starved from the bias current gives d, the delayed complement of c, and the e gate is high from the fall of c until d rises. eb is a NOR of c and d, so it falls one gate after e rises. e senses eb and falls only after eb has risen past mid-rail, so the tail current always has a path at the end of a pulse, where a gap would pull the tail drain into triode.

In idle, eb holds the idle switch on, and the whole tail current (1.39 mA at tt, 0.96 mA at ss_cold and 1.87 mA at ff_hot in an operating point of the core with e low) flows from the tank node tp through the p coil half. When e rises, the run switch steers the current into the common source of the cross-coupled pair, and the current already flowing in the p coil half becomes a differential start of known sign. The pair's negative conductance exceeds the tank loss by 2.0 to 3.1 times, so the envelope grows until e falls. The current then returns to tp and the tank decays through the coil loss and the two 7.5 ohm rsil dampers. The pulse width is therefore set by the shaper delay and the damping. We never rely on a random start, so no bench uses an initial condition.

The tail is two mirrors of the bias input. The main tail is a plain mirror of 0.9 mA. The hot tail is a wide device whose gate sits at 0.8 of the bias-diode voltage, in moderate inversion, so its current rises with temperature from 0.19 mA at ss -40 C to 0.74 mA at ff 85 C. It makes up for the pair's lower gm/ID and the hot rsil's higher loss, which otherwise slow the envelope's growth when hot.

A capacitive tap (97 fF on 17 fF of gate, ratio 0.85) feeds a differential common-source driver with 400 ohm rppd loads and a 0.46 mA mirror tail. It isolates the tank from the antenna and gives the port a defined source impedance of about 44 ohm a side. A small bleed of the bias current holds the pair's common source at a fixed voltage in every idle slot, so every pulse starts alike.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 500 MHz clock, CMOS levels. The falling edge launches a pulse |
| data | input | NRZ data, changing only while clk is low |
| ibias | input | 100 uA bias current sunk into a diode-connected NMOS, about 0.39 V at tt |
| outp, outn | output | antenna port, 100 ohm differential, no DC path in the load |

The core's own ports are vdd, vss, e, eb, ibias, lp, ln, outp and outn. The coil model sits between vdd and lp, ln outside the core. Each coil half is 1.2854 nH with 5.385 ohm in series (Q of 12 at 8 GHz).

## Figures at the sign-off corners

All figures in this section come from the tx, power and startup benches in the `signoff run` of `make test`, on the schematic with wire estimates. No figure is from an extracted layout yet. Each pulse of the pattern 0101011001011010011011101 is judged, and the table gives the range over the 14 pulses.

| Figure | tt (1.2 V, 27 C) | ss_cold (1.08 V, -40 C, wcs) | ff_hot (1.32 V, 85 C, bcs) | Limit |
|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 |
| fc (GHz) | 8.28 to 8.32 | 8.26 to 8.28 | 8.11 to 8.19 | 7.5 to 8.5 |
| 10% width (ns) | 0.972 to 0.977 | 1.15 | 0.901 to 0.910 | 0.75 to 1.2 |
| amplitude (mVpp) | 49.4 to 53.3 | 45.3 to 47.5 | 41.3 to 42.8 | at least 40 |
| extinction (dB) | 38.9 | 43.0 | 32.8 | at least 30 |
| ringing at the next onset (dB) | 36.6 to 48.6 | 46.1 to 54.5 | 31.3 to 39.6 | at least 20 |
| residual at the rising edge (dB) | 12.1 to 12.7 | 2.2 | 17.2 to 18.2 | printed only |
| pulse energy (dBfJ) | -0.01 to 0.69 | 1.16 to 1.53 | -2.31 to -1.87 | stretch, within 1 dB over corners |
| line PSD estimate (dBm/MHz) | -43.5 | -41.6 | -47.5 | model row at most -41.3 |
| -10 dB band estimate (GHz) | 7.13 to 9.67 | 7.40 to 9.27 | 6.46 to 10.03 | model rows, 6 to 10 |
| least tail-drain voltage (V) | 0.498 | 0.354 | 0.643 | printed only |
| start-up margin | 2.45 | 2.38 | 2.60 | at least 1.5 |
| start-up resonance (GHz) | 8.16 | 8.10 | 8.18 | printed only |
| power, all ones (mW) | 2.67 | | | at most 3, tt only |

Under ten fixed-seed mismatch samples at tt, extinction runs from 37.3 to 39.6 dB, the amplitude from 39.7 to 55.8 mVpp and the line PSD estimate from -44.3 to -42.8 dBm/MHz. Only extinction is held to a limit under mismatch, but one sample's weakest pulse falls below 40 mVpp, which shows how little margin the growing envelope leaves.

The residual at the rising clock edge is large at ss_cold (2.2 dB) because the pulse is still decaying 1 ns after launch there. This is harmless, because only falling edges launch pulses, and at the next launching edge it is 46 dB down.

The line PSD estimate takes the mean '1' pulse of the run and places OOK lines at multiples of 500 MHz. It is an early estimate only, and the binding PSD row belongs to the model, which is not built yet. The energy spread over corners is 3.84 dB against the stretch row's 1 dB. The upper band edge estimate at ff_hot is 10.03 GHz, just above the specification's 10 GHz, and is the first thing to check once the model exists.

![Antenna port at tt](plots/tx_port_tt.png)

The plot was made by scripts/plot_port.py (`make plots`) from the tt run of the tx bench in `make test`.

## Shaper timing

These figures come from the shaper bench (`signoff sim signoff/scupl.toml shaper --corner X --samples 0`), whose load is the core's run and idle switch gates with their wire. The bench has no row in the signoff configuration.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_en, e above mid-rail (ns) | 0.607 to 0.616 | 0.835 to 0.846 | 0.490 to 0.499 |
| clk fall to e rise (ps) | 119 | 178 | 88 |
| least e and eb overlap (ps) | 111 | 178 | 77 |
| e rise and fall, 10 to 90% (ps) | 69 and 58 | 88 and 78 | 58 and 51 |
| eb rise and fall, 10 to 90% (ps) | 58 and 59 | 72 and 82 | 50 and 50 |
| supply current, all ones (uA) | 340 | 292 | 402 |
| e pulses in '0' slots | 0 | 0 | 0 |

The enable runs from 0.49 to 0.85 ns over corners, wider than the 0.52 to 0.70 ns that the plan asked for, and the launch delay is about twice the planned 60 ps. The width rows hold all the same, with 10% widths of 0.90 to 1.15 ns over the sign-off corners.

## Crossings

These figures come from `make crossings`, which runs the tx, startup and shaper benches with signoff's `--at` at corners that the specification's ranges allow but the sign-off corners do not reach. The first two are also own rows of the signoff configuration.

| Crossing | amplitude (mVpp) | line PSD estimate (dBm/MHz) | width (ns) | fc (GHz) | extinction (dB) | margin | t_en (ns) |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C, wcs | 41.3 to 41.6 | -43.0 | 1.03 to 1.04 | 8.19 to 8.22 | 41.3 | 2.02 | 0.82 |
| ff, 1.32 V, -40 C, bcs | 57.8 to 60.0 | -41.46 | 0.870 to 0.881 | 8.28 to 8.31 | 35.8 | 3.07 | 0.47 to 0.49 |
| ff, 1.08 V, 85 C, bcs | 40.1 to 46.7 | -44.3 | 0.890 to 0.904 | 8.29 to 8.32 | 39.0 | 2.44 | 0.58 to 0.59 |
| ss, 1.32 V, -40 C, wcs | 44.3 to 46.7 | -45.5 | 1.02 to 1.03 | 8.21 to 8.27 | 36.0 | 2.62 | 0.62 to 0.63 |

Every tx row holds at the four crossings, but with little margin. The hot slow crossing clears the amplitude limit by 1.3 mV, the fast hot crossing at low supply by 0.1 mV on its first pulse, and the cold fast crossing clears the PSD estimate's limit by 0.16 dB. The first design missed the first two by far (20.0 mVpp hot slow, -41.14 dBm/MHz cold fast), because the envelope still grows when e falls and its growth slowed hot and sped up cold while the enable time did not follow. The hot tail, the shorter dampers and the earlier fall of eb narrowed that spread. The design notes keep the record of both attempts.

## What changed and why

| Change | Why | Before | After | Run |
|---|---|---|---|---|
| Shaper enable shortened to about 0.61 ns at tt | pulses ran across the next launching edge | 8 bit errors, extinction 7.0 dB, widths 1.33 to 1.53 ns at tt | 0 bit errors, 36.5 dB, 0.92 to 0.95 ns | tx at tt |
| Bleed of about 8 uA on the pair's common source | the floating source made each pulse depend on the idle time before it | 25.7 to 31.2 mVpp at tt, 28.4 to 33.1 at ff_hot | 28.0 to 35.6 at tt, 34.6 to 35.9 at ff_hot | tx at tt and ff_hot |
| Driver tap raised from 23 fF to 97 fF | the weakest pulse was below the amplitude limit | 28.0 mVpp least at tt, line PSD -45.3 dBm/MHz at ss_cold | 42.4 mVpp least at tt, -42.2 dBm/MHz at ss_cold | tx at three corners |
| Wider steering switches, wider tail mirror, 600 fF on the tail drain | the tail drain fell into triode at each handover | 0.13 V least at ss_cold | 0.34 V least at ss_cold | development deck, then tx at ss_cold |
| eb from a NOR2 of c and d, a hot tail beside the main tail, dampers from 9.9 to 7.5 ohm, driver tail from 0.8 to 0.46 mA | amplitude hot and PSD cold at the crossings | 20.0 mVpp at ss 85 C wcs, -41.14 dBm/MHz at ff -40 C bcs, 2.87 mW | 41.3 mVpp, -41.46 dBm/MHz, 2.67 mW | tx and power in `signoff run`, `make crossings` |

The design notes give the cause and the fix of each of these, with the runs that showed them. Tank capacitance is budgeted on the schematic only, because nothing is extracted yet.

## Sizes

The sizes and the reasons for them are beside each device in the design files. The pair, mirrors and driver were sized from the gm/ID tables in tables/, which scripts/gmid_table.py writes from sg13_lv_nmos sweeps in ngspice, and the shaper from the delay table that scripts/delay_table.py writes.

![gm/ID of sg13_lv_nmos](plots/gmid.png)

## Not built yet

The core is not drawn, so there is no DRC, LVS or extracted figure. The real-number model, its long-stream PSD and its agreement with the transistors are still to come, and so are the layout fault and the model fault. Every such item is in signoff/pending.
