* SCUPL output driver

.subckt scupl_driver vdd vss tp tn bias ptat outp outn

* capacitive tap, 106 fF against 15 fF of gate and wire, tap ratio 0.87
Xtap_p tp gate_p cap_cmim w=8.4u l=8.4u
Xtap_n tn gate_n cap_cmim w=8.4u l=8.4u

* gate bias to vdd, the tank's DC level, 19 kohm for a corner near 110 MHz
Xbias_p vdd gate_p vss rppd w=0.5u l=38u
Xbias_n vdd gate_n vss rppd w=0.5u l=38u

* driver pair, 0.16 mA a side, gm about 2.1 mS
Xdrive_p outn gate_p source vss sg13_lv_nmos w=12u l=0.13u ng=6
Xdrive_n outp gate_n source vss sg13_lv_nmos w=12u l=0.13u ng=6

* drain loads, 400 ohm, 64 mV of drop
Xload_p vdd outp vss rppd w=2u l=2.8u
Xload_n vdd outn vss rppd w=2u l=2.8u

* driver tail, plain and temperature parts like the pair tail, 0.40 mA at tt
* The port amplitude follows this current. It takes a larger share of the tail
* current than before, because the driver lifts the slow hot amplitude more than
* the fast cold spectral line, while the pair lifts both alike. The split puts
* the least mismatch sample at the slow corner taken hot and the highest line of
* the fast cold one about equally inside their own targets.
Xtail source bias vss vss sg13_lv_nmos w=33u l=1.5u ng=11
Xtail_ptat source ptat vss vss sg13_lv_nmos w=33u l=1.5u ng=11

.ends scupl_driver
