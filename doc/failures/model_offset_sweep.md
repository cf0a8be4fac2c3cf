# The model bench's code offset and a starved core

In the CI run of commit 3c3e368 the planted fault gm2_four_units (gm2's tail at four bank units instead of sixteen) was not caught. At tt and ss_cold the model bench ran, but at ff_hot it stopped with "the peak lies at the edge of the sweep": the fit of code_offset reads the 1 kHz centre at codes 0 and 31 from the cal bench's .ac deck, which starts at 300 Hz, and with a quarter of gm2 the centre at code 0 lay below that (the response fell from 300 Hz up). A bench that stops gives no value, so model_q did not go from pass to fail, and the faults check failed.

The fit's decks now start at 30 Hz, a decade lower, so a core whose centre lies far below the design's still shows its peak. With the fault, `signoff sim signoff/nonexcess.toml model --corner ff_hot --samples 0` then ran through and gave model_q 3.78 and gm2_pole 110 kHz, both missed. The cal bench's own deck keeps its 300 Hz start.
