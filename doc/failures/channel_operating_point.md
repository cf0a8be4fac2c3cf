# Operating point of the whole channel

The ac, thd, noise, stab and power benches of the whole channel failed their operating point at ss_cold (and in some versions at tt and ff_hot), while every block converged alone. Gmin and source stepping failed and the transient fallback stopped on the DAC's iref node. Three things combined:

- The SR latch of the idle comparator holds with both inputs low, so the operating point has two solutions and Newton settles on neither.
- Idle, the preamplifier pair's sources, the latch tail and the DAC's comparator branch float between off devices, which at ss_cold leave almost no conductance.
- An ideal 50 nA bench source on iref, a node with 113 PMOS gates, gave the solver nothing to hold the node with.

Fix: the idle comparator clears its output (out is 0 while cmp_en is low), holds the latch tail at vss and parks its bias input at vdd. The bench reference is a cascoded NMOS mirror again, and every run sets rshunt = 1e14, which puts 10 fA per volt on each node. The ac bench then converges at all three corners and all three load currents.

Two tries were dropped on the way:

- Pulling the idle pair's sources to vdd turned the pair on and drew 40 uA through the latch (comparator bench, idle current).
- Pulling them to vss put the pair's n-well (on its sources) at 0 V under gates at vcm. The accumulated gates added so much capacitance to node B that f0 fell 2% whenever cmp_en fell, and the cal bench at tt ended 2.6% low. With the sources floating, f0 moves 0.07% between cmp_en high and low at code 15 (ac deck at tt).

Still open: at ss_cold with no load current the operating point fails on the iref line with every option tried (itl1, gminsteps, srcsteps, gmin, klu, noopiter, optran ramps and nodesets on iref, bpp and bpn), while the runs at +1 A and -1 A converge. The rows that need it stay on the pending list.
