# The OTA gain benches loaded their own vcm generator

After the folding sinks went to 200 um, ota_gain10k gave 52.5 dB for gm1 at ff_hot, against 63.8 dB before, and even gm3 and input_ota10k, whose circuits had not changed, fell by 4 to 10 dB. The bench's vcm sat at 1.132 V against 1.001 V before, and a transient from power-up settled there too.

## Cause

Both gain benches (ota_gain, ota_gain10k) held their loop OTAs' inputs and shorted outputs on the vcm node of their own 4 nA generator through 0 V sources. A shorted output cannot move, so its common-mode loop stops and the OTA's whole common-mode current flows through those sources into vcm. With the sinks' excess gone that current changed, and it lifted vcm until the tails lost their headroom. In the channel vcm sees only gates, and it stayed at 1.023 V.

## Fix

The inputs and the shorted outputs sit on a copy of vcm through an ideal buffer in the bench, and only the OTAs' vcm pins load the generator, as in the channel. At ff_hot ota_gain10k gives 62.0, 67.0, 68.5 and 60.3 dB for gm1, gm2, gm3 and input_ota10k (schematic), and ota_gain 61.6 dB.
