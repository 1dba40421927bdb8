SCUPL idle tail currents of the pair and the driver

.include $ROOT/design/scupl_coil.sp

Vsupply vdd 0 {vdd}

* idle, e low and eb high through 100 ohm
Ve e_source 0 0
Re e_source e 100
Veb eb_source 0 {vdd}
Reb eb_source eb 100

* bias current, 100 uA with 100 kohm output resistance
Ibias vdd ibias 100u
Rbias vdd ibias 100k

Xcore vdd 0 e eb ibias lp ln outp outn scupl_core
Xcoil vdd lp ln scupl_coil
Xfeed_lp lp 0 cparasitic c=10f
Xfeed_ln ln 0 cparasitic c=10f

* Both ports are held at vdd, so the drain loads carry nothing and the whole
* driver tail flows in through these meters.
Vport_p vdd outp 0
Vport_n vdd outn 0

.save v(lp) v(ln) v(xcoil.midp) v(xcoil.midn) i(vport_p) i(vport_n)
.tran 10p 6n 0 20p

* The idle current leaves tp, so the p coil half carries the tail and about half
* of the bleed, and the n half the rest of the bleed.
.control
run
let coil_p = (v(xcoil.midp) - v(lp)) / 5.385
let coil_n = (v(xcoil.midn) - v(ln)) / 5.385
let pair = coil_p - coil_n
let driver = i(vport_p) + i(vport_n)
meas tran pair_a avg pair from=4n to=6n
meas tran driver_a avg driver from=4n to=6n
let pair_tail_ma = pair_a * 1000
let driver_tail_ma = driver_a * 1000
print pair_tail_ma driver_tail_ma
.endc
.end
