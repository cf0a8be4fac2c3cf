# Operating-point sensitivity at ss_cold

While trying larger cascode currents in gm2 for the 2 mV THD row, we found that whether ngspice finds the channel's operating point at ss_cold depends on small details of the netlist. When Newton, gmin stepping and source stepping all fail, the 10 us transient fallback ends with nodes A and B near 20 mV and every OTA tail collapsed, which is not a DC solution. Either the fallback fails too or a measure finds nothing (core_ac found no f_low), so no figure comes from such a state.

The DC solution is there. A DC sweep of vdd from 0.3 to 1.08 V converges at every step on the committed schematic core and on the extracted core of attempt 3 in the THD note, and ends at the normal state (nodes A and B at 0.631 V, vcm at 0.629 V). Only the start from zero is fragile.

What we ran, core_ac deck at ss_cold with `op` alone:

| netlist | result |
|---|---|
| committed core, extracted | gmin stepping converges (gyrator sign-off) |
| committed core, schematic | all stepping fails |
| schematic with xmkp of input_ota at 23 instead of 24 um | all stepping fails |
| schematic with xmcp of input_ota at 7.5 instead of 8 um | source stepping converges |
| schematic with input_ota's cascode-bias replica as a diode | gmin stepping converges |
| the same plus xmkp at 23 um | all stepping fails |
| schematic without input_ota | gmin stepping converges |

A width change of a few percent in one device, which moves nodes A and B by tens of microvolts, flips the result, so this is the solver's path from zero and not a second state of the circuit. ngspice's KLU solver in place of Sparse made all six failing schematic cases converge, but only two of four extracted variants of gm2. More iterations (itl1, itl6), gminsteps, srcsteps, pivrel, vntol, gmin and abstol each cured one case at most and none cured every case, so the benches keep their settings.

The committed extracted core gives values in every channel bench at ss_cold in the CI sign-off run, and core_ac, ac and cal gave values at the seven crossing points (`make crossings`). Any change to the drawn core must be checked at ss_cold in core_ac, ac, thd, noise, stab and startup before it is taken, because the outcome cannot be predicted from the circuit. The schematic core is not used by any channel bench.
