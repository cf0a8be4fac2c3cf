# ac10k power-up at ss_cold with no load

`signoff sim signoff/nonexcess.toml ac10k --corner ss_cold --samples 0` on commit 8acb01c stopped at load_a = 0 in the power-up transient (timestep too small at 0.36 ms, on the bench reference's node xfixture.xsupport.xreference.drain). The points at -1 and +1 A ran, and the same point ran on the version before it (pair at 1 um), so the stop follows small changes in the 10 kHz OTAs.

The cause has not been found, and nothing was changed for it. The 1 kHz ac bench at the same point runs (f0 1037.1 Hz, Q 8.13).

## Later

The same stop came back at tt with load 0 once the pair was 0.65 um long (`signoff sim signoff/nonexcess.toml ac10k --corner tt --samples 0`, timestep too small at 0.70 ms on node shunt), each time in the supply ramp of the power-up seed with en10k following the supply. The 1 kHz benches, which hold en10k low, had not stopped there. In every power-up seed of a 10 kHz bench (fixture10k, stab10k, the cal bench's .ac) the logic now holds en10k low until 1 ms after the ramp, as after a reset, and the channel's own enable ramp then starts the 10 kHz core inside the seed's 30 ms. The same three points then ran at tt. The startup bench still ramps the supply with en10k high, which is the start-up it judges.

## Still open

Raising en10k inside the seed did not end it. The same stop, about 0.5 ms after en10k rises and the 10 kHz branches turn on, came back in a few of the ac10k bench's 30 seeds (1 to 3 of 30 with the bench reference's current made to follow the supply, none with a fixed current), at ff_hot and 0 C with +1 A, and at all three loads of ss_bcs (`make crossings-ac10k@...`). ngspice names the shunt node or the bench reference's node. The cause is not found. The CI run of this landing met every 10 kHz row at the three corners with no such stop.

## Wiring on the trickle nodes

In `signoff run signoff/nonexcess.toml --only spec` on commit 3c3e368 (bank cascodes, trtol = 1) the seed of sample 19 at tt stopped so at 1.139 ms in both the ac and the ac10k bench, naming the bench reference's node, and the decks then failed on node values that were not numbers, so q_mismatch, q_10k_mismatch and f0_ratio had no value. The waveforms written up to the stop showed the source node of the 10 kHz core's gm2 trickle branch (tb) falling from 1.04 V to 0.65 V in the last step, as rampb rose with the supply and the stacked trickle switches turned on. That node and the one between the stacked switches had only the femtofarads of three 0.15 um wide devices.

A first fix ran a stopped seed once more with a 2 us step limit (commit 3b80af8). The seed then ran through, but signoff reads the stop in the run's log and still gives the run no value, rightly, so that was taken back. Each trickle switch's two nodes were then given 1 fF of estimated wiring, as the folding nodes of the 10 kHz OTAs carry theirs. The same two decks of sample 19, with the capacitors added, ran through with no stop (3575 and 3162 time points in their seeds).

In the CI run of commit 1ed22f0, with 1 fF, sample 19 ran through, but the offset bench's sample 7 at tt stopped the same way at 1.165 ms, naming the shunt; its waveforms showed input_ota10k's and gm1's trickle nodes (ti, ta) falling from about 1 V as rampb rose. Both trickle capacitors of each branch are now 10 fF, which slows that fall. The offset bench's sample 7 and the ac10k bench's sample 19, run by hand with 10 fF for the first 3 ms of their seeds, ran through the point where they had stopped, and in the CI run of commit bec9b5b, with 10 fF, no run log of its spec check holds a stopped timestep and every seed gave its figures (the faults check's logs were not searched).

