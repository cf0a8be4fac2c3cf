# Comparator bias mirror 50% high

The first 2 um by 4 um NMOS bias mirror ran in deep weak inversion with its diode at 0.17 V and its output drain at 0.86 V. Drain-induced barrier lowering raised its current by half, the preamplifier outputs rose to 0.9 V, the input pair entered triode and the gain fell to 9.4 dB.

Fix: 0.5 um by 20 um mirror devices, which leave about 10% of error. The comparator bench gives 24 to 27 dB of preamplifier gain over the corners.
