# Enable time moving from pulse to pulse

With a 96 fF cap on the shaper's local starving bias, the gate-to-drain coupling of the starving device kicked the bias node by 37 mV at each edge, so t_en changed from pulse to pulse. The cap was raised to 0.94 pF behind a 10 kohm rppd, which brought the ripple near 10 mV and holds t_en within 1 to 2% along the pattern. Note that the filter settles over about 10 ns, so t_en still creeps by about 10 ps across the 52 ns pattern. A 2 kohm filter settles faster but made t_en depend on the previous bits, and widened the amplitude spread at tt from 28 to 36 mVpp to 26 to 32 mVpp, so it was not kept.

## Drift along the pattern

With the shaper's own short diode (design note Starved stage on the long bias diode), the fast cold pulses fell from 58.8 to 47.9 mVpp along the tx pattern and the ff_hot ones from 48.9 to 45.3 mVpp, in the clean-clone sign-off run of commit 4ae3b0e. Probes of a tx run at the fast cold condition showed the starve node settling 9 mV lower over the pattern and the enable growing from 337 to 353 ps, while the core's bias node stayed within 1.5 mV. The starved device's gate charge lifts starve while c is high, as its source follows the gate and its drain rises, and gives the charge back at the launch. The mean of the node holds, so over a run of ones the node sits lower at each launch by that charge over the cap, times the share of time that c is high. Near its limit the pulse's peak depends on where the enable ends against the carrier, so 16 ps of enable moved the fast cold peak by 1.8 dB.

A 2 kohm filter left the fall as it was, and so did twice the local diode current, since neither changes that charge over the cap. Caps of 3.8 pF and 2.4 pF made the fast cold pulses fall by 0.09 dB and 0.21 dB (a scratch run of the sign-off run's tx deck at that condition, and `signoff sim signoff/scupl.toml tx --corner ff_hot --samples 0` on this design). At 3.8 pF the model bench read the transistors' line PSD estimate 0.32 dB above the model's peak PSD at ff_hot, beyond the 0.3 dB that the model's PSD rows need, and at 2.4 pF 0.20 dB. The model is fitted to the first '1' after the operating point, and while the pulses drifted that pulse was the strongest, which hid a model that reads the pulse energy about 0.8 dB low at ff_hot (model bench, `signoff sim signoff/scupl.toml model --corner ff_hot`). The cap is 2.4 pF (40 um square).
