# THD under load at ff_hot: gm2's cascodes run short

A 10 mV load drop on the shunt puts a DC current through input_ota, which gm2 cancels with a DC voltage on node A (6.6 mV at ff_hot). The plan expected about −52 dBc from gm2's pair under that DC. The thd bench gave −42.43, −81.07 and −41.84 dBc at ff_hot and −1, 0 and +1 A, and the distortion is almost all second harmonic (−42.6 dBc at −1 A, with the third at −58 dBc). At 2 mV the fundamental reaches only 15.4 mV instead of about 21 mV, so something cuts off at the signal peaks.

## Cause

gm2's DC state alone makes the harmonic, and input_ota's does not. Our own decks of the whole channel at ff_hot, schematic core, 1 mV at f0, second harmonic at node B:

| case | H2 |
|---|---|
| +1 A on the shunt | −43.6 dBc |
| +1 A, node A held at 0 V DC by a slow ideal servo into node B (input_ota loaded, gm2 not) | −78.5 dBc |
| no load, 1.57 nA DC injected into node B (gm2 loaded, input_ota not) | −43.5 dBc |
| +1 A, comparator replaced by 2 pF per side | −49.7 dBc |
| +1 A, 1 nF common-mode capacitance on node B | −43.9 dBc |

The loop OTA's cascodes carry Itail/8, 4 nA in gm2. The DC on node A moves 1.6 nA from one cascode to the other, and the idle comparator takes more. Its input pair's gates sit on node B with the drains near vss, and at ff_hot each device leaks 0.47 nA from gate to drain. gm2's common-mode loop supplies that from its trim sinks (3.44 nA each instead of 4.41 nA), which leaves the weaker cascode with 1.30 nA (2.25 nA without the comparator). The signal current at f0 is about 1.2 nA peak per side, so that cascode nearly cuts off at one peak and its fold node swings 19 mV against 7 mV on the other side. The same leakage is a conductance on node B, which puts Q at ff_hot 0.5 below the core alone.

## Fix

The second option was taken: the preamplifier pair went from 416 to 104 um2 a side (design note on its gate leakage), which also cured two operating points. The sign-off run of this landing then gave -49.5, -75.8, -49.4 dBc at ff_hot, and -48.5 dBc at worst over the three corners. The 2 mV stretch row still misses, at -34.9 dBc at ff_hot and +1 A, because gm2's cascodes at Itail/8 still carry node A's DC.

## Options considered

- Cascodes at Itail/4 in the loop OTA (sinks 0.3/80 µm, loads 4/4 µm) gave −52.9 dBc in the same deck, with the comparator in place. The sinks would then carry 1.5 times the pair current against the architecture's 1.25, which costs gm1 offset and noise, and the change needs the lead's decision and a full rerun.
- An idle comparator without the gate-to-drain leakage (drains not at vss while idle, or a smaller Vgd) removes the extra trim current and the conductance on node B. Without the comparator the deck gave −49.7 dBc.

## THD at 1 mV across the corners

Extracted core, current comparator, ota_damp of damp_sinks_in_triode.md, thd bench at −1, 0 and +1 A (`signoff sim signoff/nonexcess.toml thd --corner C --samples 0`, and the same bench on crossing corners):

| point | THD |
|---|---|
| tt | −49.25, −70.85, −49.21 dBc |
| ss_cold | −48.50, −70.47, −48.47 dBc |
| ff_hot | −44.22, −78.00, −43.37 dBc |
| ff, 1.08 V, 70 C | −49.0, −78.0 dBc at −1 and 0 A (H2 and H3 from the 1 mV record) |
| fs, 1.08 V, 70 C | −51.26, −74.32, −51.19 dBc |
| fs, 1.32 V, 70 C | −50.9 dBc at −1 A (H2 from the 1 mV record) |

ff_hot at 1.32 V is the worst point. sf at 1.08 V and 70 C was not run.

## Attempts at the 2 mV stretch row

The cascode current of gm2 is the limit. With the loop OTA's own sizing, a cascode carries Itail/8 and the sinks 1.25 times the pair current, so node A's DC under +1 A and a 2 mV tone cut it off at the peaks. We tried three ways to give gm2 alone a cascode current of Itail/4, each as its own cell for gm2 beside the unchanged `ota` of gm1. Figures come from our thd bench at ff_hot and +1 A (`signoff sim signoff/nonexcess.toml thd --corner ff_hot --at load_a=1 --samples 0`), run on each variant in a scratch copy of the tree. The same bench on the committed circuits gives −49.37 and −34.93 dBc on the extracted core and −49.81 and −37.31 dBc on the schematic core.

| attempt | change in gm2 | THD at 1 mV | THD at 2 mV | source | why it was not taken |
|---|---|---|---|---|---|
| 2 | trim sinks two diode units (Itail/4 each), loads two units | −53.49 dBc | −46.43 dBc | schematic core | the extracted core had no operating point at ss_cold in the core_ac bench, so core_q had no value |
| 3 | an extra sink of half a reference unit (0.15 by 200 um) on each side, loads two units | −52.98 dBc | −43.26 dBc | extracted core | no operating point in core_ac at ss_cold, and the 200 um units widened the core from 0.099 to 0.159 mm2 |
| 4 | sink reference at 5/16 Itail (2.5 PMOS units), loads two units | −53.14 dBc | −43.59 dBc | extracted core | core_ac converged at every corner, but the channel's ac bench lost its operating point at ss_cold at −1 A and 0 A, and the stab bench at ss_cold |

Every attempt meets the 2 mV row at ff_hot and +1 A, the committed design's worst point (other corners and loads were not run), and none could be signed off, because the channel's operating point at ss_cold then failed somewhere (design note on operating-point sensitivity at ss_cold). The change of attempt 2 in both loop OTAs gave −46.80 dBc (schematic core), but it raised the node B offset at tt from 2.24 to 2.85 mV at 3 sigma (offset bench, 30 seeds, schematic), so gm1 keeps its sinks in any case. The committed design stays at −34.9 dBc, and the row stays open.
