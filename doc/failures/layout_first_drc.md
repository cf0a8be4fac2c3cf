# First DRC run of the drawn core

The kit's deck found four kinds of errors in the first GDS. None came from the PCells themselves.

- The plate straps were placed at 0.3 and 0.7 of the cap width, which is off the 5 nm grid for 54.98 um units, and so were the via stacks under them. Strap positions are now snapped to the grid.
- A Via1 landing on the contact column of a device narrower than 0.3 um (the column is 0.26 um tall) left a Metal1 piece under the 0.09 um^2 minimum area (M1.d). The landing is now 0.45 um tall.
- A spine with a single track was shorter than the 0.144 um^2 minimum area of Metal4 (M4.d). Spines are now at least 0.5 um long.
- The Via1 on the 0.16 um source strap of each long NMOS stack had no endcap (V1.c1). It now sits on a 0.3 um Metal1 pad.
