SCUPL transmitter, short pattern 0101011001 at 500 Mb/s

* The tx deck's first ten bits, so each pulse here is its pulse there. The
* pulses keep drifting after these ten bits, so this deck does not see the
* full pattern's weakest pulse at the slow corners.

.include $ROOT/design/scupl.sp
.include $ROOT/design/scupl_coil.sp
.include $ROOT/benches/package.sp

* supply through the package
Vsupply supply 0 {vdd}
Xpackage supply vdd 0 bench_package

* 500 MHz clock, 40 ps edges, 50 ohm source, falling edges at 1, 3, ... 21 ns
Vclock clock_source 0 pulse(0 {vdd} 0 40p 40p 0.94n 2n)
Rclock clock_source clk 50

* NRZ data, changing in the middle of each low clock phase, low after the last bit
Vdata data_source 0 pwl(0 0 1.48n 0 1.52n {vdd} 3.48n {vdd} 3.52n 0 5.48n 0 5.52n {vdd} 7.48n {vdd} 7.52n 0
+ 9.48n 0 9.52n {vdd} 13.48n {vdd} 13.52n 0 17.48n 0 17.52n {vdd} 19.48n {vdd} 19.52n 0)
Rdata data_source data 50

* bias current, 100 uA with 100 kohm output resistance
Ibias supply ibias 100u
Rbias supply ibias 100k

Xdut vdd 0 clk data ibias outp outn scupl

* antenna port
Rantenna outp outn 100
* pad and routing, 105 fF a side, as the SCUPL datasheet estimates it under Ports
Xpad_p outp 0 cparasitic c=105f
Xpad_n outn 0 cparasitic c=105f

.save v(outp) v(outn) v(clk) v(data) v(xdut.xcore.tail)
.tran 1p 22n 0 2p

.control
run
meas tran tail_min_v min v(xdut.xcore.tail) from=1n to=22n
linearize v(outp) v(outn) v(clk) v(data)
set wr_singlescale
set wr_vecnames
wrdata port.txt v(outp) v(outn) v(clk) v(data)
.endc
.end
