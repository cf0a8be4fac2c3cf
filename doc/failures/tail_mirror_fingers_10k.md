# Tail mirror fingers of the 10 kHz OTAs

Each 10 kHz OTA's tail mirror (xmpb, xmpt) is about 500 um2 a device at three times the 1 kHz mirror's W/L, so it is 6.45 um long, while the loads and references that copy the same diode stay at 4 um.

## Cause

With 6.5 um fingers (w = 78 um, ng = 12) the loads and references ran 12% high against the diode at ff_hot. gm1's trim sinks then carried 1.06 nA instead of about 3.3 nA, and node A's common mode sat 100 mV under vcm (`signoff sim build/scratch/a.toml ac10k_s --corner ff_hot --samples 0`, operating point).

## Fix

A DC sweep of the finger width at 6.45 um against 2/4 um fingers at the loads' density chose 2.5 um fingers (31 of them), which match within +0.1% at tt, +1.0% at ss_cold and -0.5% at ff_hot. ota_damp10k's mirror uses 4.3 um fingers at 12.9 um (+2 to +3.5% against its 3/4 um loads), whose error only moves gm3's load current, which gm2's loop covers.
