# Folding-node wiring raised the core's Q

The first drawn core placed every long NMOS in one stack beside the mirror bank and joined each net through Metal3 tracks and Metal4 spines at the left edge of the core. It passed DRC and LVS, but core_q on the extracted netlist came out at 19.4 to 33.1 against 8.2 on the schematic, with f0 unchanged and the peak gain up by 10 dB. The extraction held 80 to 125 fF of coupling on each folding node, most of it from tracks several hundred micrometres long. gm1's cascode runs at 1 nA (gm near 30 nS), so its folding node has a pole near 20 kHz with that load. The excess phase of about 4.7 degrees over both integrators takes 0.08 from 1/Q.

Fix: each OTA's sinks now stand in a stack of their own under its input pair, mirrored so the drains face the pair, and the NMOS cascodes sit next to the pair. Nets that only join that stack to the rows rise on short Metal4 risers instead of going round by a spine. core_q is now 8.72 to 9.12 over the three corners.
