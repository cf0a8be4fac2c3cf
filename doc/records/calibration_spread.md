# Calibration over the process spread

Made by `make records-spread`. The model bench ran at each point through `signoff sim benches/crossings.toml model` on the extracted core, and the search ran in Icarus around the model with those parameters, a 1 mV tone and the node B offset of the offset bench at 3 sigma (2.24 mV) in both signs. The f0 error is the model's small-signal centre at the found code with calibration idle, against the 1 kHz tone.

| point | model f0 at code 16 (Hz) | transistor f0 at code 16 (Hz) | model Q | model error (dB) | no offset | +2.24 mV | -2.24 mV |
|---|---|---|---|---|---|---|---|
| tt | 1039.9 | 1040.0 | 8.44 | 0.006 | 14, -0.54% | 15, +1.72% | 15, +1.72% |
| ss_cold | 1034.2 | 1034.2 | 8.39 | 0.008 | 14, -1.09% | 15, +1.16% | 15, +1.16% |
| ff_hot | 1052.5 | 1052.6 | 8.00 | 0.006 | 13, -1.62% | 14, +0.67% | 14, +0.67% |
| ss_cold,temp=70 | 812.8 | 813.0 | 8.40 | 0.011 | 26, -1.06% | 27, +0.71% | 27, +0.71% |
| ff_hot,temp=0 | 1292.1 | 1292.3 | 8.38 | 0.008 | 5, -1.71% | 6, +1.10% | 6, +1.10% |
| ff_hot,vdd=1.08 | 1025.5 | 1025.7 | 8.01 | 0.006 | 15, +0.31% | 15, +0.31% | 15, +0.31% |
| ss_bcs | 1258.2 | 1258.3 | 8.51 | 0.005 | 6, -1.54% | 7, +1.19% | 7, +1.19% |
| ff_wcs | 865.2 | 865.2 | 7.89 | 0.019 | 23, -0.31% | 24, +1.57% | 24, +1.57% |
| sf_hot_low | 998.2 | 998.4 | 8.38 | 0.007 | 16, -0.19% | 16, -0.19% | 16, -0.19% |
| fs_hot_low | 984.0 | 984.3 | 8.40 | 0.013 | 17, +0.53% | 17, +0.53% | 17, +0.53% |

Every search in this record finished within 4% of the tone with no failure in the scoreboard.
