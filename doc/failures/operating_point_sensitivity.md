# Operating-point sensitivity at ss_cold

While trying larger cascode currents in gm2 for the 2 mV THD row, we found that whether ngspice finds the channel's operating point at ss_cold from zero depends on small details of the netlist. When Newton, gmin stepping and source stepping all fail, the 10 us transient fallback ends with nodes A and B near 20 mV and every OTA tail collapsed, which is not a DC solution. Either the fallback fails too or a measure finds nothing (core_ac found no f_low), so no figure comes from such a state.

The DC solution is there. A DC sweep of vdd from 0.3 to 1.08 V converges at every step on the committed schematic core and on the extracted core of attempt 3 in the THD note, and ends at the normal state (nodes A and B at 0.631 V, vcm at 0.629 V). Only the start from zero is fragile.

What we ran before the power-up seed, core_ac deck at ss_cold with `op` alone:

| netlist | result |
|---|---|
| committed core, extracted | gmin stepping converges (gyrator sign-off) |
| committed core, schematic | all stepping fails |
| schematic with xmkp of input_ota at 23 instead of 24 um | all stepping fails |
| schematic with xmcp of input_ota at 7.5 instead of 8 um | source stepping converges |
| schematic with input_ota's cascode-bias replica as a diode | gmin stepping converges |
| the same plus xmkp at 23 um | all stepping fails |
| schematic without input_ota | gmin stepping converges |

A width change of a few percent in one device, which moves nodes A and B by tens of microvolts, flips the result, so this is the solver's path from zero and not a second state of the circuit. Neither KLU in place of Sparse nor any of itl1, itl6, gminsteps, srcsteps, pivrel, vntol, gmin and abstol cured every case.

## Power-up seed

Every channel and core bench now reaches its operating point the way the chip does (benches/powerup.ngs, and "Operating point" in the architecture). A transient ramps the supply from zero over 1 ms, its end state is written as .nodeset lines, and the bench's own analysis starts Newton from there. The runs below used the first cut of the sequence, which stopped at 10 ms. It now runs 30 ms, because a 1 A load rings node B longer at tt (design note on the power-up seed), and ss_cold with these loads converged from either length. The startup bench is a transient from zero with uic and has no operating point of its own.

We ran the seed at ss_cold on the netlists that had failed from zero: the committed core, schematic and extracted, and the gm2 variants of attempts 2, 3 and 4 in the THD note. Each variant is a copy of circuits/ota.sp as a cell of its own for x2, built in a scratch copy of the tree and not committed:

- attempt 2 (ota_gm2_trim): trim sinks xmtp and xmtn 0.3 by 100 um with ng=2, loads xmlp and xmln 4 by 4 um with ng=2
- attempt 3 (ota_gm2_sink): xmxp and xmxn of 0.15 by 200 um on nbias beside the sinks, the same loads
- attempt 4 (ota_gm2_reference): xmpr 5 by 4 um with ng=2, the same loads

A variant's configuration is signoff/nonexcess.toml with the cell added to [library] and to gyrator's schematic list, and with the layout key on the variant's GDS. The GDS comes from a copy of layout/gyrator.py that reads the new cell and, for attempt 3, stacks the extra sinks in gm2's sink column. All three match their schematics (`signoff extract`), at 0.099, 0.159 and 0.099 mm2 of core, and their DRC was not run. Only attempt 3 needed a change of the floor plan, so every variant was run extracted as well as with `--schematic`.

In the table, "yes" means that no run log of the bench holds a gmin-stepping, source-stepping or "Transient op" note (`grep -iE 'gmin stepping|source stepping|transient op' run.log`) and that every log reads the seeded deck. The ac bench runs each load twice, because the peak_gain_low_supply row adds vdd = 1.08 V, and the thd bench solves its operating point three times (ac and two transients).

| netlist | bench | result at ss_cold (loads −1, 0, +1 A) | Newton from the seed, no stepping |
|---|---|---|---|
| committed, schematic core | core_ac | f0_hz 1040.4, q 8.147 | yes |
| committed, schematic core | ac | f0_hz 1036.4, 1043.2, 1036.4, q 8.040, 8.130, 8.040 | yes (6 logs) |
| committed, schematic core | thd | thd_dbc −48.87, −71.51, −48.87, thd_2mv_dbc −40.59, −42.05, −40.59 | yes (3 logs) |
| committed, schematic core | stab | cm_phase_margin_deg 83.3 (node A 86.4) | yes |
| committed, schematic core | startup | cm_error_mv 6.81 | no operating point, transient from zero (uic) |
| committed, extracted core | core_ac | f0_hz 1031.6, q 8.408 | yes |
| committed, extracted core | ac | f0_hz 1027.3, 1034.1, 1027.3, q 8.328, 8.341, 8.328 | yes (6 logs) |
| committed, extracted core | thd | thd_dbc −48.57, −70.23, −48.53, thd_2mv_dbc −39.33, −40.16, −39.17 | yes (3 logs) |
| committed, extracted core | stab | cm_phase_margin_deg 82.3 (node A 85.5) | yes |
| committed, extracted core | startup | cm_error_mv 6.68 | no operating point, transient from zero (uic) |
| attempt 2, schematic core | core_ac | f0_hz 1042.0, q 8.148 | yes |
| attempt 2, schematic core | ac | f0_hz 1038.8, 1044.8, 1038.8, q 8.046, 8.128, 8.047 | yes (6 logs) |
| attempt 2, schematic core | thd | thd_dbc −49.99, −70.98, −50.00, thd_2mv_dbc −40.93, −41.92, −40.94 | yes (3 logs) |
| attempt 2, schematic core | stab | cm_phase_margin_deg 68.3 (node A 86.4) | yes |
| attempt 2, schematic core | startup | cm_error_mv 3.94 | no operating point, transient from zero (uic) |
| attempt 2, extracted core | core_ac | f0_hz 1033.2, q 8.382 | yes |
| attempt 2, extracted core | ac | f0_hz 1029.5, 1035.9, 1029.5, q 8.282, 8.313, 8.283 | yes (6 logs) |
| attempt 2, extracted core | thd | thd_dbc −49.75, −69.89, −49.72, thd_2mv_dbc −39.55, −40.16, −39.41 | yes (3 logs) |
| attempt 2, extracted core | stab | cm_phase_margin_deg 66.0 (node A 85.5) | yes |
| attempt 2, extracted core | startup | cm_error_mv 3.83 | no operating point, transient from zero (uic) |
| attempt 3, schematic core | core_ac | f0_hz 1042.2, q 8.149 | yes |
| attempt 3, schematic core | ac | f0_hz 1039.0, 1044.9, 1039.0, q 8.049, 8.129, 8.050 | yes (6 logs) |
| attempt 3, schematic core | thd | thd_dbc −50.00, −70.98, −50.00, thd_2mv_dbc −40.92, −41.90, −40.93 | yes (3 logs) |
| attempt 3, schematic core | stab | cm_phase_margin_deg 82.8 (node A 86.4) | yes |
| attempt 3, schematic core | startup | cm_error_mv 1.95 | no operating point, transient from zero (uic) |
| attempt 3, extracted core | core_ac | f0_hz 1033.1, q 8.456 | yes |
| attempt 3, extracted core | ac | f0_hz 1029.3, 1035.7, 1029.4, q 8.358, 8.385, 8.359 | yes (6 logs) |
| attempt 3, extracted core | thd | thd_dbc −49.70, −69.78, −49.66, thd_2mv_dbc −39.51, −40.12, −39.38 | yes (3 logs) |
| attempt 3, extracted core | stab | cm_phase_margin_deg 81.7 (node A 85.5) | yes |
| attempt 3, extracted core | startup | cm_error_mv 1.80 | no operating point, transient from zero (uic) |
| attempt 4, schematic core | core_ac | f0_hz 1042.0, q 8.151 | yes |
| attempt 4, schematic core | ac | f0_hz 1038.8, 1044.8, 1038.8, q 8.050, 8.131, 8.050 | yes (6 logs) |
| attempt 4, schematic core | thd | thd_dbc −49.99, −70.96, −50.00, thd_2mv_dbc −40.94, −41.92, −40.94 | yes (3 logs) |
| attempt 4, schematic core | stab | cm_phase_margin_deg 83.9 (node A 86.4) | yes |
| attempt 4, schematic core | startup | cm_error_mv 12.48 | no operating point, transient from zero (uic) |
| attempt 4, extracted core | core_ac | f0_hz 1033.2, q 8.384 | yes |
| attempt 4, extracted core | ac | f0_hz 1029.5, 1035.8, 1029.5, q 8.285, 8.315, 8.286 | yes (6 logs) |
| attempt 4, extracted core | thd | thd_dbc −49.76, −69.87, −49.72, thd_2mv_dbc −39.55, −40.15, −39.41 | yes (3 logs) |
| attempt 4, extracted core | stab | cm_phase_margin_deg 83.1 (node A 85.5) | yes |
| attempt 4, extracted core | startup | cm_error_mv 12.30 | no operating point, transient from zero (uic) |

| netlist | command |
|---|---|
| committed, schematic core | `signoff sim signoff/nonexcess.toml core_ac ac thd stab startup --corner ss_cold --samples 0 --schematic -j 2 --out build/op/ref_sch` |
| committed, extracted core | `signoff sim signoff/nonexcess.toml core_ac ac thd stab startup --corner ss_cold --samples 0 -j 2 --out build/op/ref_ext` |
| attempt N, schematic core | `signoff sim build/op/VARIANT.toml core_ac ac thd stab startup --corner ss_cold --samples 0 --schematic -j 2 --out build/op/VARIANT_sch` |
| attempt N, extracted core | `signoff sim build/op/VARIANT.toml core_ac ac thd stab startup --corner ss_cold --samples 0 -j 2 --out build/op/VARIANT_ext` |

VARIANT is trim, sink or reference for attempts 2, 3 and 4, and build/op/VARIANT.toml is the scratch configuration above.

Newton converged from the seed in all 88 seeded run logs, and every bench gave all its figures. That includes the cases that stopped attempts 2 to 4: the extracted cores of attempts 2 and 3 in core_ac, and attempt 4's extracted core in ac at −1 and 0 A and in stab. The committed schematic core in core_ac, where every stepping failed from zero, gives f0 1040.4 Hz and Q 8.147, which ngspice's optran with the same ramp and length also gave. To check that the seed is what changed, we ran six of the same decks again with plain ngspice (run.sp of the run above, with the seed block skipped so that the analysis starts from zero as before):

| deck from zero | result |
|---|---|
| committed schematic core, core_ac | gmin, source stepping and the transient op fail, no figure |
| attempt 2, extracted core, core_ac | the same |
| attempt 3, extracted core, core_ac | the same |
| attempt 4, extracted core, ac at −1 A and at 0 A | the same |
| attempt 4, extracted core, stab | the same in its first two AC analyses, after which we stopped it |

The seed held in every bench on all eight netlists, so the operating point at ss_cold no longer decides whether a change to the core can be taken. A run log that holds one of the notes above did not start from its seed, and its figures must not be used. The schematic core is not used by any channel bench.

At ss_cold the three variants move THD little. On the schematic core at ±1 A the 1 mV figure improves from −48.87 to about −50.0 dBc and the 2 mV figure by about 0.35 dB to −40.9 dBc, and on every extracted core the 2 mV row misses at ±1 A (−39.17 dBc committed, −39.38 to −39.55 dBc for the variants). The THD note's figures for the variants are at ff_hot and +1 A, which these runs do not cover. Attempt 2 doubles the trim sinks, which are the output of gm2's common-mode loop, so node B's loop crosses at 5.7 kHz instead of 3.0 kHz and its phase margin falls from 82.3 to 66.0 degrees (extracted). Attempt 4 leaves node B's common mode 12.3 mV from vcm at the end of the startup bench against 6.7 mV committed (extracted), inside the 50 mV row.
