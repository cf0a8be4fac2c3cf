# Folding-node wiring raised the core's Q

The first drawn core placed every long NMOS in one stack beside the mirror bank and joined each net through Metal3 tracks and Metal4 spines at the left edge of the core. It passed DRC and LVS, but core_q on the extracted netlist came out at 19.4 to 33.1 against 8.2 on the schematic, with f0 unchanged and the peak gain up by 10 dB. The extraction held 80 to 125 fF of coupling on each folding node, most of it from tracks several hundred micrometres long. gm1's cascode runs at 1 nA (gm near 30 nS), so its folding node has a pole near 20 kHz with that load. The excess phase of about 4.7 degrees over both integrators takes 0.08 from 1/Q.

Fix: each OTA's sinks now stand in a stack of their own under its input pair, mirrored so the drains face the pair, and the NMOS cascodes sit next to the pair. Nets that only join that stack to the rows rise on short Metal4 risers instead of going round by a spine. core_q came to 8.72 to 9.12 over the three corners, with 22 to 29 fF on each folding node.

## Second pass

What was left on the folding nodes came mostly from neighbours rather than length. Each folding node of gm1 and gm2 had about 7.8 fF to its partner (foldp to foldn), where the two Metal3 tracks lay side by side on the highest tracks of the row channel, and about 4 fF to a CMFB sense track beside it. Coupling between the two folding nodes loads the differential signal twice over.

Fix:

- The channel packing places the slow nodes (foldp, foldn, ncas, loadp, loadn) first, on the tracks next to the lower row, each with a free track on either side. The Metal2 rises from the lower row to them are about 1 um long.
- The sink drain buses are 1.2 um apart instead of 0.6 um.
- The input pair sits over the drain buses of the sink quad, with the cascode group beside it, so each folding track spans the pair and the cascode only (about 45 um).
- ncas stays short by placing the cascode bias source (xmpc) in the well next to the cascode group.

| figure (extracted) | first cut | now |
|---|---|---|
| foldp, foldn of gm1 and gm2 | 21.9 to 29.0 fF | 15.1 to 15.7 fF |
| ncas of gm1 and gm2 | 29.8, 37.1 fF | 13.6 fF |
| core_q at tt, ss_cold, ff_hot | 8.84, 8.72, 9.12 | 8.56, 8.46, 8.79 |
| channel peak gain at tt, load 0 A | 21.01 dB | 20.73 dB |

The schematic gives 8.25 for core_q and 20.4 dB for the peak gain, so about 1 fF on a folding node is worth 0.02 to 0.03 in Q.
