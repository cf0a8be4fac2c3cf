# Power-up seed: four slips on the way

Every channel and core bench now reaches its operating point from power-up (benches/powerup.ngs). The first cut of that sequence went wrong four ways, each seen at ss_cold with `signoff sim signoff/nonexcess.toml BENCH --corner ss_cold --samples 0`.

- **The transient began with the supply at zero.** The supply was written as `dc {vdd} pwl(0 0 1m {vdd})`, so every DC and AC analysis saw the full supply but a transient took the PWL from its first point. After the seeded operating point, the power bench's transient dropped vdd to 0 V at its first step and powered the channel up again (`print v(vdd)[0]` gave 0 V). The supply is now `pwl(0 {vdd * (1 - powerup)} 1m {vdd})` with `.param powerup=0`, and only the power-up pass sets powerup to 1, so the analysis pass has a steady supply.
- **A tone during power-up left the seed off its DC state.** In the thd bench the shunt tone ran while the channel powered up, so the seed held node B partway through a 10 mV cycle. At -1 A, Newton did not converge from it and ngspice fell back to dynamic gmin stepping in all three analyses. The thd and power tones and the offset bench's strobe are scaled by (1 - powerup), so the power-up pass is the bare supply ramp in every bench, and Newton converged from the seed in each run.
- **Vectors landed in the power-up plot.** The offset bench makes its loop counters with `let` before its first analysis, which normally puts them in the constant plot. Behind the power-up they went into its transient plot, and the first trial's transient hid them ("vector trial is not available"). The sequence now destroys its plots after wrnodev.
- **Ten milliseconds did not settle a loaded channel.** At tt with 1 A on the shunt the ac bench still fell back to dynamic gmin stepping. The seed held node B 40 mV apart and gm1's folding node at the rail, because the load's DC on node A builds up through a ring of the Q 8 loop while the channel powers up. In a 60 ms record of that power-up node B was within 8 uV of its DC value from 30 ms on, node A within 10 uV, and 25 ms still left 72 uV. The power-up now runs 30 ms in steps of at most 10 us, 15 to 30 s of CPU a run. With 50 us steps, 7 of 15 runs of the ac bench stopped with "timestep too small" 3 to 7 ms into the power-up. With 20 us steps the model bench's channel deck still stopped that way 0.35 ms into the ramp at ss_cold under the planted fault gm2_four_units, so the fault went uncaught in the sign-off run. Raising itl4 or gmin, lowering abstol and vntol, or the trapezoidal rule did not move the failure, and 10 us and 5 us steps both ran through.
