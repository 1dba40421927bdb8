* SCUPL tank capacitor and series dampers

* One differential cap_cmim holds the tank capacitance, so the differential mode
* closes locally and does not return through vss, which carries the tail and
* driver currents. It also needs a quarter of the area of grounded caps.
.subckt scupl_tank lp ln tp tn vss

* series dampers, about 7.5 ohm each with contacts, 4 um wide for 1.9 mA idle at ff 85 C
* rsil moves by 3100 ppm/K and 14% with its corner while the coil's 5.4 ohm holds,
* so a shorter damper leaves less of the loss to drift and the growth rate falls
* less hot.
Xdamper_p lp tp vss rsil w=4u l=3u
Xdamper_n ln tn vss rsil w=4u l=3u

* tank capacitor, 13 fF differential
* The pair, switches, tap and wires already give about 260 fF a node, so this cap
* only trims fc to 8.3 GHz at tt.
Xcap tp tn cap_cmim w=2.9u l=2.9u
.ends scupl_tank
