# Power-up seed: three slips on the way

Every channel and core bench now reaches its operating point from power-up (benches/powerup.ngs). The first cut of that sequence went wrong three ways, each seen at ss_cold with `signoff sim signoff/nonexcess.toml BENCH --corner ss_cold --samples 0`.

- **The transient began with the supply at zero.** The supply was written as `dc {vdd} pwl(0 0 1m {vdd})`, so every DC and AC analysis saw the full supply but a transient took the PWL from its first point. After the seeded operating point, the power bench's transient dropped vdd to 0 V at its first step and powered the channel up again (`print v(vdd)[0]` gave 0 V). The supply is now `pwl(0 {vdd * (1 - powerup)} 1m {vdd})` with `.param powerup=0`, and only the power-up pass sets powerup to 1, so the analysis pass has a steady supply.
- **A tone during power-up left the seed off its DC state.** In the thd bench the shunt tone ran while the channel powered up, so the seed held node B partway through a 10 mV cycle. At -1 A, Newton did not converge from it and ngspice fell back to dynamic gmin stepping in all three analyses. The thd and power tones and the offset bench's strobe are scaled by (1 - powerup), so the power-up pass is the bare supply ramp in every bench, and Newton converged from the seed in each run.
- **Vectors landed in the power-up plot.** The offset bench makes its loop counters with `let` before its first analysis, which normally puts them in the constant plot. Behind the power-up they went into its transient plot, and the first trial's transient hid them ("vector trial is not available"). The sequence now destroys its plots after wrnodev.
