# Offset that followed the last decision

The first SR latch was two NAND gates on the StrongARM outputs. Its gates loaded the two latch nodes differently according to the stored state, which gave 0.5 mV of offset without mismatch, in the direction of the last decision.

Fix: two equal inverters buffer the latch nodes, and a NOR SR latch behind them holds the result. The offset bench gives 0.0003 mV without mismatch.
