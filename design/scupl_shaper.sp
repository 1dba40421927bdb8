* SCUPL OOK gate and falling-edge pulse shaper

.subckt scupl_shaper vdd vss ibias clk data e eb

* clock and data gate, a = not c
* clk pmos widened, a rises first on the launch path
Xgate_clk_n a clk gate_mid vss sg13_lv_nmos w=4u l=0.13u
Xgate_data_n gate_mid data vss vss sg13_lv_nmos w=4u l=0.13u
Xgate_clk_p a clk vdd vdd sg13_lv_pmos w=6u l=0.13u
Xgate_data_p a data vdd vdd sg13_lv_pmos w=4u l=0.13u
Xand_n c a vss vss sg13_lv_nmos w=1u l=0.13u
Xand_p c a vdd vdd sg13_lv_pmos w=2u l=0.13u

* starving bias
* The rppd and cmim filter keep the starved stage's kicks off the core's bias
* net. About 10 kohm and 0.94 pF hold the ripple on starve near 10 mV.
Xbias_filter ibias starve vss rppd w=0.5u l=19u
Xbias_cap starve vss cap_cmim w=25u l=25u

* delay chain
* The one starved stage sets most of t_en. Its ramp time goes as C V / I with I
* mirrored from ibias, so it slows as the supply rises, against the plain gates
* that slow as it falls (delay table, starved w 6 f1: 265 ps tt, 256 ps ss_cold,
* 291 ps ff_hot). The starving device sits at the output side so that it stays
* saturated down the ramp, and its l matches the core's bias diode (l 0.5u) so
* that the mirror ratio holds over corners. 14u from a 24u diode is about 58 uA.
Xchain1_n n1 c vss vss sg13_lv_nmos w=1u l=0.13u ; plain 1u/2u fo1, 26 ps tt
Xchain1_p n1 c vdd vdd sg13_lv_pmos w=2u l=0.13u
Xchain2_s n2 starve s2 vss sg13_lv_nmos w=14u l=0.5u ng=7
Xchain2_n s2 n1 vss vss sg13_lv_nmos w=2u l=0.13u
Xchain2_p n2 n1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; small, limits kick onto n2
Xchain3_n d n2 vss vss sg13_lv_nmos w=1u l=0.13u
Xchain3_p d n2 vdd vdd sg13_lv_pmos w=3u l=0.13u
Xchain4_n db d vss vss sg13_lv_nmos w=2u l=0.13u ; drives the e phase pull-up
Xchain4_p db d vdd vdd sg13_lv_pmos w=4u l=0.13u

* e phase, xb = not (a db + ebbar)
* This is the NAND of (c + d) and eb with the NOR of c and d folded in as a db.
* It taps a, not c, to keep the launch path at three gates.
Xephase_a_n xb a ephase_mid vss sg13_lv_nmos w=6u l=0.13u
Xephase_db_n ephase_mid db vss vss sg13_lv_nmos w=6u l=0.13u
Xephase_hold_n xb ebbar vss vss sg13_lv_nmos w=2u l=0.13u
Xephase_hold_p ephase_top ebbar vdd vdd sg13_lv_pmos w=12u l=0.13u
Xephase_a_p xb a ephase_top vdd sg13_lv_pmos w=4u l=0.13u
Xephase_db_p xb db ephase_top vdd sg13_lv_pmos w=12u l=0.13u
Xedrive_n e xb vss vss sg13_lv_nmos w=6u l=0.13u ; 40 fF of gate and wire, 45 ps edges
Xedrive_p e xb vdd vdd sg13_lv_pmos w=12u l=0.13u

* eb phase, h = not (c + d)
* eb falls one gate after e rises, since both follow the fall of c, so the launch overlap
* is 75 to 180 ps and eb stays low for most of e. e falls only once ebbar has seen
* eb past mid-rail, so the end keeps its make-before-break overlap.
Xbphase_c_n h c vss vss sg13_lv_nmos w=1u l=0.13u
Xbphase_d_n h d vss vss sg13_lv_nmos w=4u l=0.13u
Xbphase_d_p bphase_upper d vdd vdd sg13_lv_pmos w=6u l=0.13u
Xbphase_c_p h c bphase_upper vdd sg13_lv_pmos w=8u l=0.13u
Xbdrive_n eb h vss vss sg13_lv_nmos w=8u l=0.13u ; 70 fF of gate and wire
Xbdrive_p eb h vdd vdd sg13_lv_pmos w=16u l=0.13u
Xbsense_n ebbar eb vss vss sg13_lv_nmos w=2u l=0.13u
Xbsense_p ebbar eb vdd vdd sg13_lv_pmos w=4u l=0.13u

* wire estimates
Xwire_a a vss cparasitic c=2f
Xwire_c c vss cparasitic c=2f
Xwire_n2 n2 vss cparasitic c=1f
Xwire_d d vss cparasitic c=2f
Xwire_db db vss cparasitic c=1f
Xwire_xb xb vss cparasitic c=1f
Xwire_h h vss cparasitic c=1f
Xwire_ebbar ebbar vss cparasitic c=2f
.ends scupl_shaper
