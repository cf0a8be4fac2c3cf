# Metal3 short in the spine band

The compact core has two columns of parts with the Metal4 spines between them, and each column's channels reach the spines on Metal3. The first build of that floorplan failed LVS with bpn and vcm shorted. A vcm track of the left column ran right to its spine through the band, and a bpn track of the right column ran left to its own spine at almost the same height (160.24 against 160.36 um). The two columns stack their channels independently, so their heights can meet anywhere in the band.

Fix: the left column's tracks change to Metal5 at the edge of the band (a Via3 and Via4 stack) and land on their spines through Via4. The right column keeps Metal3, so the two sides never share a layer in the band. The arrays are shifted until no plate via stack lands within 2 um of a spine, because those stacks carry Metal4 pads.
