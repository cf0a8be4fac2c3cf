# ac10k power-up at ss_cold with no load

`signoff sim signoff/nonexcess.toml ac10k --corner ss_cold --samples 0` on commit 8acb01c stopped at load_a = 0 in the power-up transient (timestep too small at 0.36 ms, on the bench reference's node xfixture.xsupport.xreference.drain). The points at -1 and +1 A ran, and the same point ran on the version before it (pair at 1 um), so the stop follows small changes in the 10 kHz OTAs.

The cause has not been found, and nothing was changed for it. The 1 kHz ac bench at the same point runs (f0 1037.1 Hz, Q 8.13).
