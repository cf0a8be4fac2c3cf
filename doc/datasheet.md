# nonexcess datasheet

nonexcess is the 1 kHz band-pass current-sense channel of a battery fuel gauge in IHP SG13G2, built on sg13_lv devices and cap_cmim capacitors. It takes the voltage across a 10 mOhm low-side battery shunt and passes the injected impedance tone with a pole Q of 8 and 20 dB of gain. A gyrator Gm-C biquad of weak-inversion OTAs does the filtering, so Q and gain follow from ratios of tail currents and capacitors. A 5-bit current DAC scales every OTA bias together, and a successive-approximation search in logic sets the DAC until the band-pass output crosses zero in phase with the tone. A second channel at 10 kHz, switched by en10k, shares the DAC, so the search's code sets both centres.

![band-pass response](bandpass.png)

The plots come from doc/plots.py (`make plots`) on the ac, ac10k, model and cal run folders of the sign-off run below (extracted 1 kHz core), and on the runs of `make temperature`.

## Ports

| port | direction | function |
|---|---|---|
| sensep, sensen | in | shunt sense lines, near ground |
| iref | in | 50 nA reference, sunk by the system |
| d0 to d4 | in | bias code from the search, d4 the MSB |
| strobe | in | latch clock from the search |
| clamp | in | holds the latch side of the coupling capacitors, low from the first edge of a read to its strobe |
| cmp_en | in | comparator enable, high while the search runs |
| en10k | in | 10 kHz channel enable; its tails ramp on and off over about a millisecond |
| cmp | out | comparator decision, 1 when node B (bpp - bpn) rose from the fall of clamp to the strobe |
| bpp, bpn | out | band-pass output, node B itself and unbuffered; every figure holds with nothing else on these pins, and any conductance on them adds to gm3 and lowers Q and the peak gain in proportion |
| bpp10k, bpn10k | out | band-pass output of the 10 kHz channel, its node B itself and unbuffered, held at vss while en10k is low; every figure holds with nothing else on these pins, and any conductance on them adds to its gm3 and lowers Q and the peak gain in proportion |
| vdd, vss | supply | 1.08 to 1.32 V |

The search (rtl/calibration.sv) runs on the 32 kHz system clock with a 1 kHz tone reference whose edges fall on falling clock edges. Its ports are listed in the README.

## Operating conditions

| condition | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| process | sg13_lv tt, ss, ff, sf and fs, cap_cmim typical and +-10% |
| reference current | 50 nA, sunk from iref |
| shunt | 10 mOhm, 100 Ohm and 10 pF a side toward the pins |
| tone | 1 kHz, 1 mV peak across the shunt (100 mA peak); 10 kHz at the same level for the 10 kHz channel |
| battery load | -1 to +1 A through the shunt (-10 to +10 mV) |
| system clock | 32 kHz |

## Results

The figures below come from the CI run of commit 1a505c3 on a clean clone (`.ci/run`, which runs `signoff run signoff/gyrator.toml` and `signoff run signoff/nonexcess.toml`) wherever this landing changed them, at the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs) and ff_hot (ff, 1.32 V, 70 C, passives bcs). Rows that the 10 kHz channel and the larger tail mirrors cannot move (the DAC, the logic, the flow, the residual of the read and the comparator) keep the previous landing's figures, and that run met them again in this one except where the section on the 10 kHz channel says otherwise. Every bench that simulates the core or the channel reaches its operating point from a power-up transient that seeds Newton (benches/powerup.ngs). "Extracted" means the gyrator core was simulated from its extracted layout, with the 10 kHz channel, input_ota, the DAC, the comparator and the kit's buffers from their schematics; the 1 kHz benches hold en10k low. Model rows come from the SystemVerilog model in Icarus, whose parameters the same run measured at the same corner.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| f0 after calibration (f0_calibrated, channel_typical) | within 4% | -0.83% (code 14) | -1.05% (code 14) | -2.12% (code 12) | cal bench, whole channel with the search in d_cosim, extracted |
| pole Q, load -1, 0, +1 A (q) | 6 to 11 | 8.10 to 8.15 | 8.12 to 8.14 | 7.59 to 7.64 | ac bench, extracted |
| pole Q under mismatch, 30 seeds (q_mismatch) | 6 to 11 | 7.83 to 8.57 | | | ac bench, extracted |
| peak gain, load -1, 0, +1 A (peak_gain) | 18.5 to 21.5 dB | 20.04 to 20.28 dB | 19.74 to 20.01 dB | 19.61 to 19.90 dB | ac bench, extracted |
| THD at 1 mV peak, load -1, 0, +1 A (thd) | at most -40 dBc | -51.1 dBc | -50.0 dBc | -53.4 dBc | thd bench, extracted |
| THD at 2 mV peak, load -1, 0, +1 A (thd_2mv, stretch) | at most -40 dBc | -45.5 dBc | -44.6 dBc | -47.7 dBc | thd bench, extracted |
| input noise, 900 to 1100 Hz (noise) | at most 40 uVrms | 14.88 uVrms | | | noise bench (.noise), extracted |
| supply power, calibration idle, en10k low (power, power_low) | at most 1.8 uW, stretch 0.9 uW | 0.452 uW | | | power bench (transient), extracted |
| bias at code 0 below code 16 (dac_span_low) | at least 30% | 34.7% | 34.8% | 33.7% | dac bench, schematic |
| bias at code 31 above code 16 (dac_span_high) | at least 30% | 32.5% | 32.6% | 31.5% | dac bench, schematic |
| largest step (dac_step) | at most 2.5% | 2.19% | 2.19% | 2.12% | dac bench, schematic |
| largest step under mismatch, 30 seeds (dac_step_mismatch) | at most 2.5% | 2.35% | | | dac bench, schematic |
| CMFB phase margin, weaker loop (cmfb_stability) | at least 45 deg | 82.5 deg | 83.9 deg | 82.1 deg | stab bench, extracted |
| common mode 10 ms after a supply ramp, both channels on (startup) | at most 50 mV | 9.5 mV | 15.6 mV (see the 10 kHz section) | 43.3 mV | startup bench, extracted |
| model against transistors, 500 Hz to 2 kHz (model_agreement) | at most 1.5 dB | 0.006 dB | 0.003 dB | 0.003 dB | model bench: model in Icarus against the .ac, extracted |
| search's bench around the model (logic_bench) | 0 failures | 0 | | | logic bench, Icarus |
| unknown outputs after reset (logic_reset) | 0 | 0 | | | logic bench, Icarus |
| violations after routing (flow_routing) | 0 | 0 | | | flow bench, ORFS, sg13g2_stdcell |
| setup slack, slow and fast, 5% derate (flow_setup) | at least 0 | 3124 ns | | | flow bench |
| hold slack, slow and fast, 5% derate (flow_hold) | at least 0 | 0.162 ns | | | flow bench |
| Q of the drawn core alone (core_q) | 6 to 11 | 8.19 | 8.20 | 7.66 | core_ac bench, the core fed by its DAC and loaded by the comparator, extracted, signoff/gyrator.toml |

The project adds these rows of its own:

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| peak gain at 1.08 V, ff at 70 C, load -1, 0, +1 A (peak_gain_low_supply) | 19 to 21.5 dB | | | 19.29 to 19.71 dB | ac bench, extracted |
| f0 after calibration at the fast crossing, ff at 0 C, cap_cmim bcs (f0_calibrated_fast_crossing) | within 4% | | | -1.81% (code 5) | cal bench, extracted |
| f0 after calibration at the slow crossing, ss at 70 C, cap_cmim wcs (f0_calibrated_slow_crossing) | within 4% | | +0.40% (code 27) | | cal bench, extracted |
| residual of the double-sampled read at node B, 3 sigma of 30 seeds (node_b_offset) | within 1.5 mV | 0.52 mV | | | offset bench, whole channel, extracted |
| the same residual with room for noise (node_b_offset_noise) | within 0.9 mV | 0.52 mV | | | offset bench, whole channel, extracted |
| internal pole of gm1 in the drawn core (gm1_pole) | at least 200 kHz | 275 kHz | 297 kHz | 264 kHz | model bench, extracted |
| internal pole of gm2 in the drawn core (gm2_pole) | at least 200 kHz | 1053 kHz | 1154 kHz | 864 kHz | model bench, extracted |
| model Q at code 16 (model_q) | 6 to 11 | 8.17 | 8.17 | 7.65 | model bench |
| comparator preamplifier's tail Vsd, inputs at the core's vcm (comparator_tail_headroom) | at least 4 UT | 5.62 UT | 5.95 UT | 5.52 UT | comparator bench, extracted core for vcm |
| the same at the crossings: ss at 70 C, ff at 0 C, ff at 1.08 V | at least 4 UT | | 6.01 UT | 5.05 UT, 5.41 UT | comparator bench |
| coupling capacitor over the latch's input capacitance (comparator_coupling) | at least 10 | 21.1 | 23.9 | 18.5 | comparator bench |
| held difference's drift over 0.5 ms, referred to node B (comparator_hold_drift) | within 0.2 mV | 0.00000 mV | 0.00000 mV | -0.00002 mV | comparator bench, no mismatch |
| wrong decisions in the double-sampled pattern (comparator_decisions) | 0 | 0 | 0 | 0 | comparator bench |

The residual's 30 seeds have a mean of -0.02 mV and a sigma of 0.17 mV, and every seed's residual is referred to node B's difference between the two edges. In the same runs node B's own DC, which the read cancels, spread from -1.13 to +1.37 mV (sigma 0.67 mV, mostly gm1's offset), and the preamplifier's tail kept 110 to 153 mV of Vsd in the channel (at least 4.25 UT at tt).

Before calibration the centre at code 16 is 1038 Hz at tt, 1034 Hz at ss_cold and 1065 Hz at ff_hot (ac bench, load 0 A, extracted). This figure gates nothing. The f0 after calibration is judged with en10k high, the state in which both channels are used.

Q at ff_hot is 7.61 to 7.65, against 7.90 to 7.94 before the double-sampled comparator. The idle comparator's short, wide preamplifier pair loads node B with 0.86 nS at ff_hot through the leakage of its gate overlap, while its drains sit at vss (design note on the idle comparator's input conductance).

The startup row has the least margin at ff_hot, where node A's common mode settles 38 mV below vcm. The sink reference diode of each loop OTA runs at only 3 UT of Vgs there, so each sink finger carries about 11% more than a diode finger, and gm1's CMFB takes that out of its trim by pulling node A down (design note on THD under load, section on cascodes at Itail/4).

### Comparator

| figure at code 16, inputs at the core's vcm | tt | ss_cold | ff_hot |
|---|---|---|---|
| node B's common mode (vcm) | 0.818 V | 0.629 V | 1.019 V |
| preamplifier gain, clamp high | 23.8 dB | 25.0 dB | 22.3 dB |
| preamplifier bandwidth | 226 kHz | 192 kHz | 268 kHz |
| preamplifier phase at 1 kHz | 0.25 deg | 0.29 deg | 0.21 deg |
| input capacitance a side, enabled | 0.248 pF | 0.241 pF | 0.255 pF |
| decision after the strobe | 22.4 ns | 20.5 ns | 21.7 ns |
| supply and bias current, enabled | 1259 nA | 1189 nA | 1371 nA |
| supply current, idle | 4.4 nA | 0.5 nA | 61.8 nA |

These come from the comparator bench in the same run (schematic comparator, the core's vcm from the extracted core).

## 10 kHz channel

A second core and input transconductor (gyrator10k with ota10k, ota_damp10k and input_ota10k) pass the 10 kHz tone to bpp10k and bpn10k. Its mirror bank of 93 units (12 : 48 : 3 : 30 for gm1, gm2, gm3 and input_ota10k) hangs on the 1 kHz bank's diode line, so every tail of both channels is a whole number of the same 2 nA units at code 16, and the code that the search finds on the 1 kHz channel sets both centres. Each 10 kHz device keeps its 1 kHz counterpart's inversion coefficient at three times its W/L. The loop OTAs' pairs are a sixth of the 1 kHz length and the folding cascodes 0.13 um, with 15 fF of estimated wiring on each folding node, and C_float sets the 10 kHz centre at ten times the 1 kHz centre at tt. The core is not drawn yet, so its figures come from its schematic beside the extracted 1 kHz core.

en10k switches the 10 kHz channel. Its bank's gates stay on ib, and switches on the source side of each branch follow a ramp of about 0.5 V/ms, so the 93 units' channel charge leaves and rejoins the ib line over about a millisecond. With en10k low each 10 kHz OTA runs on a trickle of a fraction of a unit and nodes A and B are clamped to vss. The channel is ready about 3 ms after en10k rises.

Every figure in this table comes from the CI run of commit 1a505c3 (`.ci/run` on a clean clone), whose circuits are this landing's. The 10 kHz core and OTAs are schematics; the 1 kHz core beside them is extracted.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| f0 after calibration at the found code (f0_10k_calibrated) | within 4% | -0.85% (code 14) | -0.48% (code 14) | -1.71% (code 12) | cal bench: the search on the 1 kHz channel in d_cosim with en10k low, then .ac of both channels at the found code with en10k high |
| the same at the fast crossing, ff at 0 C (f0_10k_calibrated_fast_crossing, own row) | within 4% | | | -2.73% (code 5) | cal bench |
| the same at the slow crossing, ss at 70 C (f0_10k_calibrated_slow_crossing, own row) | within 4% | | +1.62% (code 27) | | cal bench |
| pole Q, load -1, 0, +1 A (q_10k) | 6 to 11 | 8.49 to 8.54 | 8.38 to 8.44 | 8.48 to 8.52 | ac10k bench |
| pole Q under mismatch, 30 seeds (q_10k_mismatch) | 6 to 11 | 8.15 to 8.87 | | | ac10k bench |
| peak gain, load -1, 0, +1 A (peak_gain_10k) | 18.5 to 21.5 dB | 20.55 to 20.79 dB | 20.30 to 20.58 dB | 20.53 to 20.80 dB | ac10k bench |
| THD at 1 mV peak, load -1, 0, +1 A (thd_10k) | at most -40 dBc | -51.0 dBc | -49.5 dBc | -53.2 dBc | thd10k bench |
| input noise, 9 to 11 kHz (noise_10k) | at most 40 uVrms | 28.10 uVrms | | | noise10k bench (.noise) |
| both channels and the DAC, calibration idle (power_both) | at most 1.8 uW | 1.138 uW | | | power bench (transient), en10k high |
| CMFB phase margin, weaker loop (cmfb_stability_10k) | at least 45 deg | 57.1 deg | 59.1 deg | 53.4 deg | stab10k bench |
| common mode 10 ms after a supply ramp (startup_10k) | at most 50 mV | 6.6 mV | 8.5 mV (see below) | 45.7 mV | startup bench, both channels on |
| model against transistors, 5 to 20 kHz (model_agreement_10k) | at most 1.5 dB | 0.037 dB | 0.036 dB | 0.043 dB | model bench |
| ratio of the centres at code 16, 30 seeds (f0_ratio, own row) | within 1.5% at 3 sigma | not met; -1.50% to +1.58% at 3 sigma (mean +0.04%, sigma 0.51%) in one draw of 30 seeds | | | ac10k bench |
| ib's excursion when en10k rises, falls (en10k_ib_step_on, en10k_ib_step_off, own rows) | at most 3 mV | 1.43 mV, 1.69 mV | | | power bench |

The f0_ratio figure is one draw of 30 seeds, and a sigma estimated from 30 seeds is itself uncertain. Summing the variances of the loop branches of both channels (bank units of 1.8% each, tail mirrors of 0.45% a tail) gives a sigma near 0.7%, about 2.2% at 3 sigma, so the spread of the ratio in production may well be wider than this draw shows.

With en10k low the 1 kHz rows above hold, and the 1 kHz channel draws 0.452 uW with the idle 10 kHz channel in place. ib moves by -0.085 mV at tt when en10k rises (-0.30 mV at ff_hot in the power bench run alone), which moves both centres by about 0.25% (0.8%) against the state in which the search ran; the cal rows above carry it. The 1 kHz centre at code 16 fell from 1044 to 1038 Hz at tt against the previous landing, mostly from the balance units' gate current on ib while en10k is low.

In that CI run the startup bench's transient at ss_cold stopped with too small a timestep on the bench reference's node, with an edit to the bench reference that has since been taken back; the 8.5 mV (and 15.6 mV for the 1 kHz channel) come from `signoff sim signoff/nonexcess.toml startup --corner ss_cold --samples 0` on this landing's benches. The startup margin at ff_hot is the smallest of the channel: node A of both cores sits 43 to 46 mV below vcm, from the sink references' Vgs there.

The 10 kHz OTAs' DC gain (ota10k_dc_gain, at least 60 dB) was 68.7 dB at tt, 69.2 dB at ss_cold and 60.4 dB at ff_hot (input_ota10k the lowest) in the first whole sign-off run of the final cells; gm1's internal pole was 1021 kHz at tt (ota_gain10k bench).

![10 kHz band-pass response](bandpass10k.png)

With a constant reference current both centres follow 1/T at a fixed code, together (`make temperature`, ac10k bench at tt and code 16, extracted 1 kHz core):

| temperature | 1 kHz centre | 10 kHz centre | ratio error |
|---|---|---|---|
| 0 C | 1142.9 Hz | 11397 Hz | -0.28% |
| 27 C | 1035.9 Hz | 10357 Hz | -0.02% |
| 70 C | 900.95 Hz | 9068.6 Hz | +0.66% |

From 0 to 70 C both centres fall by about 0.34% a kelvin, and their ratio moves by less than 1%. A calibration therefore holds for a few kelvin; the tracking mode that rechecks the code is later work.

![centres against temperature](temperature.png)

## Calibration

The comparator reads node B by correlated double sampling. While clamp is high, the latch side of each coupling capacitor is held at a reference, so each capacitor stores the preamplifier's output. clamp falls at one tone edge and the strobe fires the latch at the next, half a tone period later, so the latch compares the preamplifier's gain times V_B(t2) - V_B(t1). Node B's DC (gm1's offset), the preamplifier's offset and the clamp level cancel, and at opposite edges of a tone the signal doubles. What remains is the latch's offset over the preamplifier's gain, the clamp switches' charge injection and the mismatch of their leakage, which the offset bench measures in the whole channel as node B's difference between the two edges at which the read flips (node_b_offset in the results).

For each bit from the MSB, the search sets the trial bit and waits 12 tone periods with clamp high. It then reads from a rising to a falling edge, keeps clamp high for one more period, and reads from a falling to a rising edge, so a trial takes 14 tone periods. A 0 then a 1 means that the output leads the tone, so f0 is above it and the bit is cleared. A 1 then a 0 means that it lags, and equal reads mean that f0 lies within the dead band. Both keep the bit. After the last bit, the result and the code above it are read again, and a lead at the result or a lag above it restarts the search (at most three searches). In the cal bench a clean search ends 99.0 ms after its start (done at 100.03 ms of the run), and the comparator is powered only while it runs. f0 is then judged with calibration idle.

Where f0 at the code above the result lies on the tone, its two reads fall on either side of the dead band, and the recheck restarts the search. At tt and 0 C (a point inside the ranges, outside the sign-off run) all three searches ended so, after 296 ms, at code 9 and -1.82% (design note on the restarted search). The cal bench runs until done with room for three searches.

![calibration search at tt](calibration.png)

The plot shows the search at tt in the cal bench of the sign-off run, with the whole channel on transistors and the search in Icarus under d_cosim. The shaded spans are the reads, from each fall of clamp to its rise. The search ends at code 14, where f0 is 991.7 Hz with en10k high.

## Model

rtl/channel_model.sv is a real-number model of the channel that reads like the core's equations:

    C_A dV_A/dt = gm1 V_B - go_A V_A
    C_B dV_B/dt = gin V_in - gm2 V_A - gm3 V_B - go_B V_B

Every conductance and pole scales with (30 + d + code)/(46 + d), the DAC's (30 + code) units of 46 with d units that the tails carry whatever the code. The model bench fits d to the 1 kHz centre of the transistors at codes 0, 16 and 31 (code_offset in the table below). Each OTA's output is limited by a tanh at its linear range and lags behind one pole at its internal pole. The comparator gives 1 when V_B(t2) + n2 - V_B(t1) - n1 exceeds the read's residual, with V_B(t1) taken at clamp's fall and V_B(t2) at the strobe. The noise at the two instants is node B's rms at one instant, correlated through the band-pass by rho = exp(-pi f0 dt / Q) cos(2 pi f0 dt). The model steps at a fixed 1 us by the trapezoidal rule.

The model bench measures every parameter in the same run at the same corner. gm1, gm2, their phase and the admittance of nodes A and B come from the extracted core, with its DAC at code 16 and one node driven while the other is held. gm3, input_ota and the comparator come from their own cells, biased at the channel's operating point. Nothing is fitted to f0 or Q.

| parameter at code 16 | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm1 | 66.2 nS | 72.3 nS | 61.4 nS |
| gm2 | 262.8 nS | 286.1 nS | 244.3 nS |
| gm3 | 16.6 nS | 18.1 nS | 15.4 nS |
| gin | 167.9 nS | 177.0 nS | 158.4 nS |
| C_A | 20.02 pF | 21.97 pF | 18.06 pF |
| C_B, calibration idle | 20.20 pF | 22.16 pF | 18.25 pF |
| model f0, Q | 1044.0 Hz, 8.17 | 1037.3 Hz, 8.17 | 1073.9 Hz, 7.65 |
| transistors' f0, Q | 1044.1 Hz, 8.16 | 1037.4 Hz, 8.16 | 1073.9 Hz, 7.65 |

The internal poles of gm1 and gm2 in the drawn core are the project rows gm1_pole and gm2_pole above.

The same module models the 10 kHz channel with parameters from its own block benches (10 kHz core from its schematic), swept from 5 to 20 kHz at the same 1 us step, whose trapezoidal rule lowers a 10 kHz resonance by about 0.03%. The row model_agreement_10k above gives its error against the transistors' .ac.

![model against transistors](model.png)

The drawn core's wiring loads gm1's fold nodes and lowers its internal pole against the schematic cell, so gm1's and gm2's phase come from the drawn core. A model built from the schematic OTAs had a Q 3 to 5% low (design note on the model's internal pole).

## Long records

Records too long for CI run the search in Icarus around the model, with parameters from the model bench at each point. They are make targets, and each writes a table under doc/records with its misses. The spread and seed records also give the 10 kHz channel's f0 at each found code. They were run on the first cut of the 10 kHz cells (pair at 0.5 um, before the enable ramps), not on this landing's, so their 10 kHz figures are about 1.2% low against the final cells, whose ratio at tt is -0.02%:

| record | command | contents |
|---|---|---|
| calibration over the process spread | `make records-spread` | the three corners and seven crossings, with the read's residual at its 1.5 mV limit in both signs |
| residual of the read | `make records-offset` | the offset bench's 30 seeds in both signs, at tt and the two crossings |
| node B noise | `make records-noise` | noise from .noise at node B, drawn at both instants of each read with fixed seeds |
| load steps | `make records-load-step` | a 1 A step in each trial of a search, and f0 at the load after the search |
| tones across the DAC | `make records-dac-range` | every code's f0 as the target, at the three corners |

## Drawn core

The gyrator core (gm1, gm2, gm3, the tail mirror bank, the vcm replica and the cap_cmim arrays of nodes A and B) is drawn by layout/gyrator.py and takes 0.143 mm2 (gyrator.area_um2 of `signoff run signoff/gyrator.toml` on this landing). Each OTA's tail mirror is about 500 um2 a device, drawn as interdigitated 2.8 um fingers. The two nets of nodes A and B have mirrored neighbours, within 10% of each other in the extracted netlist (design review, section on the balance of nodes A and B). It passes the kit's DRC and LVS in `signoff run signoff/gyrator.toml`, and our own rule script (LU.b and wide-line spacing) finds no violation.

![drawn gyrator core](gyrator_layout.png)
