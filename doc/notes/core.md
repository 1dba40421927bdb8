# Core notes

The core is a cross-coupled NMOS pair on a series-damped tank, with its tail current steered by two NMOS switches. In idle the idle switch draws the tail current from tp, so the p coil half carries it and the tank starts with a known differential kick when the fall of eb moves the current into the pair. A differential cap_cmim trims the tank, and a capacitively tapped common-source pair drives the antenna port. Half of each tail is a plain mirror of the bias input and half comes from a reference that rises with temperature. Sizes come from the gm/ID tables in tables/, made by scripts/gmid_table.py, and were then set by the runs that the design note Pulse energy over corners records.

## Sizes

| Device | Size | At tt |
|---|---|---|
| pair, each | 50 um / 0.13 um, 25 fingers | 0.7 mA, gm about 7.4 mS |
| bias sense | rsil 0.5 um x 71 um, 1 kohm | 0.1 V at 100 uA |
| bias diode | 24 um / 0.5 um, 12 fingers | 100 uA |
| reference branch | nmos 6 um / 0.5 um over rppd 1 um x 15 um, pmos 4 um / 0.5 um mirror, nmos diode 6 um / 0.5 um | 25 uA, about +2000 ppm/K |
| tail, plain and reference parts | 150 um and 140 um / 0.5 um | 1.39 mA in idle |
| pair source bleed | 2 um / 0.5 um | about 8 uA |
| run switch | 120 um / 0.13 um | |
| idle switch, dummy | 60 um / 0.13 um each | |
| tail hold cap | cap_cmim 12 um x 12 um, 220 fF | |
| bias and reference decoupling | cap_cmim 14 um x 14 um each | |
| tank cap | cap_cmim 4.5 um x 4.5 um, 31 fF differential | trimmed on the extracted core |
| dampers | rsil 4 um x 2.16 um, 6 ohm with the model's contact ends | |
| driver tap | cap_cmim 6.3 um x 6.3 um, 60 fF | tap ratio 0.78 |
| driver gate bias | rppd 0.5 um x 38 um, 19 kohm to vdd | |
| driver pair, each | 12 um / 0.13 um, 6 fingers | 0.23 mA |
| driver loads | rppd 2 um x 2.8 um, 400 ohm | |
| driver tail, plain and reference parts | 50 um and 46 um / 0.5 um | 0.46 mA |

In an idle operating point at tt the tail carries 1.29 mA at -40 C and 1.48 mA at 85 C, and 1.09 mA at ss_cold and 1.67 mA at ff_hot. The pair's 50 um leaves room for a tank capacitor of tens of fF, where the first pair (70 um) took nine tenths of the tank capacitance and left 13 fF to trim.

## Results

The figures of the whole transmitter on the extracted core are in the datasheet, and the figures of the layout in the note Core layout.
