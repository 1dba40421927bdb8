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

* Steering gates with the shaper's edges from the SCUPL datasheet, Shaper
* timing, at tt. Ramps are 10 to 90% over 0.8. e rises in 90 ps and leads
* eb's fall by 0.23 ns, eb falls in 130 ps and stays below mid-rail for 2 ns,
* so the ring reaches its top. eb rises in 210 ps, and e falls 0.13 ns before
* eb reaches 90%, as in the shaper.
Ve e_source 0 pwl(0 0 0.5n 0 0.6125n {vdd} 2.7n {vdd} 2.8125n 0)
Re e_source e 100
Veb eb_source 0 pwl(0 {vdd} 0.7n {vdd} 0.8625n 0 2.6525n 0 2.915n {vdd})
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
