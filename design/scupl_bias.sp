* SCUPL bias input, supply compensation

* The tail mirrors sit at vdd less a gate voltage, so their drains follow the
* supply, and at l = 0.5 um their current moved by about 34% from ss, 1.08 V to
* ff, 1.32 V. This branch takes a current from the bias input that grows with
* the supply and falls at the slow corner, so the core's diode gets less at high
* supply and more at low. It holds the pair tail within 1.18 to 1.33 mA over tt,
* ss_cold and ff at -40 C, against 1.03 to 1.39 mA without it.
.subckt scupl_bias vdd vss ibias

* 15.6 kohm, about 38 uA at tt, 22 uA at ss_cold and 55 uA at ff, 1.32 V
Xsteal_r vdd steal_diode vss rppd w=0.5u l=30u

* unit mirror, drain on the bias input above the core's sense resistor
Xsteal_diode steal_diode steal_diode vss vss sg13_lv_nmos w=2u l=0.5u
Xsteal_copy ibias steal_diode vss vss sg13_lv_nmos w=2u l=0.5u

* wire estimates
Xwire_steal steal_diode vss cparasitic c=2f
Xwire_ibias ibias vss cparasitic c=4f
.ends scupl_bias
