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

Every neighbour above 1 fF of each net now matches its twin's within 10% in the extracted netlist, and the coupling inside each pair is 125 fF (node B) and 105 fF (node A), which adds to the floating capacitors. The design review keeps the table of each pair's capacitances (section on the balance of nodes A and B).
