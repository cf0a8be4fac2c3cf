# Load steps during and after a search

Made by `make records-load-step`. A 1 A load step (10 mV across the shunt) was applied once in each search, 0.1 ms before the rising read of a trial or 6 ms before it, in each of the seven trials of a search with no restart. The rising read of trial k falls at 14.016 + 13 k ms. Parameters come from the model bench at each point.

| step | tt +1 A | tt -1 A | ff_hot,temp=0 +1 A | ff_hot,temp=0 -1 A | ss_cold,temp=70 +1 A | ss_cold,temp=70 -1 A |
|---|---|---|---|---|---|---|
| trial 0, before the reads | 14, -0.54% | 14, -0.54%, 2 searches | 6, +1.10% | 6, +1.10%, 2 searches | 27, +0.71% | 27, +0.71% |
| trial 1, before the reads | 14, -0.54% | 14, -0.54% | 6, +1.10% | 6, +1.10%, 2 searches | 27, +0.71% | 27, +0.71% |
| trial 2, before the reads | 14, -0.54% | 14, -0.54% | 6, +1.10% | 6, +1.10% | 27, +0.71% | 27, +0.71%, 2 searches |
| trial 3, before the reads | 14, -0.54%, 2 searches | 14, -0.54% | 6, +1.10%, 2 searches | 6, +1.10% | 27, +0.71%, 2 searches | 27, +0.71% |
| trial 4, before the reads | 14, -0.54% | 14, -0.54%, 2 searches | 6, +1.10%, 2 searches | 6, +1.10%, 2 searches | 27, +0.71%, 2 searches | 27, +0.71% |
| trial 5, before the reads | 14, -0.54%, 2 searches | 14, -0.54% | 6, +1.10%, 2 searches | 6, +1.10%, 2 searches | 27, +0.71%, 2 searches | 27, +0.71%, 2 searches |
| trial 6, before the reads | 14, -0.54% | 14, -0.54%, 2 searches | 5, -1.71% | 6, +1.10%, 2 searches | 26, -1.06% | 27, +0.71%, 2 searches |
| trial 0, mid settling | 14, -0.54% | 14, -0.54% | 6, +1.10% | 6, +1.10% | 27, +0.71% | 27, +0.71% |
| trial 1, mid settling | 14, -0.54% | 14, -0.54% | 6, +1.10% | 6, +1.10% | 27, +0.71% | 27, +0.71% |
| trial 2, mid settling | 14, -0.54% | 14, -0.54% | 6, +1.10% | 6, +1.10% | 27, +0.71% | 27, +0.71% |
| trial 3, mid settling | 14, -0.54% | 14, -0.54% | 6, +1.10% | 6, +1.10% | 27, +0.71% | 27, +0.71% |
| trial 4, mid settling | 14, -0.54%, 2 searches | 14, -0.54% | 6, +1.10%, 2 searches | 6, +1.10%, 2 searches | 27, +0.71% | 27, +0.71%, 2 searches |
| trial 5, mid settling | 14, -0.54% | 14, -0.54% | 6, +1.10%, 2 searches | 6, +1.10%, 2 searches | 27, +0.71%, 2 searches | 27, +0.71%, 2 searches |
| trial 6, mid settling | 14, -0.54%, 2 searches | 14, -0.54% | 6, +1.10%, 2 searches | 6, +1.10%, 2 searches | 27, +0.71%, 2 searches | 26, -1.06% |

## After the search

A step at 150 ms, after the search has ended, leaves node A at a new DC level through gm2, which compresses gm2 and moves f0. With calibration idle, the phase of node B against the 1 mV tone over ten periods, 50 ms after the step, gives f0 at the load through tan(phase) = Q (f0/f - f/f0), with the model's Q at code 16. The small-signal error at the found code is the one the search is judged by.

| point | load (A) | code | phase (deg) | f0 at the load (%) | small-signal f0 error (%) |
|---|---|---|---|---|---|
| tt | +0 | 14 | -10.46 | -1.15 | -0.54 |
| tt | +1 | 14 | -15.28 | -1.69 | -0.54 |
| tt | -1 | 14 | -15.28 | -1.69 | -0.54 |
| ff_hot,temp=0 | +0 | 5 | -22.81 | -2.59 | -1.71 |
| ff_hot,temp=0 | +1 | 5 | -27.69 | -3.22 | -1.71 |
| ff_hot,temp=0 | -1 | 5 | -27.69 | -3.22 | -1.71 |
| ss_cold,temp=70 | +0 | 26 | -13.62 | -1.50 | -1.06 |
| ss_cold,temp=70 | +1 | 26 | -17.15 | -1.91 | -1.06 |
| ss_cold,temp=70 | -1 | 26 | -17.15 | -1.91 | -1.06 |

Every search in this record finished within 4% of the tone with no failure in the scoreboard.
