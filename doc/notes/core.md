# Core notes

The core is a cross-coupled NMOS pair on a series-damped tank, with its tail current steered by two NMOS switches. In idle the idle switch draws the tail current from tp, so the p coil half carries it and the tank starts with a known differential kick when the fall of eb moves the current into the pair. A differential cap_cmim trims the tank, and a capacitively tapped common-source pair drives the antenna port. Half of each tail is a plain mirror of the bias input and half comes from a reference that rises with temperature. Sizes come from the gm/ID tables in tables/, made by scripts/gmid_table.py, and were then set by the runs that the design note Pulse energy over corners records.

## Sizes

| Device | Size | At tt |
|---|---|---|
| pair, each | 50 um / 0.13 um, 10 fingers | 0.6 mA, gm about 7 mS |
| bias sense | rsil 0.5 um x 71 um, 1 kohm | 68 mV |
| bias diode | 12 um / 1.5 um, 4 fingers | about 68 uA, the rest of the input taken by the bias block |
| reference branch | nmos 18 um / 1.5 um over rppd 1 um x 14.4 um, pmos 8 um / 1 um mirror, nmos diode 6 um / 1.5 um | 37 uA, at a third of the bias diode's current density |
| tail, plain and reference parts | 90 um / 1.5 um and 108 um / 1.5 um, 3 um fingers | 1.21 mA in idle |
| pair source bleed | 3 um / 1.5 um | about 18 uA |
| run switch | 120 um / 0.13 um, 24 fingers | |
| idle switch, dummy | 60 um / 0.13 um, 12 fingers each | |
| tail hold cap | cap_cmim 12 um x 12 um, 220 fF | |
| bias and reference decoupling | cap_cmim 13 um x 13 um each | |
| tank cap | cap_cmim 3.98 um x 3.98 um, 25 fF differential | trimmed on the extracted core |
| dampers | rsil 4 um x 1 um, 4 ohm with the model's contact ends | |
| driver tap | cap_cmim 8.4 um x 8.4 um, 106 fF | tap ratio 0.87 |
| driver gate bias | rppd 0.5 um x 38 um, 19 kohm to vdd | |
| driver pair, each | 12 um / 0.13 um, 6 fingers | 0.2 mA |
| driver loads | rppd 2 um x 2.8 um, 400 ohm | |
| driver tail, plain and reference parts | 33 um / 1.5 um and 33 um / 1.5 um, 3 um fingers | 0.40 mA |

The supply compensation of the bias input (scupl_bias, a 59 kohm rppd into a 4 um / 3 um diode copied three times) is part of the core and drawn with it. The pair's 50 um leaves room for a tank capacitor of tens of fF, where the first pair (70 um) took nine tenths of the tank capacitance and left 13 fF to trim.

## Results

The figures of the whole transmitter on the extracted core are in the datasheet, and the figures of the layout in the note Core layout.
