# Preamplifier headroom at ff with wcs resistors

At ff_wcs (ff, 1.32 V, 70 C, res, cap and hbt at wcs) the comparator bench gave a preamplifier gain of 10.66 dB and a bandwidth of 1718 kHz. Every other corner and crossing gave 23.9 to 27.2 dB. The decisions were still correct.

## Cause

The input pair runs in weak inversion, so its gain is the drop across a load resistor divided by n Ut. Gain 20 needs about 0.75 V of drop at 70 C. The bench holds node B at 0.65 V, and with the low threshold at ff hot the pair's Vsg is only 0.18 V, so the tail sits at 0.83 V. The wcs rppd at 70 C raised the loads about 11% above their tt value, and the outputs rose to 0.78 V. The pair was left with 57 mV of Vsd against 117 mV of vdsat and went into triode. The tail device still had 0.49 V and was not the problem.

From an operating point of the bench's own deck at ff_wcs:

| node or figure | 1.25 MOhm (before) | 0.95 MOhm (after) |
|---|---|---|
| inp | 0.652 V | 0.651 V |
| tail | 0.833 V | 0.826 V |
| pre_p, pre_n | 0.780 V, 0.776 V | 0.610 V, 0.595 V |
| pair Vsd, vdsat | 57 mV, 117 mV | 231 mV, 117 mV |
| tail Vsd, vdsat | 487 mV, 122 mV | 494 mV, 122 mV |

## Fix

We widened the rppd loads from 0.5 um to 0.65 um at the same 2400 um length. They are 0.95 MOhm at tt (1560 um2 each, so they match better than before), and the gain at tt is 16 (24.0 dB). The current, the pair and the idle devices are unchanged. The lowest gain is now 21.7 dB (fs_hot_low), and ff_wcs keeps the pair about 100 mV above vdsat.

Lower outputs also put the StrongARM's input pair at a lower common mode, so a decision takes up to 3.5 ns longer (11.4 ns at ss_bcs). That is far inside the 15 us strobe.

## Figures

The comparator bench runs were `signoff sim benches/crossings.toml comparator --corner CORNER --samples 0` with four points added to our own copy of the crossings file: ss_hot_low (ss, 1.08 V, 70 C), ff_cold (ff, 1.32 V, 0 C) and ff_wcs_low (ff, 1.08 V, 70 C), each with wcs passives, and ff_hot_low (ff, 1.08 V, 70 C, bcs). Each cell gives before and after.

| corner | gain_db | bw_khz | phase_1k_deg | decide_ns | i_on_na | i_off_na | errors |
|---|---|---|---|---|---|---|---|
| tt | 26.16, 24.04 | 351.5, 435.3 | 0.164, 0.133 | 6.24, 8.24 | 1211.4, 1211.4 | 6.05, 6.05 | 0, 0 |
| ss_cold | 27.22, 25.08 | 319.9, 397.3 | 0.180, 0.145 | 6.84, 8.39 | 1132.3, 1132.4 | 0.276, 0.276 | 0, 0 |
| ff_hot | 24.34, 22.33 | 392.3, 479.9 | 0.147, 0.121 | 7.50, 9.75 | 1287.4, 1287.2 | 70.2, 70.2 | 0, 0 |
| ss_bcs | 25.55, 23.37 | 391.4, 487.0 | 0.148, 0.119 | 7.91, 11.44 | 1132.4, 1132.4 | 0.276, 0.276 | 0, 0 |
| ff_wcs | 10.66, 23.97 | 1717.9, 394.1 | 0.033, 0.147 | 6.98, 7.89 | 1286.8, 1287.3 | 70.2, 70.2 | 0, 0 |
| sf_hot_low | 24.00, 21.86 | 386.3, 479.0 | 0.150, 0.121 | 8.43, 11.01 | 1193.6, 1193.7 | 9.69, 9.69 | 0, 0 |
| fs_hot_low | 23.91, 21.74 | 383.7, 477.0 | 0.151, 0.121 | 8.20, 10.52 | 1183.5, 1183.4 | 16.2, 16.2 | 0, 0 |
| ss_hot_low | 25.41, 23.38 | 317.9, 390.5 | 0.181, 0.148 | 8.42, 9.57 | 1166.3, 1166.4 | 2.94, 2.94 | 0, 0 |
| ff_cold | 26.76, 26.07 | 376.3, 398.4 | 0.153, 0.145 | 4.74, 6.12 | 1282.1, 1282.2 | 26.2, 26.2 | 0, 0 |
| ff_hot_low | 23.89, 21.77 | 385.8, 477.5 | 0.150, 0.121 | 7.86, 10.18 | 1202.1, 1201.9 | 40.9, 40.9 | 0, 0 |
| ff_wcs_low | 20.47, 23.45 | 557.6, 390.6 | 0.100, 0.148 | 7.45, 8.20 | 1202.3, 1202.1 | 40.9, 40.9 | 0, 0 |

The bench holds node B at 0.65 V. In the channel node B sits one pair Vsg and one tail Vsd below vdd (1.03 V at ff_hot, 0.63 V at ss_cold in core_ac), which leaves the pair more room at fast corners. With `--at vcm=1.03` at ff_hot the new loads give 22.03 dB and 495.8 kHz, and with `--at vcm=0.63` at ss_cold they give 25.16 dB and 396.7 kHz.

The other benches ran at tt unless stated, before and after:

| figure | before | after | run |
|---|---|---|---|
| comparator_offset_mv, sigma of 30 seeds | 0.174 | 0.172 | `signoff sim signoff/nonexcess.toml offset --corner tt` |
| node_b_offset_mv, 3 sigma of 30 seeds | 2.137 | 2.139 | same run |
| power_uw, calibration idle | 0.4132 | 0.4132 | `signoff sim signoff/nonexcess.toml power --corner tt --samples 0` |
| ac f0_hz, q at load_a = 0 | 1029.3, 8.495 | 1029.2, 8.496 | `signoff sim signoff/nonexcess.toml ac --corner tt --samples 0` |
| ac f0_hz, q at load_a = 0, ss_cold | 1024.9, 8.469 | 1024.9, 8.469 | `signoff sim signoff/nonexcess.toml ac --corner ss_cold --samples 0` |

No run log of these benches contains "Transient op". The power bench at tt reaches its operating point by source stepping after gmin stepping fails, exactly as it did before the change.

## Tried

- 0.6 um wide loads (1.02 MOhm) gave 24.4 dB at ff_wcs with the pair about 60 mV above vdsat and 22.4 dB at fs_hot_low. At ff_wcs_low the transient stopped with a time step too small at the second strobe, so we took the wider load.

We did not simulate other ways. Fewer tail units lower the drop as well, but also the pair's Vsg. An NMOS sink that takes part of the current off each load would keep gain 20 at a lower drop, but with 0.25 uA in weak inversion its mismatch would add about as much input offset as the comparator has now.

The pair was later cut to 104 um2 a side against its gate leakage (note on the gate leakage of the preamplifier pair). The comparator bench at tt then gave 23.1 dB and 653 kHz, and the crossings 20.9 to 23.3 dB (doc/crossings.rst).
