# Coupling measurement in the comparator bench

The first coupling .ac altered clamp low and let ngspice find a new operating point. With clamp low the latch inputs hang on the coupling capacitors and the off switches, and every stepping failed in the whole bench ("AC operating point failed", `signoff sim signoff/nonexcess.toml comparator --corner tt --samples 0 --out build/cmp_tt`).

The bench now reads the divider from the .ac with clamp high. The switch conductance then sits in the imaginary part of v(pre)/v(lat), and the real part is (Cc + Cin) / Cc.

That figure came out negative for each side (coupling_ratio = -0.37 at tt, -0.93 at ss_cold) while the differential divider read 0.955. The operating point held the pattern's +5 mV, which turned a part in 2000 of the preamplifier's signal into common mode. The clamped side attenuates the difference about 900 times at 10 kHz but not the common mode, which passes through the clamp reference diode, so the common mode swamped each side's real part. The pattern now starts at zero input, so the operating point is symmetric.
