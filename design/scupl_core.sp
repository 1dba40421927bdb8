* SCUPL core, switches, pair, tank and driver

.include scupl_quench.sp
.include scupl_pair.sp
.include scupl_tank.sp
.include scupl_driver.sp

.subckt scupl_core vdd vss e eb ibias lp ln outp outn
Xtank lp ln tp tn vss scupl_tank
Xpair vdd vss tp tn source tail ibias bias ptat scupl_pair
Xquench tp tn source tail e eb vss scupl_quench
Xdriver vdd vss tp tn bias ptat outp outn scupl_driver

* tank nodes, about 80 um of Metal5 each across pair, switches, cap and tap
Xwire_tp tp vss cparasitic c=15f
Xwire_tn tn vss cparasitic c=15f

* pair source to the run switch, short and wide
Xwire_source source vss cparasitic c=5f

* tail drain, shared by the run, idle and dummy switches
Xwire_tail tail vss cparasitic c=8f

* bias input line to the sense resistor, about 60 um
Xwire_ibias ibias vss cparasitic c=6f

* driver drains to the port pads, about 60 um of Metal5
Xwire_outp outp vss cparasitic c=10f
Xwire_outn outn vss cparasitic c=10f
.ends scupl_core
