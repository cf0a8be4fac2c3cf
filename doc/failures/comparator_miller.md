# Miller capacitance of the preamplifier

The large preamplifier pair put its drain overlap times (1 + gain) on node B, 0.84 pF of the 1.71 pF per side. That part leaves when cmp_en falls, which would move f0 by about 1.35% after calibration.

Fix: each input also drives a dummy PMOS of half the pair's width, drain and source on the in-phase output, whose overlap cancels the Miller part. The input capacitance changes by 0.085 pF per side when cmp_en falls, about 0.12% of f0.
