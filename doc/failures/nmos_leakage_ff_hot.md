# NMOS leakage at ff_hot

Long sg13_lv NMOS devices conduct about 0.3 nA at Vgs = 0 at ff_hot. A diode carrying about 1 nA then sits near 1 UT, and the mirror outputs overshoot their ratio.

Fix: every NMOS diode and sink in the core is 0.15 um wide and 100 to 200 um long, which keeps Vgs at 3 UT or more at ff_hot, also at code 0. Seen in the core_ac bench at ff_hot.
