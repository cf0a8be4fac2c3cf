# Cost of the read residual bench

The offset bench finds the difference V_B(t2) - V_B(t1) at which a double-sampled read flips, in the whole channel with the extracted core. Each trial is a transient from the seeded operating point, with a step of battery current a quarter of a tone period before the strobe, and the bench bisects the step.

The first version ran 12 trials of 560 us with a 2 us step limit, which took 3 min 20 s a seed at tt (`signoff sim signoff/nonexcess.toml offset --corner tt --samples 0 --out build/off_tt`), or 100 min of CPU for the 30 seeds. Most time points fell at the three logic edges (clamp's fall, the strobe's rise and fall). Each trial now ends 8 us after the strobe, once the latch has decided, with a 10 us step limit, and the bisection starts at zero step instead of checking both ends first, so 8 trials reach 0.036 mV. A seed takes 87 s, of which about 35 s is the power-up seed. The residual at tt moved from 0.005 to 0.017 mV, within the old resolution.

The first version also lost its loop counters after the operating point, because the vectors of a .control block go to the current plot and the first `op` made a new one. The counters now live in the constant plot.

In the first whole sign-off run (`signoff run signoff/nonexcess.toml`) 2 of the 30 seeds (22 and 29) stopped 0.46 ms into the power-up transient with "timestep too small". The deck held cmp_en at the supply from t = 0, so the comparator was enabled while the supply ramped. The other 28 seeds gave 0.52 mV at 3 sigma. cmp_en now rises 1 ms after the ramp in the power-up run, as the search starts on a settled supply, and stays high in the deck's own analyses.
