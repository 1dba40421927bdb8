# SCUPL

SCUPL is a 6 to 10 GHz impulse-radio UWB pulse generator for IHP SG13G2. For every '1' bit of a 500 Mb/s NRZ stream it lets a series-damped LC tank ring for about a nanosecond at 8 GHz and copies that burst to a 100 ohm differential antenna port. A '0' leaves the tank quiet. The tank is an OOK-gated, switched cross-coupled NMOS oscillator whose tail current is steered in and out of the pair, and the current already flowing in one coil half gives each pulse a start of known sign and size.

```
  clk, data -> scupl_shaper -> e, eb -> scupl_core -> outp, outn (100 ohm antenna)
                   |                      |  supply compensation of the bias input,
  ibias -----------+--------------------->|  quench switches, pair and tail,
                                          |  tank (cap_cmim, rsil), driver
                                          +--> lp, ln -> scupl_coil (lumped, 2 x 1.2854 nH)
```

| Block | File | Contents |
|---|---|---|
| scupl_shaper | design/scupl_shaper.sp | static CMOS AND, starved odd inverter chain, NOR pulse on eb inside a window on e that ends with it |
| scupl_core | design/scupl_core.sp | supply compensation of the bias input (scupl_bias), quench, pair with its bias and tail references, tank and driver, one file each, drawn by layout/scupl_core.py with one layout file a block |
| scupl_coil | design/scupl_coil.sp | lumped coil model, Q of 12 at 8 GHz, outside the core |
| scupl | design/scupl.sp | top level with routing loads and supply decoupling |
| scupl_pulse | model/scupl_pulse.sv | real-number model of the port voltage, with its PRBS15 testbench |

The SCUPL datasheet gives the ports, the operation, the model and the figures over corners. Each design failure met so far has a short note of its own beside it in doc, and the design review of the plan keeps its findings with the test that covers each.

## Results

Every figure here was made with the benches' bias source, 100 uA in parallel with 100 kohm from the supply, which puts about 107 uA into ibias at tt (the bias power of the power bench at tt).

From `signoff run signoff/scupl.toml` in .ci/run on a clean clone, on the extracted core, with the bias block drawn inside the core and the shaper as a schematic with wire estimates. The model rows come from the model bench, which fits the real-number model to block runs at each corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, function | 0 bits | 0 | every corner | met |
| centre_frequency | 7.5 to 8.5 GHz | 7.95 to 8.03 | ff_hot, tt | met |
| pulse_width | 0.75 to 1.2 ns | 0.883 to 1.054 | tt, ss_cold | met |
| amplitude | at least 40 mVpp | 45.6 | ff_hot | met |
| extinction | at least 30 dB | 37.1 | ff_hot | met |
| extinction_mismatch | at least 30 dB, 10 samples | 41.1 | tt | met |
| ringing | at least 20 dB | 39.9 | ss_cold | met |
| power | at most 3 mW | 2.78 | tt | met |
| startup_margin | at least 1.5 | 2.51 | ff_hot | met |
| psd_peak (model) | at most -41.3 dBm/MHz | -42.42 | ss_cold | met |
| band_low (model) | at least 6 GHz | 6.796 | ff_hot | met |
| band_high (model) | at most 10 GHz | 9.215 | tt | met |
| model_agreement | at most 1.5 dB | 0.761 | ff_hot | met |
| amplitude_hot_wcs (own row) | at least 40 mVpp | 47.9 | ss, 1.08 V, 85 C | met |
| line_psd_cold_bcs (own row) | at most -41.3 dBm/MHz | -42.85 | ff, 1.32 V, -40 C | met |
| model_integral_agreement, model_psd_gap (own rows) | at most 1.5 dB, at most 0.3 dB | 0.544 (ss_cold), 0.228 (tt) | | met |
| psd_peak_cold_bcs, model_psd_gap_cold_bcs (own rows, model) | at most -41.3 dBm/MHz, at most 0.3 dB | -42.71, -0.137 | ff, 1.32 V, -40 C | met |
| amplitude_mismatch_ff_hot, amplitude_mismatch_cold_bcs (own rows, short deck) | at least 40 mVpp, 10 samples | 45.13, 46.29 | ff_hot, ff at -40 C | met |
| line_psd_mismatch_ff_hot, line_psd_mismatch_cold_bcs (own rows, short deck) | at most -41.3 dBm/MHz, 10 samples | -44.43, -42.62 | ff_hot, ff at -40 C | met |
| amplitude_mismatch_slow_hot (own row, short deck) | at least 40 mVpp, 10 samples | 46.85 | ss, 1.08 V, 85 C | met |
| pair_tail_sigma_hot_wcs, driver_tail_sigma_hot_wcs (own rows, tails bench) | at most 1.5%, 10 samples | 0.74%, 0.61% | ss, 1.08 V, 85 C | met |
| pair_tail_sigma_cold_bcs, driver_tail_sigma_cold_bcs (own rows, tails bench) | at most 1.5%, 10 samples | 1.27%, 1.06% | ff, 1.32 V, -40 C | met |
| latchup_violations, wide_spacing_violations (own rows) | at most 0 | 0, 0 | drawn core | met |
| energy spread (stretch) | within 1 dB | 1.87 dB | over corners | missed, gates nothing |

`signoff run signoff/scupl_core.toml` judges the drawn core alone: no DRC errors, an LVS match, its start-up row on the netlist extracted with wire resistance, and its planted layout fault caught by LVS. Two of the kit's rules are also measured on the drawn core by a script of our own, whose figures are the rows latchup_violations and wide_spacing_violations of signoff/scupl.toml, and `make rules` runs that script alone.

The figures come from `signoff run signoff/scupl.toml` on this design in .ci/run on a clean clone, which took 8 min 57 s on 8 cores and ends SIGNOFF PASS for both configurations with every planted fault caught. Every open item, with its reason and best figure, is in signoff/pending, which CI prints. The weakest points are the amplitude on the view with wire resistance at the slow corner taken hot (42.43 mVpp, 1.05 dB below the capacitance-only view, from make core-rc), the model, which reads each pulse's energy up to 0.76 dB below the transistors, and the energy spread over the corners. The design notes Tail matching, Starved stage on the long bias diode, Enable time moving from pulse to pulse and Run time of the transistor benches record the changes of this design.

## Use

The main job simulates the whole transmitter at the typical corner, prints its figures and writes the port waveform to build/tx_port.png:

    make

The tests run the measurement code's pytest cases beside the whole sign-off:

    make test

Both install the Python packages in requirements.txt. The project needs ngspice 45, KLayout (run in batch to generate the kit's PCells), Verilator 5 with make and g++ for the model, the IHP SG13G2 kit in $PDK_ROOT and `signoff`, the project's sign-off tool, on PATH. `make test` builds the core layout and runs `signoff` on both configurations in signoff/, the core's beside the main one, and prints each log. Only a run that ends in SIGNOFF PASS is signed off. `make test` also runs the rule script of `make rules`. `make model` builds the model's executable into build/model. The design has no synthesized logic, so there is no OpenROAD flow and no logic fault. `make crossings` runs the tx, startup and shaper benches at four crossings outside CI, `make tables` rebuilds the gm/ID and delay tables, and `make layout-plot` redraws the picture of the core layout.

Seven more targets run outside CI, print a table of figures and write it under build. `make passives` runs the tx, startup and shaper benches with fast devices against wcs passives and slow devices against bcs passives, and with rsil and rppd taken from opposite corners at the fast cold and slow hot conditions, from benches/crossings/passives.toml, where a resistors bench reads back both resistors of the tail reference at each corner. `make sensitivity-prelayout` and `make sensitivity-wires` rerun tx and startup at the sign-off corners and the two crossing rows on a copy of the design in build/variants, one with the post-layout gate model (pre_layout=0) on every core transistor of the schematic, the other with doubled wire estimates on e and eb. `make long` runs an 80-bit stream with a run of twelve ones and one of ten zeros at the fast cold crossing. `make merged-view` merges the extracted core's one-finger devices back into multi-finger devices at pre_layout=1, the form that the kit's gate model was characterised for, and runs tx and startup on it at the sign-off corners. `make core-rc` runs the short deck and startup on the core extracted with wire resistance at ss_cold, at the slow corner taken to 85 C and at ff_hot taken to -40 C, side by side, with the specification's amplitude as a row. `make rc-groups` keeps the wire resistance of one group of core nets at a time on that extraction and runs the short deck on each variant. Each target fails when a run fails, a figure is missing or a row is missed.
