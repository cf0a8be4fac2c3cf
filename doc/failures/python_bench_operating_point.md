# Operating points of the Python benches

The plain decks reached their operating points from power-up, but the decks that benches/cal.py and benches/model.py write still solved theirs from zero. The model bench's block deck, whose OTAs sit on sources at their levels in the channel, needed dynamic gmin stepping in its op, in the op of its .ac and at the first point of its DC sweep at -50 mV (model bench at tt and ss_cold). Nothing refused such a log, so a figure could have come from a fallback. With the loop OTA's cascodes at Itail/4 the channel deck went further and stopped at ss_cold with "Transient op failed, timestep too small" (`signoff sim signoff/nonexcess.toml model --corner ss_cold --samples 0`).

Fix:
- The response deck of the cal bench and the channel, bias, core and block decks of the model bench go through benches/powerup.ngs. Their supplies ramp with the powerup parameter, a set code bit follows the supply, and every source that holds a node at its level in the channel ramps with the supply too.
- The DC sweep of each OTA runs from the seeded point outward, up to +50 mV and down to -50 mV, and the bench joins the two halves.
- measure/spice.py refuses a log with a gmin stepping, source stepping or transient-op note, as it refuses an error.

The model's parameters at tt moved by under 0.1% against tests/cases/model_tt.txt (go_b by 1%), and max_error_db is 0.0086 dB at tt and 0.0041 dB at ss_cold (`signoff sim signoff/nonexcess.toml model --corner tt --samples 0`, and at ss_cold, extracted core).
