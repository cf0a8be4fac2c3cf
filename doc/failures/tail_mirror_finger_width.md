# Wide fingers in the tail mirror moved every OTA branch against its tail

Each OTA's tail mirror (xmpb, xmpt) grew from 64 to about 500 um2 a device at its old W/L, so that its mismatch stops setting the 10 kHz channel's ratio error. The first cut drew each device of gm1 and gm2 as four single-finger quarters of 11.2 um by 11.2 um in a common-centroid quad, and gm3's as two halves of 11.2 um by 22.4 um. It passed DRC, LVS and core_q (8.19, 8.19 and 7.74 at tt, ss_cold and ff_hot in `signoff run signoff/gyrator.toml -j 2`), but node B's common mode at ff_hot fell from 1.009 V to 0.894 V against a vcm of 1.024 V, and node A's from 0.986 V to 0.918 V. The startup row allows 50 mV and had 38 mV before.

## Cause

The kit's threshold follows the finger width. At the same current per W/L, a wide finger needs a larger Vsg than the 2 um fingers of the 2/4 units from which every other ib branch of an OTA is built (load sources, sink reference, cascode bias, CMFB tails). The tail mirror's diode then set ib a few mV high, so those branches ran 8 to 14% above the tail, and each CMFB took the difference out of its trim by moving the output common mode.

Vsg of one PMOS diode at 2 nA per unit of W/L, against a 2 um by 4 um device (single devices in ngspice at each corner's models and temperature):

| W by L (um) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2 by 11.2 | -1.4 mV | -1.5 mV | -1.4 mV |
| 2.8 by 11.2 | -0.3 mV | -0.8 mV | +0.4 mV |
| 2.8 by 22.4 | -0.5 mV | -1.0 mV | +0.1 mV |
| 5.6 by 11.2 | +1.5 mV | +0.5 mV | +3.0 mV |
| 11.2 by 11.2 | +2.7 mV | +1.4 mV | +4.6 mV |

The width term changes with temperature, so no wide finger can be corrected by its W/L at every corner.

## Fix

Every piece of the tail mirrors is a 2.8 um finger: sixteen pieces of 2.8 um by 11.2 um a device in gm1 and gm2 (501.8 um2), eight of 2.8 um by 22.4 um in gm3 (501.8 um2), and sixteen fingers of the same size in input_ota. The pieces are interdigitated (tbbt over bttb) in two rows of their own above each OTA's rows, because at the right end of the OTA's rows they made the core 0.169 mm2. The core is now 0.143 mm2, against 0.135 mm2 with the square quarters and 0.106 mm2 before.

Node voltages at code 16, from an operating point of the core_ac decks that the sign-off wrote (extracted core), with the node prints added:

| figure | corner | before (64 um2) | 11.2 um fingers | 2.8 um fingers |
|---|---|---|---|---|
| node B common mode below vcm | tt | -5.2 mV | 31.7 mV | -9.5 mV |
| | ss_cold | -5.1 mV | 14.4 mV | -15.6 mV |
| | ff_hot | 15.2 mV | 129.9 mV | 20.4 mV |
| node A common mode below vcm | ff_hot | 38.1 mV | 106.1 mV | 42.2 mV |
| gm2's tail Vsd (the lowest) | tt | 152.7 mV | 173.6 mV | 150.2 mV |
| | ss_cold | 151.1 mV | 162.3 mV | 144.8 mV |
| | ff_hot | 202.8 mV | 271.0 mV | 206.9 mV |

The startup row (`signoff sim signoff/nonexcess.toml startup --corner C --samples 0`, extracted core) reads 9.5, 15.6 and 42.2 mV at tt, ss_cold and ff_hot against 5.2, 5.1 and 38.1 mV in the datasheet's run, within its 50 mV. The 2.8 um finger leaves the mirror -0.8 mV from the units at ss_cold and +0.4 mV at ff_hot. A narrower finger would move ff_hot toward the units and ss_cold away from them, and was not tried.
