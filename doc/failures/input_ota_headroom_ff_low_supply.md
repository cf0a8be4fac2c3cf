# input_ota headroom at a fast corner on a 1.08 V supply

With its gates at the shunt, the input pair's sources sit one Vsg above ground, and that Vsg is all the room there is for the pair's Vsd and the folding sink's Vds. The n-well on vdd raises it through the body effect, so it shrinks when the supply falls.

## Cause

The ac bench at ff_hot with vdd = 1.08 V gave 18.70 dB of peak gain at load_a = −1 A on the schematic core and 19.15 dB on the extracted core (`signoff sim signoff/nonexcess.toml ac --corner ff_hot --at vdd=1.08 --samples 0`). Our crossings were worse. With sf devices at 1.08 V and 70 C the extracted core gave 17.11 dB, under the 18.5 dB limit.

Three things shared the blame:

- The cascode gate came from a diode replica of the sink under a diode at cascode density, so the fold node sat about one sink Vgs plus 50 mV above vss. The sink Vgs follows the NMOS threshold (106 mV at ff, 195 mV at sf, both at 70 C), while the room follows the PMOS threshold. At sf the fold node rose as the tail fell.
- The cascodes carried only Itail/8. A −10 mV input moved the two fold nodes about 30 mV apart, and the higher one sat under the pair device carrying more current.
- The pair ran at an inversion coefficient near 0.03, which gave away Vsg that the fold needed.

At ff, 1.08 V, 70 C and −1 A the core_ac bench showed 155 mV on the sink and 86 mV (2.9 UT) on the pair. At sf it showed 189 mV and 70 mV.

## Fix

- The cascode bias stack now has a sink replica whose gate is on nbias, sized so that Itail/16 is 0.85 of its saturated current. Its Vds settles at a fixed fraction of the sinks' saturation voltage, whatever the threshold. The diode above it runs at 25 times the cascode density and lifts the fold node back above the sinks' saturation voltage.
- The sinks are three reference units (1.5 × Itail/2), so the cascodes and the loads carry Itail/4. The fold nodes are now 15 mV apart at ±1 A. The load cascodes are twice as wide to keep their density.
- The pair is 5/3 µm in two fingers, half its former W/L. Vsg rises by 18 mV at ff hot and the inversion coefficient is 0.048 on the device carrying more current at the worst point (gm/Id from the operating point, n from gmb/gm).

The bank's unit counts and the gin/gm3 ratio are unchanged.

## What was tried

Hand runs of the ac bench's deck on the schematic core with input_ota replaced, peak gain in dB:

| variant | ff, 1.08 V, 70 C, −1 A | sf, 1.08 V, 70 C, −1 A | tt, 0 A |
|---|---|---|---|
| landed design | 18.71 | 16.75 | 20.45 |
| pair 5/3 µm only | 19.35 | 17.89 | 20.31 |
| replica bias at 0.85, no lift | 19.22 | 16.87 | 15.66 |
| replica bias, lift 20×, pair 5/3 µm | 19.33 | 19.30 | 19.91 |
| as above, sinks 1.5 × Itail/2 | 19.76 | 19.93 | 20.30 |
| as above, pair 3.5/3 µm | 19.89 | 19.88 | 20.16 |
| as above, pair 10/6 µm | 19.80 | 19.96 | 20.30 |
| chosen: sinks 1.5 ×, lift 25×, pair 5/3 µm | 19.73 | 19.92 | 20.33 |

The replica without lift left the sinks in triode at tt (86 mV). The 3.5/3 µm pair gained little at ff and lost 0.13 dB at ss_cold, +1 A (inversion coefficient 0.07). Sinks in weak inversion were not tried, because the reference diode would drop below 3 UT at ff_hot. The n-well stays on vdd, because the body effect is what gives the pair its Vsg here.

## Results

Peak gain from the ac bench on the extracted core (dB, load_a = −1, 0, +1 A). The tt, ss_cold and ff_hot rows come from signoff/nonexcess.toml, and the others from corners of benches/crossings.toml in the experiment copy, with res, cap and hbt at bcs when hot and wcs when cold.

| point | before | after |
|---|---|---|
| tt | 20.30, 20.73, 20.34 | 20.38, 20.61, 20.38 |
| ss_cold (1.08 V, 0 C) | no op, no op, no op | 20.01, no op, 20.01 |
| ff_hot (1.32 V, 70 C) | 19.83, 20.50, 20.15 | 20.30, 20.56, 20.43 |
| ff_hot at 1.08 V | 19.15, 20.28, 19.82 | 20.19, 20.59, 20.50 |
| ff, 1.08 V, 0 C | 20.06, 20.63, 20.11 | 20.27, 20.56, 20.27 |
| fs, 1.08 V, 70 C | 21.67, 22.12, 21.77 | 21.90, 22.10, 21.90 |
| sf, 1.08 V, 70 C | 17.11, 19.25, 18.23 | 20.30, 20.55, 20.39 |
| fs, 1.08 V, 0 C | 20.30, 20.76, 20.30 | 20.25, 20.53, 20.25 |
| sf, 1.08 V, 0 C | 18.99, 20.45, 19.48 | 20.12, 20.39, 20.11 |
| ss, 1.08 V, 70 C | 20.03, 20.75, 20.29 | 20.47, 20.64, 20.47 |

Headroom from the core_ac bench on the schematic core at −1 A, where the pair is worst (sink Vds, pair Vsd):

| point | before | after |
|---|---|---|
| ff, 1.08 V, 70 C | 155 mV, 86 mV | 175 mV, 96 mV |
| sf, 1.08 V, 70 C | 189 mV, 70 mV | 163 mV, 126 mV |
| ss_cold | 230 mV, 133 mV | 113 mV, 290 mV |
| ff_hot (1.32 V) | 161 mV, 107 mV | 184 mV, 115 mV |

The sink's saturation voltage is 147 mV at ff, 70 C and 119 mV at ss, 0 C. At ss_cold the sink is now 6 mV under it, which costs about 0.1 dB there. At ff, 1.08 V, 70 C and −1 A the pair still has only 3.2 UT, but the gain there is within 0.4 dB of the 0 A figure, which is what the 10 mV input costs at tt as well.

Other rows on the extracted core (`signoff sim signoff/nonexcess.toml BENCH --corner C --samples 0`):

| row | before | after |
|---|---|---|
| noise, tt | 12.97 µVrms (schematic core) | 13.72 µVrms |
| power, tt | 0.418 µW (schematic core) | 0.424 µW |
| THD at 1 mV, tt | −48.86, −71.61, −48.93 dBc (schematic core) | −49.14, −69.67, −49.11 dBc |
| THD at 1 mV, ss_cold | no op, no op, −47.45 dBc (schematic core) | −48.45, no op, −48.41 dBc |
| THD at 1 mV, ff_hot | no op, −80.93, −45.21 dBc | −42.43, −81.07, −41.84 dBc |

THD at ff_hot with ±1 A lost 3.4 dB. Our guess, not yet checked, is that the pair no longer compresses the DC current from the load drop, so gm2 holds a larger DC at node A and its second harmonic grows.

## Open

- fs at 1.08 V and 70 C is above 21.5 dB both before and after, with Q near 9.8 against 8.5 at tt. That is gm3 losing transconductance, not input_ota. The ±1 A points there moved up by 0.2 dB only because the pair no longer loses gain.
- THD at ff_hot with ±1 A has 1.8 dB of margin left.
- The ss_cold 0 A failures come from the comparator work in progress.
