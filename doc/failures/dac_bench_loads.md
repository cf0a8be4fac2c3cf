# DAC bench on stand-in loads

The dac bench loaded ib with one NMOS diode of W/L 0.025 and icmp with a diode that always drew 50 nA. The core's bank is 46 units of W/L 0.0015, so ib sat 0.1 V higher in the bench than in the channel, and the comparator opens its bias branch and parks icmp at vdd while calibration is idle, which the stand-in never did. Every code's operating point also needed dynamic gmin stepping.

Fix: ib is loaded by the 46 diode units of the bank (benches/bank.sp, typed out from circuits/gyrator.sp by benches/bank.py, each unit its own instance), ivcm by the core's replica diode, and icmp by the comparator with its strobe and enable through kit buffers. The bench reaches its first operating point from the power-up seed.

Newton still failed there without gmin stepping:
- at most codes with the comparator enabled, where the strobe is low and leakage alone holds the latch's inner nodes,
- and at some idle codes (3 and 14 onwards at tt) from the seed of code 0, once the bench reference was the fixture's mirror.

So the codes are swept in one transient from the seeded operating point. A counter of pulse sources steps the code every 200 us, first with the comparator idle and then enabled, and each code is read 10 us before the end of its window. A third pass read the same within 0.015% of ib, and a hold of 400 us moved the span and step figures by under 0.02 points. The span and step come from the idle pass, the state in which the channel runs after a search, and the bench prints the largest shift of ib that enabling the comparator causes.

| corner | span_low_pct | span_high_pct | step_max_pct | ib at code 0 and 31 | ib_enable_shift_pct |
|---|---|---|---|---|---|
| tt | 34.70 | 32.47 | 2.185 | 0.186, 0.227 V | 0.051 |
| ss_cold | 34.76 | 32.56 | 2.188 | 0.262, 0.302 V | 0.050 |
| ff_hot | 33.68 | 31.46 | 2.122 | 0.101, 0.144 V | 0.036 |

These come from `signoff sim signoff/nonexcess.toml dac --corner CORNER --samples 0` (schematic). With the stand-in loads the same bench gave 34.70, 32.48 and 2.186 at tt.
