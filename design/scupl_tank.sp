* SCUPL tank capacitor and series dampers

* One differential cap_cmim holds the tank capacitance, so the differential mode
* closes locally and does not return through vss, which carries the tail and
* driver currents. It also needs a quarter of the area of grounded caps.
.subckt scupl_tank lp ln tp tn vss

* series dampers, about 6 ohm each with the model's contact ends
* 4 um wide for 1.7 mA idle at ff 85 C. With the coil's 5.4 ohm the decay time is
* near 0.17 ns, which sets most of the 10% width.
Xdamper_p lp tp vss rsil w=4u l=2.16u
Xdamper_n ln tn vss rsil w=4u l=2.16u

* tank capacitor, 31 fF differential, the trim of fc on the extracted core
Xcap tp tn cap_cmim w=4.5u l=4.5u
.ends scupl_tank
