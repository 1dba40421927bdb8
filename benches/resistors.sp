SCUPL tail reference resistors at the corner

Vsupply vdd 0 {vdd}

* the pair's rsil sense at the bias diode's current, the rppd ratio resistor at
* the reference branch current, both at tt
Isense vdd sense 68u
Xsense sense 0 0 rsil w=0.5u l=71u
Iratio vdd ratio 37u
Xratio ratio 0 0 rppd w=1u l=14.4u

.control
op
let rsil_ohm = v(sense) / 68u
let rppd_ohm = v(ratio) / 37u
let rsil_over_rppd = rsil_ohm / rppd_ohm
print rsil_ohm rppd_ohm rsil_over_rppd
.endc
.end
