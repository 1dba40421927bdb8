* SCUPL tank capacitor and series dampers

* One differential cap_cmim holds the tank capacitance, so the differential mode
* closes locally and does not return through vss, which carries the tail and
* driver currents. It also needs a quarter of the area of grounded caps.
.subckt scupl_tank lp ln tp tn vss

* series dampers, 9.9 ohm each with contacts, 4 um wide for the 1.2 mA idle current
Xdamper_p lp tp vss rsil w=4u l=4.4u
Xdamper_n ln tn vss rsil w=4u l=4.4u

* tank capacitor, 13 fF differential
* The pair, switches, tap and wires already give about 260 fF a node, so this cap
* only trims fc to 8.0 GHz at tt.
Xcap tp tn cap_cmim w=2.9u l=2.9u
.ends scupl_tank
