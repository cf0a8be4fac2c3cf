# nonexcess

nonexcess is the 1 kHz band-pass current-sense channel of a battery fuel gauge in IHP SG13G2, built on sg13_lv devices and cap_cmim capacitors. It picks the impedance tone out of the voltage across a 10 mOhm battery shunt with a pole Q of 8 and 20 dB of gain. A gyrator Gm-C biquad of weak-inversion OTAs does the filtering, a 5-bit current DAC scales every OTA bias together, and a SystemVerilog search sets the DAC from a latched comparator until the output crosses zero in phase with the tone.

```
 shunt ──► input_ota ──► gyrator (node B = band-pass) ──► comparator ──► calibration (SystemVerilog)
 model        ▲              ▲  ratioed tail mirrors          ▲ strobe, cmp_en        │ code[4:0]
              └──────────────┴──────────── dac ◄──────────────┴───────────────────────┘
 iref (bench) ─────────────────────────────► dac
```

## Results

RESULTS_TABLE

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
| tb/ | a directed bench of the search |
| tests/ | pytest suite, test cases and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and notes on design failures |
