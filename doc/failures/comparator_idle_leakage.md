# Comparator idle current at ff_hot

The 2 um by 0.5 um bias switch passed 16 nA from the DAC while off, and minimum-length logic gates leaked, so the comparator drew 35.6 nA with cmp_en low at ff_hot.

Fix: a 0.5 um by 2 um switch and L = 0.5 um logic. The idle current is 29.9 nA at ff_hot and 1.7 nA at tt, from the comparator bench.
