# Offset DAC reach at the res-low crossings

The DAC's unit current comes from `iref`, so its step at the output follows the transimpedance. Once the buffer's gain rose to about 1.1, the smallest steps moved to the crossings with low-resistance poly, while the untrimmed offset hardly changes with the corner. We ran `dac` and `trim` with 12 samples at the five corners and at three crossings outside them: ss, 1.71 V, -40 C and ss, 1.71 V, 85 C with res and cap low (`ss_cold_rlow`, `ss_hot_rlow`), and ff, 1.71 V, 85 C with res and cap low (`ff_hot_lowv`). All figures are from the schematic.

The reach is taken as 7.5 times the smallest step of the 12 samples, which is what the DAC can take out on either side of code 7.5.

| Corner | Smallest step (mV) | Largest step (mV) | Untrimmed mean (mV) | Untrimmed sigma (mV) | Mean ± 3 sigma (mV) | Samples (mV) | Reach (mV) |
|---|---|---|---|---|---|---|---|
| tt | 4.25 | 5.55 | 0.1 | 10.1 | -30.2 to 30.4 | -13.0 to 23.5 | 31.9 |
| ss_cold | 4.04 | 5.97 | -0.1 | 9.7 | -29.0 to 28.9 | -12.2 to 21.7 | 30.3 |
| ss_hot | 5.02 | 6.36 | 0.1 | 10.2 | -30.4 to 30.7 | -12.7 to 23.9 | 37.6 |
| ff_cold | 3.43 | 4.72 | 0.1 | 9.9 | -29.6 to 29.8 | -13.1 to 22.6 | 25.7 |
| ff_hot | 3.75 | 4.64 | 0.3 | 9.9 | -29.5 to 30.2 | -13.6 to 23.4 | 28.2 |
| ss_cold_rlow | 2.70 | 3.70 | 0.1 | 8.7 | -26.1 to 26.3 | -11.0 to 19.6 | 20.3 |
| ss_hot_rlow | 3.08 | 3.78 | 0.3 | 8.9 | -26.3 to 26.9 | -11.6 to 20.5 | 23.1 |
| ff_hot_lowv | 3.58 | 4.46 | 0.3 | 10.0 | -29.6 to 30.3 | -13.8 to 23.5 | 26.9 |

The trimmed offset of the same samples stays well inside 12 mV everywhere, because every one of them lies inside the reach.

| Corner | Largest trimmed offset (mV) | Signed range (mV) | Searches one code off | Largest code error |
|---|---|---|---|---|
| ss_cold_rlow | 3.3 | -1.0 to 3.3 | 3 of 12 | 1 |
| ss_hot_rlow | 2.2 | -1.0 to 2.2 | 1 of 12 | 1 |
| ff_hot_lowv | 4.3 | -2.0 to 4.3 | 5 of 12 | 1 |

So the DAC was left as it is. At ss_cold_rlow the three-sigma spread still exceeds the reach by about 6 mV, and such a part would end about 6 mV past the last code, inside 12 mV but with little margin. ff_cold and ff_hot fall short by 2 to 4 mV in the same way.

No unit current fixes both ends. The largest step over all corners (6.36 mV at ss_hot) is 2.36 times the smallest (2.70 mV at ss_cold_rlow). Fitting 26 mV at ss_cold_rlow needs a 3.5 mV step there, which puts ss_hot at 8.2 mV, over the 8 mV limit. A 15-unit diode (1.13 times the current) would give about 7.2 mV at ss_hot and a 23 mV reach at ss_cold_rlow, trading the 6.5 mV design target for reach that the 12 samples do not need. Most of the spread comes from the poly corner itself: ss_hot and ss_hot_rlow differ only in the resistors and their steps differ by a factor of 1.65. A unit current that follows the poly resistors, from the bias cell, would remove most of it.
