* SCUPL cross-coupled pair, bias and tail mirror

.subckt scupl_pair vdd vss tp tn source tail ibias bias ptat

* pair, 50 um in 5 um fingers, 0.6 mA a side, gm about 7 mS (twice the
* negative conductance of the startup bench at tt)
* Narrower than the first pair (70 um), which took nine tenths of the tank
* capacitance. This one leaves room for a real tank cap_cmim, which trims fc on
* the extracted core.
Xpair_p tp tn source vss sg13_lv_nmos w=50u l=0.13u ng=10
Xpair_n tn tp source vss sg13_lv_nmos w=50u l=0.13u ng=10

* bias input, rsil sense above the diode
* 1 kohm of the damper's material, 68 mV at the 68 uA that the supply
* compensation (SCUPL bias) leaves at tt, references the ptat branch.
* At the mirrors' 1.5 um the diode's offset falls to about a third of the
* 0.5 um diode's, which gave 1.5 to 1.6% of tail sigma at the cold corners
* (design note Tail matching). The shaper copies its current at a quarter.
Xsense ibias bias vss rsil w=0.5u l=71u
Xdiode bias bias vss vss sg13_lv_nmos w=12u l=1.5u ng=4

* temperature reference, about 37 uA at tt, set by the rsil sense drop and the
* gate difference below over 3.8 kohm of rppd
* The sense drop rises with rsil (3100 ppm/K) and the rppd hardly moves. The kit's
* corners move both resistors together, but its statistics draw them apart (the
* skew corners of the passives crossings).
* ratio at a third of the diode's current density, 2.1 against 5.7 uA per um
* at tt. The gate difference rises with temperature and lifts the hot tails
* against the cold ones, 1.14 against 1.08 from the fast corner taken cold to
* ff_hot with the densities equal.
Xratio ratio_drain ibias ratio_source vss sg13_lv_nmos w=18u l=1.5u ng=9
Xratio_r ratio_source vss vss rppd w=1u l=14.4u
* pmos mirror at four times the area, 0.8 mV of offset
Xratio_load ratio_drain ratio_drain vdd vdd sg13_lv_pmos w=8u l=1u ng=2
Xratio_copy ptat ratio_drain vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* long ptat mirror, 1.3 mV of offset
* At l = 0.5 um the copy ratio followed the drain voltage by 28% from the slow
* corner taken hot to the fast cold one, and at 1.5 um by 15%.
Xptat_diode ptat ptat vss vss sg13_lv_nmos w=6u l=1.5u ng=2

* tail, 1.21 mA idle at tt, 0.53 mA plain and 0.69 mA from the temperature reference
* Both mirrors are drawn in 3 um fingers, since each finger of the extracted core
* is a device of its own in every transistor run.
* The blend holds the pair's growth over temperature, which the hot rsil loss and
* the lower gm/ID would otherwise lower.
Xtail tail bias vss vss sg13_lv_nmos w=90u l=1.5u ng=30
Xtail_ptat tail ptat vss vss sg13_lv_nmos w=108u l=1.5u ng=36

* bias decoupling, keeps the tail switching off the mirror gates
Xbias_cap bias vss cap_cmim w=13u l=13u
Xptat_cap ptat vss cap_cmim w=13u l=13u

* The pair source floats while e is low unless something holds it, and its idle
* voltage then depends on how long the tank has rested, which moved the pulse
* amplitude by 20% along the pattern. A small bleed of the bias current sets it,
* about 18 uA from a quarter of the diode.
Xbleed source bias vss vss sg13_lv_nmos w=3u l=1.5u ng=1
.ends scupl_pair
