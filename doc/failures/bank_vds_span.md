# The DAC reached only 28.9% of f0 above code 16 at ff_hot

The span bench (`signoff sim signoff/nonexcess.toml span --corner ff_hot --samples 0`, extracted core, commit 2261fd3) put f0 at code 31 28.86% above code 16, against the specification's 30%, and code 0 30.63% below it. The DAC's own output spans 33.7% and 31.5% there, so the loss lay between the DAC and the tails.

## Cause

The 46 diode units of the core's bank run with their drain at their gate, 100 to 142 mV at ff_hot from code 0 to code 31 (3.4 to 4.8 UT), while the output units' drains sit near 1.2 V on the OTAs' PMOS diodes. A unit (0.15 um by 100 um, ff, 70 C, a single device in ngspice) still gains current with Vds there:

| Vgs | Id at Vds = Vgs | Id at Vds = 1.2 V | output over diode |
|---|---|---|---|
| 100 mV (code 0) | 1.345 nA | 1.530 nA | +13.7% |
| 124 mV (code 16) | 2.017 nA | 2.210 nA | +9.6% |
| 142 mV (code 31) | 2.638 nA | 2.837 nA | +7.6% |

The excess falls with the code, so every tail, and f0 with it, spans less than the DAC's current. At tt the excess is about 5% at every code and costs no span.

## Fix

Every output unit of both banks has a cascode above it, gated from 46 diode-connected cascodes stacked on the diode units (ibc, which the DAC now drives), so each unit's drain sits within a few mV of ib, the diodes' own Vds. The cascode is 0.15 um by 20 um. A cascode pair at ff_hot (one diode with its cascode against one output with its cascode at 1.2 V) gives an output of 1.013, 0.998 and 0.992 times the diode current at 1.3, 2 and 2.65 nA, the residue of the cascodes' own Vds, against 1.126, 1.080 and 1.060 without them.

The cascodes cost gm1 9 to 13% of its tail at ff_hot, which its common-mode loop could not take (design note on gm1's common-mode range).

## Tried and dropped

Cascodes at the bank unit's size (0.15 um by 100 um) moved each output within 0.3% more of the diode, but their gate charge and gate current land on ibc, which feeds the diodes. In the power bench (schematic core) ib's excursion at the en10k edges grew from 1.49 and 1.65 mV to 3.05 and 3.45 mV at tt, against the 3 mV of the rows en10k_ib_step_on and en10k_ib_step_off, and ib moved by -0.63 mV at tt and -1.25 mV at ff_hot between the two states of en10k. At a fifth of the gate area the same bench gave 1.51 and 1.79 mV, and -0.12 and -0.38 mV.

## What is left

At ff_hot f0 still spans about 2% less than the ideal (30 + code)/46: the DAC's output spans 33.65% and 31.47% (dac bench), and at code 16 the tails carry a few percent that the code does not scale (off switches and the OTAs' PMOS tail mirrors, whose diodes sit near 3 UT too). The model takes it as an offset in bias units that the code does not scale (code_offset, fitted by the model bench). The datasheet gives the span and the offset at each corner.
