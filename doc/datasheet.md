# nonexcess datasheet

nonexcess is the 1 kHz band-pass current-sense channel of a battery fuel gauge in IHP SG13G2, built on sg13_lv devices and cap_cmim capacitors. It takes the voltage across a 10 mOhm low-side battery shunt and passes the injected impedance tone with a pole Q of 8 and 20 dB of gain. A gyrator Gm-C biquad of weak-inversion OTAs does the filtering, so Q and gain follow from ratios of tail currents and capacitors. A 5-bit current DAC scales every OTA bias together, and a successive-approximation search in logic sets the DAC until the band-pass output crosses zero in phase with the tone. A second channel at 10 kHz, switched by en10k, shares the DAC, so the search's code sets both centres.

![band-pass response](bandpass.png)

The plots come from doc/plots.py (`make plots`) on the ac, ac10k, model and cal run folders of `signoff run signoff/nonexcess.toml --only spec` on commit 3c3e368 (extracted 1 kHz core), whose figures differ from those of the CI run below by less than 0.1%, and on the runs of `make temperature`.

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

The figures below come from the CI run of commit bec9b5b on a clean clone (`.ci/run`, which runs `signoff run signoff/gyrator.toml` and `signoff run signoff/nonexcess.toml`), at the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs) and ff_hot (ff, 1.32 V, 70 C, passives bcs). Every bench that simulates the core or the channel reaches its operating point from a power-up transient that seeds Newton (benches/powerup.ngs). "Extracted" means the gyrator core was simulated from its extracted layout, with the 10 kHz channel, input_ota, the DAC, the comparator and the kit's buffers from their schematics; the 1 kHz benches hold en10k low. Model rows come from the SystemVerilog model in Icarus, whose parameters the same run measured at the same corner.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| f0 after calibration (f0_calibrated, channel_typical) | within 4% | -1.15% (code 16) | -0.01% (code 16) | -0.42% (code 17) | cal bench, whole channel with the search in d_cosim, extracted |
| pole Q, load -1, 0, +1 A (q) | 6 to 11 | 8.11 to 8.15 | 8.14 to 8.20 | 7.56 to 7.59 | ac bench, extracted |
| pole Q under mismatch, 30 seeds (q_mismatch) | 6 to 11 | 7.90 to 8.68 | | | ac bench, extracted |
| peak gain, load -1, 0, +1 A (peak_gain) | 18.5 to 21.5 dB | 20.06 to 20.30 dB | 19.75 to 20.04 dB | 19.60 to 19.88 dB | ac bench, extracted |
| THD at 1 mV peak, load -1, 0, +1 A (thd) | at most -40 dBc | -51.0 dBc | -49.9 dBc | -53.3 dBc | thd bench, extracted |
| THD at 2 mV peak, load -1, 0, +1 A (thd_2mv, stretch) | at most -40 dBc | -45.5 dBc | -44.6 dBc | -47.6 dBc | thd bench, extracted |
| input noise, 900 to 1100 Hz (noise) | at most 40 uVrms | 15.24 uVrms | | | noise bench (.noise), extracted |
| supply power, calibration idle, en10k low (power, power_low) | at most 1.8 uW, stretch 0.9 uW | 0.441 uW | | | power bench (transient), extracted |
| bias at code 0 below code 16 (dac_span_low) | at least 30% | 34.7% | 34.8% | 33.7% | dac bench, schematic |
| bias at code 31 above code 16 (dac_span_high) | at least 30% | 32.5% | 32.5% | 31.4% | dac bench, schematic |
| largest step (dac_step) | at most 2.5% | 2.19% | 2.20% | 2.12% | dac bench, schematic |
| largest step under mismatch, 30 seeds (dac_step_mismatch) | at most 2.5% | 2.35% | | | dac bench, schematic |
| f0 at code 0 below code 16, whole channel (f0_span_low, own row) | at least 30% | 34.66% | 34.65% | 32.36% | span bench, extracted |
| f0 at code 31 above code 16, whole channel (f0_span_high, own row) | at least 30% | 32.30% | 32.30% | 30.49% | span bench, extracted |
| largest step of f0 between adjacent codes over f0 at code 16 (f0_step, own row) | at most 2.5% | 2.18% | 2.18% | 2.06% | span bench, extracted |
| CMFB phase margin, weaker loop (cmfb_stability) | at least 45 deg | 66.7 deg | 68.3 deg | 65.2 deg | stab bench, extracted |
| common mode 10 ms after a supply ramp, both channels on (startup) | at most 50 mV | 4.7 mV | 7.9 mV | 24.3 mV | startup bench, extracted |
| model against transistors, 500 Hz to 2 kHz (model_agreement) | at most 1.5 dB | 0.002 dB | 0.004 dB | 0.005 dB | model bench: model in Icarus against the .ac, extracted |
| search's bench around the model (logic_bench) | 0 failures | 0 | | | logic bench, Icarus |
| unknown outputs after reset (logic_reset) | 0 | 0 | | | logic bench, Icarus |
| violations after routing (flow_routing) | 0 | 0 | | | flow bench, ORFS, sg13g2_stdcell |
| setup slack, slow and fast, 5% derate (flow_setup) | at least 0 | 3124 ns | | | flow bench |
| hold slack, slow and fast, 5% derate (flow_hold) | at least 0 | 0.162 ns | | | flow bench |
| Q of the drawn core alone (core_q) | 6 to 11 | 8.20 | 8.21 | 7.61 | core_ac bench, the core fed by its DAC and loaded by the comparator, extracted, signoff/gyrator.toml |

The project adds these rows of its own:

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| peak gain at 1.08 V, ff at 70 C, load -1, 0, +1 A (peak_gain_low_supply) | 19 to 21.5 dB | | | 19.29 to 19.70 dB | ac bench, extracted |
| f0 after calibration at the fast crossing, ff at 0 C, cap_cmim bcs (f0_calibrated_fast_crossing) | within 4% | | | -0.29% (code 8) | cal bench, extracted |
| f0 after calibration at the slow crossing, ss at 70 C, cap_cmim wcs (f0_calibrated_slow_crossing) | within 4% | | -1.19% (code 28) | | cal bench, extracted |
| residual of the double-sampled read at node B, 3 sigma of 30 seeds (node_b_offset) | within 1.5 mV | 0.31 mV | | | offset bench, whole channel, extracted |
| the same residual with room for noise (node_b_offset_noise) | within 0.9 mV | 0.31 mV | | | offset bench |
| internal pole of gm1 in the drawn core (gm1_pole) | at least 200 kHz | 256 kHz | 277 kHz | 241 kHz | model bench, extracted |
| internal pole of gm2 in the drawn core (gm2_pole) | at least 200 kHz | 994 kHz | 1113 kHz | 770 kHz | model bench, extracted |
| model Q at code 16 (model_q) | 6 to 11 | 8.20 | 8.20 | 7.61 | model bench |
| comparator preamplifier's tail Vsd, inputs at the core's vcm (comparator_tail_headroom) | at least 4 UT | 5.62 UT | 5.95 UT | 5.52 UT | comparator bench, extracted core for vcm |
| the same at the crossings: ss at 70 C, ff at 0 C, ff at 1.08 V | at least 4 UT | | 6.01 UT | 5.05 UT, 5.41 UT | comparator bench |
| coupling capacitor over the latch's input capacitance (comparator_coupling) | at least 10 | 21.1 | 23.9 | 18.5 | comparator bench |
| held difference's drift over 0.5 ms, referred to node B (comparator_hold_drift) | within 0.2 mV | 0.00000 mV | 0.00000 mV | -0.00001 mV | comparator bench, no mismatch |
| wrong decisions in the double-sampled pattern (comparator_decisions) | 0 | 0 | 0 | 0 | comparator bench |

In this run the residual's 30 seeds have a mean of +0.01 mV and a sigma of 0.10 mV, and every seed's residual is referred to node B's difference between the two edges. In the same run node B's own DC, which the read cancels, spread from -1.82 to +1.04 mV (sigma 0.67 mV, mostly gm1's offset), and the preamplifier's tail kept 132 to 152 mV of Vsd in the channel (at least 5.10 UT at tt).

The DAC rows read its output current into the bank; the span rows beside them read f0 itself, from .ac of the whole channel at every code (load 0 A, calibration idle, en10k high), after a walk through the codes from the power-up at code 16. Each output unit of the core's bank sits under a cascode whose gate line is biased by a stack of cascode diodes, so every unit's drain sits near the diodes' Vds and the tails follow the DAC's output over the codes; what remains at ff_hot is a part of about 3.4 units that the tails carry whatever the code (code_offset in the model's table). The 10 kHz centre, printed by the same bench and judged by no row, spans 34.65% and 32.28% at tt, 34.67% and 32.31% at ss_cold, and 32.12% and 29.97% at ff_hot. The span rows at the crossings are in doc/crossings.rst.

Before calibration the centre at code 16 is 991 Hz at tt, 1001 Hz at ss_cold and 982 Hz at ff_hot (ac bench, load 0 A, extracted). This figure gates nothing. The f0 after calibration is judged with en10k high, the state in which both channels are used.

Q at ff_hot is 7.56 to 7.59, the lowest of the three corners. There the idle comparator's short, wide preamplifier pair loads node B through the leakage of its gate overlap, while its drains sit at vss (design note on the idle comparator's input conductance), and the model bench finds node B's conductance at 1.15 nS against 0.24 nS at tt.

The startup row has the least margin at ff_hot, where node A's common mode settles 24 mV below vcm. The sink reference diode of each loop OTA runs at only 3 UT of Vgs there, so each sink finger carries more than a diode finger, and gm1's CMFB takes that out of its trim by pulling node A down (design note on THD under load, section on cascodes at Itail/4, and design note on gm1's common-mode range).

### Comparator

| figure at code 16, inputs at the core's vcm | tt | ss_cold | ff_hot |
|---|---|---|---|
| node B's common mode (vcm) | 0.818 V | 0.629 V | 1.020 V |
| preamplifier gain, clamp high | 23.8 dB | 25.0 dB | 22.3 dB |
| preamplifier bandwidth | 226 kHz | 192 kHz | 268 kHz |
| preamplifier phase at 1 kHz | 0.25 deg | 0.29 deg | 0.21 deg |
| input capacitance a side, enabled | 0.248 pF | 0.241 pF | 0.255 pF |
| decision after the strobe | 22.5 ns | 20.5 ns | 21.8 ns |
| supply and bias current, enabled | 1258 nA | 1189 nA | 1368 nA |
| supply current, idle | 4.4 nA | 0.5 nA | 61.8 nA |

These come from the comparator bench in the same run (schematic comparator, the core's vcm from the extracted core).

## 10 kHz channel

A second core and input transconductor (gyrator10k with ota10k, ota_damp10k and input_ota10k) pass the 10 kHz tone to bpp10k and bpn10k. Its mirror bank of 93 units (12 : 48 : 3 : 30 for gm1, gm2, gm3 and input_ota10k) hangs on the 1 kHz bank's diode line, so every tail of both channels is a whole number of the same 2 nA units at code 16, and the code that the search finds on the 1 kHz channel sets both centres. Each 10 kHz device keeps its 1 kHz counterpart's inversion coefficient at three times its W/L. The loop OTAs' pairs are a sixth of the 1 kHz length and the folding cascodes 0.13 um, with 15 fF of estimated wiring on each folding node, and C_float sets the 10 kHz centre at ten times the 1 kHz centre at tt. The core is not drawn yet, so its figures come from its schematic beside the extracted 1 kHz core.

en10k switches the 10 kHz channel. Its bank's gates stay on ib, and switches on the source side of each branch follow a ramp of about 0.5 V/ms, so the 93 units' channel charge leaves and rejoins the ib line over about a millisecond. With en10k low each 10 kHz OTA runs on a trickle of a fraction of a unit and nodes A and B are clamped to vss. The channel is ready about 3 ms after en10k rises.

Every figure in this table comes from the CI run of commit bec9b5b (`.ci/run` on a clean clone). The 10 kHz core and OTAs are schematics; the 1 kHz core beside them is extracted.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| f0 after calibration at the found code (f0_10k_calibrated) | within 4% | -1.29% (code 16) | +0.57% (code 16) | -0.92% (code 17) | cal bench: the search on the 1 kHz channel in d_cosim with en10k low, then .ac of both channels at the found code with en10k high |
| the same at the fast crossing, ff at 0 C (f0_10k_calibrated_fast_crossing, own row) | within 4% | | | -1.90% (code 8) | cal bench |
| the same at the slow crossing, ss at 70 C (f0_10k_calibrated_slow_crossing, own row) | within 4% | | +0.03% (code 28) | | cal bench |
| pole Q, load -1, 0, +1 A (q_10k) | 6 to 11 | 8.50 to 8.55 | 8.41 to 8.47 | 8.52 to 8.56 | ac10k bench |
| pole Q under mismatch, 30 seeds (q_10k_mismatch) | 6 to 11 | 8.09 to 8.67 | | | ac10k bench |
| peak gain, load -1, 0, +1 A (peak_gain_10k) | 18.5 to 21.5 dB | 20.58 to 20.82 dB | 20.33 to 20.62 dB | 20.60 to 20.87 dB | ac10k bench |
| THD at 1 mV peak, load -1, 0, +1 A (thd_10k) | at most -40 dBc | -51.0 dBc | -49.5 dBc | -53.1 dBc | thd10k bench |
| input noise, 9 to 11 kHz (noise_10k) | at most 40 uVrms | 28.53 uVrms | | | noise10k bench (.noise) |
| both channels and the DAC, calibration idle (power_both) | at most 1.8 uW | 1.095 uW | | | power bench (transient), en10k high |
| CMFB phase margin, weaker loop (cmfb_stability_10k) | at least 45 deg | 64.0 deg | 62.1 deg | 64.7 deg | stab10k bench |
| common mode 10 ms after a supply ramp (startup_10k) | at most 50 mV | 24.4 mV | 15.6 mV | 36.1 mV | startup bench, both channels on |
| model against transistors, 5 to 20 kHz (model_agreement_10k) | at most 1.5 dB | 0.035 dB | 0.035 dB | 0.031 dB | model bench |
| ratio of the centres at code 16, 30 seeds (f0_ratio, own row) | within 1.5% at 3 sigma | not met; -2.78% to +2.19% at 3 sigma (mean -0.30%, sigma 0.83%) in one draw of 30 seeds | | | ac10k bench |
| ib's excursion when en10k rises, falls (en10k_ib_step_on, en10k_ib_step_off, own rows) | at most 3 mV | 1.51 mV, 1.79 mV | 1.59 mV, 1.76 mV | 0.83 mV, 0.91 mV | power bench |

The f0_ratio figure is one draw of 30 seeds, and a sigma estimated from 30 seeds is itself uncertain by about 13%. A second draw of 30 seeds (`signoff sim signoff/nonexcess.toml ac10k --corner tt --samples 30 --seed 2`) gave a mean of -0.31% and a sigma of 0.70% (-2.43% to +1.80% at 3 sigma) on this landing's circuits, and a mean of +0.10% and a sigma of 0.86% (-2.48% to +2.68%) on the circuits before the bank's cascodes (commit 2261fd3, run with this landing's solver options and power-up retry). Summing the variances of the loop branches of both channels (bank units of 1.8% each, tail mirrors of 0.45% a tail) gives a sigma near 0.7%, about 2.2% at 3 sigma. The nominal ratio at tt is -0.14% (ac10k bench, load 0 A).

With en10k low the 1 kHz rows above hold, and the 1 kHz channel draws 0.441 uW with the idle 10 kHz channel in place. ib moves by -0.12 mV at tt when en10k rises (-0.05 mV at ss_cold, -0.37 mV at ff_hot), which moves both centres by about 0.3% (1% at ff_hot) against the state in which the search ran; the cal rows above carry it.

The startup_10k margin is smallest at ff_hot, where the 10 kHz core's node B settles 36 mV above vcm.

The 10 kHz OTAs' DC gain (ota10k_dc_gain, at least 60 dB) was 68.5 dB at tt, 69.0 dB at ss_cold and 60.3 dB at ff_hot (input_ota10k the lowest) in the same run; gm1's internal pole was 877 kHz at tt (ota_gain10k bench).

![10 kHz band-pass response](bandpass10k.png)

With a constant reference current both centres follow 1/T at a fixed code, together (`make temperature` on commit 1ed22f0, ac10k bench at tt and code 16, load 0 A, extracted 1 kHz core):

| temperature | 1 kHz centre | 10 kHz centre | ratio error |
|---|---|---|---|
| 0 C | 1091.2 Hz | 10867 Hz | -0.42% |
| 27 C | 988.54 Hz | 9871.5 Hz | -0.14% |
| 70 C | 857.70 Hz | 8617.7 Hz | +0.47% |

From 0 to 70 C both centres fall by about 0.34% a kelvin, and their ratio moves by less than 1%. A calibration therefore holds for a few kelvin; the tracking mode that rechecks the code is later work.

![centres against temperature](temperature.png)

## Calibration

The comparator reads node B by correlated double sampling. While clamp is high, the latch side of each coupling capacitor is held at a reference, so each capacitor stores the preamplifier's output. clamp falls at one tone edge and the strobe fires the latch at the next, half a tone period later, so the latch compares the preamplifier's gain times V_B(t2) - V_B(t1). Node B's DC (gm1's offset), the preamplifier's offset and the clamp level cancel, and at opposite edges of a tone the signal doubles. What remains is the latch's offset over the preamplifier's gain, the clamp switches' charge injection and the mismatch of their leakage, which the offset bench measures in the whole channel as node B's difference between the two edges at which the read flips (node_b_offset in the results).

For each bit from the MSB, the search sets the trial bit and waits 12 tone periods with clamp high. It then reads from a rising to a falling edge, keeps clamp high for one more period, and reads from a falling to a rising edge, so a trial takes 14 tone periods. A 0 then a 1 means that the output leads the tone, so f0 is above it and the bit is cleared. A 1 then a 0 means that it lags, and equal reads mean that f0 lies within the dead band. Both keep the bit. After the last bit, the result and the code above it are read again, and a lead at the result or a lag above it restarts the search (at most three searches). In the cal bench a clean search ends 99.0 ms after its start (done at 100.03 ms of the run), and the comparator is powered only while it runs. f0 is then judged with calibration idle.

Where f0 at the code above the result lies on the tone, its two reads fall on either side of the dead band, and the recheck restarts the search. At tt and 0 C (a point inside the ranges, outside the sign-off run, on the circuits of an earlier landing) all three searches ended so, after 296 ms, at code 9 and -1.82% (design note on the restarted search). The cal bench runs until done with room for three searches.

![calibration search at tt](calibration.png)

The plot shows the search at tt in the cal bench of the sign-off run, with the whole channel on transistors and the search in Icarus under d_cosim. The shaded spans are the reads, from each fall of clamp to its rise. The search ends at code 16, where f0 is 988.5 Hz with en10k high.

## Model

rtl/channel_model.sv is a real-number model of the channel that reads like the core's equations:

    C_A dV_A/dt = gm1 V_B - go_A V_A
    C_B dV_B/dt = gin V_in - gm2 V_A - gm3 V_B - go_B V_B

Every conductance and pole scales with (30 + d + code)/(46 + d), the DAC's (30 + code) units of 46 with d units that the tails carry whatever the code. The model bench fits d to the 1 kHz centre of the transistors at codes 0, 16 and 31 (code_offset in the table below). Each OTA's output is limited by a tanh at its linear range and lags behind one pole at its internal pole. The comparator gives 1 when V_B(t2) + n2 - V_B(t1) - n1 exceeds the read's residual, with V_B(t1) taken at clamp's fall and V_B(t2) at the strobe. The noise at the two instants is node B's rms at one instant, correlated through the band-pass by rho = exp(-pi f0 dt / Q) cos(2 pi f0 dt). The model steps at a fixed 1 us by the trapezoidal rule.

The model bench measures every parameter in the same run at the same corner. gm1, gm2, their phase and the admittance of nodes A and B come from the extracted core, with its DAC at code 16 and one node driven while the other is held. gm3, input_ota and the comparator come from their own cells, biased at the channel's operating point. Nothing is fitted to f0 or Q.

| parameter at code 16 | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm1 | 62.7 nS | 69.6 nS | 56.1 nS |
| gm2 | 249.9 nS | 276.7 nS | 223.6 nS |
| gm3 | 15.7 nS | 17.5 nS | 14.1 nS |
| gin | 159.3 nS | 170.9 nS | 146.2 nS |
| C_A | 20.03 pF | 21.98 pF | 18.07 pF |
| C_B, calibration idle | 20.21 pF | 22.16 pF | 18.26 pF |
| d, bias units that the tails carry beyond (30 + code) (code_offset) | 0.29 | 0.29 | 3.40 |
| model f0, Q | 990.5 Hz, 8.20 | 1000.9 Hz, 8.20 | 981.7 Hz, 7.61 |
| transistors' f0, Q | 990.6 Hz, 8.19 | 1001.0 Hz, 8.19 | 981.9 Hz, 7.60 |

The internal poles of gm1 and gm2 in the drawn core are the project rows gm1_pole and gm2_pole above.

The same module models the 10 kHz channel with parameters from its own block benches (10 kHz core from its schematic), swept from 5 to 20 kHz at the same 1 us step, whose trapezoidal rule lowers a 10 kHz resonance by about 0.03%. The row model_agreement_10k above gives its error against the transistors' .ac.

![model against transistors](model.png)

The drawn core's wiring loads gm1's fold nodes and lowers its internal pole against the schematic cell, so gm1's and gm2's phase come from the drawn core. A model built from the schematic OTAs had a Q 3 to 5% low (design note on the model's internal pole).

## Long records

Records too long for CI run the search in Icarus around the model, with parameters from the model bench at each point. They are make targets, and each writes a table under doc/records with its misses. The spread and seed records also give the 10 kHz channel's f0 at each found code. They were last run on the first cut of the 10 kHz cells (pair at 0.5 um, before the enable ramps), before the bank's cascodes and before the model's code offset, and have not been run on this landing's circuits or model:

| record | command | contents |
|---|---|---|
| calibration over the process spread | `make records-spread` | the three corners and seven crossings, with the read's residual at its 1.5 mV limit in both signs |
| residual of the read | `make records-offset` | the offset bench's 30 seeds in both signs, at tt and the two crossings |
| node B noise | `make records-noise` | noise from .noise at node B, drawn at both instants of each read with fixed seeds |
| load steps | `make records-load-step` | a 1 A step in each trial of a search, and f0 at the load after the search |
| tones across the DAC | `make records-dac-range` | every code's f0 as the target, at the three corners |

## Drawn core

The gyrator core (gm1, gm2, gm3, the tail mirror bank with its cascodes, the vcm replica and the cap_cmim arrays of nodes A and B) is drawn by layout/gyrator.py and takes 0.144 mm2 (gyrator.area_um2 of `signoff run signoff/gyrator.toml` in the CI run of commit bec9b5b). The bank's 77 units stand in one stack and their 77 cascodes, in the same common-centroid order, in a second stack above it, each with a dummy at both ends, so that each branch's cascode sources share one bus with its units' drains. Each OTA's tail mirror is about 500 um2 a device, drawn as interdigitated 2.8 um fingers. The two nets of nodes A and B have mirrored neighbours, within 10% of each other in the extracted netlist (design review, section on the balance of nodes A and B). It passes the kit's DRC and LVS in `signoff run signoff/gyrator.toml`, and our own rule script (LU.b and wide-line spacing) finds no violation.

![drawn gyrator core](gyrator_layout.png)
