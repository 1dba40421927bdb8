SCUPL transmitter, 80-bit stream with long runs at 500 Mb/s

.include $ROOT/design/scupl.sp
.include $ROOT/design/scupl_coil.sp
.include $ROOT/benches/package.sp

* supply through the package
Vsupply supply 0 {vdd}
Xpackage supply vdd 0 bench_package

* 500 MHz clock, 60 ps edges, 50 ohm source, falling edges at 1.03, 3.03, ... 161.03 ns
Vclock clock_source 0 pulse(0 {vdd} 0 60p 60p 0.94n 2n)
Rclock clock_source clk 50

* NRZ data, 60 ps edges, changing 0.2 ns after each falling clock edge, low after the last bit
* 00000010000011000010011111111111101000111100100010110010000000000111101010011111
* The bits are segments of PRBS7 (x^7 + x^6 + 1) around an inserted run of twelve
* ones (slots 21 to 32) and one of ten zeros (slots 55 to 64).
Vdata data_source 0 pwl(0 0 11.20n 0 11.26n {vdd} 13.20n {vdd} 13.26n 0 23.20n 0 23.26n {vdd}
+ 27.20n {vdd} 27.26n 0 35.20n 0 35.26n {vdd} 37.20n {vdd} 37.26n 0 41.20n 0 41.26n {vdd}
+ 65.20n {vdd} 65.26n 0 67.20n 0 67.26n {vdd} 69.20n {vdd} 69.26n 0 75.20n 0 75.26n {vdd}
+ 83.20n {vdd} 83.26n 0 87.20n 0 87.26n {vdd} 89.20n {vdd} 89.26n 0 95.20n 0 95.26n {vdd}
+ 97.20n {vdd} 97.26n 0 99.20n 0 99.26n {vdd} 103.20n {vdd} 103.26n 0 107.20n 0 107.26n {vdd}
+ 109.20n {vdd} 109.26n 0 129.20n 0 129.26n {vdd} 137.20n {vdd} 137.26n 0 139.20n 0 139.26n {vdd}
+ 141.20n {vdd} 141.26n 0 143.20n 0 143.26n {vdd} 145.20n {vdd} 145.26n 0 149.20n 0 149.26n {vdd}
+ 159.20n {vdd} 159.26n 0)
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

.save v(outp) v(outn) v(clk) v(data)
.tran 1p 162n 0 2p

.control
run
linearize v(outp) v(outn) v(clk) v(data)
set wr_singlescale
set wr_vecnames
wrdata port.txt v(outp) v(outn) v(clk) v(data)
.endc
.end
