# Enable time moving from pulse to pulse

With a 96 fF cap on the shaper's local starving bias, the gate-to-drain coupling of the starving device kicked the bias node by 37 mV at each edge, so t_en changed from pulse to pulse. The cap was raised to 0.94 pF behind a 10 kohm rppd, which brought the ripple near 10 mV and holds t_en within 1 to 2% along the pattern. Note that the filter settles over about 10 ns, so t_en still creeps by about 10 ps across the 52 ns pattern. A 2 kohm filter settles faster but made t_en depend on the previous bits, and widened the amplitude spread at tt from 28 to 36 mVpp to 26 to 32 mVpp, so it was not kept.
