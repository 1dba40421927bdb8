# Pulses running across the next launching edge

The first whole-transmitter run, with an early shaper revision, gave 8 bit errors at tt. The envelope crossed 10% of its peak about 0.5 ns after the launching edge, peaked 1.65 ns after it and fell below 10% only 2.2 ns after it. Every '0' after a '1' then opened with the previous pulse's tail at 14 to 17 mV, above the 10 mV pulse threshold, and extinction read 7 dB. The cause was that revision's enable, far longer than the 0.6 ns that the core needs. The present shaper gives e about 0.61 ns wide at tt, and the tx bench reads 0 bit errors, 36.5 dB of extinction and 39.8 dB of ringing there.
