# Studies

The studies of the library are kept in this folder as scripts and short reports. None is built yet, and each stands in signoff/pending under its key.

| study | release | key |
|---|---|---|
| unity noise gain of npg_or8_1, fk_or8_1 and ck_or8_1 at 300 ps and 500 ps, noise start swept against CLK | 0.2 | study:ung |
| refit of Eq. 6 ('High-Speed, Robust CMOS Dynamic Circuit Design', section 3) to Vpeak against Vin, with X0 and Ymin from the extracted Cg and Cu | 0.2 | study:eq6_refit |
| Monte Carlo with the kit's mismatch models | 0.3 | study:monte_carlo |
