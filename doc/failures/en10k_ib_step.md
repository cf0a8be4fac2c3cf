# en10k stepped the shared ib line

The 10 kHz bank's gates stay on the 1 kHz bank's diode line (ib), and en10k opens and closes each branch by a switch on its source side, so the line's gate load never changes. With the switches driven straight from the buffered en10k, the power bench (`signoff sim signoff/nonexcess.toml power --corner tt --samples 0`) still saw ib fall by 40 mV when en10k rose and rise by 27 mV when it fell.

## Cause

A source-side switch does not remove the channel of a long unit. Each unit (0.15/100 um) holds an inversion charge of about I L^2 / (2 mu UT) at its 2 nA, some 15 to 20 fC, and the 93 units draw about 1.5 pC from the ib line as their sources fall to vss, and give it back as they rise. The line's diodes recover it with about 2.7 uS, so a logic edge leaves a dip of tens of mV for tens of microseconds.

The same channel also carries gate current. In the kit's model a unit in saturation draws 7.4 pA from its gate at tt (15 pA at Vds = 0, 0.03 pA with its channel empty), so the 93 units took 0.69 nA of the DAC's 92 nA from the diodes while en10k was high. The power bench saw ib 0.41 mV lower with the 10 kHz channel on, about 1% of every tail in both channels, after a search made with en10k low.

## Fix

- The bank switches follow a ramp (8 nA into 15 pF, about 0.5 V/ms) instead of the logic edge, and the trickle switches follow the opposite ramp (2 nA into 3.75 pF). With an ideal RC of 2 ms on the switch gates the excursions fell to 2.2 and 3.5 mV; the fast trickle switches were most of what remained.
- 41 units with source and drain tied sit on the ramp node. While en10k is low each holds a channel at zero current with about twice a conducting unit's gate current and charge, and while it is high the ramp empties them. They stand for the 93 units less the trickle devices' 11 units of gate area.

## On the way

- With 2 nA on the ramp the balance units leaked more into it at ff_hot (65 pA each) than its pull-down sank, so the ramp rose while en10k was low, and ib still moved by -0.30 mV there. The ramp's currents are now four units, on four times the capacitance.
- Balance units on a node of their own, driven at 16 nA with no capacitor, held at ff_hot but moved their channel charge within microseconds: the excursions rose to 9.7 mV at ss_cold and the power bench's transient stopped at tt with too small a timestep (`signoff sim signoff/nonexcess.toml power --corner C --samples 0`). That version was dropped.

| power bench | logic edge, tt | ramps and balance units, tt / ss_cold / ff_hot |
|---|---|---|
| ib excursion, en10k rising | 39.9 mV | 1.29 / 1.51 / 0.84 mV |
| ib excursion, en10k falling | 27.1 mV | 1.74 / 1.67 / 1.19 mV |
| ib, en10k high less low | -0.41 mV | -0.020 / -0.016 / -0.025 mV |

The 10 kHz channel now starts about 1 ms after en10k rises and stops about 2 ms after it falls. The project rows en10k_ib_step_on, en10k_ib_step_off and en10k_ib_shift hold these figures.
