* SCUPL cross-coupled pair, bias and tail mirror

.subckt scupl_pair vdd vss tp tn source tail ibias bias ptat

* pair, 50 um in 2 um fingers, 0.6 mA a side, gm about 7 mS (twice the
* negative conductance of the startup bench at tt)
* Narrower than the first pair (70 um), which took nine tenths of the tank
* capacitance. This one leaves room for a real tank cap_cmim, which trims fc on
* the extracted core.
Xpair_p tp tn source vss sg13_lv_nmos w=50u l=0.13u ng=25
Xpair_n tn tp source vss sg13_lv_nmos w=50u l=0.13u ng=25

* bias input, rsil sense above the diode
* 1 kohm of the damper's material, 62 mV at the 62 uA that the supply
* compensation (SCUPL bias) leaves at tt, references the ptat branch.
* The diode's gate voltage also biases the shaper's starved stage, so its size
* stays. Its offset is the largest term left in the tail sigma, 1.0% at the slow
* corner taken hot and 1.5 to 1.6% at the cold corners (design note Tail matching).
Xsense ibias bias vss rsil w=0.5u l=71u
Xdiode bias bias vss vss sg13_lv_nmos w=12u l=0.5u ng=6

* temperature reference, about 33 uA at tt, set by the rsil sense over 1.9 kohm
* of rppd
* The sense drop rises with rsil (3100 ppm/K) and the rppd hardly moves. The kit's
* corners move both resistors together, but its statistics draw them apart (the
* skew corners of the passives crossings).
* ratio at the diode's current per finger, 11 against 11.5 uA at tt, so the two
* gate voltages cancel (within 3 mV at tt, -20 to +9 mV over the corners)
Xratio ratio_drain ibias ratio_source vss sg13_lv_nmos w=6u l=0.5u ng=3
Xratio_r ratio_source vss vss rppd w=1u l=7.2u
* pmos mirror at four times the area, 0.8 mV of offset
Xratio_load ratio_drain ratio_drain vdd vdd sg13_lv_pmos w=8u l=1u ng=2
Xratio_copy ptat ratio_drain vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* long ptat mirror, 1.3 mV of offset
* At l = 0.5 um the copy ratio followed the drain voltage, from 19.9 at the slow
* corner taken hot to 25.5 at the fast cold one. At 1.5 um it runs from 18.0 to
* 20.7, which lowers the fast cold pulse against the slow hot one.
Xptat_diode ptat ptat vss vss sg13_lv_nmos w=6u l=1.5u ng=3

* tail, 1.21 mA idle at tt, 0.57 mA plain and 0.64 mA from the temperature reference
* The blend holds the pair's growth over temperature, which the hot rsil loss and
* the lower gm/ID would otherwise lower.
Xtail tail bias vss vss sg13_lv_nmos w=92u l=0.5u ng=46
Xtail_ptat tail ptat vss vss sg13_lv_nmos w=112u l=1.5u ng=56

* bias decoupling, keeps the tail switching off the mirror gates
Xbias_cap bias vss cap_cmim w=13u l=13u
Xptat_cap ptat vss cap_cmim w=13u l=13u

* The pair source floats while e is low unless something holds it, and its idle
* voltage then depends on how long the tank has rested, which moved the pulse
* amplitude by 20% along the pattern. A small bleed of the bias current sets it,
* about 8 uA from a twelfth of the diode.
Xbleed source bias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
.ends scupl_pair
