# Starved stage on the long bias diode

The bias diode moved from 0.5 um to 1.5 um, the length of the tail mirrors, so that its offset no longer set the cold tail sigma (design note Tail matching). Its gate voltage also biased the shaper's starved stage, whose current sets the enable time. Two ways of keeping that stage on the long diode failed, and the shaper now has a short diode of its own.

## Failures

A starved device of the diode's length (33 um by 1.5 um, 11 fingers) stretched the enable from bit to bit, from 0.42 ns to 0.51 ns at tt against 0.31 to 0.32 ns before. Its source moves with the stage's switch, and its 50 square um of gate coupled that swing into the 0.94 pF filter of the starving bias. At 8 um and 12 um wide, with the next inverter halved, the enable stayed near 0.47 ns (scratch runs of the shaper bench's deck), so the current was not what set it.

A starved device of 0.5 um (3.5 um, one finger) off the long diode gave 0.33 ns at tt, but 0.42 ns at the fast corner taken cold and 0.21 ns at the slow corner taken hot. At the same gate voltage the current of a short device against a long one changes with temperature. On the tx deck the line PSD estimate at the fast cold condition then read -41.29 dBm/MHz and the slow hot amplitude 38.2 mVpp.

## Fix

A copy of the core's diode at its length (3 um by 1.5 um, a quarter of its current, with the sense drop in its source) feeds a pmos mirror, which feeds a 3 um by 0.5 um diode in the shaper with a sense resistor of its own. The starved stage mirrors that diode at its own length, 22 um by 0.5 um as before. At half the current the two branches took 62 uA and lifted the power at tt to 2.82 mW, above our own 2.8 mW target. At a quarter they take 33 uA, and the power bench reads 2.78 mW.

| Condition | Enable, design of commit 8e7b8bc (ns) | Enable, this design (ns) |
|---|---|---|
| tt | 0.312 to 0.325 | 0.336 to 0.338 |
| ss_cold | 0.266 to 0.278 | 0.305 to 0.307 |
| slow, 1.08 V, 85 C, wcs | 0.289 to 0.298 | 0.325 to 0.327 |
| ff_hot | 0.335 to 0.350 | 0.350 to 0.352 |
| fast, 1.32 V, -40 C, bcs | 0.332 to 0.351 | 0.342 to 0.346 |

The figures come from the shaper bench, `signoff sim signoff/scupl.toml shaper --corner C --samples 0`, with `--at temp=85` and `--at temp=-40` for the crossings, run on both designs. This design also has the larger starve filter cap of the design note Enable time moving from pulse to pulse, which holds the enable within 4 ps along the bench's pulses.
