# Operating point of the cal search at ss_cold

Once the idle comparator had one DC state, every plain channel deck found its operating point at ss_cold by gmin stepping, but the cal search deck still stopped with "Transient op failed, timestep too small" (cal bench at ss_cold on the extracted core).

We cut the search deck down by hand at ss_cold, logic at code 0 with calibration idle, `op` only:

| deck | operating point |
|---|---|
| channel, shunt and reference, logic pins from plain sources | found by dynamic gmin stepping |
| the same with one adc_bridge on cmp and nothing after it | gmin, source and transient stepping all fail |
| the same with the adc_bridge on vdd instead | fails the same way |
| the whole search deck, logic pins through 1 kOhm | fails the same way |

So the channel has its operating point, and the mere presence of an XSPICE device in the deck makes ngspice's stepping fail there. The logic pins were also at mid-rail before the reset, because the bridge maps an unknown level to half the supply.

Fix: the search transient starts at power-up, from zero with uic and the supply ramping over 100 us, which is how the chip starts, and the bridge maps an unknown level to 0 V. The search begins at 1 ms and waits 12 tone periods before its first read, while the startup bench puts every common mode within 9 mV of vcm 10 ms after the ramp at all three corners (sign-off run). The .ac at the found code has no XSPICE device and keeps its operating point. The cal bench then ran at all three corners (tt +0.76% at code 15, ss_cold +0.32% at code 15, ff_hot 0.00% at code 14, extracted core, `signoff sim signoff/nonexcess.toml cal --corner tt,ss_cold,ff_hot` on the circuits of that day; the sign-off run of this landing is in the README).
