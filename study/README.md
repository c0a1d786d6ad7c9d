# Studies

The studies of the library are kept in this folder as scripts and short reports. A study that is not built yet stands in signoff/pending under its key.

| study | release | key |
|---|---|---|
| npg_or8_1 and fk_or8_1 against the kit's static OR8 gates, delay, area, input capacitance, energy, leakage and noise margin, and the two domino gates side by side in noise, in study/kit_comparison.md | 0.1 | - |
| noise limit of npg_or8_1 against the window tau of its delay element, stretched by a capacitor in the delay chain at every corner, in study/tau_window.md | 0.1 | - |
| unity noise gain of npg_or8_1, fk_or8_1 and ck_or8_1 at 300 ps and 500 ps, noise start swept against CLK | 0.2 | study:ung |
| refit of Eq. 6 ('High-Speed, Robust CMOS Dynamic Circuit Design', section 3) to Vpeak against Vin, with X0 and Ymin from the extracted Cg and Cu | 0.2 | study:eq6_refit |
| Monte Carlo with the kit's mismatch models | 0.3 | study:monte_carlo |

`make study` writes study/kit_comparison.md again from the Liberty files in lib/, the kit's sg13g2_stdcell, the reject.toml of each domino gate and the noise limits that char/reject.py wrote under build/reject/, and fails when any of them is missing. tests/test_kit_comparison.py fails when the committed page differs from a fresh run, so you must run `make study` and commit the page whenever one of those inputs changes.

`python study/tau_window.py` runs the limit searches of char/reject.py on copies of build/extracted/npg_or8_1.spice and npg_dly_1.spice (about half an hour with three ngspice runs at a time), records its figures in study/tau_window.csv and writes study/tau_window.md from them. `python study/tau_window.py --from-csv` writes the page again from the recorded figures, the tau rows of the sign-off configuration and cells/npg_or8_1/reject.toml. tests/test_tau_window.py fails when the committed page differs from that, so you must run it and commit the page whenever the tau rows or the stated amplitudes change.
