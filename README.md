# nonexcess

nonexcess is the 1 kHz band-pass current-sense channel of a battery fuel gauge in IHP SG13G2, built on sg13_lv devices and cap_cmim capacitors. It picks the impedance tone out of the voltage across a 10 mOhm battery shunt with a pole Q of 8 and 20 dB of gain. A gyrator Gm-C biquad of weak-inversion OTAs does the filtering, a 5-bit current DAC scales every OTA bias together, and a SystemVerilog search sets the DAC from a latched comparator until the output crosses zero in phase with the tone.

```
 shunt ──► input_ota ──► gyrator (node B = band-pass) ──► comparator ──► calibration (SystemVerilog)
 model        ▲              ▲  ratioed tail mirrors          ▲ strobe, cmp_en        │ code[4:0]
              └──────────────┴──────────── dac ◄──────────────┴───────────────────────┘
 iref (bench) ─────────────────────────────► dac
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), in the sign-off run `signoff run signoff/nonexcess.toml` of this landing, at the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs) and ff_hot (ff, 1.32 V, 70 C, passives bcs). Rows that are still open are in signoff/pending.

| figure | specification | result | source |
|---|---|---|---|
| f0 after calibration, whole channel, tt | within 4% | -0.67% (code 14) | cal bench, schematic |
| f0 after calibration, ff_hot | within 4% | -1.37% (code 13) | cal bench, schematic |
| f0 after calibration, ss_cold | within 4% | open: no operating point | cal bench |
| f0 before calibration, code 16 | reported | 1025 to 1047 Hz | ac bench, schematic |
| pole Q, load -1, 0, +1 A | 6 to 11 | 7.71 to 8.22 (ss_cold at 0 A open) | ac bench, schematic |
| pole Q under mismatch, 30 seeds | 6 to 11 | 7.65 to 8.67 | ac bench, schematic |
| peak gain, load -1, 0, +1 A | 18.5 to 21.5 dB | 19.34 to 20.44 dB (ss_cold at 0 A open) | ac bench, schematic |
| THD, 1 mV peak at f0 | at most -40 dBc | -45.8 dBc worst (ss_cold at 0 A open) | thd bench, schematic |
| THD, 2 mV peak at f0 (stretch) | at most -40 dBc | -28.4 dBc worst | thd bench, schematic |
| input noise, 900 to 1100 Hz, tt | at most 40 uVrms | 12.97 uVrms | noise bench (.noise), schematic |
| supply power, calibration idle, tt | at most 1.8 uW (stretch 0.9) | 0.417 uW | power bench, schematic |
| DAC span below code 16 | at least 30% | 33.8% | dac bench, schematic |
| DAC span above code 16 | at least 30% | 31.6% | dac bench, schematic |
| DAC largest step | at most 2.5% | 2.20%, 2.34% under mismatch | dac bench, schematic |
| CMFB phase margin, weaker loop | at least 45 deg | 82.5 deg (ss_cold open) | stab bench, schematic |
| common mode 10 ms after a supply ramp | at most 50 mV | 15.6 mV | startup bench, schematic |
| search outputs unknown after reset | 0 | 0 | logic bench, Icarus |
| offset at node B, 3 sigma, 30 seeds (own row) | 1.5 mV, and 0.9 mV for noise room | 2.86 mV, open | offset bench, schematic |

The THD at 2 mV is limited by the folding branch of gm1 and gm3, which carries an eighth of the tail current, because the folding sinks are held at 1.25 times the pair current for offset. The model, the drawn core, the logic's self-checking bench around the model and the logic's flow are not built yet, and their rows are open.

## Blocks

| block | file | what it is |
|---|---|---|
| ota | circuits/ota.sp | loop OTA (gm1, gm2), PMOS-input folded cascode with cascoded loads and one continuous-time CMFB |
| ota_damp | circuits/ota_damp.sp | damping OTA (gm3), the same circuit with replica loads and no CMFB |
| input_ota | circuits/input_ota.sp | input transconductor, PMOS pair with its n-well on vdd, gates at the shunt |
| gyrator | circuits/gyrator.sp | gm1, gm2, gm3, the cap_cmim nodes A and B, the tail mirror bank and the vcm replica |
| dac | circuits/dac.sp | 5-bit binary-weighted current DAC, (30 + code) units of 2 nA, source-side switches |
| comparator | circuits/comparator.sp | PMOS preamplifier, StrongARM latch and SR latch, preamplifier enable |
| channel | circuits/channel.sp | the top, with the logic's outputs and the comparator's output through sg13g2 buffers |
| calibration | rtl/calibration.sv | successive-approximation search of the code against the tone phase |

The DAC and the gyrator's mirror bank are regular arrays of equal units. circuits/dac.py and circuits/gyrator.py type them out, and the .sp files say so. Every other circuit is hand-written.

### Channel ports

| port | direction | function |
|---|---|---|
| sensep, sensen | in | shunt sense lines, near ground |
| iref | in | 50 nA reference, sunk by the system |
| d0 to d4 | in | bias code from the search, d4 the MSB |
| strobe | in | latch clock from the search |
| cmp_en | in | comparator enable, high while the search runs |
| cmp | out | comparator decision, 1 when bpp is above bpn |
| bpp, bpn | out | band-pass output (node B) |
| vdd, vss | supply | 1.08 to 1.32 V |

### Calibration search

| port | function |
|---|---|
| clk | 32 kHz system clock |
| rst_n | asynchronous reset, active low |
| tone | 1 kHz tone reference, edges on falling clk |
| start | a rising edge starts a search |
| cmp | comparator decision |
| strobe | latch clock, high from each read edge of the tone to the next rising clk |
| cmp_en | comparator enable, high while busy |
| code[4:0] | bias code, 16 after reset |
| busy, done | search running, search finished |

For each bit from the MSB the search sets the trial bit, waits 12 tone periods and reads the comparator at one rising and one falling tone edge. A 1 at the rising edge and a 0 at the falling edge means the output leads, so f0 is above the tone and the bit is cleared. Any other pair keeps it. After the last bit the result and the code above it are read once more. A clear lead at the result or a clear lag above it restarts the search, at most three times, because a load step during a read can flip one decision. A clean search takes 91.5 ms.

## Using it

The project needs the sign-off tool `signoff`, which judges the channel against the specification's limits at every corner and under mismatch. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

On a fresh machine, with ngspice, Icarus Verilog and the IHP kit under PDK_ROOT:

| command | what it does |
|---|---|
| `make sim` | runs the whole channel with the calibration search at the typical corner and prints its figures |
| `make test` | runs what CI runs: the netlist scripts, the pytest suite and `signoff run` on each configuration in signoff/, then prints signoff/pending |

Python measurements need numpy, scipy and pytest. .ci/run installs them in build/venv.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file, SPICE subcircuits |
| rtl/ | the calibration search |
| benches/ | ngspice decks, the cal command bench and the cosimulation shell |
| measure/ | Python measurements used by the benches |
| tb/ | a directed bench and the reset test of the search |
| tests/ | pytest suite, test cases and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and notes on design failures |
