# Port amplitude below the specification

With a 23 fF tap on 17 fF of driver gate (ratio 0.57) the weakest pulse was 28 mVpp at tt, below the specification's 40 mVpp, although the tank swung 330 to 400 mV differential. The driver pair works into about 44 ohm (400 ohm in parallel with half the antenna), so its voltage gain is small, and more driver current would break the power budget (2.87 mW against 3 mW).

The tap was raised to 97 fF (8 um square cap_cmim), a ratio of 0.85. This lifted the pulses by 1.5 times, to 42.4 to 52.8 mVpp at tt, with the line PSD estimate at -43.9 dBm/MHz at tt and -42.2 dBm/MHz at ss_cold. The larger series tap adds about 5 fF to each tank node, which moved fc at tt from 7.93 to 7.84 GHz. The figures come from the tx bench at the three sign-off corners on the schematic.
