# Calibration over the process spread

Made by `make records-spread`. The model bench ran at each point through `signoff sim benches/crossings.toml model` on the extracted core, and the search ran in Icarus around the model with those parameters, a 1 mV tone and the read's residual at the specification's 3 sigma limit (1.5 mV) in both signs. The f0 error is the model's small-signal centre at the found code with calibration idle, against the 1 kHz tone.

| point | model f0 at code 16 (Hz) | transistor f0 at code 16 (Hz) | model Q | model error (dB) | no residual | +1.5 mV | -1.5 mV |
|---|---|---|---|---|---|---|---|
| tt | 1044.0 | 1044.1 | 8.17 | 0.005 | 14, -0.14% | 14, -0.14% | 14, -0.14% |
| ss_cold | 1037.3 | 1037.4 | 8.17 | 0.002 | 14, -0.79% | 14, -0.79% | 14, -0.79% |
| ff_hot | 1073.9 | 1073.9 | 7.65 | 0.009 | 12, -1.95% | 13, +0.38% | 13, +0.38% |
| ss_cold,temp=70 | 816.9 | 817.0 | 8.18 | 0.009 | 26, -0.56% | 26, -0.56% | 26, -0.56% |
| ff_hot,temp=0 | 1297.8 | 1297.9 | 8.00 | 0.003 | 5, -1.26% | 5, -1.26% | 5, -1.26% |
| ff_hot,vdd=1.08 | 1052.4 | 1052.5 | 7.76 | 0.003 | 13, -1.63% | 14, +0.66% | 14, +0.66% |
| ss_bcs | 1261.9 | 1262.0 | 8.24 | 0.006 | 6, -1.25% | 6, -1.25% | 6, -1.25% |
| ff_wcs | 882.8 | 882.8 | 7.59 | 0.011 | 22, -0.20% | 22, -0.20% | 22, -0.20% |
| sf_hot_low | 1003.9 | 1003.9 | 8.03 | 0.002 | 15, -1.80% | 16, +0.38% | 16, +0.38% |
| fs_hot_low | 1003.5 | 1003.7 | 8.24 | 0.014 | 15, -1.84% | 16, +0.34% | 16, +0.34% |

Every search in this record finished within 4% of the tone with no failure in the scoreboard.
