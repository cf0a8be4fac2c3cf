# input_ota pair crushed at ff_hot

With its gates at the shunt (0 V), the first input pair had its sources only 0.27 V up at ff_hot. That left 2.3 UT of Vsd, and peak gain fell to 17.1 dB against the specification's 18.5 dB.

Fix: a smaller pair (W = 10 um, L = 3 um, inversion coefficient about 0.03) for more Vsg, no lift in its cascode bias, and sinks of L = 50 um. Vsd is now 4.4 UT at ff_hot and the core_ac bench gives 20.7 dB there.
