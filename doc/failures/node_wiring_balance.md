# Unequal wiring on the two nets of nodes A and B

The drawn core loaded the two nets of each integrating node unequally. The extracted netlist (`signoff extract signoff/gyrator.toml gyrator`, build/extracted/gyrator.spice) gave bpp 178 fF to vss against 108 fF on bpn, an 162 fF against 102 fF on ap, 65 fF from ap alone to vdd, and about 12 to 14 fF from bpn alone to each of cma_sense, cmb_sense, ib3 and x2_tail. An unequal load on the two nets of a node turns common-mode disturbance on vss, vdd or a bias line into a differential signal on the node.

## Cause

- The Metal4 spines stood in the order vdd, ap, an, vss, bpp, bpn, ib. Every spine runs most of the core's height, so each neighbour on the spine side took 60 to 70 fF: ap had vdd, an and bpp had vss, and bpn had ib.
- In the channels the left-edge packing gave each net of a node a track of its own span, so one net of a pair ran beside whatever was packed next to it. bpn's tracks lay beside the CMFB sense tracks and ib3.

## Fix

- Each node's two spines stand between two vss lines. The order is now vdd, vss, ap, an, guard, bpp, bpn, guard, ib, where a guard is an extra Metal4 vss line. A guard spans both of its neighbours and joins every vss track and guard track that crosses it.
- In every channel of the right column and the arrays, the two nets of a node take four adjacent tracks (vss guard, p, n, vss guard) with one common span, so both nets have the same length and the same neighbours. The guard tracks reach the guard spine beside the node's spines.
- The left column (mirror bank and vcm replica) carries neither node and keeps its packing.

The core grew from 0.101 to 0.106 mm2 (gyrator.area_um2 of `signoff run signoff/gyrator.toml`) for the extra tracks. DRC, LVS and our own rule script stay clean.

## Results

Extracted netlist of the committed layout (`make layout`, then `signoff extract signoff/gyrator.toml gyrator`). Each row pairs a neighbour of the first net with its mirror for the second net (x2_sensen of bpp against x2_sensep of bpn, for example), and lists every neighbour above 1 fF:

| node | neighbour of p / of n | p (fF) | n (fF) | difference |
|---|---|---|---|---|
| B (bpp / bpn) | vss | 198.4 | 200.0 | −0.8% |
| | x1_tail | 12.54 | 12.61 | −0.5% |
| | x3_tail | 5.37 | 5.45 | −1.4% |
| | x2_sensen / x2_sensep | 5.02 | 5.06 | −0.8% |
| | vcm | 3.11 | 3.32 | −6.4% |
| | x2_ncas | 2.27 | 2.32 | −2.0% |
| | x3_ncas | 1.95 | 2.00 | −2.6% |
| | x1_foldn / x1_foldp | 1.89 | 1.74 | +7.8% |
| | x3_foldn / x3_foldp | 1.22 | 1.18 | +3.0% |
| | vdd | 1.01 | 1.01 | −0.3% |
| | all but the pair itself | 239.4 | 241.1 | −0.7% |
| A (ap / an) | vss | 175.6 | 176.9 | −0.7% |
| | x2_tail | 12.39 | 12.45 | −0.5% |
| | x1_sensep / x1_sensen | 4.88 | 4.92 | −0.7% |
| | x1_ncas | 2.32 | 2.27 | +2.0% |
| | x2_foldn / x2_foldp | 2.01 | 1.90 | +5.6% |
| | vcm | 1.70 | 1.72 | −1.1% |
| | all but the pair itself | 204.7 | 205.6 | −0.4% |

Below 1 fF some neighbours still differ by more than 10%, the largest being each OTA's ncasl (0.95 against 0.14 fF on node B, 0.16 against 0.90 fF on node A) and the fold node of the other side of a pair (0.64 against 0.07 fF). Each is under 0.4% of the net's wiring. The coupling inside each pair is 125 fF (node B) and 105 fF (node A), and adds to the floating capacitors.
