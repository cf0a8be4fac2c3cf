# The span bench's operating points

The first span bench seeded Newton at every code from the power-up at code 16. At tt it reached codes 0 to 11 and then fell back to gmin stepping at code 12, and at ff_hot it failed at code 0. A walk through the codes in one transient, with each code's operating point started from the walk's state at the end of that code's hold, reached every code.

The walk first began with its own power-up at code 0, and at ss_cold that transient stopped with too small a timestep about 1.3 ms after en10k rose (design note on the transients that stopped after en10k rose). It then started from the common power-up seed at code 16 (benches/powerup.ngs) and wrote each state with ngspice's stop and resume, but at every corner the transient stopped with too small a timestep right after the second resume, 10 us before a code edge. The walk now runs through without stopping: code 16 for 2 ms, up to code 31 and down to code 0 with 1 ms on each code, written on a 0.1 ms grid, and each code's state is the grid point 0.1 ms before the end of its first hold.

Newton from a state within 1 mV of the solution still took 1341 iterations at code 21 at ff_hot (schematic core), and ngspice's default of 100 sent it to gmin stepping; most codes take 5. The decks allow 5000 (itl1). On the design before the bank's cascodes, codes 1 to 4 at ff_hot had no operating point even so, because node A still drifted there (design note on gm1's common-mode range). The bench then reports only the figures whose codes it reached, and the rows of the others show as not measured.
