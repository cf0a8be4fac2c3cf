# Operating point of the whole channel

The ac, thd, noise, stab and power benches of the whole channel failed their operating point at ss_cold (and in some versions at tt and ff_hot), while every block converged alone. Gmin and source stepping failed and the transient fallback stopped on the DAC's iref node. Three things combined:

- The SR latch of the idle comparator holds with both inputs low, so the operating point has two solutions and Newton settles on neither.
- Idle, the preamplifier pair's sources, the latch tail and the DAC's comparator branch floated between off devices, which at ss_cold leave almost no conductance.
- An ideal 50 nA bench source on iref, a node with 113 PMOS gates, gave the solver nothing to hold the node with.

Fix: the idle comparator clears its output (out is 0 while cmp_en is low), holds the pair sources and the latch tail at vss and parks its bias input at vdd, and the bench reference is a cascoded NMOS mirror again. The comparator bench checks that out reads 0 after a strobe with cmp_en low. Pulling the pair sources to vdd instead turned the pair on and drew 40 uA through the latch, which the comparator bench's idle current showed.
