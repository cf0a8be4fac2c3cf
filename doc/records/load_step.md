# Load steps during and after a search

Made by `make records-load-step`. A 1 A load step (10 mV across the shunt) was applied once in each search, in each of the seven trials of a search with no restart: 0.1 ms or 6 ms before clamp falls for the trial's first read, or 0.25 ms after it, halfway through that read. clamp falls for the first read of trial k at 14.016 + 14 k ms. Parameters come from the model bench at each point.

| step | tt +1 A | tt -1 A | ff_hot,temp=0 +1 A | ff_hot,temp=0 -1 A | ss_cold,temp=70 +1 A | ss_cold,temp=70 -1 A |
|---|---|---|---|---|---|---|
| trial 0, before the reads | 14, -0.14% | 14, -0.14%, 2 searches | 5, -1.26%, 2 searches | 5, -1.26%, 2 searches | 26, -0.56% | 26, -0.56% |
| trial 1, before the reads | 14, -0.14% | 14, -0.14% | 5, -1.26% | 5, -1.26%, 2 searches | 26, -0.56% | 26, -0.56% |
| trial 2, before the reads | 14, -0.14% | 14, -0.14% | 5, -1.26% | 5, -1.26% | 26, -0.56% | 26, -0.56%, 2 searches |
| trial 3, before the reads | 14, -0.14%, 2 searches | 14, -0.14% | 5, -1.26% | 5, -1.26%, 2 searches | 26, -0.56%, 2 searches | 26, -0.56% |
| trial 4, before the reads | 14, -0.14% | 14, -0.14%, 2 searches | 5, -1.26% | 5, -1.26% | 26, -0.56% | 26, -0.56%, 2 searches |
| trial 5, before the reads | 14, -0.14%, 2 searches | 14, -0.14% | 5, -1.26% | 5, -1.26% | 26, -0.56%, 2 searches | 26, -0.56% |
| trial 6, before the reads | 14, -0.14% | 14, -0.14%, 2 searches | 5, -1.26% | 5, -1.26%, 2 searches | 26, -0.56% | 26, -0.56%, 2 searches |
| trial 0, mid settling | 14, -0.14% | 14, -0.14% | 5, -1.26% | 5, -1.26% | 26, -0.56% | 26, -0.56% |
| trial 1, mid settling | 14, -0.14% | 14, -0.14% | 5, -1.26% | 5, -1.26% | 26, -0.56% | 26, -0.56% |
| trial 2, mid settling | 14, -0.14% | 14, -0.14% | 5, -1.26% | 5, -1.26% | 26, -0.56% | 26, -0.56% |
| trial 3, mid settling | 14, -0.14% | 14, -0.14% | 5, -1.26% | 5, -1.26% | 26, -0.56% | 26, -0.56% |
| trial 4, mid settling | 14, -0.14% | 14, -0.14% | 5, -1.26% | 5, -1.26% | 26, -0.56% | 26, -0.56% |
| trial 5, mid settling | 14, -0.14% | 14, -0.14% | 5, -1.26% | 5, -1.26% | 26, -0.56% | 26, -0.56% |
| trial 6, mid settling | 14, -0.14% | 14, -0.14% | 5, -1.26% | 5, -1.26% | 26, -0.56% | 26, -0.56% |
| trial 0, in the first read | 14, -0.14%, 2 searches | 14, -0.14% | 5, -1.26%, 2 searches | 5, -1.26%, 2 searches | 26, -0.56% | 26, -0.56% |
| trial 1, in the first read | 14, -0.14% | 14, -0.14% | 5, -1.26%, 2 searches | 5, -1.26% | 26, -0.56% | 26, -0.56%, 2 searches |
| trial 2, in the first read | 14, -0.14% | 14, -0.14%, 2 searches | 5, -1.26% | 5, -1.26%, 2 searches | 26, -0.56%, 2 searches | 26, -0.56% |
| trial 3, in the first read | 14, -0.14% | 14, -0.14%, 2 searches | 5, -1.26%, 2 searches | 5, -1.26% | 26, -0.56% | 26, -0.56%, 2 searches |
| trial 4, in the first read | 14, -0.14%, 2 searches | 14, -0.14% | 5, -1.26% | 5, -1.26%, 2 searches | 26, -0.56%, 2 searches | 26, -0.56% |
| trial 5, in the first read | 14, -0.14% | 14, -0.14%, 2 searches | 5, -1.26% | 5, -1.26%, 2 searches | 26, -0.56% | 26, -0.56%, 2 searches |
| trial 6, in the first read | 14, -0.14%, 2 searches | 14, -0.14% | 5, -1.26%, 2 searches | 5, -1.26% | 26, -0.56%, 2 searches | 26, -0.56% |

## After the search

A step at 150 ms, after the search has ended, leaves node A at a new DC level through gm2, which compresses gm2 and moves f0. With calibration idle, the phase of node B against the 1 mV tone over ten periods, 50 ms after the step, gives f0 at the load through tan(phase) = Q (f0/f - f/f0), with the model's Q at code 16. The small-signal error at the found code is the one the search is judged by.

| point | load (A) | code | phase (deg) | f0 at the load (%) | small-signal f0 error (%) |
|---|---|---|---|---|---|
| tt | +0 | 14 | -5.32 | -0.58 | -0.14 |
| tt | +1 | 14 | -9.66 | -1.06 | -0.14 |
| tt | -1 | 14 | -9.66 | -1.06 | -0.14 |
| ff_hot,temp=0 | +0 | 5 | -15.66 | -1.74 | -1.26 |
| ff_hot,temp=0 | +1 | 5 | -20.33 | -2.29 | -1.26 |
| ff_hot,temp=0 | -1 | 5 | -20.33 | -2.29 | -1.26 |
| ss_cold,temp=70 | +0 | 26 | -8.09 | -0.88 | -0.56 |
| ss_cold,temp=70 | +1 | 26 | -11.32 | -1.24 | -0.56 |
| ss_cold,temp=70 | -1 | 26 | -11.32 | -1.24 | -0.56 |

Every search in this record finished within 4% of the tone with no failure in the scoreboard.
