# Core bench off the channel's f0 and Q

The core_ac bench fed the gyrator core from ideal current sources (92 nA on ib, 4 nA on ivcm) and loaded node B with 0.3 pF a side in place of the comparator. At tt it gave f0 1033.9 Hz and Q 8.48 on the extracted core, while the whole channel gave 1040.2 Hz and 8.42, so the locked core_q row judged a core that the channel never sees. The DAC's output sits at the bank's own Vgs rather than at an ideal source, and the idle comparator's gates, input_ota's outputs and the wire loads on node B differ from a fixed capacitor.

Fix: the bench instantiates the channel's own blocks at its top level, with the DAC at code 16 behind the fixture's reference and the kit buffers, the idle comparator biased from the DAC's icmp, and the channel's wire loads. The core stays at the top level so that the probes of its inner nets reach the extracted core, and a test keeps these lines equal to the channel top. In signoff/gyrator.toml signoff keeps the deck's includes of the other blocks as schematics and takes the kit buffers from their extracted layout, so the gyrator is the only drawn block of its own.

| corner | f0 | Q |
|---|---|---|
| tt | 1040.1 Hz | 8.44 |
| ss_cold | 1034.2 Hz | 8.40 |
| ff_hot | 1052.6 Hz | 8.01 |

These come from `signoff sim signoff/gyrator.toml core_ac --corner CORNER --samples 0` (extracted core, other blocks schematic), and signoff/nonexcess.toml gives the same within 0.01%.
