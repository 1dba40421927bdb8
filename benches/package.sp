* Supply package, bond wire and board for the benches

* 1 nH and 0.3 ohm of bond wire and package lead, 100 nF of board decoupling
* with its own 10 mohm and 0.5 nH.
.subckt bench_package supply chip ground
Rboard supply board 10m
Cboard board boardcap 100n
Resr boardcap boardesl 10m
Lesl boardesl ground 0.5n
Lbond board bond 1n
Rbond bond chip 0.3
.ends bench_package
