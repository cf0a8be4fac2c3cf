# Model Q 3 to 5% under the transistors

With every OTA taken from its schematic cell, the model's Q was 8.14 against 8.43 at tt and 7.61 against 7.99 at ff_hot, and max_error_db reached 0.42 dB. In the channel's own .ac, node A lagged node B by 0.34 deg beyond 90 deg at 1 kHz, where the schematic gm1 with its pole at 349 kHz gives 0.17 deg. The drawn core's wiring loads the fold nodes, which the schematic lacks, and the pole of gm1 in the drawn core is 161 kHz (653 kHz for gm2 against 1337 kHz).

Fix: the model bench takes gm1, gm2, their phase and the admittance of nodes A and B from the drawn core itself, with its DAC at code 16 and one node driven while the other is held. input_ota, gm3's own current and the comparator still come from their cells. The model's Q then came within 0.1% of the transistors at the three corners, and max_error_db fell to 0.011 dB at worst.
