# Transients stopped with too small a timestep about 1 ms after en10k rose

With the first cut of the bank's cascodes (at the bank unit's size) and every folding sink at 200 um, the power bench's transient at ss_cold (schematic core) stopped with too small a timestep at 8.96 to 9.09 ms, about 1 ms after en10k rose, naming the bench reference or the shunt. The node voltages written just after the stop were not numbers, and the waveforms up to it were smooth. On the final circuits the same stop came back in the model bench's 10 kHz power-up seed at ff_hot, at 2.34 ms, while gm2 of the 10 kHz core slewed its tail and fold nodes from 0.81 V down by 0.22 V in 3.5 us as its tail current came on.

| the model bench's 10 kHz seed at ff_hot, options added | result |
|---|---|
| none | stopped at 2.34 ms |
| chgtol = 1e-16 | stopped at 2.34 ms |
| max step 2 us instead of 10 us | ran through |
| abstol = 3e-13 | ran through |
| trtol = 1 | ran through, 3230 time points in 52 s |

The power bench's deck at ss_cold behaved alike (abstol = 1e-13 and trtol = 1 ran through, itl4 = 50 and gmin = 1e-11 did not). A tighter abstol was dropped because it hurts the operating points: at 1e-13 the model bench's 10 kHz block deck took 415 s against 23 s at ff_hot, and at 3e-13 its operating point at tt failed even gmin and source stepping. Both configurations now set trtol = 1, which tightens only the transients' step control; the seeds' steps are mostly held by their 10 us limit, so a seed takes about 7% more points.
