# Node B noise

Made by `make records-noise`. Node B noise is the output noise of the channel over 10 Hz to 1 MHz from .noise (`signoff sim benches/crossings.toml node_b_noise`, calibration idle, extracted core). ngspice has no periodic noise analysis, so this is an estimate, and the comparator's own input noise is not in it. The model draws it at each strobe with seeds 1 to 10, alone and with the 3 sigma offset in both signs.

| point | node B noise (uVrms) | offset | searches met | f0 error (%) | most searches |
|---|---|---|---|---|---|
| tt | 144 | no offset | 10 of 10 | -0.54 to -0.54 | 1 |
| tt | 144 | +2.24 mV | 10 of 10 | +1.72 to +1.72 | 1 |
| tt | 144 | -2.24 mV | 10 of 10 | +1.72 to +1.72 | 1 |
| ff_hot,temp=0 | 142 | no offset | 10 of 10 | -1.71 to -1.71 | 1 |
| ff_hot,temp=0 | 142 | +2.24 mV | 9 of 10 | +1.10 to +71.31 | 1 |
| ff_hot,temp=0 | 142 | -2.24 mV | 9 of 10 | +1.10 to +71.31 | 1 |
| ss_cold,temp=70 | 150 | no offset | 10 of 10 | -1.06 to -1.06 | 1 |
| ss_cold,temp=70 | 150 | +2.24 mV | 10 of 10 | +0.71 to +0.71 | 1 |
| ss_cold,temp=70 | 150 | -2.24 mV | 10 of 10 | +0.71 to +0.71 | 1 |

## Misses

- ff_hot,temp=0, +2.24 mV, seed 8: 31, +71.31% (miss)
- ff_hot,temp=0, -2.24 mV, seed 2: 31, +71.31% (miss)
