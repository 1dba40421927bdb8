* SCUPL cross-coupled pair, bias and tail mirror

.subckt scupl_pair vdd vss tp tn source tail ibias bias ptat

* pair, 50 um in 2 um fingers, 0.7 mA a side, gm about 7.4 mS (twice the
* negative conductance of the startup bench at tt)
* Narrower than the first pair (70 um), which took nine tenths of the tank
* capacitance. This one leaves room for a real tank cap_cmim, which trims fc on
* the extracted core.
Xpair_p tp tn source vss sg13_lv_nmos w=50u l=0.13u ng=25
Xpair_n tn tp source vss sg13_lv_nmos w=50u l=0.13u ng=25

* bias input, rsil sense above the diode
* 1 kohm of the damper's material, 62 mV at the 62 uA that the supply
* compensation (SCUPL bias) leaves at tt, references the ptat branch.
* The diode is half its first width, so the tails keep their currents at tt.
Xsense ibias bias vss rsil w=0.5u l=71u
Xdiode bias bias vss vss sg13_lv_nmos w=12u l=0.5u ng=6

* temperature reference, about 23 uA at tt, set by the rsil sense over 4 kohm of
* rppd and the difference of two gate voltages
* The sense drop rises with rsil (3100 ppm/K) and the rppd hardly moves, so this
* current rises by about 2000 ppm/K. The kit's corners move both resistors
* together, but its statistics draw them apart (the skew corners of the passives
* crossings). Since the diode was halved it runs at 5 to 6 uA/um against 3 to
* 4.5 uA/um here, so the two gate voltages no longer cancel, and 13 to 30 mV of
* their difference stands against a sense drop of 40 to 100 mV.
Xratio ratio_drain ibias ratio_source vss sg13_lv_nmos w=6u l=0.5u ng=3
Xratio_r ratio_source vss vss rppd w=1u l=15u
Xratio_load ratio_drain ratio_drain vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
Xratio_copy ptat ratio_drain vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
Xptat_diode ptat ptat vss vss sg13_lv_nmos w=6u l=0.5u ng=3

* tail, half plain and half from the temperature reference, 1.2 mA idle at tt
* The half and half blend rises by about 1000 ppm/K, which holds the pair's growth
* and the driver's gain over temperature.
Xtail tail bias vss vss sg13_lv_nmos w=128u l=0.5u ng=64
Xtail_ptat tail ptat vss vss sg13_lv_nmos w=120u l=0.5u ng=60

* bias decoupling, keeps the tail switching off the mirror gates
Xbias_cap bias vss cap_cmim w=13u l=13u
Xptat_cap ptat vss cap_cmim w=13u l=13u

* The pair source floats while e is low unless something holds it, and its idle
* voltage then depends on how long the tank has rested, which moved the pulse
* amplitude by 20% along the pattern. A small bleed of the bias current sets it,
* about 8 uA from a twelfth of the diode.
Xbleed source bias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
.ends scupl_pair
