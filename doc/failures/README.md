# Design failures

Each note gives a failure met on the way, its cause and its fix.

| note | failure |
|---|---|
| ac10k_powerup_ss_cold.md | The 10 kHz benches' power-up seeds stopped with too small a timestep, first in the supply ramp with en10k following the supply, later in a mismatch seed on the 10 kHz trickle switches' nodes. |
| bank_vds_span.md | The DAC reached only 28.9% of f0 above code 16 at ff_hot, because the bank's diodes sat at 3 to 5 UT of Vds. |
| bench_reference_mirror.md | The bench's 50 nA reference sank 17% more through DIBL at the iref pin. |
| cal_logic_path.md | The cal bench could not find the make-built logic, because ngspice lowers the case of deck strings. |
| cal_search_operating_point.md | Any XSPICE device in the cal deck broke ngspice's stepping at ss_cold, so the search starts at power-up. |
| cal_search_restart.md | A search that restarted in the dead band ran past the cal bench's fixed end. |
| cal_timestep_reference.md | The cal run stopped at a strobe on a bench reference node with almost no capacitance. |
| channel_operating_point.md | The whole channel had no operating point while the idle comparator held two states and floating nodes. |
| comparator_bench_coupling.md | The comparator bench's coupling .ac had no operating point with clamp low, and each side's figure read common mode. |
| comparator_bench_powerup.md | The comparator bench stopped at tt at 0 and 70 C, from logic inputs above the ramping supply and a long step limit. |
| comparator_bias_mirror.md | The comparator's bias mirror ran 50% high through DIBL. |
| comparator_clamp_reference.md | The first clamp reference put the latch inputs at 0.22 V, and a decision took 100 ns. |
| comparator_gate_leakage.md | Gate leakage of the preamplifier pair on node B left two operating points to the fallback. |
| comparator_idle_conductance.md | The short, wide preamplifier pair loads node B at ff_hot while idle and lowers Q there to 7.65. |
| comparator_idle_leakage.md | The idle comparator drew 35.6 nA at ff_hot through its bias switch and logic leakage. |
| comparator_idle_state.md | The idle comparator missed one DC state in three places. |
| comparator_miller.md | The preamplifier's Miller capacitance on node B would move f0 when cmp_en falls. |
| comparator_preamplifier_headroom.md | The preamplifier lost gain at ff with wcs resistors. |
| comparator_sr_offset.md | The SR latch loaded the latch nodes by its stored state and gave 0.5 mV of offset. |
| comparator_tail_headroom.md | The preamplifier's tail had 2.2 to 3.2 UT of Vsd at node B's common mode in the channel. |
| core_bench_ideal_bias.md | The core bench on ideal bias and a fixed load sat off the channel's f0 and Q. |
| dac_bench_loads.md | The DAC bench's stand-in loads put ib and icmp off their levels in the channel. |
| dac_bench_vectors.md | The DAC bench lost its vectors between operating points. |
| dac_switch_leakage.md | Branch switches and their inverters leaked through gate tunnelling and at ff_hot. |
| damp_sinks_in_triode.md | gm3's folding sinks in triode at fs and ff hot raised Q and gain. |
| drawn_devices_mismatch.md | Sinks and quad quarters drawn apart were multi-finger instances in the schematic, which drew too little mismatch. |
| en10k_ib_step.md | Switching the 10 kHz bank on its source side still stepped the ib line by 40 mV and moved it 0.4 mV by gate current. |
| f0_centre.md | The first core's centre was a quarter high, because the kit's slope factor is low. |
| fold_node_wiring.md | Wiring on the folding nodes of the first drawn core raised Q to 19 and more. |
| gate_leakage_references.md | Gate leakage of the long sinks starved the OTA references at ff_hot. |
| gm1_common_mode_range.md | gm1's common-mode loop ran out of range at low codes at ff_hot once the tails followed the DAC. |
| gm1_offset.md | gm1's folding sinks set most of the node B offset. |
| idle_10k_core.md | The idle 10 kHz core lost its common mode on a trickle, and its clamps and trickle switches leaked at ff_hot. |
| input_ota_headroom_ff_low_supply.md | input_ota ran out of headroom at fast corners on a 1.08 V supply. |
| input_pair_headroom.md | input_ota's pair was crushed at ff_hot with its gates at the shunt. |
| latch_flip_chgtol.md | A held latch flipped because its charge was under ngspice's chgtol. |
| layout_first_drc.md | The first GDS of the core failed the kit's DRC in four ways. |
| model_core_bias.md | The model drifted 0.06% above the transistors once the 10 kHz bank loaded ib, because the core deck made its own bias. |
| model_internal_pole.md | The model's Q was 3 to 5% low with the schematic OTAs' poles. |
| model_linear_range.md | The model's tanh came from the clipped output, not the pair. |
| model_negative_conductance.md | The model refused the 10 kHz core's node A conductance, below zero at 10 kHz at hot corners. |
| model_offset_sweep.md | The planted fault gm2_four_units stopped the model bench at ff_hot, whose fit of the code offset swept from 300 Hz. |
| model_tail_current.md | The model's f0 was 4% low with ideal tail currents. |
| model_unknown_enable.md | An unknown cmp_en in the reset fault gave node B no capacitance in the model. |
| nmos_leakage_ff_hot.md | Long NMOS leakage at ff_hot made nA mirrors overshoot. |
| node_wiring_balance.md | The two nets of nodes A and B had unequal wiring neighbours in the drawn core. |
| offset_seed_timestep.md | One seed of the offset bench stopped in a trial with timestep too small at the bench reference, after the 10 kHz channel joined. |
| operating_point_sensitivity.md | Whether ngspice reached the operating point at ss_cold from zero flipped with a few percent in one width. |
| ota10k_cascode_lift.md | The short cascodes of the 10 kHz OTAs lost the lift of their bias stack, and a wide replica starved input_ota10k's cascode bias. |
| ota10k_fold_pole.md | gm1's 10 kHz pole was 858 kHz with the pair at a quarter length. |
| ota_gain_bench_vcm.md | The OTA gain benches held shorted outputs on their own vcm generator. |
| pcell_temp_file.md | Two layout builds at once lost the kit's PCell temporary file. |
| powerup_seed.md | The first power-up seed collapsed the supply, kept the tone and hid the offset bench's vectors. |
| python_bench_operating_point.md | The decks of the cal and model benches still solved their operating points from zero. |
| read_residual_bench.md | The first read residual bench took 100 min of CPU for its 30 seeds. |
| search_strobe_runt.md | The search decoded a runt strobe at the first read of each trial. |
| sinks_in_triode.md | A cascode gate on the sinks' own gate left them in triode. |
| span_bench_operating_point.md | The span bench could not seed every code from the power-up at code 16, and Newton needed up to 1341 iterations. |
| spine_band_short.md | A Metal3 track shorted bpn and vcm in the spine band. |
| spine_coupling.md | The ap spine beside the bpn spine coupled node A to node B. |
| tail_mirror_finger_width.md | Tail mirrors drawn in 11.2 um fingers ran every other OTA branch 8 to 14% above its tail. |
| tail_mirror_fingers_10k.md | The 10 kHz OTAs' loads ran 12% high against their long tail mirror diode. |
| thd_load_gm2_cascodes.md | gm2's cascodes at Itail/8 nearly cut off under node A's load DC, which set the 2 mV THD. |
| transient_timestep_trtol.md | Transients stopped with too small a timestep about 1 ms after en10k rose, until trtol was tightened. |
