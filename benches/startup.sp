SCUPL core start-up margin, AC with the pair on and off

.include $ROOT/design/scupl_coil.sp

Vsupply vdd 0 {vdd}

* Each copy has the coil feed wires of the top and the port pads.

* pair on, e high and eb low through 100 ohm
Ve_on e_on_source 0 {vdd}
Re_on e_on_source e_on 100
Veb_on eb_on_source 0 0
Reb_on eb_on_source eb_on 100
Ibias_on vdd ibias_on 100u
Rbias_on vdd ibias_on 100k
Xon vdd 0 e_on eb_on ibias_on lp_on ln_on outp_on outn_on scupl_core
Xcoil_on vdd lp_on ln_on scupl_coil
Xfeed_lp_on lp_on 0 cparasitic c=10f
Xfeed_ln_on ln_on 0 cparasitic c=10f
Rantenna_on outp_on outn_on 100
Xpad_p_on outp_on 0 cparasitic c=105f
Xpad_n_on outn_on 0 cparasitic c=105f

* pair off, e low and eb high, the idle state
Ve_off e_off_source 0 0
Re_off e_off_source e_off 100
Veb_off eb_off_source 0 {vdd}
Reb_off eb_off_source eb_off 100
Ibias_off vdd ibias_off 100u
Rbias_off vdd ibias_off 100k
Xoff vdd 0 e_off eb_off ibias_off lp_off ln_off outp_off outn_off scupl_core
Xcoil_off vdd lp_off ln_off scupl_coil
Xfeed_lp_off lp_off 0 cparasitic c=10f
Xfeed_ln_off ln_off 0 cparasitic c=10f
Rantenna_off outp_off outn_off 100
Xpad_p_off outp_off 0 cparasitic c=105f
Xpad_n_off outn_off 0 cparasitic c=105f

* differential test current into the tank nodes
Iprobe_on xon.tn xon.tp dc 0 ac 1
Iprobe_off xoff.tn xoff.tp dc 0 ac 1

.ac lin 2001 6g 10g

* Both conductances are taken at the resonance of the running pair, where
* the imaginary part of its admittance crosses zero.
.control
run
let y_on = 1 / (v(xon.tp) - v(xon.tn))
let y_off = 1 / (v(xoff.tp) - v(xoff.tn))
let b_on = imag(y_on)
let g_on = real(y_on)
let g_off = real(y_off)
meas ac resonance when b_on=0 cross=1
meas ac conductance_on find g_on at=resonance
meas ac conductance_off find g_off at=resonance
let margin = (conductance_off - conductance_on) / conductance_off
let resonance_ghz = resonance / 1e9
let loss_ms = conductance_off * 1000
let negative_ms = (conductance_off - conductance_on) * 1000
print margin resonance_ghz loss_ms negative_ms
.endc
.end
