# Clamp reference too low for the latch

The first cut clamped the latch inputs to a 0.5/2 um NMOS diode fed by one tail unit (55 nA). It sat at 0.22 V at tt and 0.13 V at ff_hot, so the StrongARM's input pair started each decision in weak inversion and took 100 ns at tt (`signoff sim signoff/nonexcess.toml comparator --corner tt --samples 0 --out build/cmp_tt`, decide_ns = 99.9).

Fix: a 0.3/20 um diode at the same current, which sits at 0.26 to 0.38 V over the corners. The decision takes about 21 ns, far inside the 15.6 us strobe. The old comparator's latch saw the preamplifier outputs at about 0.5 V and decided in 9 ns.
