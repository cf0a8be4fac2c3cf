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

The second option was taken: the preamplifier pair went from 416 to 104 um2 a side (design note on its gate leakage), which also cured two operating points. The sign-off run of this landing then gave -49.5, -75.8, -49.4 dBc at ff_hot, and -48.5 dBc at worst over the three corners. The 2 mV stretch row still missed, at -34.9 dBc at ff_hot and +1 A, because gm2's cascodes at Itail/8 still carried node A's DC (see the section on cascodes at Itail/4 for the fix).

## Options considered

- Cascodes at Itail/4 in the loop OTA (sinks 0.3/80 µm, loads 4/4 µm) gave −52.9 dBc in the same deck, with the comparator in place. The sinks would then carry 1.5 times the pair current against the 1.25 of that plan, and the change needed a full rerun. It was taken later with other sink sizes (section on cascodes at Itail/4).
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

Every attempt meets the 2 mV row at ff_hot and +1 A, the committed design's worst point (other corners and loads were not run), and none could be signed off, because the channel's operating point at ss_cold then failed somewhere (design note on operating-point sensitivity at ss_cold). The change of attempt 2 in both loop OTAs gave −46.80 dBc (schematic core), but it raised the node B offset at tt from 2.24 to 2.85 mV at 3 sigma (offset bench, 30 seeds, schematic), so gm1 kept its sinks then, and the design stayed at −34.9 dBc. The power-up seed of every bench has since removed the operating-point failures, and the section below takes both loop OTAs and gm3 to Itail/4.

## Cascodes at Itail/4 in every OTA

The loop OTA now sinks 1.5 times the pair current at each fold node, so its cascodes and loads run at Itail/4. The fixed sinks are five fingers of 0.15 by 100 um against a two-finger reference at Itail/4 (Itail/8 a finger), and the trim sinks keep Itail/8 at the same finger density. The larger fixed sinks carry 5/8 Itail on 75 um2 instead of Itail/2 on 30 um2, which lowers their share of gm1's offset. The cascode-bias stack runs at Itail/8, so its sink replica sits at twice the finger density and lifts the fold node. gm3 (ota_damp) got the same ratio: its sinks carry 3/4 Itail, its loads and cascodes Itail/4, and its cascode-bias stack a sink's current.

Each attempt below was run on the extracted core in the whole channel. Poles come from the model bench (`signoff sim signoff/nonexcess.toml model --corner C --samples 0`), THD from the thd bench at −1, 0 and +1 A (`signoff sim signoff/nonexcess.toml thd --corner C --samples 0`, one load at a time with `--at load_a=L` in attempt 3), and the worst of the three loads is given.

| attempt | change | pole1 at tt, ss_cold, ff_hot | THD at 1 mV, tt, ss_cold, ff_hot | THD at 2 mV, tt, ss_cold, ff_hot | outcome |
|---|---|---|---|---|---|
| 1 | loop OTA at Itail/4, core redrawn | 278, 300, 248 kHz | −50.90, −49.91, −53.17 dBc | −40.26, −40.21, −44.71 dBc | 2 mV met by 0.2 dB only, see below |
| 2 | attempt 1 with gm3 at Itail/4 | not run | −50.99, −49.95, −53.24 dBc | −45.52, −44.56, −47.55 dBc | gm1's sinks 9 mV above saturation at ff_hot, see below |
| 3 | attempt 2 with the loop OTA's cascode-bias stack at Itail/8 | 275, 297, 264 kHz | −51.00, −49.99, −53.26 dBc | −45.52, −44.61, −47.58 dBc | taken |

In attempt 1, 2 mV at no load still gave −42.6 dBc at tt and −42.9 dBc at ss_cold, against −74 and −75 dBc at 1 mV. gm3's cascodes carried Itail/8 (0.25 nA), and 20 mV on node B drives about 0.29 nA (tt) and 0.32 nA (ss_cold) of signal current into each of them, so they cut off at the peaks. At 70 C the same signal is about 0.25 nA, which is why ff_hot held −48 dBc. With gm3 at Itail/4 the no-load figure fell to −65.7 and −64.7 dBc.

The operating point of attempt 2 (our own op deck on the core_ac bench's extracted core, printing each sink's Vds and the model's vdss) put gm1's fold nodes at 152 mV against a vdss of 143 mV at ff_hot. With the cascode bias at Itail/16 the replica sat at the sinks' own finger density and the cascode Vgs had risen with its current. At Itail/8 the fold nodes sit at 188 mV against 142 mV at ff_hot and at 199 mV against 141 mV at fs, 1.08 V, 70 C. gm2 keeps 112 and 124 mV and gm3 62 and 75 mV of margin there. On the schematic OTA alone (ota_gain bench at ff_hot) the DC gain went from 60.8 to 63.6 dB and the internal pole from 398 to 504 kHz.

The figures of attempt 3, on the extracted core of the committed layout (`signoff sim signoff/nonexcess.toml BENCH --corner C --samples 0`, thd and ac one load at a time):

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| THD at 1 mV, −1, 0, +1 A | −51.01, −77.40, −51.00 dBc | −49.99, −76.26, −49.99 dBc | −53.27, −80.46, −53.26 dBc |
| THD at 2 mV, −1, 0, +1 A | −45.54, −65.72, −45.52 dBc | −44.62, −64.69, −44.61 dBc | −47.59, −68.63, −47.58 dBc |
| Q, −1, 0, +1 A | 8.14, 8.21, 8.14 | 8.09, 8.14, 8.09 | 7.90, 7.94, 7.90 |
| peak gain, −1, 0, +1 A | 20.08, 20.34, 20.08 dB | 19.73, 20.00, 19.73 dB | 19.88, 20.17, 20.01 dB |
| core_q (core_ac) | 8.25 | 8.19 | 8.08 |
| gm1 and gm2 internal pole (model bench) | 275, 1059 kHz | 297, 1155 kHz | 264, 910 kHz |
| model max_error_db, model Q | 0.005 dB, 8.21 | 0.003 dB, 8.18 | 0.004 dB, 7.94 |
| cm_phase_margin_deg (stab) | 82.2 | 82.3 | 80.7 |
| cm_error_mv (startup) | 6.3 | 5.2 | 38.1 |

At ff_hot with vdd = 1.08 V the thd bench gives −53.71 dBc at 1 mV and −48.01 dBc at 2 mV at worst (+1 A), and the ac bench a peak gain of 19.49, 19.92 and 19.80 dB at −1, 0 and +1 A. At tt the noise bench gives 14.83 uVrms and the power bench 0.430 uW (13.65 uVrms and 0.414 uW before). The offset bench (`--samples 30` at tt, schematic gm1 and comparator) gives 1.89 mV at 3 sigma for node B against 2.24 mV before, with gm1's own sigma at 0.65 mV, because the fixed sinks now spread 5/8 Itail over 75 um2. No log holds a gmin stepping, source stepping or transient operating point note.

Node A's common mode at ff_hot now sits 38 mV below vcm after start-up, against 9.0 mV at worst in the last CI sign-off run, inside the 50 mV row. There the sink reference diode runs at 88 mV of Vgs (3 UT), so it is not quite saturated, while the sinks sit at 188 mV, and each sink finger carries 11% more than a diode finger. With 5/8 Itail in fixed sinks that excess is 0.5 nA in gm1, which the CMFB removes from its Itail/8 trim (0.68 nA left) by pulling node A down. A reference at twice the finger density (as the old single finger at Itail/4) would recover most of it, but five sink fingers at that density would carry 5/4 Itail.
