# Folding-node pole of ota10k

gm1's internal pole must be at least 1 MHz (100 times f0) with 15 fF of estimated wiring on each folding node.

## Cause

With the input pair at a quarter of ota's length (4.5/1 um quarters), `signoff sim signoff/nonexcess.toml ota_gain10k --corner C --samples 0` gave gm1's pole at 858 kHz (tt), 989 kHz (ss_cold) and 939 kHz (ff_hot), once the tail mirrors' fingers were fixed and the cascodes ran at their intended Itail/4. About 30 fF loads each folding node. The wiring is 15 fF, and the pair's gate overlap (1.7 fF a quarter) and drain junction (0.7 fF a quarter) are most of the rest.

## Fix

The loop OTA's pair is shortened to a sixth (2.92/0.65 um quarters, two fingers on one drain). gm1's pole is 1021 kHz at tt (ota_gain10k bench), and the DC gain drops by about 0.5 dB.

| pair quarter | gm1 pole, tt / ss_cold / ff_hot | gm1 DC gain, tt / ff_hot |
|---|---|---|
| 4.5/1 um | 858 / 989 / 939 kHz | 71.3 / 64.0 dB |
| 2.92/0.65 um (chosen) | 1021 / 1186 / 1114 kHz | 70.8 / 63.8 dB |
| 2.25/0.5 um | 1111 / 1298 / 1211 kHz | 70.1 / 63.5 dB |

## What it costs

The short pair tracks the 1 kHz pair less well over temperature, and an eighth cost too much of it. The ratio error of the two centres at code 16 (ac10k bench, load 0 A) moved as follows, each column with its own C_float.

| point | pair 4.5/1 um | pair 2.92/0.65 um | pair 2.25/0.5 um |
|---|---|---|---|
| tt | -0.25% | +1.41% | +0.08% |
| ss_cold | +0.07% | +2.09% | +1.08% (load +-1 A) |
| ff_hot | +0.10% | | +0.19% |
| ss at 70 C | +0.45% | +2.70% | +1.95% |
| ff at 0 C | -0.68% | +0.47% | -1.39% |

Both meet about 1.5% at the three corners, but the short pair takes the slow crossing to +1.9% and the fast crossing, where the 10 kHz channel's calibrated error is already tightest, to -1.4%. The 4.5/1 um figures at the crossings come from one run each with the C_float of that version (`signoff sim signoff/nonexcess.toml ac10k --corner ss_cold --at temp=70 --at load_a=0 --samples 0`, and ff_hot at temp=0). An intermediate length (0.65 um) has not been run at the crossings.

The 0.65 um column ran with the C_float of the 0.5 um pair, so its level is 1.4% high and only its spread counts: -0.94 to +1.29% about tt, against -0.43 to +0.70% at 1 um and -1.47 to +1.87% at 0.5 um. C_float was then set again for the 0.65 um pair (ratio -0.01 to -0.02% at tt). The 1 um pair was also run in the channel with the final tail mirrors: gm1's pole came to 769 kHz at tt, Q to 8.95 and the peak gain to 21.09 dB, 0.4 dB from the specification's 21.5 dB, which is why the pair was not left at a quarter.
