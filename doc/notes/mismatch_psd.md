# Mismatch and the line PSD at the fast cold crossing

On the design of commit 6cf91cf, before the pulse-end change, the tx bench's line PSD estimate spread by about 0.7 dB under the kit's mismatch at fast, 1.32 V, -40 C, bcs. Most of that spread comes from two places. The reference branch of the tail (the small devices of the temperature reference in the pair block) moves both tail currents together, so amplitude and PSD move as one. The shaper's enable time moves the PSD with little change of amplitude. The pair, the driver pair, the large mirror devices and the bleed matter much less.

## Ten samples

`signoff sim signoff/scupl.toml tx --corner ff_hot --at temp=-40 --samples 10 -j 2` on the extracted core gave these figures. The nominal run reads -40.44 dBm/MHz and a mean vpp of 68.23 mV.

| Sample | Line PSD (dBm/MHz) | Mean vpp (mV) | Mean width (ns) |
|---|---|---|---|
| 1 | -40.54 | 68.52 | 0.905 |
| 2 | -40.51 | 72.36 | 0.884 |
| 3 | -40.53 | 66.93 | 0.916 |
| 4 | -39.81 | 70.83 | 0.926 |
| 5 | -40.36 | 67.45 | 0.921 |
| 6 | -39.99 | 70.91 | 0.913 |
| 7 | -40.01 | 70.49 | 0.917 |
| 8 | -39.94 | 70.38 | 0.918 |
| 9 | -40.45 | 65.58 | 0.925 |
| 10 | -40.17 | 72.65 | 0.895 |

The standard deviation of the PSD over the ten samples is 0.28 dB, and its mean lies 0.21 dB above the nominal run. Samples 2 and 9 show that amplitude alone does not set the PSD: sample 2 has 0.46 dB more amplitude than nominal and a narrower pulse and reads lower, and sample 9 has the least amplitude (64.9 mVpp) and a wider pulse and reads as nominal.

## Sensitivity to each device group

Each group's threshold was shifted by three times its kit sigma in a scratch copy of the same deck and netlist, and the change was divided by three. The sigma is the kit's Pelgrom term for one finger (3.9 mV um for sg13_lv_nmos, 2.2 mV um for sg13_lv_pmos) over the square root of the number of extracted fingers. The scratch runs cover the first nine bits of the pattern (four pulses) and read their mean-pulse line PSD with the project's measurement code. On the ten samples these shortened runs track the full bench with a correlation of 0.999 and the same spread (0.278 against 0.279 dB), while their absolute PSD reads 0.19 dB lower than the full pattern (-40.63 at nominal).

| Group | Devices | Sigma (mV) | PSD per sigma (dB) | vpp per sigma (dB) | Pair tail | Driver tail | Enable |
|---|---|---|---|---|---|---|---|
| reference diode | 6 um / 0.5 um, 3 fingers | 2.25 | +0.208 | +0.193 | +1.41% | +1.55% | 0 ps |
| shaper starved stage | 14 um / 0.5 um | 1.47 | +0.144 | -0.044 | -0.30% | -0.02% | +2.24 ps |
| reference nmos | 6 um / 0.5 um, 3 fingers | 2.25 | -0.080 | -0.072 | -0.51% | -0.56% | 0 ps |
| reference pmos copy | 4 um / 0.5 um, 2 fingers | 1.56 | -0.072 | -0.065 | -0.46% | -0.50% | 0 ps |
| reference pmos load | 4 um / 0.5 um, 2 fingers | 1.56 | +0.068 | +0.062 | +0.45% | +0.49% | 0 ps |
| bias diode | 24 um / 0.5 um, 12 fingers | 1.13 | +0.067 | +0.168 | +1.25% | +1.16% | -1.62 ps |
| driver tail, plain part | 50 um, 25 fingers | 0.78 | -0.040 | -0.035 | 0 | -0.62% | 0 ps |
| driver tail, reference part | 46 um, 23 fingers | 0.81 | -0.036 | -0.032 | 0 | -0.56% | 0 ps |
| pair tail, plain part | 150 um, 75 fingers | 0.45 | -0.028 | -0.026 | -0.33% | 0 | 0 ps |
| pair tail, reference part | 140 um, 70 fingers | 0.47 | -0.026 | -0.023 | -0.30% | 0 | 0 ps |
| one pair device | 50 um / 0.13 um, 25 fingers | 1.53 | -0.025 | -0.008 | 0 | 0 | 0 ps |
| pair source bleed | 2 um / 0.5 um | 3.90 | -0.014 | -0.007 | 0 | 0 | 0 ps |
| one driver device | 12 um / 0.13 um, 6 fingers | 3.12 | -0.007 | 0.000 | 0 | -0.06% | 0 ps |

The reference diode drives the gates of 93 tail fingers, the reference parts of both the pair tail and the driver tail. One sigma of its threshold therefore raises both tails by about 1.5%, and the kick, the growth and the driver gain rise together. The four reference devices together give 0.24 dB per sigma in root sum square, which is about two thirds of the 0.30 dB root sum square of the table. The kit also draws every resistor's sheet value with a mean of one sigma rather than zero. A scratch run with every resistor held at that mean moved the PSD by -0.004 dB, so that offset does not matter here.

## Per-sample check

The drawn threshold of every extracted device was printed in each sample's shortened run and averaged over each group. The table's sensitivities times those draws, plus 0.064 dB per ps of the enable time that each sample measured (the starved stage's ratio), predict each sample's PSD change with a correlation of 0.89 and leave 0.14 dB rms unexplained. The enable time spreads by 3.6 ps (standard deviation, -5.9 to +7.8 ps) over the ten samples, more than the starved stage's 2.2 ps per sigma, so other shaper gates also move it. Their shifts were not run one by one. In the four samples that read highest (4, 6, 8 and 7), the driver tail carries 2.5 to 4.2% more current than nominal. The reference diode's part alone spreads by 0.16 dB over the samples and the whole reference branch's part by 0.20 dB, against 0.23 dB for the enable term. Sample 4, the worst, is predicted at +0.40 dB against +0.64 dB measured, so part of it is not explained by the groups in the table.

## What this points to

The reference diode is the single device whose mismatch moves the PSD most, and it is the smallest device that sets a tail current. A larger reference branch (more fingers on the diode, the nmos and the pmos mirror) shrinks this term as the square root of its area. The enable time is the second source and needs its own sensitivity runs over the shaper's minimum-size gates. No design change was made or simulated here. The design note Tail matching records the resizing of the reference branch that followed, on a later design.
