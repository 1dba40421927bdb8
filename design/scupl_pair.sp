* SCUPL cross-coupled pair, bias diode and tail mirror

.subckt scupl_pair tp tn source tail ibias vss

* pair, 70 um in 2 um fingers, gm 7.5 mS at 0.58 mA (gm/ID 12.8) at tt,
* 7.4 mS at ss -40 C and 7.7 mS at ff 85 C, Cgg about 85 fF each
* A pair wide enough for gm/ID 15 at 0.5 mA (115 um) would hold 8 GHz only with no
* tank capacitor at all, because the pair already takes most of the 290 fF a node.
Xpair_p tp tn source vss sg13_lv_nmos w=70u l=0.13u ng=35
Xpair_n tn tp source vss sg13_lv_nmos w=70u l=0.13u ng=35

* bias diode, 100 uA at 4.2 uA/um, gm/ID 13, Vdsat 0.12 V at ss -40 C
Xdiode ibias ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=12

* tail, ten diode units
* It gives 1.16 mA at tt, since the bias source's 100 kohm adds 8 uA and the tail
* drain sits 0.13 V above the diode. At ff 85 C the same effect gives 1.33 mA.
Xtail tail ibias vss vss sg13_lv_nmos w=240u l=0.5u ng=120
* The pair source floats while e is low unless something holds it, and its idle
* voltage then depends on how long the tank has rested, which moved the pulse
* amplitude by 20% along the pattern. A small bleed of the bias current sets it.
Xbleed source ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
.ends scupl_pair
