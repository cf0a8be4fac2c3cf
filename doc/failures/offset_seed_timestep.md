# Offset bench stopped in a trial at one seed

After the 10 kHz channel joined the channel top, seed 25 of the offset bench at tt printed no node_b_offset_mv (`signoff sim signoff/nonexcess.toml offset --corner tt --out build/records/offset_tt -j 2`, run by `make records-offset`). One trial's transient stopped with "timestep too small" at 520 us, just after the latch fires, naming the bench reference's cascode node (xfixture.xreference.top). The other 29 seeds ran through. The 10 kHz devices add instances to the channel, so each seed now draws a different mismatch than before, and seed 25 is a new draw.

Cause: not found on this branch. The node is the one named in the cal bench's stop at a strobe (cal_timestep_reference.md), which already holds 10 pF.

Fix: open. The offset bench and its fixture are outside the model's files, so the residual record lists seed 25 among its misses and goes on with the other seeds.
