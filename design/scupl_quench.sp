* SCUPL quench switches

.subckt scupl_quench tp tn source tail e eb vss

* run switch, 57 mV drop at the 1.21 mA tail at tt, so the tail mirrors keep
* their headroom while the pair runs
Xrun source e tail vss sg13_lv_nmos w=120u l=0.13u ng=24

* idle switch, takes the tail current from tp
Xidle tp eb tail vss sg13_lv_nmos w=60u l=0.13u ng=12

* dummy, matches the idle switch drain on tn
Xdummy tn vss tail vss sg13_lv_nmos w=60u l=0.13u ng=12

* e rises well before eb falls, so one switch
* carries the tail current at the start. At the end e falls while eb is still on
* its slow rise, and a 220 fF cap holds the tail drain through that gap. A larger
* cap would ground the pair source at twice the carrier and soften the growth.
Xhold tail vss cap_cmim w=12u l=12u
.ends scupl_quench
