# The idle 10 kHz core

With en10k low the 10 kHz bank's branches are open, and each OTA runs on a trickle branch of a fraction of a bank unit, so that every node carries current. Two things went wrong on the way.

## Common mode on a trickle

On equal trickles the common-mode loops could not hold nodes A and B against the load mismatch of gm3 and input_ota10k. In the channel's ac bench with en10k low (scratch copy of benches/ac.sp with an operating-point print, `signoff sim build/scratch/a.toml ac_idle --corner C --samples 0`), node B sat at 96 mV at tt, and both nodes near 45 mV at ff_hot, wherever the currents happened to balance.

Fix: gm2's trickle is four times those of gm3 and input_ota10k, and four clamps pull nodes A and B to vss while en10k is low. The idle nodes now sit within 0.3 mV of vss at tt, ss_cold and ff_hot, and the 1 kHz channel's f0, Q and peak gain are unchanged to four digits.

## Leakage at ff_hot

The clamps and the trickle switches are off while the channel runs, and at ff_hot an off NMOS leaked far more than expected.

| device, off, ff_hot | leakage |
|---|---|
| clamp, 0.15/1 um | 2.6 nA, gm1's whole common-mode range, Q 0.69 |
| trickle switch, 0.3/0.13 um | 95 pA into each bank branch, 1.4% of gm3's tail |
| stack of two 0.15/10 um | 330 to 510 pA |
| stack of two 0.15/0.13 um | 61 to 83 pA |

The long devices lose the halo's threshold rise, so they leak more, not less. The runs were `signoff sim build/scratch/a.toml ac10k_s --corner ff_hot --samples 0`.

Fix: clamps and trickle switches are stacks of two 0.15/0.13 um devices, and a small PMOS parks each trickle device's source at vdd while en10k is high, so its gate sits 0.9 V below its source. The trickle current into the branches is then under 1e-25 A, and each clamp leaks 83 pA at ff_hot, common mode that gm1's and gm2's loops absorb.
