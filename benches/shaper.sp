SCUPL shaper, enable time, launch delay and steering window

.include $ROOT/design/scupl_bias.sp

* steering switch gates of the core, run switch on e and idle switch on eb,
* with 40 um of wire each
.subckt switch_load e eb vss
Vchannel channel vss 0.45
Xswitch_e channel e channel vss sg13_lv_nmos w=120u l=0.13u ng=24
Xswitch_eb channel eb channel vss sg13_lv_nmos w=60u l=0.13u ng=12
Xwire_e e vss cparasitic c=6f
Xwire_eb eb vss cparasitic c=6f
.ends switch_load

* bias input like the core's, supply compensation, rsil sense over the diode,
* 100 uA with 100 kohm output resistance
.subckt bias_standin supply ibias vss
Ibias supply ibias 100u
Rbias supply ibias 100k
Xcompensation supply vss ibias scupl_bias
Xsense ibias bias vss rsil w=0.5u l=71u
Xdiode bias bias vss vss sg13_lv_nmos w=12u l=1.5u ng=4
.ends bias_standin

.param supply_level={vdd}
.csparam mid={supply_level/2}
.csparam low={supply_level/10}
.csparam high={supply_level*9/10}

Vsupply supply 0 {vdd}
Vmeter supply vdd 0
Vmeter_ones supply vdd_ones 0

* 500 MHz clock, 40 ps edges, 50 ohm source, falling edges at 1, 3, ... 19 ns
Vclock clock_source 0 pulse(0 {vdd} 0 40p 40p 0.94n 2n)
Rclock clock_source clk 50
Rclock_ones clock_source clk_ones 50

* bits 0 1 0 1 1 0 1 1 1 0, changing in the middle of each low clock phase
Vdata data_source 0 pwl(0 0 1.48n 0 1.52n {vdd} 3.48n {vdd} 3.52n 0 5.48n 0 5.52n {vdd}
+ 9.48n {vdd} 9.52n 0 11.48n 0 11.52n {vdd} 17.48n {vdd} 17.52n 0)
Rdata data_source data 50

* all ones for the supply current
Vdata_ones data_ones_source 0 {vdd}
Rdata_ones data_ones_source data_ones 50

Xbias supply ibias 0 bias_standin
Xdut vdd 0 ibias clk data e eb scupl_shaper
Xload e eb 0 switch_load

Xbias_ones supply ibias_ones 0 bias_standin
Xdut_ones vdd_ones 0 ibias_ones clk_ones data_ones e_ones eb_ones scupl_shaper
Xload_ones e_ones eb_ones 0 switch_load

.save v(clk) v(e) v(eb) i(vmeter_ones)
.tran 1p 21n 0 1p

.control
run
compose bits values 0 1 0 1 1 0 1 1 1 0
let zero_pulses = 0
let slot = 0
while slot < 10
  let start = 1e-9 + 2e-9 * slot
  let stop = start + 2e-9
  let window = start - 0.2e-9
  let bit = bits[slot]
  if bit > 0.5
    * unlet first, because a failed meas keeps the value from the slot before
    unlet launch width lead trail eb_fall eb_rise e_rise e_fall
    meas tran launch trig v(clk) val=$&mid fall=1 td=$&window targ v(eb) val=$&mid fall=1 td=$&window
    meas tran width trig v(eb) val=$&mid fall=1 td=$&window targ v(eb) val=$&mid rise=1 td=$&window
    meas tran lead trig v(e) val=$&mid rise=1 td=$&window targ v(eb) val=$&mid fall=1 td=$&window
    meas tran trail trig v(eb) val=$&high rise=1 td=$&window targ v(e) val=$&mid fall=1 td=$&window
    meas tran eb_fall trig v(eb) val=$&high fall=1 td=$&window targ v(eb) val=$&low fall=1 td=$&window
    meas tran eb_rise trig v(eb) val=$&low rise=1 td=$&window targ v(eb) val=$&high rise=1 td=$&window
    meas tran e_rise trig v(e) val=$&low rise=1 td=$&window targ v(e) val=$&high rise=1 td=$&window
    meas tran e_fall trig v(e) val=$&high fall=1 td=$&window targ v(e) val=$&low fall=1 td=$&window
    let t_en_ns = width * 1e9
    let launch_ps = launch * 1e12
    let lead_ps = lead * 1e12
    let trail_ps = trail * 1e12
    print t_en_ns launch_ps lead_ps trail_ps
    let eb_fall_ps = eb_fall * 1e12
    let eb_rise_ps = eb_rise * 1e12
    let e_rise_ps = e_rise * 1e12
    let e_fall_ps = e_fall * 1e12
    print eb_fall_ps eb_rise_ps e_rise_ps e_fall_ps
  else
    unlet e_peak eb_least
    meas tran e_peak max v(e) from=$&start to=$&stop
    meas tran eb_least min v(eb) from=$&start to=$&stop
    if e_peak > $&mid
      let zero_pulses = zero_pulses + 1
    end
    if eb_least < $&mid
      let zero_pulses = zero_pulses + 1
    end
  end
  let slot = slot + 1
end
print zero_pulses

* supply current over four whole periods of all ones
meas tran supply_a avg i(vmeter_ones) from=11n to=19n
let supply_ua = supply_a * 1e6
print supply_ua
.endc
.end
