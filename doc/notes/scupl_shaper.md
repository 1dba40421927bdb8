# Shaper notes

The shaper gates the clock with the data in a NAND2 and an inverter, delays c through a three-inverter chain whose middle stage is starved from the bias current, and drives the two steering gates from a pair of cross-sensing gates. The e gate is the NAND of (c + d) and eb, written as an AOI21 on a and db followed by an inverter, so that the launch path from clk to e is three gates. The eb gate is a NOR2 of c and d followed by an inverter, so eb falls one gate after e rises. The e side senses eb through one inverter, so e falls only after eb is past mid-rail and the end of each pulse is make-before-break. The first shaper also sensed e in a NOR3 on the eb side, which held eb high for 150 to 300 ps after e rose and left eb low for only about 250 ps of a 600 ps enable. The NOR2 cut the launch overlap to 75 to 180 ps.

The starved stage has a 14u/0.5u starving device, mirrored from the core's 24u/0.5u bias diode, between its output and a 2u switch. A 10 kohm rppd and a 0.94 pF cap_cmim filter the bias, which keeps the ripple on the local bias near 10 mV.

## Results

These figures come from the first shaper, with the NOR3 eb gate, in the shaper bench on the schematic, with a placeholder switch load (one 20u/0.13u gate on e, two on eb, 6 fF of wire each). The bench now loads e and eb with the core's 80u run and 60u idle switch gates, and the datasheet gives the present shaper's figures. The crossings were run outside signoff with the same deck.

| Corner | t_en (ns) | e delay (ps) | overlap (ps) | e rise/fall (ps) | eb rise/fall (ps) | supply, all ones (uA) |
|---|---|---|---|---|---|---|
| tt | 0.60 to 0.62 | 107 | 152 to 198 | 47 / 43 | 58 / 74 | 327 |
| ss_cold | 0.83 to 0.84 | 162 | 233 to 313 | 61 / 57 | 73 / 101 | 281 |
| ff_hot | 0.49 to 0.50 | 79 | 110 to 140 | 39 / 37 | 49 / 59 | 387 |
| ss, 1.32 V, -40 C | 0.62 to 0.63 | 102 | | | | 356 |
| ff, 1.08 V, 85 C | 0.58 to 0.59 | 108 | | | | 303 |

No '0' slot shows a pulse at any corner.

## Open points

t_en misses the 0.52 to 0.70 ns window at ss_cold (0.84 ns) and ff_hot (0.49 ns). The starved stage alone tracks well (delay table, starved w 6 f1, within 10% over corners), but the plain gates after it are about half of t_en. These are the detector inverter, whose response to the slow ramp is late at ss_cold, and the make-before-break end path of five gates. Both slow by about 1.45 times at ss_cold. A detector with a current-referenced pull-up, or a larger starved share with faster end gates, is the next step.

The e delay is about 107 ps at tt against the planned 60 ps, because three gates and the 40 ps input edge are the floor in this process. The eb fall edge is 74 ps at tt and 101 ps at ss_cold, above 60 ps, because the NOR3 pull-up is slow. The supply current is about three times the planned 0.1 mA, mostly from the switch gate loads and the crowbar current of the eb driver.

The core's steering switches are 80u on e and 60u on eb. With that load the e rise is 69 ps at tt, so the e driver may still be widened.
