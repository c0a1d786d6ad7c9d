# Planted faults

Each planted fault is a patch in this folder that `signoff` applies, with `patch -p1`, to a copy of the project, and a `[[fault]]` entry of the sign-off configuration names it with the check that must then fail. The entries of the faults below are in the locked limits file, signoff/feedforward-domino.limits.toml. The first lines of every patch say that it is a deliberate test bug. A fault is added together with the cell that it tests, and the faults of cells not built yet stand in signoff/pending under their fault: keys.

| fault | patch | must fail |
|---|---|---|
| mn_deleted | Mn removed from the schematic and the layout of npg_or8_1, so nothing resets U once P rises | spec row evaluate_pulse_tt, because U stays above half VDD for the rest of the evaluation |
| mc_width_lvs | Mc drawn 1215 nm wide in the layout of npg_or8_1 against 1.2 um in the schematic | lvs |
| pk_contact_removed | the only contact of PK, its own VDD contact, and the strap of that contact to the rail removed from the layout of npg_or8_1, so PK's source floats | spec row f_hold, because with CLK held high F decays below the threshold of the output inverter |
