# Model pulse shape

The model's envelope grows from the kick towards a limit for the enable time and then decays with one time constant. On the extracted core that equation holds the pulse energy of every '1' of the specification's pattern within 0.32 dB of the transistors at tt and 0.15 dB at ff_hot, but at ss_cold the model's pulses carry 0.74 to 0.87 dB less energy, and their envelope integrals are up to 1.31 dB smaller (model bench, `signoff sim signoff/scupl.toml model --corner tt`, and the same at ss_cold and ff_hot).

## Cause

The model ends the growth when eb crosses mid-rail on its way up, after the shaper's t_en. The transistors do not stop there. eb rises through a weak pull-up, 276 ps from 10 to 90% at ss_cold against 167 ps at ff_hot, and the pair keeps most of the tail current until the idle switch takes it back. At ss_cold the transistors' envelope therefore peaks about 570 ps after the launch against the 539 ps of t_en, and its soft end holds more energy than a sharp turn into the decay. At ff_hot the pair compresses before eb rises, the fitted limit carries the top, and the end of the enable matters little. The decay comes from the held core's quench, 0.19 to 0.22 ns over the corners, while the transistors' tail after the soft end falls faster, near 0.14 ns, so the two errors partly cancel at tt.

## Fix

The first fit took the growth and the limit from the held core run, whose tail is held on and whose start differs from a launch. The kick is now the envelope at eb's fall, and the limit and the growth time come from a line fit of ln(limit^2 / a^2 - 1) over the rise, the limit chosen from a grid of trial values. The held core run keeps only the decay, and the shaper keeps the enable and the launch delay. The short run is the shaper and the core on the four bits 0100, so the rise is fitted where the pair meets the launch as it does in the pattern.

Two changes to the equation were tried in scratch analysis of the ss_cold and ff_hot records and not kept, and their figures were not recorded: a soft end, in which the growth fades over the rise of eb, and a sharper knee into the limit. Each that helped ss_cold moved ff_hot or tt the other way. The model as it stands meets the specification's 1.5 dB agreement row with at least 0.63 dB to spare, and reads the PSD low at ss_cold. The PSD row is open at ff_hot in any case, where the model is within 0.15 dB of the transistors.
