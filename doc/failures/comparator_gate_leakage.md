# Gate leakage of the preamplifier pair on node B

After the idle comparator had one DC state, two whole-channel runs still reached their operating point only through ngspice's transient fallback or not at all: the thd bench at ff_hot with load_a = -1 A (the transient's operating point after `reset`) and the ac bench at ss_cold with load_a = +1 A under the planted fault gm3_two_units. Each deck found its operating point by dynamic gmin stepping once the comparator was removed.

The preamplifier pair was 160/2.6 um a side (416 um2) for offset, and its gates sit on node B. At ff_hot each device leaked 0.47 nA from gate to drain while idle, with the drains held near ground by the load resistors. gm2's common-mode feedback made that up by lowering its trim sinks from 4.41 to 3.44 nA, so the leakage both loaded node B with a nonlinear conductance and took gm2's cascodes close to cut-off under a load drop.

We ran the failing decks by hand with only the pair's width changed (operating point only):

| pair width | thd ff_hot, -1 A | ac ss_cold, +1 A, gm3 doubled |
|---|---|---|
| 160 um | source stepping, transient fallback after reset | every stepping fails |
| 80 um | dynamic gmin stepping | dynamic gmin stepping |
| 40 um | dynamic gmin stepping | dynamic gmin stepping |
| 16 um | dynamic gmin stepping | not run |

With 80 um the next sign-off run still fell back to the transient operating point in the thd bench at ff_hot, +1 A. That deck's first operating point needed source stepping with the comparator in and took dynamic gmin stepping with it out, with the tail trickle device out, or with a 40 um pair.

Fix: the pair is 40/2.6 um a side (104 um2), and the neutralizing dummies shrink with it. The pair's share of the comparator's offset doubles, which the offset bench shows in node_b_offset.
