SCUPL core alone, held on to its top and quenched, for the model's decay

.include $ROOT/design/scupl_coil.sp
.include $ROOT/benches/package.sp

* supply through the package, with the top's decoupling
Vsupply supply 0 {vdd}
Xpackage supply vdd 0 bench_package
Xdecap1 vdd 0 cap_cmim w=25u l=25u
Xdecap2 vdd 0 cap_cmim w=25u l=25u
Xdecap3 vdd 0 cap_cmim w=25u l=25u
Xdecap4 vdd 0 cap_cmim w=25u l=25u

* Steering gates with the shaper's edges at the same corner. The model bench
* reads them from the shaper run and sets e_rise, e_fall, eb_fall, eb_rise
* (10 to 90%), lead (e up to eb down, at mid-rail) and trail (eb at 90% to e
* down) as parameters, so a deck run without them stops. Ramps are 10 to 90%
* over 0.8 of their length. eb stays low for 2 ns, so the ring reaches its
* top, and then rises and quenches it as the shaper does.
.param hold=2n
.param e_start=0.5n
.param e_ramp={e_rise/0.8}
.param e_fall_ramp={e_fall/0.8}
.param eb_fall_ramp={eb_fall/0.8}
.param eb_rise_ramp={eb_rise/0.8}
.param eb_fall_start={e_start+e_ramp/2+lead-eb_fall_ramp/2}
.param eb_rise_start={eb_fall_start+eb_fall_ramp+hold}
.param e_fall_start={eb_rise_start+0.9*eb_rise_ramp+trail-e_fall_ramp/2}
Ve e_source 0 pwl(0 0 {e_start} 0 {e_start+e_ramp} {vdd} {e_fall_start} {vdd} {e_fall_start+e_fall_ramp} 0)
Re e_source e 100
Veb eb_source 0 pwl(0 {vdd} {eb_fall_start} {vdd} {eb_fall_start+eb_fall_ramp} 0
+ {eb_rise_start} 0 {eb_rise_start+eb_rise_ramp} {vdd})
Reb eb_source eb 100

* bias current, 100 uA with 100 kohm output resistance
Ibias supply ibias 100u
Rbias supply ibias 100k

Xcore vdd 0 e eb ibias lp ln outp outn scupl_core
Xcoil vdd lp ln scupl_coil

* shaper to core routing and coil feed, as the top
Xwire_e e 0 cparasitic c=6f
Xwire_eb eb 0 cparasitic c=6f
Xfeed_lp lp 0 cparasitic c=10f
Xfeed_ln ln 0 cparasitic c=10f

* antenna port with its pads
Rantenna outp outn 100
Xpad_p outp 0 cparasitic c=105f
Xpad_n outn 0 cparasitic c=105f

.save v(outp) v(outn) v(eb)
.tran 1p 5n 0 2p

.control
run
linearize v(outp) v(outn) v(eb)
set wr_singlescale
set wr_vecnames
wrdata core.txt v(outp) v(outn) v(eb)
.endc
.end
