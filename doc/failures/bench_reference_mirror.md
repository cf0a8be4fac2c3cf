# Bench reference 17% high

The first bench reference was a plain NMOS mirror (1 um by 20 um). Its output sat at the DAC's iref pin, about 0.94 V, while its diode sat near 0.3 V, and drain-induced barrier lowering made it sink 58.3 nA instead of 50 nA. Every bias in the channel rose with it, and the ac bench showed 1204 Hz at code 16 where the core alone gave 1044 Hz.

Fix: the bench reference is a cascoded mirror, which holds the drain of its output device at the diode's voltage. It sinks 50.08 nA at tt and 50.12 nA at ff_hot, checked by an operating point of the whole channel.
