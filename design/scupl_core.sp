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

.ends scupl_core
