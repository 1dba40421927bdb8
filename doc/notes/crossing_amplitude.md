# Amplitude and PSD at the temperature crossings

The sign-off corners pair cold with wcs resistors and hot with bcs resistors, so they never show the two ends of the pulse energy. Run at the crossings (`make crossings`), the first design gave 20.0 to 22.8 mVpp at slow, 1.08 V, 85 C with wcs resistors, against the specification's 40 mVpp, and a line PSD estimate of -41.14 dBm/MHz at fast, 1.32 V, -40 C with bcs resistors, against -41.3. The same design's pulses at the sign-off corners ran from 42.4 to 52.8 mVpp.

The cause was that the envelope still grows when e falls. Its peak goes roughly as the exponential of the enable time over the growth time constant, and the growth time constant follows the pair's excess conductance over the tank loss. When hot, the pair's gm/ID falls and hot wcs rsil adds loss, so the growth slows. When cold with bcs rsil, the loss is about 1.6 mS and the growth is fast. The enable time from the shaper follows process and supply (0.80 ns at the slow hot crossing, 0.48 ns at the fast cold one) but does not track this temperature effect.

## Attempts

| Attempt | Change | amplitude, slow hot wcs (mVpp) | line PSD, fast cold bcs (dBm/MHz) | Signoff corners |
|---|---|---|---|---|
| 1 | first cut with the 0.85 driver tap and the source bleed | 20.0 | -41.14 | all rows met |
| 2 | eb from a NOR2 of c and d, so eb falls one gate after e rises and stays low for most of the enable. A hot tail (330u/0.5u, gate at 0.8 of the diode voltage from an rhigh divider) beside a 190u main tail. Dampers from 9.9 to 7.5 ohm. Driver tail from 0.8 to 0.46 mA | 41.3 | -41.46 | all rows met, power 2.67 mW |

Attempt 2 came out of a series of tries on copies of the design, of which these did not help. A driver that clips at 0.6 mA did not clip hard, because its tail-side capacitance supplies the current at 8 GHz. Shorter dampers alone raised the slow hot crossing but pushed ss_cold to 70 to 75 mVpp and -38.1 dBm/MHz. A wider starving device barely moved e at ss, because its own drain capacitance grows with its current. A PMOS quench across the tank, gated by e, narrowed the ss pulses but cut the fast cold width to 0.41 to 0.55 ns.

Both crossings are own rows of the signoff configuration (amplitude_hot_wcs, line_psd_cold_bcs), now met. Their margins are small (1.3 mV and 0.16 dB), and the start amplitude depends on the launch overlap against the 123 ps period, since the tank already rings by about 30 mV when e rises. An eb pull-down of 4u instead of 8u moved ff_hot from 41 to 51 to 53 mVpp but dropped the fast cold crossing to 37.8 mVpp. Setting that overlap near one period at every corner, or removing the ringing at the e rise, is the next step. The figures come from the tx bench in `signoff run` and `make crossings` for attempt 2, and from the same bench for attempt 1 before it was replaced.
