# Folding-node pole of ota10k

gm1's internal pole must be at least 1 MHz (100 times f0) with 15 fF of estimated wiring on each folding node.

## Cause

With the input pair at a quarter of ota's length (4.5/1 um quarters), `signoff sim signoff/nonexcess.toml ota_gain10k --corner C --samples 0` gave gm1's pole at 858 kHz (tt), 989 kHz (ss_cold) and 939 kHz (ff_hot), once the tail mirrors' fingers were fixed and the cascodes ran at their intended Itail/4. About 30 fF loads each folding node. The wiring is 15 fF, and the pair's gate overlap (1.7 fF a quarter) and drain junction (0.7 fF a quarter) are most of the rest.

## Fix

The loop OTA's pair is shortened to an eighth (2.25/0.5 um quarters, two fingers on one drain). gm1's pole is 1111, 1298 and 1211 kHz, and the DC gain drops by 0.2 to 0.7 dB.

| pair quarter | gm1 pole, tt / ss_cold / ff_hot | gm1 DC gain, tt / ff_hot |
|---|---|---|
| 4.5/1 um | 858 / 989 / 939 kHz | 71.3 / 64.0 dB |
| 2.925/0.65 um | 1021 / 1186 / 1114 kHz | 70.8 / 63.8 dB |
| 2.25/0.5 um (chosen) | 1111 / 1298 / 1211 kHz | 70.1 / 63.5 dB |

## What it costs

The short pair tracks the 1 kHz pair less well over temperature. The ratio error of the two centres at code 16 (ac10k bench, load 0 A) moved as follows.

| point | pair 4.5/1 um | pair 2.25/0.5 um |
|---|---|---|
| tt | -0.25% | +0.08% |
| ss_cold | +0.07% | +1.08% (load +-1 A) |
| ff_hot | +0.10% | +0.19% |
| ss at 70 C | +0.45% | +1.95% |
| ff at 0 C | -0.68% | -1.39% |

Both meet about 1.5% at the three corners, but the short pair takes the slow crossing to +1.9% and the fast crossing, where the 10 kHz channel's calibrated error is already tightest, to -1.4%. The 4.5/1 um figures at the crossings come from one run each with the C_float of that version (`signoff sim signoff/nonexcess.toml ac10k --corner ss_cold --at temp=70 --at load_a=0 --samples 0`, and ff_hot at temp=0). An intermediate length (0.65 um) has not been run at the crossings.
