# DAC switch and inverter leakage

The first branch switches (1 um by 0.5 um a finger) drew 4.8 nA at tt through gate tunnelling at a Vgs of 1.2 V. Narrowed to 0.15 um by 1 um, an off finger then leaked about 3% of a unit at ff_hot, and span_high fell to 31.19%. The switch inverters at L = 1 um leaked 3.7 nA each at ff_hot, because the long sg13_lv NMOS has a lower threshold than a minimum-length one (halo implants).

Fix: switch fingers of 0.15 um by 2 um, one finger a unit, and inverter NMOS at minimum length. An off finger leaks about 16 pA, span_high is 31.59% at ff_hot, and an off inverter leaks 0.29 nA. The dac bench at the three corners shows it.
