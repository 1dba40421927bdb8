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

* local bias at l = 0.5 um
* The core's diode is 1.5 um long for the tail matching. A starved stage of that
* length kicked its filter through its gate area and stretched the enable from
* bit to bit, and a short stage off the long diode changed its ratio with
* temperature (enable 0.42 ns fast cold against 0.21 ns slow hot). A long copy at
* a quarter of the diode's current feeds a short diode here instead, which the
* starved stage mirrors at its own length. At half the current the two branches
* took 62 uA.
Xlocal_copy local_drain ibias local_source vss sg13_lv_nmos w=3u l=1.5u ; a quarter of the core's diode, 16 uA
Xlocal_copy_sense local_source vss vss rsil w=0.5u l=284u ; 4 kohm, the diode's sense drop at a quarter
Xlocal_load local_drain local_drain vdd vdd sg13_lv_pmos w=4u l=1u ; 1 um, a plain copy over the supply
Xlocal_mirror local_bias local_drain vdd vdd sg13_lv_pmos w=4u l=1u ; one to one
Xlocal_sense local_bias local_gate vss rsil w=0.5u l=284u ; 4 kohm, the same drop as the copy's
Xlocal_diode local_gate local_gate vss vss sg13_lv_nmos w=3u l=0.5u ng=2 ; the core's old diode density, 0.47 V on local_bias at tt

* starving bias
* The rppd and cmim filter keep the starved stage's kicks off the local diode.
* The stage's gate charge lifts starve while c is high and gives it back at the
* launch, so over a run of ones the node settles lower by that charge over the
* cap, times the share of time that c is high. At 0.94 pF the enable grew by
* 16 ps along the pattern and the fast cold pulses fell by 1.8 dB. At 2.4 pF
* they fall by 0.2 dB. The cmim may sit over the shaper's devices.
Xbias_filter local_bias starve vss rppd w=0.5u l=19u ; about 10 kohm
Xbias_cap starve vss cap_cmim w=40u l=40u

* delay chain, d = not c after the enable time
* The local bias sits one rsil sense drop above the local diode, so the starved
* stage carries the same drop in its source and mirrors the diode plainly, about
* 70 uA from 22u against the 3u diode at tt. The diode current falls with
* the supply (SCUPL bias), so this stage runs slower at high supply, and the
* enable is shorter at ss_cold than at tt (0.31 against 0.34 ns).
Xchain1_n n1 c vss vss sg13_lv_nmos w=1u l=0.13u
Xchain1_p n1 c vdd vdd sg13_lv_pmos w=2u l=0.13u
Xchain2_s n2 starve s2 vss sg13_lv_nmos w=22u l=0.5u ng=11
Xchain2_n s2 n1 s2_sense vss sg13_lv_nmos w=2u l=0.13u
Xchain2_sense s2_sense vss vss rsil w=0.5u l=78u ; 1.1 kohm, the diode's sense drop
Xchain2_p n2 n1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; small, limits kick onto n2
Xchain3_n d n2 vss vss sg13_lv_nmos w=2u l=0.13u
Xchain3_p d n2 vdd vdd sg13_lv_pmos w=4u l=0.13u

* launch delay, cd = c after four gates
* eb crosses mid-rail 180 to 390 ps after e rises, so the pair source has settled
* from the e edge before the tail current leaves tp.
Xlaunch1_n l1 c vss vss sg13_lv_nmos w=1u l=0.13u
Xlaunch1_p l1 c vdd vdd sg13_lv_pmos w=2u l=0.13u
Xlaunch2_n l2 l1 vss vss sg13_lv_nmos w=1u l=0.13u
Xlaunch2_p l2 l1 vdd vdd sg13_lv_pmos w=2u l=0.13u
Xlaunch3_n l3 l2 vss vss sg13_lv_nmos w=1u l=0.13u
Xlaunch3_p l3 l2 vdd vdd sg13_lv_pmos w=2u l=0.13u
Xlaunch4_n cd l3 vss vss sg13_lv_nmos w=2u l=0.13u
Xlaunch4_p cd l3 vdd vdd sg13_lv_pmos w=4u l=0.13u

* window end, dlb = not d
* e falls within about 50 ps of eb's mid-rail rise at every corner, so the run
* switch stops feeding the pair when the idle switch takes the tail back. A later
* e kept the pair running through eb's rise and stretched the slow pulses.
Xwindow_n dlb d vss vss sg13_lv_nmos w=2u l=0.13u
Xwindow_p dlb d vdd vdd sg13_lv_pmos w=4u l=0.13u

* e window, e = a and dlb
Xwindow_a_n x a window_mid vss sg13_lv_nmos w=6u l=0.13u
Xwindow_d_n window_mid dlb vss vss sg13_lv_nmos w=6u l=0.13u
Xwindow_a_p x a vdd vdd sg13_lv_pmos w=4u l=0.13u
Xwindow_d_p x dlb vdd vdd sg13_lv_pmos w=8u l=0.13u ; fast e fall
Xedrive_n e x vss vss sg13_lv_nmos w=12u l=0.13u
Xedrive_p e x vdd vdd sg13_lv_pmos w=12u l=0.13u ; 120u run switch gate

* eb pulse, eb = cd or d through the NOR h
* The tail current leaving tp at the fall of eb is the start kick of each pulse.
* The 290 ohm source resistor makes that fall an R C edge of 120 to 135 ps (10 to
* 90%) at every sign-off corner, so a fast corner gets no sharper kick than a slow
* one. The pull-up is an R C edge too, a wide PMOS with 200 ohm of rppd in its
* source, 127 to 185 ps over the corners against 143 to 297 ps for the weak 4u
* PMOS before it. The current still comes back to tp over one to two periods, so
* the end of the enable adds no kick whose phase would depend on the enable time.
Xpulse_c_n h cd vss vss sg13_lv_nmos w=2u l=0.13u
Xpulse_d_n h d vss vss sg13_lv_nmos w=12u l=0.13u ; fast end, h falls one gate after d
Xpulse_d_p pulse_upper d vdd vdd sg13_lv_pmos w=16u l=0.13u
Xpulse_c_p h cd pulse_upper vdd sg13_lv_pmos w=16u l=0.13u
Xbdrive_n eb h bdrive_source vss sg13_lv_nmos w=40u l=0.13u
Xbdrive_r bdrive_source vss vss rppd w=2u l=2u
Xbdrive_p eb h pull_source vdd sg13_lv_pmos w=16u l=0.13u
Xbdrive_up vdd pull_source vss rppd w=2u l=1.6u

* wire estimates
Xwire_a a vss cparasitic c=2f
Xwire_c c vss cparasitic c=2f
Xwire_gate_mid gate_mid vss cparasitic c=0.5f
Xwire_n1 n1 vss cparasitic c=1f
Xwire_n2 n2 vss cparasitic c=1f
Xwire_s2 s2 vss cparasitic c=0.5f
Xwire_s2_sense s2_sense vss cparasitic c=0.5f
Xwire_d d vss cparasitic c=2f
Xwire_l1 l1 vss cparasitic c=1f
Xwire_l2 l2 vss cparasitic c=1f
Xwire_l3 l3 vss cparasitic c=1f
Xwire_cd cd vss cparasitic c=1f
Xwire_dlb dlb vss cparasitic c=1f
Xwire_x x vss cparasitic c=1f
Xwire_window_mid window_mid vss cparasitic c=0.5f
Xwire_h h vss cparasitic c=1f
Xwire_pulse_upper pulse_upper vss cparasitic c=0.5f
Xwire_bdrive_source bdrive_source vss cparasitic c=1f
Xwire_pull_source pull_source vss cparasitic c=1f
Xwire_starve starve vss cparasitic c=2f
Xwire_local_drain local_drain vss cparasitic c=1f
Xwire_local_source local_source vss cparasitic c=0.5f
Xwire_local_bias local_bias vss cparasitic c=1f
Xwire_local_gate local_gate vss cparasitic c=1f
.ends scupl_shaper
