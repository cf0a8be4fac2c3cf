# Preamplifier tail headroom at node B's common mode

In the channel node B sits at the core's vcm, one replica Vsg and one replica tail Vsd below vdd. The comparator bench held its inputs at a fixed 0.65 V, so it never showed that at the real common mode the preamplifier's tail had only 2.2 to 3.2 UT of Vsd, against the 4 UT that every tail must keep. The 40/2.6 um pair ran at 0.55 uA a side, about 2.6 times the current density of the vcm replica's pair, so its Vsg took most of the replica tail's headroom.

Once the comparator reads node B by double sampling, the pair's offset cancels and its area no longer matters for offset. The pair is now 120/0.5 um a side (W/L 240, 60 um2), and its Vsg is about 70 mV lower. The neutralizing dummies follow at half the pair's width (60 um). The pair's smaller area also lowers its gate leakage on node B.

## Figures

"Before" is the comparator at d6a37cb, from an operating point of our own deck (the comparator bench's PMOS bias mirror, inputs at the vcm that core_ac prints at that point with the old comparator). "After" is `signoff sim signoff/nonexcess.toml comparator --corner C --samples 0 --out build/cmp_C` with the point's `--at`, where the bench takes the inputs from the core's own vcm.

| point | vcm | tail Vsd before | tail Vsd after |
|---|---|---|---|
| tt | 0.818 V | 73.2 mV, 2.83 UT | 145.5 mV, 5.62 UT |
| ss_cold | 0.629 V | 75.9 mV, 3.22 UT | 140.1 mV, 5.95 UT |
| ff_hot | 1.024 V | 72.9 mV, 2.47 UT | 163.2 mV, 5.52 UT |
| ss_cold, 70 C | 0.667 V | 93.1 mV, 3.15 UT | 177.7 mV, 6.01 UT |
| ff_hot, 0 C | 0.988 V | 52.5 mV, 2.23 UT | 119.0 mV, 5.05 UT |
| ff_hot, 1.08 V | 0.786 V | 72.4 mV, 2.45 UT | 160.1 mV, 5.41 UT |

The fast crossing (ff at 0 C) is the tightest point before and after, because the cold pair's Vsg grows faster than the replica's.

The comparator bench's other figures, before (the bench at d6a37cb, inputs at 0.65 V, bias from a PMOS mirror) and after (inputs at the core's vcm, bias from the DAC's icmp branch at code 16). Each cell gives before and after.

| corner | gain_db | bw_khz | phase_1k_deg | decide_ns | i_on_na | i_off_na | errors |
|---|---|---|---|---|---|---|---|
| tt | 23.09, 23.83 | 652.9, 225.8 | 0.089, 0.250 | 9.22, 22.44 | 1207.8, 1258.5 | 4.74, 4.39 | 0, 0 |
| ss_cold | 23.44, 25.00 | 595.3, 192.4 | 0.097, 0.291 | 10.47, 20.48 | 1041.4, 1189.7 | 0.249, 0.501 | 0, 0 |
| ff_hot | 21.49, 22.28 | 715.6, 267.6 | 0.081, 0.211 | 10.77, 21.73 | 1280.8, 1370.9 | 64.0, 61.8 | 0, 0 |

The bandwidth is now taken with clamp high, where each preamplifier output carries its whole coupling capacitor. The active current includes the clamp reference's 55 nA.

After the change the bench also prints, at tt, ss_cold, ff_hot, ss_cold at 70 C, ff_hot at 0 C and ff_hot on 1.08 V:

| figure | tt | ss_cold | ff_hot | ss_cold, 70 C | ff_hot, 0 C | ff_hot, 1.08 V |
|---|---|---|---|---|---|---|
| coupling_ratio | 21.15 | 23.90 | 18.53 | 23.71 | 18.70 | 18.45 |
| hold_drift_mv | -1.0e-5 | -2.3e-6 | 6.8e-6 | -3.2e-6 | -1.4e-5 | 2.9e-6 |
| gain_db | 23.83 | 25.00 | 22.28 | 23.48 | 23.82 | 21.77 |
| decide_ns | 22.44 | 20.48 | 21.73 | 20.86 | 23.61 | 23.25 |
| errors | 0 | 0 | 0 | 0 | 0 | 0 |

Without mismatch both sides hold the same charge, so hold_drift_mv shows only the common-mode leakage's residue. A drift from mismatched switch leakage needs the offset bench's seeds.

## Tried

In our own deck at the same six points:

| pair a side | tail Vsd, least | input capacitance, tt |
|---|---|---|
| 40/0.5 um (first cut) | 3.54 UT, ff_hot at 0 C | 79 fF |
| 60/0.3 um | 4.33 UT, ff_hot at 0 C | 91 fF |
| 80/0.5 um | 4.40 UT, ff_hot at 0 C | 163 fF |
| 120/0.5 um (taken) | 4.92 UT, ff_hot at 0 C | 248 fF |

The first cut of the double-sampled comparator kept a 40/0.5 um pair and missed 4 UT at the fast crossing (3.54 UT), at ff_hot (3.99 UT) and at ff_hot on 1.08 V (3.96 UT).

## Input capacitance on node B

The capacitance is per side against a differential input at 1 kHz, at tt with the inputs at 0.818 V, from our own deck.

| state | before | after |
|---|---|---|
| enabled | 387 fF | 248 fF |
| idle | 275 fF | 255 fF |

Node B's idle capacitance, where f0 is judged, moves by 20 fF a side, about 0.03% of f0. The enabled capacitance is 139 fF a side lower, which raises f0 during the search by about 0.2%. The step when cmp_en falls shrinks from 112 fF to 8 fF a side, because the shorter pair has less Miller charge left to neutralize.
