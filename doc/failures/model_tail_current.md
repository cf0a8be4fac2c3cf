# Model f0 4% under the transistors

The first model bench biased each OTA with an ideal current sink of its bank units times the DAC's current at code 16 over 46 (92.5 nA into the bank at tt). The model's f0 came out at 999.9 Hz against 1040 Hz on the transistors, and max_error_db was 2.9 dB at tt. The channel's own tail mirrors sat 1.2 mV further from vdd than the bench's (0.9864 V against 0.9876 V for gm1). The bank's branch devices run with 0.8 V of drain voltage and its diodes with 0.21 V, and at 0.15/100 um that difference is worth 3.7% of current.

Fix: each OTA's tail mirror gate is held at its voltage in the channel's operating point, so the block bench carries the channel's own tail current (8.37 nA for gm1 at tt). The model's f0 then came within 0.2% of the transistors.
