# Model pulse shape

The model's envelope grows from the kick towards a limit for the enable time and then decays with one time constant. The first model took the enable from the shaper (the time that eb stays below mid-rail) and the decay from the core alone driven with the shaper's edges at tt. On the extracted core it held the pulse energy of every '1' of the specification's pattern within 0.32 dB of the transistors at tt and 0.15 dB at ff_hot, but at ss_cold its pulses carried 0.74 to 0.87 dB less energy and their envelope integrals were up to 1.31 dB smaller. Its peak PSD at ss_cold read -41.44 dBm/MHz and met the row, while the tx bench's line PSD estimate of the transistor pulses read -40.47 (model bench, `signoff sim signoff/scupl.toml model --corner ss_cold`).

## Cause

The model ended the growth when eb crosses mid-rail on its way up. The transistors do not stop there. eb rises through a weak pull-up, 276 ps from 10 to 90% at ss_cold against 167 ps at ff_hot, and the pair keeps most of the tail current until the idle switch takes it back. At ss_cold the transistors' envelope therefore peaks about 570 ps after the launch against the 539 ps of the shaper's enable, and stays above 25 mV until about 600 ps. The held core was driven with tt edges at every corner, so its quench did not follow the corner either.

## Fix

Every parameter now comes from a block run at the same corner, and the equation is unchanged. The shaper run gives the launch delay and the edges of e and eb, and the held core is driven with those edges. The held core's quench gives the decay. The enable is read from the '1' of the short run, where the transistors show the end of the growth. The tail of that pulse from 90% to 10% of its peak is fitted with a line of the held core's decay in ln a, and the enable is the time at which the growth equation reaches that line traced back. A pulse that keeps growing while eb rises, or one that a later quench cuts short, moves the enable with it.

A soft end of the growth over eb's rise was not needed for the sign-off corners. The figures below come from the model bench at each condition (`signoff sim signoff/scupl.toml model --corner tt --samples 0`, the same at ss_cold, and `--corner ff_hot --at temp=85` and `--at temp=-40`), on the extracted core.

| Condition | enable, shaper (ps) | enable, from the pulse (ps) | energy error (dB) | integral error (dB) | model peak PSD (dBm/MHz) | transistor line estimate (dBm/MHz) | model below the estimate (dB) |
|---|---|---|---|---|---|---|---|
| tt | 486.5 | 477 | 0.485 | 0.484 | -41.65 | -41.56 | 0.094 |
| ss_cold | 539.0 | 597 | 0.250 | 0.420 | -40.54 | -40.47 | 0.068 |
| ff_hot | 449.4 | 446 | 0.220 | 0.370 | -40.74 | -40.80 | -0.065 |
| fast, 1.32 V, -40 C, bcs | 419.1 | 386 | 0.702 | 0.836 | -40.74 | -40.44 | 0.301 |

The first model read -41.39, -41.44 and -40.67 dBm/MHz at the three sign-off corners and -40.05 at the fast cold condition, with integral errors of 0.224, 1.308, 0.293 and 0.463 dB.

## What is left

At tt the transistors hold their top about 50 ps past the model's enable and then fall faster than the held core's decay, so the model's pulses carry 0.34 to 0.49 dB less energy while its integral, which sets the lines, stays close. At the fast cold condition the model reads 0.301 dB below the transistors, against the 0.3 dB that its row allows. There the transistor pulses of the pattern grow stronger over the run, from 0.33 dB above the model's pulse for the first '1' to 0.70 dB for the last, and the model is fitted to the first '1' of a short run of four bits. The earlier model met the fast cold condition's gap only because the shaper's enable, 33 ps longer than the pulse shows, made up for it. A short run whose fitted '1' follows a longer settled stream would take this drift in, at the cost of a longer block run. This has not been tried.
