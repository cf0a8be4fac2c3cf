# gm1 offset at node B

The offset bench gave 2.86 mV at 3 sigma for the offset that the search reads at node B, against 1.5 mV. gm1's own sigma was about 0.75 mV, most of it from its folding sinks (0.3 um by 100 um, two fingers). Besides the threshold term, the kit draws a fixed 4 nm sigma on each device's total width, which is 1.3% of current on a 0.3 um sink and 2.7% on a 0.15 um trim sink, and no added length reduces it.

Changes and what they cost:

- Pair 24 um by 8 um, sinks 0.6 um by 100 um in four fingers, trim sinks 0.3 um by 200 um, loads 4 um by 8 um: 1.69 mV at 3 sigma.
- Sinks 0.9 um by 100 um in six fingers: 1.55 mV. The internal pole of gm1 fell from 257 to 228 kHz at tt.
- Sinks 0.6 um by 200 um pulled the sink reference down by gate leakage and took the pole to 190 kHz. Sinks or trim devices at a lower current density than the cascode-bias replica collapsed the DC gain at ff_hot to 25 to 33 dB. A 24 um by 16 um pair took the pole under 200 kHz.

The last sizing then failed the start-up row in the whole channel: node A's common mode sat 68 mV below vcm at ff_hot, from the operating point and after 10 ms alike, against 50 mV. The first sizing, which holds node A within 10 mV there, stands, and the offset rows stay open. The next step is more current in the folding node, or two trim units in series, with the CMFB range checked at ff_hot.

The cascodes at Itail/4 later put the fixed sinks at five fingers of 0.15 by 100 um carrying 5/8 of the tail (design note on THD under load). Their larger area took the offset to 1.89 mV at 3 sigma (offset bench, 30 seeds at tt, schematic), still over both limits.

The schematic then wrote the sinks as multi-finger instances, which the kit's mismatch model draws as one width error each, while the layout draws every finger apart. With one instance for each drawn device the same bench gives 2.91 mV at 3 sigma (note on the mismatch of devices drawn apart).
