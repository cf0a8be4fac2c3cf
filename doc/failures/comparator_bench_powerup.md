# Comparator bench at tt, 0 C and 70 C

The comparator bench was run at tt with `--at temp=0,70`, points inside the specification's ranges that the three corners do not cover (`signoff sim signoff/nonexcess.toml comparator --corner tt --at temp=0,70 --samples 0 --out build/cmp_ttT`). Both points stopped with "timestep too small".

- At 0 C the power-up transient stopped 0.48 ms into the supply ramp. The sources of en and clamp sat at the full supply from t = 0 while vdd still ramped from zero, so the kit buffers' inputs stood above their own supply. en and clamp are now written from vdd, so they follow the supply while it ramps, as the channel decks' logic pins do.
- At 70 C the pattern transient stopped at the strobe of read 6 (14 ms) with a 5 us step limit. The same deck with a 2 us limit, or with trtol = 1, ran through with errors = 0 and the same tail headroom (5.73 UT) and coupling ratio (21.0). The bench now limits the step to 2 us.

After both changes the bench passes at tt, 0 C and 70 C, each also at 1.08 V, with every comparator row met (same command).
