# Model off the transistors once the 10 kHz bank hung on ib

With the 10 kHz channel in the channel top (en10k low), the model bench's agreement at tt went from 0.005 dB to 0.049 dB (`signoff sim signoff/nonexcess.toml model --corner tt --samples 0 --out build/c_model10k_tt`, extracted 1 kHz core). The row still held, but the model's f0 was now 0.06% above the transistors' (1044.2 Hz against 1043.6 Hz).

The 10 kHz bank's 93 unit gates and trickle devices sit on the ib line at all times, and the 10 kHz OTAs sit on vcm. In the channel ib fell by 35 uV and vcm by 1.0 mV. The core deck still made its own ib and vcm from a DAC and the drawn core alone, so gm1 and gm2 were measured at slightly higher tails than the channel's. The block benches, which hold each tail mirror gate at its level in the channel, already followed the change.

Fix: the core deck holds the core's bias ports (ib, ivcm, vcm and the input tail) at their levels in the channel, as the 10 kHz core deck does. The agreement at tt came back to 0.003 dB, with the model's f0 at 1043.5 Hz against 1043.6 Hz (`signoff sim signoff/nonexcess.toml model --corner tt --samples 0 --out build/c_model_held_tt`).
