# gm3's folding sinks in triode at fs and ff hot

gm3 (ota_damp) sets both Q and the peak gain, so any loss of its transconductance raises both by the same factor. With fs devices at 1.08 V and 70 C the ac bench gave a peak gain of 21.90, 22.10 and 21.90 dB at −1, 0 and +1 A, over the 21.5 dB limit, with Q near 9.8 against 8.5 at tt.

## Cause

The cascode bias stack of ota_damp ran at Itail/8 (0.25 nA at code 16). Its diode replica of the sinks (0.15/200 µm) then sat at a quarter of the sinks' current density, while the loop OTA's replica sits at half. With fast NMOS and 70 C the sinks run in moderate inversion and their saturation voltage (156 mV) is larger than their own Vgs (146 mV), and the stack put the fold nodes at 141 mV. The sinks were in triode, with 1.10 nS of output conductance against 6.1 nS of gm + gmb in the cascode, which carries only Itail/8. That divided the pair's signal current at the fold node and kept 85% of it.

Operating point of x3 on the schematic core at +1 A, from our own op deck of the core_ac bench (sink Vds and saturation voltage, share of the pair current that reaches the output):

| point | fold node | sink Vdsat | share | Q |
|---|---|---|---|---|
| tt | 171 mV | 139 mV | 0.980 | 8.16 |
| ss_cold | 220 mV | 130 mV | 0.988 | 8.08 |
| ff_hot | 157 mV | 157 mV | 0.917 | 8.21 |
| fs, 1.08 V, 70 C | 141 mV | 156 mV | 0.847 | 9.39 |
| fs, 1.32 V, 70 C | 146 mV | 156 mV | 0.873 | 9.17 |
| ff, 1.08 V, 70 C | 152 mV | 157 mV | 0.899 | 8.43 |
| fs, 1.08 V, 0 C | 150 mV | 128 mV | 0.974 | 8.16 |
| sf, 1.08 V, 70 C | 180 mV | 157 mV | 0.972 | 8.18 |

gm1 and gm2 keep 97 to 99% at the same points, and the tails, vcm and the pair's Vsd (at least 665 mV) are fine everywhere. The cause is only gm3's fold node.

## Fix

The stack now runs at Itail/2 (xmpc 2/4 µm, one unit). The diode replica then sits at the sinks' own density, so its Vgs follows the sinks', and the diode above it runs at 40 times the cascode density. The fold node rises by 50 to 90 mV and the share is 0.985 or more at every point:

| point | fold node | margin over Vdsat | share | Q |
|---|---|---|---|---|
| tt | 262 mV | 124 mV | 0.988 | 8.10 |
| ss_cold | 312 mV | 183 mV | 0.990 | 8.06 |
| ff_hot | 218 mV | 60 mV | 0.985 | 7.66 |
| fs, 1.08 V, 70 C | 224 mV | 68 mV | 0.986 | 8.07 |
| ff, 1.08 V, 70 C | 211 mV | 55 mV | 0.985 | 7.71 |

The pair keeps at least 580 mV of Vsd (ss_cold). The stack costs 0.75 nA more. Only W of xmpc changed, so the drawn core is rebuilt from the netlist and LVS still matches.

## What was tried

- Shorter replica diodes (L of 100 and 50 µm) lower its density and pulled the fold node down further (Q 10.7 and 12.2 at fs, 1.08 V, 70 C).
- A denser lift diode (0.15/2.5 to 0.15/10 µm) gained at most 6 mV, because the narrow long device's threshold falls as its density rises.
- The stack at Itail/4 left 18 to 26 mV of margin at the hot fs and ff points (share 0.967 to 0.975). We took Itail/2 for the larger margin.

## Results

Extracted core in the whole channel, ac bench, Q and peak gain at −1, 0 and +1 A. The tt, ss_cold and ff_hot rows come from `signoff sim signoff/nonexcess.toml ac --corner C --samples 0`, the others from the same bench on the crossing corners at 1.08 V (fs at 1.32 V as well), with res and cap at bcs when hot and wcs when cold. Both columns use the current comparator.

| point | Q before | Q after | gain before (dB) | gain after (dB) |
|---|---|---|---|---|
| tt | 8.47, 8.50, 8.47 | 8.40, 8.43, 8.40 | 20.38, 20.61, 20.38 | 20.31, 20.54, 20.31 |
| ss_cold | 8.41, 8.47, 8.41 | 8.39, 8.45, 8.39 | 20.01, 20.28, 20.01 | 19.99, 20.26, 19.99 |
| ff_hot | 8.14, 8.20, 8.14 | 7.59, 7.64, 7.59 | 20.29, 20.57, 20.42 | 19.67, 19.95, 19.80 |
| ff_hot at 1.08 V | 8.41, 8.46, 8.44 | 7.69, 7.74, 7.71 | 20.18, 20.59, 20.49 | 19.40, 19.81, 19.71 |
| fs, 1.08 V, 70 C | 9.79, 9.86, 9.79 | 8.37, 8.43, 8.37 | 21.90, 22.10, 21.91 | 20.54, 20.73, 20.54 |
| fs, 1.32 V, 70 C | 9.54, 9.56, 9.54 | 8.40, 8.41, 8.40 | 21.75, 21.91, 21.75 | 20.64, 20.80, 20.64 |
| fs, 1.08 V, 0 C | 8.52, no op, 8.52 | 8.41, 8.46, 8.41 | 20.25, no op, 20.25 | 20.13, 20.41, 20.13 |
| sf, 1.08 V, 70 C | 8.36, 8.37, 8.37 | 8.22, 8.23, 8.23 | 20.29, 20.54, 20.38 | 20.14, 20.39, 20.23 |
| sf, 1.08 V, 0 C | 8.32, 8.35, 8.32 | 8.31, 8.33, 8.31 | 20.12, 20.39, 20.12 | 20.10, 20.37, 20.10 |
| ff, 1.08 V, 0 C | 8.38, 8.47, 8.38 | 8.26, 8.35, 8.26 | 20.28, 20.57, 20.28 | 20.15, 20.45, 20.15 |
| ss, 1.08 V, 70 C | 8.50, 8.54, 8.50 | 8.36, 8.40, 8.36 | 20.46, 20.64, 20.46 | 20.33, 20.50, 20.32 |

The core_ac bench of signoff/gyrator.toml (core_q) gives 8.54, 8.43 and 8.77 before and 8.48, 8.41 and 8.14 after at tt, ss_cold and ff_hot.

ff_hot is now the lowest point, because gm3 there had lost 9% as well. Peak gain at ff_hot with vdd = 1.08 V and −1 A is 19.40 dB against the 19.0 dB row. In the whole channel ff_hot also sits 0.5 below the core alone in Q, which is the idle comparator's gate current on node B (see thd_load_gm2_cascodes.md).

Other rows after the change (extracted core):

| row | before | after |
|---|---|---|
| noise, tt | 13.71 µVrms | 13.71 µVrms |
| power, tt | 0.413 µW | 0.414 µW |
| cmfb_stability, tt, ss_cold, ff_hot | 84.9, 83.2, 83.5 deg | 84.9, 83.2, 83.5 deg |
| startup, tt, ss_cold, ff_hot | 5.6, 6.6, 18.1 mV | 5.5, 6.5, 18.4 mV |
| THD at 1 mV, tt | −49.14, −69.67, −49.11 dBc | −49.25, −70.85, −49.21 dBc |
| THD at 1 mV, ss_cold | −48.45, no op, −48.41 dBc | −48.50, −70.47, −48.47 dBc |
| THD at 1 mV, ff_hot | −42.43, −81.07, −41.84 dBc | −44.22, −78.00, −43.37 dBc |

The THD rows before are from input_ota_headroom_ff_low_supply.md, taken with the earlier comparator. With the earlier comparator and this change, ff_hot gave −43.64, −78.18 and −42.69 dBc.
