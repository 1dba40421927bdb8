# Amplitude and PSD at the temperature crossings

The sign-off corners pair cold with wcs resistors and hot with bcs resistors, so they never show the two ends of the pulse energy. Run at the crossings (`make crossings`), the design gives 20.0 to 22.8 mVpp at slow, 1.08 V, 85 C with wcs resistors, against the specification's 40 mVpp, and a line PSD estimate of -41.14 dBm/MHz at fast, 1.32 V, -40 C with bcs resistors, against -41.3. The same pulses at the sign-off corners run from 42.4 to 52.8 mVpp.

The cause is that the envelope still grows when e falls. Its peak goes roughly as the exponential of the enable time over the growth time constant, and the growth time constant follows the pair's excess conductance over the tank loss. When hot, the pair's gm/ID falls and hot wcs rsil adds loss, so the growth slows. When cold with bcs rsil, the loss is about 1.6 mS and the growth is fast. The enable time from the shaper follows process and supply (0.80 ns at the slow hot crossing, 0.48 ns at the fast cold one) but does not track this temperature effect.

## Attempts

| Attempt | Change | amplitude, slow hot wcs (mVpp) | line PSD, fast cold bcs (dBm/MHz) | Signoff corners |
|---|---|---|---|---|
| 1 | first cut with the 0.85 driver tap and the source bleed | 20.0 | -41.14 | all rows met |

Both crossings are own rows of the signoff configuration (amplitude_hot_wcs, line_psd_cold_bcs) and stay open until an attempt closes them.
