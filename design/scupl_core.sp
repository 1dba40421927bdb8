* SCUPL core, switches, pair, tank, driver and the supply compensation of its bias input

.include scupl_quench.sp
.include scupl_pair.sp
.include scupl_tank.sp
.include scupl_driver.sp
.include scupl_bias.sp

.subckt scupl_core vdd vss e eb ibias lp ln outp outn
Xtank lp ln tp tn vss scupl_tank
Xpair vdd vss tp tn source tail ibias bias ptat scupl_pair
Xquench tp tn source tail e eb vss scupl_quench
Xdriver vdd vss tp tn bias ptat outp outn scupl_driver
Xbias vdd vss ibias scupl_bias

.ends scupl_core
