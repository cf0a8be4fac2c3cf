# Centre frequency high by a quarter

The first core used 15 pF of floating capacitance per node and gave 1239 Hz at code 16 at tt. The kit's slope factor n is about 1.14 to 1.23 instead of the 1.41 that sized the plan, so every gm is higher for its current.

Fix: C_float went to 18.16 pF (two 77.75 um squares per node, plates swapped between the halves). The core_ac bench gives 999 Hz at code 14 at tt. C_A and C_B are now about 20 pF differential with device capacitance, against 17.5 pF in the plan.
