# Pulse amplitude drifting along the pattern

The first tt run of the whole transmitter gave pulses from 25.7 to 31.2 mVpp, with the first pulse the smallest and the rest shrinking along the pattern. Probing the core showed that the common source of the cross-coupled pair floats while e is low. It sat at 1.14 V before the first pulse, where the operating point left it, and at 0.83 to 0.88 V before the others, depending on how long the tank had rested. A higher source delays the pair's turn-on and shortens the growth.

A PMOS keeper that parked the source at vdd in idle made it worse (pulses below 10 mV), because the source then has to fall the whole way before the pair conducts. The fix is a small bleed of the bias current, a 2u/0.5u NMOS from the source to vss (about 8 uA), which holds the source at a fixed voltage just below the pair's threshold in every idle slot. After the fix the spread at ff_hot fell from 28.4 to 33.1 mVpp to 34.6 to 35.9 mVpp. The runs were whole-transmitter transients at tt, ss_cold and ff_hot on the schematic.
