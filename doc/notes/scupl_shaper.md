# Shaper notes

The shaper gates the clock with the data in a NAND2 and an inverter, so c falls only at a falling clock edge. e is the AND of a (the complement of c) and dlb, which is d after five gates, so e rises as soon as c falls and falls well after the pulse. eb is the OR of cd (c after four gates) and d, through a NOR and a driver. eb therefore falls four gates after e has risen, which launches the pulse, and rises when d does, which ends it. d comes from an odd chain of three inverters whose middle stage is starved from the bias.

The starved stage has a 22u/0.5u starving device mirrored from a 3u/0.5u diode in the shaper, with an rsil resistor in its source that carries the same drop as the diode's sense resistor, so the mirror stays plain. The diode gets a quarter of the core's bias diode current through a 3u/1.5u copy of that diode and a pmos mirror (design note Starved stage on the long bias diode). A 10 kohm rppd and a 2.4 pF cap_cmim filter its bias (design note Enable time moving from pulse to pulse).

The eb driver has a 40u pull-down with a 290 ohm rppd in its source and a 4u pull-up. The resistor makes the fall an R C edge of about the same length at every corner, and the weak pull-up makes the rise last one to two carrier periods, so the tail current leaves tp in one clean step and comes back slowly. e has a 12u/6u driver for the 120 um run switch.

## Results

These figures come from the shaper bench (`signoff sim signoff/scupl.toml shaper --corner tt,ss_cold,ff_hot --samples 0`), with the core's run and idle switch gates as its load.

| Corner | t_en (ns) | clk fall to eb fall (ps) | e rise to eb fall (ps) | eb fall / rise (ps) | supply, all ones (uA) |
|---|---|---|---|---|---|
| tt | 0.336 to 0.338 | 383 | 247 | 139 / 149 | 535 |
| ss_cold | 0.305 to 0.307 | 587 | 385 | 142 / 184 | 444 |
| ff_hot | 0.350 to 0.352 | 280 | 178 | 128 / 128 | 637 |

No '0' slot shows an e or eb pulse at any corner.

## Open points

e falls 59 to 83 ps before eb reaches 90% of its rise, so for a moment at the end of each enable neither switch carries the whole tail current, and the hold cap on the tail drain bridges it (SCUPL datasheet, Figures at the sign-off corners). On an earlier shaper a longer window end (seven gates) kept the tail drain higher but widened the pulses past 1.2 ns at ss_cold and raised the line PSD estimate, so it was not kept.
