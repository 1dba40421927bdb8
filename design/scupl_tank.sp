* SCUPL tank capacitor and series dampers

* One differential cap_cmim holds the tank capacitance, so the differential mode
* closes locally and does not return through vss, which carries the tail and
* driver currents. It also needs a quarter of the area of grounded caps.
.subckt scupl_tank lp ln tp tn vss

* series dampers, about 4 ohm each with the model's contact ends
* 4 um wide for 1.7 mA idle at ff 85 C. With the coil's 5.4 ohm the decay time is
* near 0.2 ns, which sets most of the 10% width. Less rsil in the loop also moves
* the loss less over the resistor corners, and the same tail reaches more swing.
Xdamper_p lp tp vss rsil w=4u l=1u
Xdamper_n ln tn vss rsil w=4u l=1u

* tank capacitor, 25 fF differential, the trim of fc on the extracted core
Xcap tp tn cap_cmim w=3.98u l=3.98u
.ends scupl_tank
