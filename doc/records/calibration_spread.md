# Calibration over the process spread

Made by `make records-spread`. The model bench ran at each point through `signoff sim benches/crossings.toml model` on the extracted core, and the search ran in Icarus around the model with those parameters, a 1 mV tone and the read's residual at the specification's 3 sigma limit (1.5 mV) in both signs. The f0 error is the model's small-signal centre at the found code with calibration idle, against the 1 kHz tone.

| point | model f0 at code 16 (Hz) | transistor f0 at code 16 (Hz) | model Q | model error (dB) | no residual | +1.5 mV | -1.5 mV |
|---|---|---|---|---|---|---|---|
| tt | 1043.5 | 1043.6 | 8.17 | 0.003 | 14, -0.20% | 14, -0.20% | 14, -0.20% |
| ss_cold | 1037.0 | 1037.1 | 8.17 | 0.003 | 14, -0.81% | 14, -0.81% | 14, -0.81% |
| ff_hot | 1075.3 | 1075.4 | 7.66 | 0.004 | 12, -1.83% | 13, +0.51% | 13, +0.51% |
| ss_cold,temp=70 | 816.8 | 816.8 | 8.17 | 0.005 | 26, -0.58% | 26, -0.58% | 26, -0.58% |
| ff_hot,temp=0 | 1297.5 | 1297.6 | 8.01 | 0.003 | 5, -1.29% | 5, -1.29% | 5, -1.29% |
| ff_hot,vdd=1.08 | 1053.2 | 1053.4 | 7.76 | 0.002 | 13, -1.55% | 14, +0.74% | 14, +0.74% |
| ss_bcs | 1261.5 | 1261.6 | 8.24 | 0.004 | 6, -1.28% | 6, -1.28% | 6, -1.28% |
| ff_wcs | 884.0 | 884.1 | 7.60 | 0.003 | 22, -0.07% | 22, -0.07% | 22, -0.07% |
| sf_hot_low | 1003.6 | 1003.7 | 8.03 | 0.003 | 15, -1.83% | 16, +0.35% | 16, +0.35% |
| fs_hot_low | 1003.3 | 1003.4 | 8.23 | 0.003 | 15, -1.86%, 3 searches | 16, +0.32% | 16, +0.32% |

## 10 kHz channel

The 10 kHz channel follows the code that the search found on the 1 kHz channel. Its f0 at that code is the centre of a band-pass fit to the small-signal response of the model's 10 kHz parameters at the point (model10k.txt of the same model bench run, 10 kHz core from its schematic), poles included, against 10 kHz. No mismatch is in this table.

| point | model f0 at code 16 (Hz) | transistor f0 at code 16 (Hz) | model Q | model error (dB) | code, f0 error, no residual | code, f0 error, +1.5 mV | code, f0 error, -1.5 mV |
|---|---|---|---|---|---|---|---|
| tt | 10309 | 10316 | 8.80 | 0.039 | 14, -1.35% | 14, -1.35% | 14, -1.35% |
| ss_cold | 10306 | 10312 | 8.65 | 0.037 | 14, -1.39% | 14, -1.39% | 14, -1.39% |
| ff_hot | 10627 | 10634 | 8.65 | 0.046 | 12, -2.93% | 13, -0.62% | 13, -0.62% |
| ss_cold,temp=70 | 8149 | 8153 | 8.64 | 0.022 | 26, -0.77% | 26, -0.77% | 26, -0.77% |
| ff_hot,temp=0 | 12723 | 12733 | 8.87 | 0.069 | 5, -3.14% | 5, -3.14% | 5, -3.14% |
| ff_hot,vdd=1.08 | 10391 | 10398 | 8.62 | 0.044 | 13, -2.83% | 14, -0.57% | 14, -0.57% |
| ss_bcs | 12558 | 12568 | 8.82 | 0.063 | 6, -1.66% | 6, -1.66% | 6, -1.66% |
| ff_wcs | 8717 | 8721 | 8.48 | 0.030 | 22, -1.43% | 22, -1.43% | 22, -1.43% |
| sf_hot_low | 9975 | 9981 | 8.71 | 0.039 | 15, -2.39% | 16, -0.22% | 16, -0.22% |
| fs_hot_low | 9957 | 9962 | 8.83 | 0.037 | 15, -2.56% | 16, -0.40% | 16, -0.40% |

Every search in this record finished within 4% of the tone with no failure in the scoreboard, and the 10 kHz channel lay within 4% of 10 kHz at every code found.
