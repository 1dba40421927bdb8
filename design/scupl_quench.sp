* SCUPL quench switches

.subckt scupl_quench tp tn source tail e eb vss

* run switch, 1.4 mA in triode at tt
Xrun source e tail vss sg13_lv_nmos w=80u l=0.13u ng=40

* idle switch, takes the tail current from tp, tail drain 0.35 V least at ss -40 C
Xidle tp eb tail vss sg13_lv_nmos w=60u l=0.13u ng=30

* dummy, matches the idle switch drain on tn
Xdummy tn vss tail vss sg13_lv_nmos w=60u l=0.13u ng=30

* The gates cross near mid-rail, but each switch conducts only above about
* vdd - 0.2 V, so for 20 to 40 ps of every handover neither switch carries the
* tail current. A 600 fF hold cap keeps the tail drain within 50 mV meanwhile.
Xhold tail vss cap_cmim w=20u l=20u
.ends scupl_quench
