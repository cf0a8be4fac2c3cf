# nonexcess

nonexcess is the 1 kHz band-pass current-sense channel of a battery fuel gauge in IHP SG13G2, built on sg13_lv devices and cap_cmim capacitors. It picks the impedance tone out of the voltage across a 10 mOhm battery shunt with a pole Q of 8 and 20 dB of gain. A gyrator Gm-C biquad of weak-inversion OTAs does the filtering, a 5-bit current DAC scales every OTA bias together, and a SystemVerilog search sets the DAC from a latched comparator until the output crosses zero in phase with the tone. A second channel at 10 kHz, enabled by en10k, shares the DAC, so the code that the search finds on the 1 kHz channel sets both centres.

```
 shunt ──► input_ota ──► gyrator (node B = band-pass) ──► comparator ──► calibration (SystemVerilog)
 model        ▲              ▲  ratioed tail mirrors          ▲ strobe, clamp, cmp_en │ code[4:0]
              └──────────────┴──────────── dac ◄──────────────┴───────────────────────┘
 iref (bench) ─────────────────────────────► dac
```

## Results

The datasheet (doc/datasheet.md) holds every figure, at each corner, with its source and its run: the sign-off runs `signoff run signoff/nonexcess.toml` and `signoff run signoff/gyrator.toml` at the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs) and ff_hot (ff, 1.32 V, 70 C, passives bcs). Every channel bench simulates the gyrator core from its extracted layout and the other blocks (input_ota, DAC, comparator, kit buffers) from their schematics. Each status below is from the CI run of commit bec9b5b unless its row names another run, and none comes from the model except the model and logic rows. Rows that are still open are in signoff/pending, and the crossings of the ranges beyond these three corners are in doc/crossings.rst.

| row | specification | status | bench, netlist |
|---|---|---|---|
| f0 after calibration, whole channel with the search, at the three corners and at both crossings | within 4% | met | cal bench, extracted core |
| pole Q, load -1, 0, +1 A, and under mismatch | 6 to 11 | met | ac bench, extracted core |
| peak gain, load -1, 0, +1 A | 18.5 to 21.5 dB | met | ac bench, extracted core |
| THD, 1 mV peak at f0, load -1, 0, +1 A | at most -40 dBc | met | thd bench, extracted core |
| THD, 2 mV peak at f0 (stretch) | at most -40 dBc | met | thd bench, extracted core |
| input noise, 900 to 1100 Hz, tt | at most 40 uVrms | met | noise bench (.noise), extracted core |
| supply power, calibration idle, tt | at most 1.8 uW (stretch 0.9) | both met | power bench, extracted core |
| DAC span below and above code 16, largest step, and under mismatch (its output current) | 30%, 30%, 2.5% | met | dac bench, schematic |
| f0 at codes 0 and 31 against code 16, and its largest step between codes (own rows f0_span_low, f0_span_high, f0_step) | 30%, 30%, 2.5% | met at the three corners and at the seven crossings (datasheet, results; doc/crossings.rst) | span bench, whole channel, extracted core |
| CMFB phase margin, start-up | 45 deg, 50 mV | met | stab and startup benches, extracted core |
| model against transistors, 500 Hz to 2 kHz | at most 1.5 dB | met | model bench, SystemVerilog model against the extracted core |
| search's bench around the model, reset test | 0 failures, 0 unknowns | met | logic bench, Icarus |
| search through sg13g2_stdcell, slow and fast, 5% derate | no violation, slack at least 0 | met | flow bench, ORFS |
| internal pole of gm1 and gm2 in the drawn core (own rows) | at least 200 kHz | met | model bench, extracted core |
| residual of the double-sampled read at node B, 3 sigma, 30 seeds (own rows) | 1.5 mV, and 0.9 mV for noise room | met | offset bench, whole channel, extracted core |
| comparator's tail headroom, coupling ratio, hold drift and decisions (own rows) | 4 UT, 10, 0.2 mV, 0 errors | met | comparator bench, inputs at the core's vcm, extracted core |
| 10 kHz channel: f0 after the 1 kHz search, Q (also under mismatch), peak gain, THD, noise, power of both channels, CMFB phase margin, start-up, model | 4%, 6 to 11, 18.5 to 21.5 dB, -40 dBc, 40 uVrms, 1.8 uW, 45 deg, 50 mV, 1.5 dB | met | cal, ac10k, thd10k, noise10k, power, stab10k, startup and model benches, 10 kHz core from its schematic |
| 10 kHz OTAs' DC gain, f0 after the search at both crossings, ib's excursion at the en10k edges (own rows) | 60 dB, 4%, 3 mV | met | ota_gain10k, cal and power benches |
| ratio of the two centres at code 16, 3 sigma of 30 seeds (own row f0_ratio) | within 1.5% | not met, pending; the CI run's figure (datasheet, 10 kHz channel) is one draw of 30 seeds | ac10k bench |
| drawn core: DRC, LVS, core Q, own rule script | clean, 6 to 11 | met | `signoff run signoff/gyrator.toml`, `make layout_rules` |

The planted faults are caught: gm3_two_units (gm3's tail at two bank units) fails the q row, gm2_four_units (gm2's tail at gm1's four units) fails the model's own Q row, both remade into the netlist and the layout, search_state_reset fails the reset test, clamp_late (clamp released at the next clock edge in the second read) fails the search's bench, and gm3_10k_two_units (gm3 of the 10 kHz core at two bank units instead of three) fails q_10k. The layout fault bank_centre_unit fails LVS in the core's own configuration.

![drawn gyrator core](doc/gyrator_layout.png)

## Blocks

| block | file | what it is |
|---|---|---|
| ota | circuits/ota.sp | loop OTA (gm1, gm2), PMOS-input folded cascode with cascoded loads and one continuous-time CMFB |
| ota_damp | circuits/ota_damp.sp | damping OTA (gm3), the same circuit with replica loads and no CMFB |
| input_ota | circuits/input_ota.sp | input transconductor, PMOS pair with its n-well on vdd, gates at the shunt |
| gyrator | circuits/gyrator.sp, layout/gyrator.py | gm1, gm2, gm3, the cap_cmim nodes A and B, the tail mirror bank with a cascode over every unit, and the vcm replica; drawn, and simulated from its extraction |
| dac | circuits/dac.sp | 5-bit binary-weighted current DAC, (30 + code) units of 2 nA, source-side switches |
| ota10k, ota_damp10k, input_ota10k | circuits/ota10k.sp, circuits/ota_damp10k.sp, circuits/input_ota10k.sp | the 10 kHz channel's loop, damping and input OTAs, each device at its 1 kHz counterpart's inversion coefficient at three times the current, with estimated wire loads |
| gyrator10k | circuits/gyrator10k.py, circuits/gyrator10k.sp | the 10 kHz core: its OTAs, nodes A and B of about 6 pF, a bank of 93 units on the 1 kHz bank's diode line, each under a cascode on the 1 kHz bank's cascode line, switched on the source side by en10k's ramps, trickle bias and clamps for the idle state; schematic |
| comparator | circuits/comparator.sp | PMOS preamplifier, cap_cmim coupling capacitors with clamp switches, StrongARM latch and SR latch; reads node B by correlated double sampling |
| channel | circuits/channel.sp | the top, with the logic's outputs and the comparator's output through sg13g2 buffers |
| calibration | rtl/calibration.sv | successive-approximation search of the code against the tone phase |
| channel_model | rtl/channel_model.sv | real-number model of the channel for the search's bench and the long records |

The DAC and the two cores' mirror banks are regular arrays of equal units. circuits/dac.py, circuits/gyrator.py and circuits/gyrator10k.py type them out, and the .sp files say so. Every other circuit is hand-written.

### From a circuit to its row

Pole Q shows the path that every row takes. Q is sqrt(gm1 gm2)/gm3, so it is set by the tail units of gm1, gm2 and gm3 (4, 16 and 1 bank units in circuits/gyrator.py, typed out into circuits/gyrator.sp) and by the drawn core's node capacitances. benches/ac.sp drives the whole channel at code 16 from the shunt model (benches/fixture.sp) after its power-up seed (benches/powerup.ngs), runs .ac and writes the band-pass magnitude to ac.txt. Its post script, `python3 -m measure ac`, finds the peak and the -3 dB points in measure/filter.py and prints `q`. The row q of signoff/nonexcess.limits.toml (the specification's 6 to 11) holds `ac.q` at every corner and at load_a of -1, 0 and +1 A, and q_mismatch holds it over 30 seeds. The drawn core alone has its own row, core_q, from benches/core_ac.sp in signoff/gyrator.toml.

### Benches and blocks

| bench | file | blocks it simulates | rows |
|---|---|---|---|
| ota_gain | benches/ota_gain.sp | ota | project figures only |
| core_ac | benches/core_ac.sp | gyrator, input_ota, dac, comparator | core_q |
| comparator | benches/comparator.sp | comparator, with its inputs on the core's vcm (DAC and gyrator) | comparator_tail_headroom and its crossings, comparator_coupling, comparator_hold_drift, comparator_decisions |
| offset | benches/offset.sp | the whole channel, reads driven by the bench | node_b_offset, node_b_offset_noise |
| dac | benches/dac.sp | dac, with the bank's diode stack and the comparator's bias input as its load | dac_span_low, dac_span_high, dac_step, dac_step_mismatch |
| span | benches/span.py | the whole channel, both channels on, from the power-up at code 16 walked up to code 31 and down to code 0, then .ac at each code from the walk's state there | f0_span_low, f0_span_high, f0_step |
| ac, thd, noise, stab | benches/*.sp | the whole channel, 10 kHz channel off | q, q_mismatch, peak_gain, peak_gain_low_supply, thd, thd_2mv, noise, cmfb_stability |
| power | benches/power.sp | the whole channel, en10k low, high and low again | power, power_low, power_both, en10k_ib_step_on, en10k_ib_step_off |
| startup | benches/startup.sp | both channels from a supply ramp | startup, startup_10k |
| ota_gain10k | benches/ota_gain10k.sp | ota10k, ota_damp10k, input_ota10k at their tails | ota10k_dc_gain |
| ac10k, thd10k, noise10k, stab10k | benches/*10k.sp | the whole channel, 10 kHz channel on | q_10k, q_10k_mismatch, peak_gain_10k, f0_ratio, thd_10k, noise_10k, cmfb_stability_10k |
| cal | benches/cal.py | the whole channel with rtl/calibration.sv in d_cosim (en10k low), then .ac of both channels at the found code (en10k high) | f0_calibrated, channel_typical, f0_calibrated_fast_crossing, f0_calibrated_slow_crossing, f0_10k_calibrated and its two crossings |
| model | benches/model.py | every block of each channel, the 1 kHz centre at codes 0, 16 and 31 for the bias the code does not scale, then rtl/channel_model.sv in Icarus for each | model_agreement, model_agreement_10k, model_q, gm1_pole, gm2_pole |
| logic | tb/run.sh | rtl/calibration.sv around rtl/channel_model.sv | logic_bench, logic_reset |
| flow | flow/run.sh | rtl/calibration.sv through the sg13g2_stdcell flow | flow_routing, flow_setup, flow_hold |

### Channel ports

| port | direction | function |
|---|---|---|
| sensep, sensen | in | shunt sense lines, near ground |
| iref | in | 50 nA reference, sunk by the system |
| d0 to d4 | in | bias code from the search, d4 the MSB |
| strobe | in | latch clock from the search |
| clamp | in | holds the latch side of the coupling capacitors, released at the first edge of a read |
| cmp_en | in | comparator enable, high while the search runs |
| en10k | in | 10 kHz channel enable; its tails ramp on and off over about a millisecond |
| cmp | out | comparator decision, 1 when node B (bpp - bpn) rose from the fall of clamp to the strobe |
| bpp, bpn | out | band-pass output, node B itself and unbuffered; every figure holds with nothing else on these pins, and any conductance on them adds to gm3 and lowers Q and the peak gain in proportion |
| bpp10k, bpn10k | out | band-pass output of the 10 kHz channel, its node B itself and unbuffered, held at vss while en10k is low; every figure holds with nothing else on these pins, and any conductance on them adds to its gm3 and lowers Q and the peak gain in proportion |
| vdd, vss | supply | 1.08 to 1.32 V |

### Calibration search

| port | function |
|---|---|
| clk | 32 kHz system clock |
| rst_n | asynchronous reset, active low |
| tone | 1 kHz tone reference, edges on falling clk |
| start | a rising edge starts a search |
| cmp | comparator decision |
| strobe | latch clock, high from the second edge of each read to the next rising clk |
| clamp | low from the first edge of each read until its strobe falls, high otherwise |
| cmp_en | comparator enable, high while busy |
| code[4:0] | bias code, 16 after reset |
| busy, done | search running, search finished |

The comparator reads node B by correlated double sampling. While clamp is high the latch side of each coupling capacitor is held, so the capacitor stores the preamplifier's output. clamp falls at one tone edge and the strobe fires the latch at the next, so cmp is the sign of V_B(t2) - V_B(t1). Node B's DC, the preamplifier's offset and the clamp level cancel, and at opposite edges of a tone the signal doubles.

For each bit from the MSB the search sets the trial bit, waits 12 tone periods with clamp high and makes two reads: from a rising to a falling edge, and, after one more clamped period, from a falling to a rising edge. A trial takes 14 tone periods.

| read from rising to falling | read from falling to rising | meaning | action |
|---|---|---|---|
| 0 | 1 | output leads, f0 above the tone | clear the bit |
| 1 | 0 | output lags, f0 below the tone | keep the bit |
| equal | equal | within the dead band | keep the bit |

After the last bit the result and the code above it are read once more. A lead at the result or a lag above it restarts the search, at most three times, because a load step during a read can flip one decision. The datasheet gives the length of a clean search.

## Using it

The project needs the sign-off tool `signoff`, which judges the channel against the specification's limits at every corner and under mismatch. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

On a fresh machine, with ngspice, Icarus Verilog and the IHP kit under PDK_ROOT:

| command | what it does |
|---|---|
| `make sim` | runs the whole channel with the calibration search at the typical corner and prints its figures |
| `make test` | runs what CI runs: the netlist scripts, the drawn core and our own layout rules, the pytest suite and `signoff run` on each configuration in signoff/, then prints signoff/pending |

Both commands first make build/venv, a Python environment with numpy, scipy and pytest, so a fresh clone needs nothing else. The drawn core is built with KLayout's Python ($PYTHON_EXE, /opt/eda/bin/python3 by default) and the kit's PCells. Outside CI:

| command | what it does |
|---|---|
| `make crossings` | runs the block and channel benches at the crossings of doc/crossings.rst |
| `make records` | runs the long records of the search around the model and writes doc/records |
| `make model-cases` | runs the model bench at the three corners and writes the logic bench's parameter files in tests/cases |
| `make temperature` | runs the ac10k bench at tt at 0, 27 and 70 C for the datasheet's centres against temperature |
| `make plots` | draws the datasheet's plots from the last whole sign-off run and from `make temperature` (it installs matplotlib in a venv of its own) |

The flow bench (flow/run.sh) needs OpenROAD-flow-scripts in $FLOW_HOME (/opt/orfs/flow by default) with its ihp-sg13g2 platform.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file, SPICE subcircuits |
| rtl/ | the calibration search |
| benches/ | ngspice decks, the cal and model command benches, the model's tone sweep and the cosimulation shell |
| measure/ | Python measurements used by the benches |
| tb/ | the search's bench around the model, its record bench and the records script, a directed bench and the reset test |
| flow/ | the search through the kit's stock OpenROAD flow |
| tests/ | pytest suite, test cases and planted faults |
| signoff/ | the sign-off configurations (channel and drawn core), the locked limits and the pending list |
| layout/ | the klayout.db script of the core, our own rule script (LU.b, wide-line spacing) and the plot script |
| doc/ | datasheet and its plot script, design review, crossings, records, notes on design failures |
