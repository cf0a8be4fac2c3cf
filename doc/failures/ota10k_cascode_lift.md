# Cascode lift of the 10 kHz OTAs

The 10 kHz OTAs take ota's cascode bias stack, whose diode (xmnc2) runs at about 20 times the cascode's density and lifts the folding node above the sinks' saturation voltage. With the folding-node cascodes shortened to 0.13 um and xmnc2 left at 2.5 um, the short cascode's threshold sat about 120 mV above the long diode's, so the lift was lost.

## Cause

`signoff sim signoff/nonexcess.toml ota_gain10k --corner C --samples 0` on the first cut gave gm1's folding node at 122 mV (tt) and 77 mV (ff_hot), against 242 mV and 185 mV in ota. The sinks were in triode, and gm1's DC gain fell to 58.1 dB at tt and 40.4 dB at ff_hot.

The same run showed input_ota10k's cascode gate at vdd. Its sink replica (xmnc1) was one 0.45 um finger against a reference of 0.15 um fingers, and the narrow-width shift left it unable to carry its share, so its DC gain was 38 dB.

## Fix

- xmnc2 in every 10 kHz OTA is 0.15/0.13 um, at the cascodes' length, so the lift tracks their threshold over the corners.
- Every NMOS that keeps its length is drawn in 0.15 um fingers (ng = 3), the finger of its counterpart.

| figure (schematic, pairs at 1 um) | first cut | fixed |
|---|---|---|
| gm1 folding node, tt / ss_cold / ff_hot | 122 / 165 / 77 mV | 268 / 333 / 184 mV |
| lowest DC gain of the four OTAs, tt / ss_cold / ff_hot | 38.0 / 36.0 / 40.4 dB | 67.2 / 67.7 / 60.1 dB |
