* SCUPL cross-coupled pair, bias diode and tail mirror

.subckt scupl_pair tp tn source tail ibias vss

* pair, 70 um in 2 um fingers, gm about 8 mS at 0.67 mA at tt, Cgg about 85 fF each
* A pair wide enough for gm/ID 15 at 0.5 mA (115 um) would hold 8 GHz only with no
* tank capacitor at all, because the pair already takes most of the 290 fF a node.
Xpair_p tp tn source vss sg13_lv_nmos w=70u l=0.13u ng=35
Xpair_n tn tp source vss sg13_lv_nmos w=70u l=0.13u ng=35

* bias diode, 100 uA at 4.2 uA/um, gm/ID 13, Vdsat 0.12 V at ss -40 C
Xdiode ibias ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=12

* main tail, 7.9 diode units, 0.9 mA at tt
* The bias source's 100 kohm adds 8 uA and the tail drain sits above the diode, so
* it gives a little more than the ratio.
Xtail tail ibias vss vss sg13_lv_nmos w=190u l=0.5u ng=95

* hot tail, 0.45 mA at tt
* Its gate sits at 0.8 of the diode voltage, in moderate inversion, so its current
* rises with temperature, 0.19 mA at ss -40 C and 0.74 mA at ff 85 C. The pair's
* gm and the start kick then fall less hot, where the envelope grew too slowly.
Xtail_hot tail hot_gate vss vss sg13_lv_nmos w=330u l=0.5u ng=165

* hot tail gate divider, 40 kohm over 160 kohm, 2 uA
* Both halves are rhigh, so the ratio holds over temperature and corner.
Xdivider_top ibias hot_gate vss rhigh w=0.5u l=14.7u
Xdivider_bottom hot_gate vss vss rhigh w=0.5u l=58.8u
Xhot_cap hot_gate vss cap_cmim w=10u l=10u ; keeps tail kicks off the divider

* The pair source floats while e is low unless something holds it, and its idle
* voltage then depends on how long the tank has rested, which moved the pulse
* amplitude by 20% along the pattern. A small bleed of the bias current sets it,
* about 8 uA from a twelfth of the diode.
Xbleed source ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
.ends scupl_pair
