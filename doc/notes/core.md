# Core notes

The core is a cross-coupled NMOS pair on a series-damped tank, with its tail current steered by two NMOS switches. In idle the idle switch draws the tail current from tp, so the p coil half carries it and the tank starts with a known differential kick when the run switch takes over. A differential cap_cmim trims the tank, and a capacitively tapped common-source pair drives the antenna port. Sizes come from the gm/ID tables in tables/, made by scripts/gmid_table.py.

## Sizes

| Device | Size | Operating point at tt |
|---|---|---|
| pair, each | 70 um / 0.13 um, 35 fingers | 0.58 mA, gm 7.5 mS, gm/ID 12.8 |
| bias diode | 24 um / 0.5 um, 12 fingers | 108 uA, Vdsat 0.15 V (0.12 V at ss -40 C) |
| main tail | 190 um / 0.5 um, 95 fingers | 0.9 mA |
| hot tail | 330 um / 0.5 um, gate at 0.8 of the diode voltage from an rhigh divider | 0.19 mA at ss -40 C, 0.45 mA at tt, 0.74 mA at ff 85 C |
| pair source bleed | 2 um / 0.5 um | about 8 uA |
| run switch | 80 um / 0.13 um | 90 mV drop |
| idle switch, dummy | 60 um / 0.13 um each | |
| tail hold cap | cap_cmim 20 um x 20 um, 600 fF | |
| tank cap | cap_cmim 2.9 um x 2.9 um, 13 fF differential | |
| dampers | rsil 4 um x 3 um, about 7.5 ohm | |
| driver tap | cap_cmim 8 um x 8 um, 97 fF | tap ratio 0.85 |
| driver gate bias | rppd 0.5 um x 38 um, 19 kohm to vdd | |
| driver pair, each | 12 um / 0.13 um, 6 fingers | 0.23 mA |
| driver loads | rppd 2 um x 2.8 um, 400 ohm | |
| driver tail | 96 um / 0.5 um, 48 fingers | 0.46 mA |

The pair is narrower than the SCUPL architecture plans in Budgets (gm/ID 15 at 0.5 mA would need 115 um). The pair's own capacitance sets the tank frequency, and 115 um lands the tank near 7.3 GHz even with no tank cap. At 70 um the pair still gives more than 7.4 mS at every corner, because the tail mirror delivers more than 1.0 mA.

## Results

The table below is from the first core, with a 0.57 driver tap, no source bleed, one 240 um tail, 9.9 ohm dampers and a 0.8 mA driver tail, run in the startup bench and in a development transient deck that is not kept in the project. The deck drives e and eb from pulse sources through kit inverter buffers (6 um / 12 um last stage), with 40 ps source edges, 20 ps of overlap at mid-rail, t_en of 0.6 ns and a 2 ns period. Its envelope and spectrum were read by a throwaway script. S is the time integral of the port envelope, which sets the line PSD (SCUPL architecture, Amplitude against PSD).

| Corner | margin | fc (GHz) | vpp (mV) | A (mV) | 10% width (ns) | S (mV ns) | least tail drain (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.95 | 8.01 | 45.5 | 26.3 | 0.91 | 9.5 | 0.487 |
| ss_cold | 2.12 | 8.33 | 49.4 | 27.4 | 1.00 | 13.0 | 0.326 |
| ff_hot | 1.90 | 8.10 | 54.7 | 31.2 | 0.97 | 12.9 | 0.655 |
| ss, -40 C, bcs resistors | 2.34 | 8.38 | 53.9 | 30.1 | 1.04 | 15.1 | 0.329 |
| ff, 85 C, wcs resistors | 1.69 | 7.97 | 50.4 | 28.9 | 0.92 | 11.3 | 0.651 |
| ff, 85 C, 1.08 V | 1.79 | 8.06 | 34.2 | 19.4 | 0.89 | 6.8 | 0.448 |
| ss, 85 C, 1.08 V, wcs | 1.54 | 8.29 | 22.7 | 13.1 | 0.99 | 6.2 | 0.353 |

The margin column is the startup bench. fc is the peak of the energy spectrum. At ss_cold the tail mirror's Vdsat is 0.124 V, so the least tail drain stays 0.20 V above it.

The amplitude follows t_en closely, because the envelope still grows when e falls. At tt, t_en of 0.52, 0.6 and 0.7 ns gives A of 19.4, 26.3 and 35.6 mV. With a long t_en the envelope limits near 35 mV at tt and fc rises toward 8.4 GHz.

## Loads on the shaper

| Net | Capacitance |
|---|---|
| e, low | 59 fF |
| e, high | 87 fF |
| eb, low | 48 fF |
| eb, high | 42 fF |

These exclude the 6 fF routing of the top. Each switch conducts only once its gate is within about 0.2 V of vdd, so the overlap at mid-rail does not keep the tail current flowing through a handover. The hold cap covers gaps up to about 40 ps.

## Open items

The figures of the whole transmitter are in the datasheet.


The low-supply hot crossings miss the specification's amplitude limit (34.2 and 22.7 mVpp), because the growth rate falls there and a fixed t_en leaves the envelope lower. The cold crossing with bcs resistors reaches S of 15.1 mV ns, close to the 15.4 mV ns that the specification's PSD limit allows. One fixed driver gain cannot serve both ends, so a t_en that tracks the pair's growth is needed. Mismatch has not been run on the core.
