# Planted faults

Each planted fault is a patch in this folder that `signoff` applies, with `patch -p1`, to a copy of the project, and a `[[fault]]` entry in signoff/feedforward-domino.toml names it with the check that must then fail. The first lines of every patch say that it is a deliberate test bug. A fault is added together with the cell that it tests, so none is here yet, and the four faults of the requirements stand in signoff/pending under their fault: keys.
