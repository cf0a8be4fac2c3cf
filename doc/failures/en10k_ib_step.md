# en10k stepped the shared ib line

The 10 kHz bank's gates stay on the 1 kHz bank's diode line (ib), and en10k opens and closes each branch by a switch on its source side, so the line's gate load never changes. With the switches driven straight from the buffered en10k, the power bench (`signoff sim signoff/nonexcess.toml power --corner tt --samples 0`) still saw ib fall by 40 mV when en10k rose and rise by 27 mV when it fell.

## Cause

A source-side switch does not remove the channel of a long unit. Each unit (0.15/100 um) holds an inversion charge of about I L^2 / (2 mu UT) at its 2 nA, some 15 to 20 fC, and the 93 units draw about 1.5 pC from the ib line as their sources fall to vss, and give it back as they rise. The line's diodes recover it with about 2.7 uS, so a logic edge leaves a dip of tens of mV for tens of microseconds.

The same channel also carries gate current. In the kit's model a unit in saturation draws 7.4 pA from its gate at tt (15 pA at Vds = 0, 0.03 pA with its channel empty), so the 93 units took 0.69 nA of the DAC's 92 nA from the diodes while en10k was high. The power bench saw ib 0.41 mV lower with the 10 kHz channel on, about 1% of every tail in both channels, after a search made with en10k low.

## Fix

- The bank switches follow a ramp (2 nA into 3.75 pF, about 0.5 V/ms) instead of the logic edge, and the trickle switches follow the opposite ramp. With an ideal RC of 2 ms on the switch gates the excursions fell to 2.2 and 3.5 mV; the fast trickle switches were most of what remained. The 10 kHz channel now starts about 1 ms after en10k rises and stops about 2 ms after it falls. The project rows en10k_ib_step_on and en10k_ib_step_off hold the two excursions at 3 mV.
- 41 units with source and drain tied sit on the ramp node. While en10k is low each holds a channel at zero current with about twice a conducting unit's gate current, and while it is high the ramp empties them. They stand for the 93 units less the trickle devices' 11 units of gate area.

| power bench | logic edge, tt | ramps and balance units, tt / ss_cold / ff_hot |
|---|---|---|
| ib excursion, en10k rising | 39.9 mV | 1.42 / 1.49 / 0.75 mV |
| ib excursion, en10k falling | 27.1 mV | 1.69 / 1.65 / 0.85 mV |
| ib, en10k high less low | -0.41 mV | -0.085 / -0.034 / -0.30 mV |

## What is left

At ff_hot the balance units leak 65 pA each into the ramp, 2.7 nA against its 2 nA pull-down, so the ramp rises a little while en10k is low and they no longer hold the whole gate current. ib then moves by -0.30 mV, about 0.8% of every tail of both channels, when en10k changes after a search. The cal bench measures both centres with en10k high after a search made with en10k low, so its rows carry this, and the power bench prints it as ib_shift_mv, with no row of its own.

Two stronger balances were tried and dropped:

- The ramp at four times its current and capacitance held ib within 0.03 mV at all three corners (`signoff sim signoff/nonexcess.toml power --corner C --samples 0`). In the whole sign-off run that followed, with the bench reference's set current made to follow the supply with a kink at 0.8 V, the power-up transients of the ac, thd, ac10k and offset benches stopped with too small a timestep at ss_cold and in several seeds. Both changes were taken back; the reference now follows the supply without a kink (benches/fixture.sp).
- The balance units on a node of their own, at 16 nA with no capacitor, moved their charge within microseconds and raised the excursions to 9.7 mV.
