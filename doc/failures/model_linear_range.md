# Model linear range taken from the clipped output

The first model bench set each OTA's tanh from its saturated output current over gm. In a folded cascode the sinks clip the output near 16 mV of input at tt, long before the pair's own tanh of 2 n UT (about 60 mV) is reached, so the range came out at 30 to 37 mV. The model then compressed gm1 by 2.9% under node B's 11 mV at the tone, put the search's crossing 1.6% below its small-signal f0, and ended one code above the transistor cal bench at tt (15 against 14).

A cubic fit of the transfer within +-12 mV read the curvature instead and failed at ff_hot at 0 C, where gm3 clips inside that span and the cubic term changes sign.

Fix: the range is the tanh that fits the DC transfer best within +-12 mV, the span of node B at a 1 mV tone, so the clip counts where it falls inside the signal. The model's search now ends at the transistors' code at the three corners (14, 14 and 13).
