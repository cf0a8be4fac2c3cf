# gm1's common-mode loop ran out of range at low codes at ff_hot

With the bank's cascodes in place (design note on the DAC's span at ff_hot), the span bench's walk at ff_hot (schematic core) left node A of both cores near vss at code 0: 0.147 V and 0.170 V against a vcm of 1.020 V. The band-pass peak moved below 400 Hz. Before the cascodes node A already sat 156 mV below vcm at code 0 at ff_hot (an operating point reached by gmin stepping, as a diagnostic), and the startup row's 43 mV at code 16 came from the same place.

## Cause

Each loop OTA's folding sinks are mirrors of a reference of two units at Itail/4, whose Vgs at ff_hot and code 0 is only 65 mV (2.2 UT) once the tails follow the DAC. The sinks sit at the fold node, near 0.17 V. A reference with its sinks (a single reference and sink at ff, 70 C, sink drain at 0.17 V) gives the sinks' excess over their ratio:

| sink length | 0.65 nA a unit (code 0) | 1 nA (code 16) | 1.3 nA (code 31) |
|---|---|---|---|
| 100 um | +19.5% | +10.6% | +6.9% |
| 200 um | +5.9% | +1.0% | -1.1% |

The trim sinks can take out up to 20% of the fixed sinks' current, less their own leakage, so at 19.5% gm1's loop stops with its trim gate at 5 mV and node A drifts down for tens of ms.

## Fix

- ota (gm1 and gm2 of the drawn core) takes twice the trim share: four fixed sinks and two trim sinks a side on the same diode, so the trim can take out up to half of the fixed sinks' current.
- ota10k keeps one trim sink a side, and its fixed sinks and their reference (xmnr, xmfp, xmfn) are 200 um long. Its trim sinks and their diode stay at 100 um, so that the loop's pole at the trim node does not move.

In the span bench's walk at ff_hot (extracted 1 kHz core) node A then sits 49 mV below vcm at code 0 and 24 mV at code 16, and the 10 kHz core's node A 5 and 20 mV above it.

## Tried and dropped

- Twice the trim share in both OTAs kept node A within 56 mV at code 0, but in ota10k it took node B's loop to 26 deg of margin at ff_hot (stab10k bench), and the power bench's transient stopped at ss_cold about 1 ms after en10k rose, where the 10 kHz loops turn on.
- 200 um sinks in ota too. Drawn in one column under each OTA, their drains sat 70 to 100 um from the folding terminals, the fold nodes came to 34 fF, and gm1's internal pole fell to 183 kHz at ss_cold against the 200 kHz of the row gm1_pole (model bench).
