# SCUPL

SCUPL is a 6 to 10 GHz impulse-radio UWB pulse generator for IHP SG13G2. For every '1' bit of a 500 Mb/s NRZ stream it lets a series-damped LC tank ring for about a nanosecond at 8 GHz and copies that burst to a 100 ohm differential antenna port. A '0' leaves the tank quiet. The tank is an OOK-gated, switched cross-coupled NMOS oscillator whose tail current is steered in and out of the pair, and the current already flowing in one coil half gives each pulse a start of known sign and size.

```
  clk, data -> scupl_shaper -> e, eb -> scupl_core -> outp, outn (100 ohm antenna)
                   |                      |  quench switches, pair and tail,
  ibias ---------->+--------------------->|  tank (cap_cmim, rsil), driver
                                          +--> lp, ln -> scupl_coil (lumped, 2 x 1.2854 nH)
```

| Block | File | Contents |
|---|---|---|
| scupl_shaper | design/scupl_shaper.sp | static CMOS AND, starved odd inverter chain, make-before-break drivers of e and eb |
| scupl_core | design/scupl_core.sp | quench, pair, tank and driver, one file each |
| scupl_coil | design/scupl_coil.sp | lumped coil model, Q of 12 at 8 GHz, outside the core |
| scupl | design/scupl.sp | top level with routing loads and supply decoupling |

The SCUPL datasheet gives the ports, the operation and the figures over corners. Each design failure met so far has a short note of its own beside it in doc, and the design review of the plan keeps its findings with the test that covers each.

## Results

From `signoff run signoff/scupl.toml` (the run of `make test`), on the schematic with wire estimates. These figures predate the drawn core. The core's schematic has since lost its wire estimates, because its layout exists, and scupl.toml still simulates that schematic, so no figure below is from an extracted layout. The model rows are not measured.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, function | 0 bits | 0 | every corner | met |
| centre_frequency | 7.5 to 8.5 GHz | 8.11 to 8.32 | ff_hot, tt | met |
| pulse_width | 0.75 to 1.2 ns | 0.901 to 1.154 | ff_hot, ss_cold | met |
| amplitude | at least 40 mVpp | 41.3 | ff_hot | met |
| extinction | at least 30 dB | 32.8 | ff_hot | met |
| extinction_mismatch | at least 30 dB, 10 samples | 37.3 | tt sample 6 | met |
| ringing | at least 20 dB | 31.3 | ff_hot | met |
| power | at most 3 mW | 2.67 | tt | met |
| startup_margin | at least 1.5 | 2.38 | ss_cold | met |
| psd_peak, band_low, band_high, model_agreement | model rows | | | not measured, the model is not built |
| amplitude_hot_wcs (own row) | at least 40 mVpp | 41.3 | ss, 1.08 V, 85 C | met |
| line_psd_cold_bcs (own row) | at most -41.3 dBm/MHz | -41.46 | ff, 1.32 V, -40 C | met |
| energy spread (stretch) | within 1 dB | 3.84 dB | over corners | printed only, unmet |

Every open item, with its reason and best figure, is in signoff/pending, which CI prints. The verdict is SIGNOFF OPEN.

The core is drawn by `make layout` from the kit's PCells, as the note Core layout describes. `signoff run signoff/scupl_core.toml` judges it alone and ends in SIGNOFF PASS: no DRC errors, an LVS match, 7615 um2, a start-up margin of 2.28 to 2.32 over the three corners on the extracted netlist, and its planted layout fault caught by LVS. The extracted tank resonates at 7.60 GHz at tt in the startup bench, against 8.31 GHz on the schematic without wire estimates, so the tank capacitor is still to be re-centred.

## Use

The main job simulates the whole transmitter at the typical corner, prints its figures and writes the port waveform to build/tx_port.png:

    make

The tests run the measurement code's pytest cases and then the whole sign-off:

    make test

Both install the Python packages in requirements.txt. The project needs ngspice 45, KLayout (run in batch to generate the kit's PCells), the IHP SG13G2 kit in $PDK_ROOT and `signoff`, the project's sign-off tool, on PATH. `make test` builds the core layout and runs `signoff` on both configurations in signoff/. Only a run that ends in SIGNOFF PASS is signed off. `make crossings` runs the tx, startup and shaper benches at four crossings outside CI, `make tables` rebuilds the gm/ID and delay tables, and `make layout-plot` redraws the picture of the core layout.
