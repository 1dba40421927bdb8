* SCUPL bias input, supply compensation

* The tail mirrors sit at vdd less a gate voltage, so their drains follow the
* supply, and at l = 0.5 um their current moved by about 34% from ss, 1.08 V to
* ff, 1.32 V. This branch takes a current from the bias input that grows with
* the supply and falls at the slow corner, so the core's diode gets less at high
* supply and more at low. It holds the idle pair tail within 1.14 to 1.31 mA
* over tt, ss_cold, ff_hot and ff at -40 C, against 1.03 to 1.39 mA without it.
.subckt scupl_bias vdd vss ibias

* 59 kohm, a third of the steal, which the copy multiplies by three
* The core draws it as four 57 um segments in series, which LVS merges into
* this one, since 228 um is longer than the core is wide.
Xsteal_r vdd steal_diode vss rppd w=1u l=228u

* mirror of three, drain on the bias input above the core's sense resistor
* Long and wide, because its offset moves every tail. By hand, one sigma of a
* 2u/0.5u pair would move the tails by about 3%.
Xsteal_diode steal_diode steal_diode vss vss sg13_lv_nmos w=4u l=3u ng=2
Xsteal_copy ibias steal_diode vss vss sg13_lv_nmos w=12u l=3u ng=6
.ends scupl_bias
