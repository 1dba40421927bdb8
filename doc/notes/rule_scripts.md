# Own rule checks

Besides the kit's KLayout deck, we measure two SG13G2 rules on the drawn GDS with a script of our own, layout/rules.py. It reads the layout with klayout.db, flattens the named cell so that PCell subcells count, and prints one figure line.

    python3 layout/rules.py latchup build/gds/scupl_core.gds scupl_core
    python3 layout/rules.py spacing build/gds/scupl_core.gds scupl_core

| Command | Figure | Counted |
|---|---|---|
| latchup | latchup_violations | every piece of N+ outside a well that lies more than 20 um from a substrate tie |
| spacing | wide_spacing_violations | every facing edge pair that breaks a wide-line rule, once for each rule it breaks |

A missing file, a file that does not start with a GDS header record, a GDS that KLayout cannot read, a missing cell, a cell with no Activ (latchup) and a cell with none of the six metals (spacing) all end with exit code 2 and a message on standard error, and no figure line is printed.

## Substrate ties

The limit is the specification's 20 um (LU.b in the SG13G2 layout rules, section 7.2). Layers are derived as the kit derives them. N+ is Activ not covered by pSD or nSD:block, and a well is NWell or PWell:block. A tie is Activ under pSD outside a well with at least one Cont on it. A tap without a contact is not a tie, which is stricter than the kit's own ptap layer.

The reach of the ties is their Minkowski sum with a 256-sided polygon inscribed in a 20 um circle, so distance is Euclidean and the reach is at most 3 nm short of the limit. N+ minus the reach is merged, and each remaining polygon counts once. The kit's rule text asks for any portion of N+ to be in reach, so a long area whose far end is out of reach counts, and so does the middle of an area tied only at both ends. The kit's deck itself passes an area that touches the reach anywhere, so our figure can be larger than the deck's.

## Wide-line spacing

| Rule | Layer | Line wider than | Run above | Space at least |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| Mn.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| Mn.f | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um |

The values are the specification's, and their meaning follows the kit's rule text (SG13G2 layout rules, sections 5.16, 5.17 and 5.25). The wide part of a layer is what survives opening by half the width limit, so a line of exactly 0.3 um is not wide on Metal1. The run is the projection of one facing edge onto the other and must be strictly above the limit. For the 10 um rules both the width and the run must pass 10 um.

Each layer gets one single-layer space check at the rule's space, which shields across an intervening line and reports each gap or notch once. A pair counts when the part of one of its edges that bounds a wide part projects onto the other edge by more than the run. A line that is wide only at a bump away from the gap therefore does not count. A gap of 0.2 um beside a 12 um plate breaks both M1.e and M1.f and counts twice.

We do not use a two-layer check of the metal against its own wide part. In KLayout 0.30 that check, with shielding on as the DRC language has it by default, drops the gap between two lines that are both wide. A small DRC script of ours in the kit's form found one of two 0.21 um gaps on Metal1 and missed the one between two 0.35 um lines. The kit's TopMetal2 rule is not checked inside IND areas, and we make no such exception because the core holds no inductor.

## Tests

tests/test_rules.py draws every case with klayout.db in a temporary folder and checks exact counts. All 87 cases pass in under two seconds (`python3 -m pytest -q tests/test_rules.py`).

| Group | Cases |
|---|---|
| Tie distance | far side of the N+ at 17, 20, 20.01 and 27 um, no tie, a tap without contact, a tap in NWell |
| Areas that do not count | N+ in NWell, under nSD:block and under PWell:block, N+ cut back by pSD to exactly 20 um |
| Parts of areas | a far end out of reach, a middle out of reach, both ends out of reach, an area between two ties, the centre of a 60 um guard ring |
| Distance and count | a diagonal at 19.8 and 20.08 um, three areas of which two are out of reach, N+ in placed subcells |
| Metal1 | 0.21, 0.22 and 0.23 um beside a 0.35 um line in four orientations, 0.2 and 0.3 um lines at 0.21 um, runs of 0.9, 1.0 and 1.1 um, two wide lines, a notch, a narrow line between two wide ones, no count through a line, a bump away from the gap |
| Metal2 to Metal5 | 0.23, 0.24 and 0.25 um beside a 0.4 um line and 0.23 um beside a 0.39 um line on each layer, runs of 0.9 and 1.1 um |
| 10 um rules | on Metal1 and Metal3, spaces of 0.5, 0.6 and 0.7 um, widths of 10 and 10.1 um, runs of 10 and 10.1 um, one gap breaking both rules |
| TopMetal2 | spaces of 4.9, 5.0 and 5.1 um, widths of 5 and 6 um, runs of 50 and 51 um, and TopMetal1 left out |
| Input | a missing file, a truncated GDS, a GDS header followed by noise, a text file, an OASIS file named .gds and a wrong cell for both commands, a layout with no Activ or no metal, the command line itself |

A one-off mutation pass over 53 single-line faults in layout/rules.py, whose script is not kept, was caught by the tests in every case except a change of the space check's metric to Projection or Square. On Manhattan lines the three metrics give the same pairs.

The commands were also tried on two small layouts drawn with the kit's nmos and ptap1 PCells, which are not kept. They gave latchup_violations = 0 with the tap 15 um from the transistor's far side and 1 with it 25 um away. `make rules`, which `make test` runs before the sign-off, builds the core and runs both checks on it through scripts/rule_gate.py, which fails on any violation and on a check that gives no figure. On the drawn core both read 0. The same script is a command bench of signoff/scupl.toml, which reads the GDS at one corner, and its two figures are the rows latchup_violations and wide_spacing_violations there, at most 0 each. The core's own configuration is of kind analog, which refuses a command bench without a cell, so the rows are not there.
