Design review
=============

The plan was reviewed before design by reading and hand arithmetic, and a
second reading of the plan and the specification added three cases (C1 to C3).
A later review of the plan's additions after the first cut ran (idle nodes,
input_ota's headroom, breakpoints, the drawn core, the model, the logic's bench)
added findings 11 to 16, and a review of the additions after the
specification's rows stood (the double-sampled read, the operating point from
power-up, the cascodes at Itail/4, the 10 kHz channel and the tracking mode)
added findings 17 to 21. Every finding below has a fix in the design or a
reason for none, and a test or run that covers it, or says which later part
brings that test. The long records named below
are make targets outside CI, whose tables are in doc/records.

Figures name their run. "The sign-off run" is `signoff run
signoff/nonexcess.toml` of this landing, on the extracted core wherever the
core is in the bench. The datasheet gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1
     - The shunt's DC drop puts (gin/gm2) Vdc on node A, and gm2's second
       harmonic fails the THD row at 0 C under a 10 mV drop.
     - high
     - gm1 and gm2 tails are 4 and 16 units with C_A = C_B, which halves
       node A's DC and tone.
     - Locked rows thd, q and peak_gain at load_a = -1, 0 and +1 A at every
       corner (thd and ac benches).
   * - 2
     - The offset budget counted only the input pairs, and the real 3 sigma
       offset at node B keeps the MSB wrongly at the fast crossing.
     - high
     - The comparator reads node B by correlated double sampling, so node
       B's DC (gm1's offset) and the preamplifier's offset cancel, and the
       residual of the read (the latch offset over the preamplifier's gain,
       clamp charge injection and leakage), referred to node B's difference
       between the two edges, is to stay under 1.5 mV at 3 sigma (0.9 mV
       with room for noise). Three sizing attempts on gm1's offset itself
       are in the design note on gm1's offset.
     - offset bench over 30 seeds, the whole channel on the extracted core,
       gated by the project rows node_b_offset and node_b_offset_noise, met
       in the sign-off run (the datasheet gives the figure). The model's
       record of the residual (`make records-offset`) applies each seed in
       both signs at tt and at both crossings.
   * - 3
     - With its n-well on its source, input_ota needs an inversion
       coefficient near 0.23 for headroom, and peak gain falls to 18.3 dB.
     - high
     - input_ota's n-well is on vdd. Its cascode bias now follows the
       sinks' saturation voltage, its cascodes carry Itail/4, and the pair
       runs at an inversion coefficient of 0.048 at worst (ff, 1.08 V,
       70 C, -1 A, operating point outside CI, design note on input_ota's
       headroom).
     - ac bench peak_gain_db at every corner, and the project row
       peak_gain_low_supply (ff_hot at 1.08 V, at least 19 dB at -1, 0 and
       +1 A), met in the sign-off run (figures in the datasheet). The
       crossings are in doc/crossings.rst.
   * - 4
     - A model from gm, go and MIM capacitance alone misses the transistors
       by 2.1 dB near f0.
     - high
     - The model takes the admittance of nodes A and B and each loop
       OTA's gm and phase from the drawn core at the same corner, and
       input_ota, gm3 and the comparator from their own cells.
     - Locked row model_agreement from the model bench at every corner,
       met in the sign-off run, with the model's and the transistors' f0
       and Q printed beside it (figures in the datasheet).
   * - 5
     - Three CMFB loops on node B add up, so each OTA's own margin says
       nothing about the core.
     - medium
     - One CMFB per node, in gm1 for node A and in gm2 for node B. gm3 and
       input_ota set their loads by replica.
     - stab bench, both loops broken in the whole channel by double
       injection at every corner (locked row cmfb_stability).
   * - 6
     - Device capacitance and the kit's slope factor move typical f0 at
       code 16 by -9 to +22%, so the DAC misses a crossing.
     - medium
     - C_float is set from measured n and device capacitance so that
       typical f0 is 1 kHz at code 14.
     - ac bench f0_hz at code 16 at every corner, and the cal bench at the
       crossings outside CI (doc/crossings.rst).
   * - 7
     - vcm from a fixed current moves 30 to 150 mV over the corners and
       starves the loop OTA tails, so peak gain rises past 21.5 dB.
     - medium
     - vcm comes from vdd through a replica of the loop OTA's pair and tail.
     - core_ac bench prints vcm_v and tail_vsd_min_mv at every corner, and
       the startup bench prints vcm_v.
   * - 8
     - The calibration error left out the preamplifier's Miller capacitance
       leaving node B and a later load change.
     - medium
     - f0 is judged with cmp_en low, and both steps are in the error budget.
     - cal bench, .ac at the found code with cmp_en low. The load step after
       calibration is in the model's record (`make records-load-step`),
       which reads f0 at the load from node B's phase against the tone.
   * - 9
     - The 10 kHz channel does not follow from smaller capacitors.
     - low
     - It gets its own sizing, centre budget and review.
     - Not built yet (pending key channel_10khz).
   * - 10
     - A 32 kHz analog clock puts about 5,000 breakpoints into the cal run.
     - low
     - The clock and the tone reference are digital sources inside the
       cosimulation shell. The latch strobes only at the two read edges of
       each trial.
     - cal bench run time at each corner, in the table below.
   * - C1
     - No row holds the offset at node B that the search depends on, so a
       2.5 mV offset could end a search at code 31 with every row passing.
     - high
     - Project row node_b_offset: 3 sigma over 30 seeds of the double-sampled
       read's residual, referred to node B's difference between the two
       edges, within the plan's 1.5 mV. The read removes node B's DC, so
       gm1's own offset no longer enters it.
     - offset bench in the whole channel on the extracted core, met in the
       sign-off run. The model's records at the corners and seven crossings
       with the residual at that limit in both signs (`make
       records-spread`) and with each seed's residual (`make
       records-offset`); doc/records gives their misses.
   * - C2
     - A 1 A load step before a read makes node B ring at f0, both reads of
       a trial flip together, and the search ends 16% low with done set.
     - medium
     - After the last bit the search reads the result and the code above
       it again. A clear lead at the result or a clear lag above it
       restarts the search, at most three searches in all.
     - tb/search_tb.sv in the pytest suite (test_search_recovers_from_a_load_step),
       and the model's record of a 1 A step in each trial of a search
       (`make records-load-step`).
   * - C3
     - With the plan's 1.5 mV offset, the first trial at the fast crossing
       has 0.6 mV of margin, 2 sigma of node B noise.
     - medium
     - Project row node_b_offset_noise holds the same residual at 0.9 mV
       (3 sigma), which leaves about 4 sigma. The double-sampled read
       doubles the signal at opposite edges and takes node B's noise at two
       instants, correlated through the band-pass.
     - offset bench (met in the sign-off run), and the model's record of
       node B noise from .noise, drawn at clamp's fall and at the strobe
       with ten seeds alone and with the residual at its limit
       (`make records-noise`).
   * - 11
     - The idle comparator keeps more than one DC solution (an SR latch
       that holds with both inputs low, a floating preamplifier tail), so
       the whole channel has no operating point at ss_cold.
     - high
     - While cmp_en is low the nand on sb clears the SR latch through the
       nor's own input, stack nodes have keepers, the latch tail is held at
       vdd, and a long diode trickles into the preamplifier tail. The
       preamplifier pair was halved, because its gate leakage on node B
       still left two runs to the transient fallback. The cal search starts
       from power-up, because any XSPICE device breaks ngspice's stepping
       at ss_cold (design notes on the comparator's idle state, its gate
       leakage and the cal search's operating point).
     - Every channel row at ss_cold with load_a = 0 in the sign-off run,
       with no transient-fallback note. Every channel and core deck now
       seeds Newton from a power-up transient (benches/powerup.ngs, design
       notes on the power-up seed and on operating-point sensitivity).
   * - 12
     - A flat extracted netlist gives the stab bench no place to break a
       CMFB loop, and LVS refuses probe sources.
     - high
     - Each CMFB loop leaves the core as two ports (cma_sense, cma_trim,
       cmb_sense, cmb_trim), the same in gyrator.sp and the layout.
       channel.sp joins them, and the stab bench wires its own channel
       copy with a probe between them.
     - Locked row cmfb_stability on the extracted core at every corner,
       met in the sign-off run (figures in the datasheet).
   * - 13
     - The model's node capacitance and time step would miss the
       transistors by up to 1.8 dB.
     - high
     - C_A and C_B are the admittance of each node of the drawn core (its
       capacitors and its OTAs' devices) plus input_ota's output and the
       comparator's input, never fitted. The model steps by the
       trapezoidal rule at 1 us. The drawn core's wiring halves gm1's
       internal pole, so gm1's and gm2's phase come from the drawn core
       too (design notes on the model's tail current and internal pole).
     - model bench at every corner, met in the sign-off run with the
       model's f0 and Q beside the transistors' (figures in the datasheet).
       The pytest suite checks the model against its own equations.
   * - 14
     - A core wired on Metal1 and Metal2 leaves the cap_cmim top plates
       open, and a via over a bottom plate shorts it.
     - high
     - Plates are strapped on Metal5 and TopMetal1 and reach the OTAs
       through via stacks at the array edge. Each floating half is drawn in
       the orientation of its own netlist instances.
     - lvs of `signoff run signoff/gyrator.toml`, and its planted layout
       fault bank_centre_unit.
   * - 15
     - A logic bench against one best code fails a correct search, since
       a tie keeps its bit.
     - high
     - The bench checks each trial's action against the decision table,
       forces every row of the table with unequal reads in both orders,
       and checks the found code's f0 within 4% of the tone.
     - Locked row logic_bench, 0 failures in the sign-off run over 37
       cases at the three corners' parameters, residuals of +-1.5 mV and
       targets across the DAC, with a directed case for each row of the
       double-sampled read's table. The four cases that were listed misses
       with the earlier single-edge read (targets 0 and 3 with the offset)
       now find their codes. The bench also found a runt strobe in the
       search (design note), and it checks that clamp falls on its tone
       edge (planted fault clamp_late).
   * - 16
     - A breakpoint at every clock edge brings back the clock's cost.
     - low
     - A pulse source in the cal deck puts a time point at each tone edge
       and at the two rising clock edges after it, where the logic's
       outputs change. A time reversal in the cosimulation is an error in
       benches/cal.py.
     - cal bench run time at each corner (table below), with no time
       reversal in its logs.
   * - 17
     - The search cannot see the 10 kHz channel's own mismatch. At 64 um2
       a tail mirror mismatches by 1.3%, and the 1 kHz spread that the
       shared code trims out lands on the 10 kHz channel with the opposite
       sign, so about one part in ten misses the 4% row.
     - high
     - Both channels' tail mirrors (xmpb, xmpt) grow to about 500 um2 a
       device, none on a signal node, and the ratio's mismatch is budgeted
       at 1.5% at 3 sigma.
     - The project row f0_ratio (ratio of the two centres at code 16, 30
       seeds) is not met; the sign-off run's figure is one draw of 30
       seeds, and a second draw on the circuits before and after the
       bank's cascodes is in the datasheet (10 kHz channel). Larger
       10 kHz mirrors and larger 10 kHz gm1 units did not move it,
       because the largest term is the 1 kHz core's own gm1 branch of
       four units (signoff/pending, three attempts). The
       model's seed record reports the 10 kHz f0 after each search.
   * - 18
     - Shortening every 10 kHz device to a quarter removes its OTAs' gain
       (about 36 dB), which takes Q to 5.7 and peak gain to 17.1 dB.
     - high
     - Only the input pairs and the folding-node cascodes are shortened.
       Loads, load cascodes, sinks and references keep their length at
       three times the width, and the pole target is 100 times f0 with the
       wiring counted.
     - The project row ota10k_dc_gain and the locked q_10k and
       peak_gain_10k rows in the sign-off run. The loop OTAs' pairs went
       to a sixth of the length, not a quarter, for a 1 MHz pole with
       the wiring counted (design note on the folding-node pole).
   * - 19
     - The DAC step is 2.9% of f0 at the fast crossing (code 5), so the
       ratio's errors can take the 10 kHz channel to -4.6% there.
     - high
     - The budget is kept per code. A half step, toggling the LSB on every
       clock, is the fallback that keeps the 5-bit DAC.
     - The 1 kHz and 10 kHz rows at both crossings
       (f0_calibrated_fast_crossing, f0_calibrated_slow_crossing,
       f0_10k_calibrated_fast_crossing, f0_10k_calibrated_slow_crossing)
       are in the sign-off run, and the model's seed record reports the
       fast crossing under mismatch. The half step was not needed.
   * - 20
     - Switching the 10 kHz bank's gates onto the shared ib line (about
       1 pC into 7 pF) pulls it down by 0.15 V and leaves about 2 mV of
       transient at node B against the read's 1.5 mV residual.
     - medium
     - The 10 kHz bank's gates stay on ib, and series switches on the
       source side break its branches.
     - The power bench prints ib's excursion at both en10k edges, held
       by project rows at 3 mV. Source-side switches alone left 40 mV,
       from the units' channel charge, so the switches follow a ramp.
       Their gate current shifted ib by 0.4 mV between the two states;
       balance units bring that to 0.09 mV at tt and 0.30 mV at ff_hot,
       which the cal rows carry (design note on the en10k step).
   * - 21
     - A tracking recheck sets the code to c + 1 for 14 tone periods,
       which moves the live f0 by up to 2.9% for about 25 ms.
     - medium
     - busy stays high through each check so the gauge discards that
       time, and the interval is set for 5 K of drift.
     - Waits for the tracking mode (later work): the model's
       temperature-ramp record with tracking.
   * - 22
     - At ff_hot the bank's diodes sat at 3 to 5 UT of Vds, so f0 reached
       28.9% above code 16.
     - medium
     - A cascode over every output unit holds its drain at the diodes' Vds.
     - Project rows f0_span_low, f0_span_high and f0_step.

Cal bench run time
------------------

The search transient of the cal bench, one thread per run, in the CI run of
commit bec9b5b with the machine's 8 cores shared (times printed by the bench
as search_run_s, on the extracted core). Each was one clean search of 100 ms
with the double-sampled read. A search that restarts twice runs 296 ms, which
took 689 s at tt and 0 C outside the sign-off run, on the circuits of an
earlier landing (design note on the restarted search). No search log of that
CI run holds an error, a time reversal or a stopped timestep. The datasheet
gives each run's code and f0.

.. list-table::
   :header-rows: 1

   * - Point
     - Search transient
   * - tt
     - 703 s
   * - ss_cold
     - 705 s
   * - ff_hot
     - 682 s
   * - ff_hot at 0 C (fast crossing)
     - 780 s
   * - ss_cold at 70 C (slow crossing)
     - 734 s

Balance of nodes A and B
------------------------

Each net of an integrating node has the same neighbours as its twin, so a
disturbance on vss, vdd or a bias line reaches both alike. The table gives
every neighbour above 1 fF from the extracted netlist of the drawn core
(`make layout`, then `signoff extract signoff/gyrator.toml gyrator`), with a
neighbour of the first net beside its mirror for the second (x2_sensen of bpp
against x2_sensep of bpn). Every pair agrees within 10%. Below 1 fF a few
neighbours still differ by more, the largest being each OTA's ncasl (0.95
against 0.14 fF), each under 0.4% of the net's wiring. The floor plan is in
the design note on the wiring of nodes A and B.

.. list-table::
   :header-rows: 1

   * - Node
     - Neighbour
     - First net (fF)
     - Second net (fF)
     - Difference
   * - B (bpp, bpn)
     - vss
     - 202.2
     - 203.7
     - -0.8%
   * -
     - x1_tail
     - 12.52
     - 12.58
     - -0.5%
   * -
     - x3_tail
     - 5.35
     - 5.42
     - -1.3%
   * -
     - x2_sensen / x2_sensep
     - 5.02
     - 5.07
     - -1.0%
   * -
     - vcm
     - 3.11
     - 3.32
     - -6.3%
   * -
     - x2_ncas
     - 2.27
     - 2.32
     - -2.2%
   * -
     - x3_ncas
     - 1.95
     - 2.00
     - -2.5%
   * -
     - x1_foldn / x1_foldp
     - 1.92
     - 1.81
     - +6.1%
   * -
     - x3_foldn / x3_foldp
     - 1.19
     - 1.16
     - +2.6%
   * -
     - every net but the pair
     - 242.9
     - 244.5
     - -0.7%
   * - A (ap, an)
     - vss
     - 183.2
     - 184.5
     - -0.7%
   * -
     - x2_tail
     - 12.37
     - 12.42
     - -0.4%
   * -
     - x1_sensep / x1_sensen
     - 4.87
     - 4.91
     - -0.8%
   * -
     - x1_ncas
     - 2.32
     - 2.27
     - +2.2%
   * -
     - x2_foldn / x2_foldp
     - 2.04
     - 1.96
     - +4.1%
   * -
     - vcm
     - 1.71
     - 1.72
     - -0.6%
   * -
     - every net but the pair
     - 212.3
     - 213.1
     - -0.4%
