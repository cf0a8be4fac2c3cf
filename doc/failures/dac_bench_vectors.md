# DAC bench lost its results

Vectors made with let after an op belong to that op's plot, so the next op of the code loop dropped them, and a failed op went unseen because its check vector was made too late.

Fix: every result vector is made before the first op, and a check vector is reset to -1 before each op. A failed op prints an error and withholds the figures, which a copy of the bench with reltol = 1e-6 showed.
