# SCUPL datasheet

SCUPL emits one gated LC-tank pulse at about 8 GHz for every '1' bit of a 500 Mb/s NRZ stream into a 100 ohm differential antenna port. The clock's falling edge launches each pulse. A '0' leaves the tank quiet, and the pulse of a '1' has decayed more than 35 dB below its peak before the next falling edge.

## Operation

The shaper forms c = clk AND data with a NAND2 and an inverter. Data may change only while clk is low, so c falls only at a falling clock edge. A three-inverter chain whose middle stage is starved from the bias current gives d, the delayed complement of c, and the e gate is high from the fall of c until d rises. e and eb come from a pair of cross-sensing gates, so eb falls only after e has passed mid-rail and e falls only after eb has passed mid-rail, and the tail current always has a path.

In idle, eb holds the idle switch on, and the whole tail current (about 1.16 mA at tt) flows from the tank node tp through the p coil half. When e rises, the run switch steers the current into the common source of the cross-coupled pair, and the current already flowing in the p coil half becomes a differential start of known sign. The pair's negative conductance exceeds the tank loss by about two times, so the envelope grows until e falls. The current then returns to tp and the tank decays through the coil loss and the two rsil dampers. The pulse width is therefore set by the shaper delay and the damping. We never rely on a random start, so no bench uses an initial condition.

A capacitive tap (97 fF on 17 fF of gate, ratio 0.85) feeds a differential common-source driver with 400 ohm rppd loads and a 0.8 mA mirror tail. It isolates the tank from the antenna and gives the port a defined source impedance of about 44 ohm a side. A small bleed of the bias current holds the pair's common source at a fixed voltage in every idle slot, so every pulse starts alike.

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
| fc (GHz) | 7.84 to 7.94 | 8.03 to 8.09 | 8.25 to 8.32 | 7.5 to 8.5 |
| 10% width (ns) | 0.923 to 0.948 | 0.991 to 0.996 | 0.878 to 0.891 | 0.75 to 1.2 |
| amplitude (mVpp) | 42.4 to 52.8 | 45.1 to 48.4 | 49.1 to 51.8 | at least 40 |
| extinction (dB) | 36.5 | 39.5 | 33.2 | at least 30 |
| ringing at the next onset (dB) | 39.8 to 51.1 | 48.5 to 61.3 | 35.7 to 39.2 | at least 20 |
| residual at the rising edge (dB) | 14.8 to 15.4 | 0.7 to 1.0 | 19.0 to 20.0 | printed only |
| pulse energy (dBfJ) | -0.62 to 0.86 | 0.82 to 1.18 | -0.99 to -0.41 | stretch, within 1 dB over corners |
| line PSD estimate (dBm/MHz) | -43.9 | -42.2 | -45.2 | model row at most -41.3 |
| -10 dB band estimate (GHz) | 6.51 to 9.05 | 7.02 to 9.19 | 6.93 to 9.76 | model rows, 6 to 10 |
| least tail-drain voltage (V) | 0.511 | 0.344 | 0.690 | printed only |
| start-up margin | 1.95 | 2.13 | 1.89 | at least 1.5 |
| start-up resonance (GHz) | 8.11 | 8.03 | 8.15 | printed only |
| power, all ones (mW) | 2.87 | | | at most 3, tt only |

Under ten fixed-seed mismatch samples at tt, extinction runs from 33.5 to 38.2 dB and the amplitude from 32.5 to 59.5 mVpp. Only extinction is held to a limit under mismatch, but the amplitude spread shows how little margin the growing envelope leaves.

The residual at the rising clock edge is large at ss_cold (under 1 dB) because the pulse is still decaying 1 ns after launch there. This is harmless, because only falling edges launch pulses, and at the next launching edge it is 48 dB down.

The line PSD estimate takes the mean '1' pulse of the run and places OOK lines at multiples of 500 MHz. It is an early estimate only, and the binding PSD row belongs to the model, which is not built yet. The energy spread over corners is 2.17 dB against the stretch row's 1 dB.

![Antenna port at tt](plots/tx_port_tt.png)

The plot was made by scripts/plot_port.py (`make plots`) from the tt run of the tx bench in `make test`.

## Crossings

These figures come from `make crossings`, which runs the tx, startup and shaper benches with signoff's `--at` at corners that the specification's ranges allow but the sign-off corners do not reach. The first two are also own rows of the signoff configuration.

| Crossing | amplitude (mVpp) | line PSD estimate (dBm/MHz) | width (ns) | fc (GHz) | extinction (dB) | margin | t_en (ns) |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C, wcs | 20.0 to 22.8 | -52.2 | 0.887 to 0.891 | 7.76 to 7.79 | 30.7 | 1.53 | 0.80 to 0.82 |
| ff, 1.32 V, -40 C, bcs | 68.2 to 77.3 | -41.1 | 0.936 to 0.943 | 8.23 to 8.25 | 34.6 | 2.61 | 0.48 to 0.49 |
| ff, 1.08 V, 85 C, bcs | 46.0 to 49.5 | -44.7 | 0.880 to 0.896 | 7.99 to 8.07 | 38.0 | 1.78 | 0.58 to 0.59 |
| ss, 1.32 V, -40 C, wcs | 51.8 to 54.1 | -42.1 | 0.946 to 0.967 | 7.93 to 8.12 | 36.7 | 2.33 | 0.62 to 0.63 |

The hot slow crossing misses the specification's amplitude limit by half and the cold fast crossing misses the PSD limit by 0.16 dB. Both rows are open. The envelope still grows when e falls, so the amplitude goes roughly as the exponential of the enable time over the growth time constant. The growth slows when hot, where the pair's gm/ID falls and hot wcs rsil adds loss, and it speeds up when cold. The shaper's enable time follows process and supply but not this temperature effect, so a fixed driver gain cannot serve both ends. The next attempt makes the enable track the growth.

## What changed and why

| Change | Why | Before | After | Run |
|---|---|---|---|---|
| Shaper enable shortened to about 0.61 ns at tt | pulses ran across the next launching edge | 8 bit errors, extinction 7.0 dB, widths 1.33 to 1.53 ns at tt | 0 bit errors, 36.5 dB, 0.92 to 0.95 ns | tx at tt |
| Bleed of about 8 uA on the pair's common source | the floating source made each pulse depend on the idle time before it | 25.7 to 31.2 mVpp at tt, 28.4 to 33.1 at ff_hot | 28.0 to 35.6 at tt, 34.6 to 35.9 at ff_hot | tx at tt and ff_hot |
| Driver tap raised from 23 fF to 97 fF | the weakest pulse was below the amplitude limit | 28.0 mVpp least at tt, line PSD -45.3 dBm/MHz at ss_cold | 42.4 mVpp least at tt, -42.2 dBm/MHz at ss_cold | tx at three corners |
| Wider steering switches, wider tail mirror, 600 fF on the tail drain | the tail drain fell into triode at each handover | 0.13 V least at ss_cold | 0.34 V least at ss_cold | development deck, then tx at ss_cold |

The design notes give the cause and the fix of each of these, with the runs that showed them. Tank capacitance is budgeted on the schematic only, because nothing is extracted yet.

## Sizes

The sizes and the reasons for them are beside each device in the design files. The pair, mirrors and driver were sized from the gm/ID tables in tables/, which scripts/gmid_table.py writes from sg13_lv_nmos sweeps in ngspice, and the shaper from the delay table that scripts/delay_table.py writes.

![gm/ID of sg13_lv_nmos](plots/gmid.png)

## Not built yet

The core is not drawn, so there is no DRC, LVS or extracted figure. The real-number model, its long-stream PSD and its agreement with the transistors are still to come, and so are the layout fault and the model fault. Every such item is in signoff/pending.
