# Node A coupled to node B through the spines

With the spines sorted by name, the ap spine ran beside the bpn spine. The extraction gave 35.6 fF between ap and bpn in the first cut and 55 fF in the first compact floorplan, and well under 1 fF between an and bpp, so ap carried 281 fF of wiring against 237 fF on an. A capacitance from one integrating node to the other injects a current in phase with the band-pass output, so an unbalanced one acts on the damping set by gm3 (about 15 nS at typical) and not only on f0.

Fix: the spines of ap and an stand together between vdd and vss, and those of bpp and bpn between vss and ib. ap and an now carry 288 and 284 fF, bpp and bpn 332 and 317 fF, and no pair of an A net and a B net exceeds 1 fF.
