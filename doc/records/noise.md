# Node B noise

Made by `make records-noise`. Node B noise is the output noise of the channel over 10 Hz to 1 MHz from .noise (`signoff sim benches/crossings.toml node_b_noise`, calibration idle, extracted core). ngspice has no periodic noise analysis, so this is an estimate, and the comparator's own input noise is not in it. The model draws it at clamp's fall and at the strobe of each read, correlated through node B's band-pass, with seeds 1 to 10, alone and with the 3 sigma residual in both signs.

| point | node B noise (uVrms) | residual | searches met | f0 error (%) | most searches |
|---|---|---|---|---|---|
| tt | 154 | no residual | 10 of 10 | -0.14 to -0.14 | 1 |
| tt | 154 | +1.5 mV | 10 of 10 | -0.14 to -0.14 | 1 |
| tt | 154 | -1.5 mV | 10 of 10 | -0.14 to -0.14 | 1 |
| ff_hot,temp=0 | 151 | no residual | 10 of 10 | -1.26 to -1.26 | 1 |
| ff_hot,temp=0 | 151 | +1.5 mV | 10 of 10 | -1.26 to -1.26 | 1 |
| ff_hot,temp=0 | 151 | -1.5 mV | 10 of 10 | -1.26 to -1.26 | 1 |
| ss_cold,temp=70 | 160 | no residual | 10 of 10 | -0.56 to -0.56 | 1 |
| ss_cold,temp=70 | 160 | +1.5 mV | 10 of 10 | -0.56 to -0.56 | 1 |
| ss_cold,temp=70 | 160 | -1.5 mV | 10 of 10 | -0.56 to -0.56 | 1 |

Every search in this record finished within 4% of the tone with no failure in the scoreboard.
