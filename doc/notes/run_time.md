# Run time of the transistor benches

A clean clone's .ci/run took 46 min 23 s on 8 cores on the design of commit 8e7b8bc, against our 25 minute target. Most of it went to the spec check, with 19 runs of the 52 ns tx pattern (ten of them the mismatch samples of the locked extinction row at tt, four in the model bench) and 30 runs of the short deck for the own mismatch rows.

## Cause

One tx run at tt took 259 s alone on commit 8e7b8bc and as long on commit d8205e4, so no single change of the circuit had slowed it. The time follows the number of transistors in the extracted core, where each finger is a device of its own. On scratch copies of the extracted netlist, merging the tail mirrors' fingers four to one shortened a tx run by 29%, merging the fingers of the 0.13 um devices two to one by 35%, both together by 64%, and merging every device back into one gave about ten times. The dummies cost about 2%, since ngspice bypasses them once settled.

Two solver changes were tried on the same deck and not kept. The KLU solver (`.option klu`) gave no gain. A maximum step of 3 ps or 4 ps instead of 2 ps moved fc by -0.03 and -0.07 GHz and the amplitude by up to 0.8 mV.

## Fix

The mirrors are drawn in 3 um fingers and the pair and the quench switches in 5 um ones, which took the extracted core from 383 to 236 transistors. The bias diode moved to the mirrors' length at the same time (design note Tail matching), which needed a bias of its own in the shaper (design note Starved stage on the long bias diode). Three tx runs at tt, one after the other beside five other runs, took 245 s on this design against 365 s on commit 8e7b8bc (`signoff sim signoff/scupl.toml tx --corner tt --samples 0 -j 1`, both at once).

`make test` now runs pytest and the core's configuration beside the tables and the main configuration, and the delay table runs its five corners side by side, 50 s against 4 min.

A clean clone's .ci/run then took 9 min 31 s on commit 4ae3b0e and 8 min 57 s on commit 621a4b6, which also has the larger starve filter cap, on 8 cores. The spec check took 403 s and 386 s of it.
