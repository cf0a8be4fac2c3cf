# Cal bench stopped at a strobe

The first cal runs stopped with "timestep too small" at a tone edge where the latch fires, 15 ms and 66.5 ms into the search, naming the gate node of the bench reference. That node had only the gate capacitance of two long NMOS devices behind an ideal 50 nA source.

Fix: 10 pF on each gate node of the bench reference, as a real reference has. The search at tt then ran through. The cal bench also sets chgtol = 1e-16 for the latch (see the note on a held latch that flipped).
