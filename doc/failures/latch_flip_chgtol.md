# A held latch flipped in simulation

At ff_hot a held latch flipped at a clock edge, and at ss_cold it settled at its midpoint when a slow enable ramp let one long time step pass. The latch nodes hold less charge than ngspice's default chgtol of 1e-14 C, so the truncation check never rejected the wrong step.

Fix: the comparator, offset and cal benches set chgtol = 1e-16 and drive enable and strobe with 20 ns or faster edges. The offset bench also limits its step to 20 ns, because seed 28 then stopped with a time step too small at the strobe, and a trial that stops early voids its figure.
