# Residual of the read in both signs

Made by `make records-offset`. The offset bench ran its 30 seeds at tt through `signoff sim signoff/nonexcess.toml offset`, whose node_b_offset_mv is the difference V_B(t2) - V_B(t1) at which a double-sampled read flips. Each seed's residual was applied in the model's comparator in both signs, at tt and at the fast and slow crossings, whose parameters come from the model bench there. The residual was drawn at tt only, and the crossings reuse it.

| seed | residual (mV) | tt as drawn | tt reversed | ff_hot,temp=0 as drawn | ff_hot,temp=0 reversed | ss_cold,temp=70 as drawn | ss_cold,temp=70 reversed |
|---|---|---|---|---|---|---|---|
| 1 | +0.052 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 2 | -0.018 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 3 | +0.087 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 4 | +0.017 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 5 | +0.127 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 6 | +0.127 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 7 | -0.199 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 8 | -0.165 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 9 | +0.159 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 10 | +0.017 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 11 | +0.017 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 12 | -0.119 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 13 | +0.018 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 14 | +0.019 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 15 | +0.053 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 16 | +0.017 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 17 | -0.054 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 18 | +0.054 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 19 | +0.018 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 20 | +0.053 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 21 | -0.124 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 22 | +0.018 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 23 | +0.090 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 24 | -0.017 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 26 | +0.053 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 27 | -0.192 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 28 | +0.300 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 29 | +0.163 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |
| 30 | -0.126 | 14, -0.20% | 14, -0.20% | 5, -1.29% | 5, -1.29% | 26, -0.58% | 26, -0.58% |

## 10 kHz channel

The 10 kHz channel takes the code that each search found. The ac10k bench ran the same 30 seeds at tt (`signoff sim signoff/nonexcess.toml ac10k`), whose ratio_error_pct is 100 (f0_10k / (10 f0_1k) - 1) at code 16, and once with no mismatch (-0.472%). Each seed moves the 10 kHz channel's f0 by its ratio against the nominal one, so the 1 kHz channel's own mismatch, which the code trims out, lands on the 10 kHz channel. The 10 kHz f0 at the found code is the centre of a band-pass fit to the small-signal response of the model's 10 kHz parameters at the point (10 kHz core from its schematic), times that ratio, against 10 kHz. The searches ran on the 1 kHz model with no mismatch, so the code does not follow the seed's own 1 kHz centre, and the seeds of the two benches are paired by number.

| seed | ratio error (%) | against nominal (%) | tt as drawn | tt reversed | ff_hot,temp=0 as drawn | ff_hot,temp=0 reversed | ss_cold,temp=70 as drawn | ss_cold,temp=70 reversed |
|---|---|---|---|---|---|---|---|---|
| 1 | -0.715 | -0.243 | -1.59% | -1.59% | -3.37% | -3.37% | -1.01% | -1.01% |
| 2 | -1.253 | -0.785 | -2.13% | -2.13% | -3.90% | -3.90% | -1.55% | -1.55% |
| 3 | -0.142 | +0.332 | -1.02% | -1.02% | -2.82% | -2.82% | -0.44% | -0.44% |
| 4 | +0.564 | +1.041 | -0.32% | -0.32% | -2.13% | -2.13% | +0.27% | +0.27% |
| 5 | -1.189 | -0.720 | -2.06% | -2.06% | -3.84% | -3.84% | -1.48% | -1.48% |
| 6 | -0.652 | -0.181 | -1.53% | -1.53% | -3.31% | -3.31% | -0.95% | -0.95% |
| 7 | +1.256 | +1.737 | +0.36% | +0.36% | -1.46% | -1.46% | +0.96% | +0.96% |
| 8 | +1.068 | +1.548 | +0.18% | +0.18% | -1.64% | -1.64% | +0.77% | +0.77% |
| 9 | -0.928 | -0.457 | -1.80% | -1.80% | -3.58% | -3.58% | -1.22% | -1.22% |
| 10 | +1.139 | +1.619 | +0.25% | +0.25% | -1.57% | -1.57% | +0.84% | +0.84% |
| 11 | +1.455 | +1.936 | +0.56% | +0.56% | -1.26% | -1.26% | +1.15% | +1.15% |
| 12 | -2.595 | -2.133 | -3.46% | -3.46% | -5.20% (miss) | -5.20% (miss) | -2.88% | -2.88% |
| 13 | -0.075 | +0.400 | -0.96% | -0.96% | -2.75% | -2.75% | -0.37% | -0.37% |
| 14 | -0.040 | +0.435 | -0.92% | -0.92% | -2.72% | -2.72% | -0.34% | -0.34% |
| 15 | -2.114 | -1.650 | -2.98% | -2.98% | -4.74% (miss) | -4.74% (miss) | -2.41% | -2.41% |
| 16 | +0.063 | +0.538 | -0.82% | -0.82% | -2.62% | -2.62% | -0.23% | -0.23% |
| 17 | +1.739 | +2.222 | +0.84% | +0.84% | -0.99% | -0.99% | +1.44% | +1.44% |
| 18 | +1.183 | +1.663 | +0.29% | +0.29% | -1.53% | -1.53% | +0.88% | +0.88% |
| 19 | -1.905 | -1.439 | -2.77% | -2.77% | -4.53% (miss) | -4.53% (miss) | -2.20% | -2.20% |
| 20 | +0.514 | +0.991 | -0.37% | -0.37% | -2.18% | -2.18% | +0.22% | +0.22% |
| 21 | -0.282 | +0.191 | -1.16% | -1.16% | -2.95% | -2.95% | -0.58% | -0.58% |
| 22 | -0.480 | -0.008 | -1.36% | -1.36% | -3.15% | -3.15% | -0.78% | -0.78% |
| 23 | +0.455 | +0.932 | -0.43% | -0.43% | -2.24% | -2.24% | +0.16% | +0.16% |
| 24 | -0.601 | -0.129 | -1.48% | -1.48% | -3.26% | -3.26% | -0.90% | -0.90% |
| 26 | -0.356 | +0.117 | -1.24% | -1.24% | -3.03% | -3.03% | -0.65% | -0.65% |
| 27 | -1.668 | -1.201 | -2.54% | -2.54% | -4.30% (miss) | -4.30% (miss) | -1.96% | -1.96% |
| 28 | +1.012 | +1.491 | +0.12% | +0.12% | -1.69% | -1.69% | +0.71% | +0.71% |
| 29 | +0.582 | +1.060 | -0.31% | -0.31% | -2.11% | -2.11% | +0.28% | +0.28% |
| 30 | -1.288 | -0.820 | -2.16% | -2.16% | -3.93% | -3.93% | -1.58% | -1.58% |

## Fast crossing under mismatch

Over the 30 seeds of ac10k the ratio against the nominal one has a mean of +0.303% and a sigma of 1.131%. At the fast crossing (ff_hot,temp=0) the search ends near the bottom of the DAC, where a step is 2.9% of f0 rather than the 2.2% at code 16. The last column but one puts the mean and 3 sigma of the ratio on every code found at the point.

| point | codes found | 10 kHz error, no mismatch (%) | 10 kHz error over the seeds (%) | at the mean and 3 sigma of the ratio (%) | misses of 4% |
|---|---|---|---|---|---|
| tt | 14 | -1.35 | -3.46 to +0.84 | -4.40 to +2.29 | 0 of 58 |
| ff_hot,temp=0 | 5 | -3.14 | -5.20 to -0.99 | -6.13 to +0.44 | 8 of 58 |
| ss_cold,temp=70 | 26 | -0.77 | -2.88 to +1.44 | -3.83 to +2.90 | 0 of 58 |

## Misses

- seed 25: the offset bench's run printed no node_b_offset_mv
- 10 kHz channel, seed 12, residual -0.119 mV at ff_hot,temp=0: code 5, -5.20%
- 10 kHz channel, seed 12, residual +0.119 mV at ff_hot,temp=0: code 5, -5.20%
- 10 kHz channel, seed 15, residual +0.053 mV at ff_hot,temp=0: code 5, -4.74%
- 10 kHz channel, seed 15, residual -0.053 mV at ff_hot,temp=0: code 5, -4.74%
- 10 kHz channel, seed 19, residual +0.018 mV at ff_hot,temp=0: code 5, -4.53%
- 10 kHz channel, seed 19, residual -0.018 mV at ff_hot,temp=0: code 5, -4.53%
- 10 kHz channel, seed 27, residual -0.192 mV at ff_hot,temp=0: code 5, -4.30%
- 10 kHz channel, seed 27, residual +0.192 mV at ff_hot,temp=0: code 5, -4.30%
- 10 kHz channel at tt, 3 sigma of the ratio on codes 14: -4.40% to +2.29% (a projection, not a seed)
- 10 kHz channel at ff_hot,temp=0, 3 sigma of the ratio on codes 5: -6.13% to +0.44% (a projection, not a seed)
