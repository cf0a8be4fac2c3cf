# Model node B blown up by an unknown cmp_en

With the search_state_reset fault applied to a copy of the double-sampled search, `bash tb/run.sh` gave reset_unknowns = 42 as intended, but the search bench also failed recheck_ties at code 30 (f0 35.6% above the tone). The state register stays unknown until the first clk after reset, so cmp_en is unknown for the first 125 us. The model picked node B's capacitance with `cmp_en ? c_b_enabled : c_b`, and Icarus returns 0.0 for a real-valued ?: whose condition is unknown. The steps with no capacitance on node B drove it to about 1 V, and the transient had not decayed by the first read at 14 ms. A probe on the model showed V_B(t1) = -0.48 V and reads of 11 at code 16, where the intact search reads 01.

Fix: the model takes c_b_enabled only when cmp_en is exactly 1 and c_b otherwise. The fault still fails the reset test, and the search bench no longer depends on how the model treats an unknown input.
