* SCUPL top level, shaper, core and coil

* The top is not a signoff cell. Decks include it and the coil, and signoff
* supplies scupl_shaper and scupl_core.
.subckt scupl vdd vss clk data ibias outp outn
Xshaper vdd vss ibias clk data e eb scupl_shaper
Xcore vdd vss e eb ibias lp ln outp outn scupl_core
Xcoil vdd lp ln scupl_coil

* shaper to core routing, about 40 um each
Xwire_e e vss cparasitic c=6f
Xwire_eb eb vss cparasitic c=6f

* coil feed from the core edge to the coil ports, about 60 um of wide Metal5 each
Xwire_lp lp vss cparasitic c=10f
Xwire_ln ln vss cparasitic c=10f

* supply decoupling, 4 x 25 um square cap_cmim, about 3.8 pF
Xdecap1 vdd vss cap_cmim w=25u l=25u
Xdecap2 vdd vss cap_cmim w=25u l=25u
Xdecap3 vdd vss cap_cmim w=25u l=25u
Xdecap4 vdd vss cap_cmim w=25u l=25u
.ends scupl
