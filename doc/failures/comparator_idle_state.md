# Idle state of the comparator

With cmp_en low the comparator must have exactly one DC solution, with every node held by a conducting device, so that the channel's operating point depends neither on leakage nor on the state a latch happens to settle in. The landed comparator missed this in three places:

- The SR latch holds with both inputs low. Its clear device pulled out low against the nor's pull-up instead of breaking the loop, so the idle latch kept a second state.
- The preamplifier's tail floated between the off tail device and the pair, at a level set by leakage (0.77 V against 0.82 V on node B at tt).
- The nand that gates the strobe left its stack node between two off devices.

## Fix

| node | idle state | held by |
|---|---|---|
| sbi | high | the inverter on sb is now a nand with en, so the nor clears out through its own input |
| sai | low | inverter with dummies of the nand's enable devices, so sa and sb keep equal loads |
| srm1 | vss | keeper on enb |
| nandmid | vdd | keeper on en |
| ltail | vdd | PMOS on en, in place of the NMOS to vss |
| tail | just above node B | long, narrow PMOS diode from vdd, always on |
| ib, nb, pb | vdd, vss, vdd | unchanged |

The trickle diode passes 0.5 nA at tt with node B at 0.82 V, and 27 nA at most at ff_hot (node B at 0.65 V). It keeps the idle pair in weak inversion as when active, so node B loses little gate capacitance when cmp_en falls. While active it adds a few nA to the 1.1 uA tail.

We moved the latch tail to vdd because at vss the latch's input pair (48 um2 each, drains at vdd through the resets) leaked 290 nA at ff_hot, most of the idle current.

We also isolated the comparator's DAC branch from iref. Its 25 units of 100 um2 went from saturation to zero Vds at every enable edge, and the channel charge they took up and gave back put 3 mV on iref. A cascode alone only halved that. The branch is now one short device (14.4 um by 2 um, 50 nA within 5% at the three corners) under a cascode that holds the device's drain 0.15 V below vdd. The cascode's gate comes from one DAC unit mirrored into a long PMOS diode and is decoupled by 0.5 pF. This bias costs 4 nA.

## Figures

All at tt unless stated. "Before" is main at 06f908a with the extracted core, "after" is the same with the new comparator.sp and dac.py. The f0 and kick figures come from our own decks of the whole channel at code 16: an .ac in 1 Hz steps with cmp_en held, and a transient with cmp_en rising at 1 ms and falling at 3 ms and three strobes between.

| figure | before | after | run |
|---|---|---|---|
| f0, cmp_en low | 1027.76 Hz | 1029.54 Hz | .ac deck |
| f0, cmp_en high | 1028.38 Hz | 1028.26 Hz | .ac deck |
| f0 change when cmp_en falls | -0.06% | +0.12% | .ac deck |
| iref step at cmp_en rise, fall | 2.99 mV, 3.06 mV | 0.060 mV, 0.062 mV | transient deck |
| ib step at cmp_en rise, fall | 3.72 mV, 3.58 mV | 0.064 mV, 0.066 mV | transient deck |
| iref, ib ripple over three strobes | 14.5 uV, 26.8 uV | 6.5 uV, 12.7 uV | transient deck |
| idle current, tt | 16.9 nA | 6.0 nA | comparator bench |
| idle current, ss_cold | 1.05 nA | 0.28 nA | comparator bench |
| idle current, ff_hot | 292.5 nA | 70.2 nA | comparator bench |
| active current | 1211.3 nA | 1211.4 nA | comparator bench |
| preamplifier gain, bandwidth | 26.16 dB, 351.5 kHz | 26.16 dB, 351.5 kHz | comparator bench |
| decision delay, tt | 6.10 ns | 6.24 ns | comparator bench |
| decision delay, ss_cold | 6.65 ns | 6.84 ns | comparator bench |
| decision delay, ff_hot | 7.52 ns | 7.50 ns | comparator bench |
| decision errors, tt, ss_cold, ff_hot | 0 | 0 | comparator bench |
| comparator_offset_mv, no mismatch | -0.0049 | -0.0049 | offset bench |
| comparator_offset_mv, sigma of 30 seeds | 0.186 | 0.174 | offset bench |
| node_b_offset_mv, sigma of 30 seeds | 0.902 | 0.688 | offset bench |
| power_uw, calibration idle | 0.424 | 0.413 | power bench |

The seeds draw differently once devices are added, so gm1's share of node_b_offset_mv moved too (sigma 0.84 to 0.68 mV with gm1 unchanged). The comparator's own sigma is the same within that spread. At tt and ss_cold the decision is 0.14 to 0.19 ns slower, from the extra drain load on sai and sbi.

The idle currents before the change are higher than the 1.7 nA and 29.9 nA of comparator_idle_leakage.md. At ff_hot most of the difference was the latch input pair's leakage into the tail held at vss.

With the change, the ac, thd, stab and power benches at ss_cold find their operating point by gmin stepping at every load, with no transient fallback. Before it, ac at ss_cold with no load current fell back and failed.

## Still open

The cal search at ss_cold still stops on its operating point, before and after the change. Its deck starts at code 0 with the logic's outputs behind bridges. The same channel with plain sources for the code and cmp_en converges at codes 0 and 16 but not at 31, and also fails at code 0 when the code pins sit at 0.54 V. The homotopy is marginal there, and the comparator is not the only factor, because the channel without it fails at code 31 as well.

## Dropped

- Pulling the idle pair's sources to vdd turned the pair on and drew 40 uA through the latch.
- Pulling them to vss accumulated the pair's gates and moved f0 by 2% (channel_operating_point.md).
- A cascode on the 25 units alone left 1.5 mV on iref at each enable edge.
- The short device without the cascode left 0.34 mV.
- A DAC branch that keeps conducting while idle would remove the step altogether, but costs 50 nA.
