SCUPL average supply power, all ones at 500 Mb/s

.include $ROOT/design/scupl.sp
.include $ROOT/design/scupl_coil.sp
.include $ROOT/benches/package.sp

* supply through the package, metered at the chip pin
Vsupply supply 0 {vdd}
Xpackage supply pin 0 bench_package
Vmeter pin vdd 0

* 500 MHz clock, 40 ps edges, 50 ohm source
Vclock clock_source 0 pulse(0 {vdd} 0 40p 40p 0.94n 2n)
Rclock clock_source clk 50

* data held high
Vdata data_source 0 {vdd}
Rdata data_source data 50

* bias current, 100 uA with 100 kohm output resistance, metered at the pin
Ibias supply bias_source 100u
Rbias supply bias_source 100k
Vbias_meter bias_source ibias 0

Xdut vdd 0 clk data ibias outp outn scupl

* antenna port
Rantenna outp outn 100
* pad and routing, 105 fF a side, as the SCUPL datasheet estimates it under Ports
Xpad_p outp 0 cparasitic c=105f
Xpad_n outn 0 cparasitic c=105f

.save v(vdd) v(ibias) i(vmeter) i(vbias_meter)
.tran 2p 21n 0 2p

* Power is averaged over five whole clock periods after 11 ns, once the start has settled.
.control
run
let supply_power = v(vdd) * i(vmeter)
let bias_power = v(ibias) * i(vbias_meter)
meas tran supply_w avg supply_power from=11n to=21n
meas tran bias_w avg bias_power from=11n to=21n
let power_mw = (supply_w + bias_w) * 1000
print power_mw
let supply_mw = supply_w * 1000
let bias_mw = bias_w * 1000
print supply_mw bias_mw
.endc
.end
