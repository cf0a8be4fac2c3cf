# The model bench lost its operating point at ss_cold

With the loop OTA's cascodes at Itail/4, the model bench stopped at ss_cold with "Transient op failed, timestep too small" in its channel deck (`signoff sim signoff/nonexcess.toml model --corner ss_cold --samples 0`). Its decks still started Newton from zero with a plain `op`, and at tt its four decks reached their points only through gmin stepping. This is the sensitivity of the design note on operating-point sensitivity at ss_cold, which the channel and core decks had already left behind.

Fix: every deck that the model bench writes (channel, comparator bias, OTA blocks, drawn core) now ramps its supplies from zero and seeds Newton from benches/powerup.ngs, as the channel decks do. The comparator's enable in the bias deck ramps with the supply. The bench then gave values at tt, ss_cold and ff_hot, and none of its logs holds a gmin stepping, source stepping or transient operating point note.
