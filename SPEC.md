# feedforward-domino specification

This is the specification of the feedforward-domino cells. Every limit that a testbench judges is given here, and again, with the same value, as a `[[spec]]` row in the sign-off configuration (signoff/feedforward-domino.toml). Rows are judged on the netlist that `signoff extract` writes, at every corner below unless the row says otherwise. The figures of the source paper ('High-Speed, Robust CMOS Dynamic Circuit Design') come from a 0.18 um, 1.8 V process and are not limits here.

## Corners

| corner | models | VDD | temperature |
|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C |
| ss | mos_ss | 1.08 V | 125 C |
| ff | mos_ff | 1.32 V | -40 C |

These are the corners of the kit's own Liberty files, so every table compares with sg13g2_stdcell at the same point. The leakage rows of the domino gates will also run at 125 C at every corner, which makes ff at 125 C the leakage corner.

## npg_dly_1

npg_dly_1 is the NPG's delay element. Inside npg_or8_1 it takes CLK on A and drives P on X, and P opens the pulse window at U for a time tau after CLK rises.

| row | bench | condition | tt | ss | ff | unit |
|---|---|---|---|---|---|---|
| tau_tt, tau_ss, tau_ff | benches/tau.sp | A rising with a 60 ps (20 to 80%) slew, 4 fF on X, 50% to 50% | 115 to 175 | 180 to 270 | 80 to 120 | ps |

The 4 fF stands for the gates of Mpc (1.2 um) and Mn (0.42 um) with an allowance for their wire. A single ngspice run of those two gates alone, at tt, drew 2.4 fF of charge over swing; its deck is not kept in the project. It is the load that P carries in npg_or8_1, and it is a point of the Liberty grid, so tau equals the Liberty rise delay at 60 ps and 4 fF.

The lower bound at each corner is the tau with which the plan's schematic NPG gate evaluated every input at that corner (118 ps, 183 ps and 81 ps, rounded down). A narrower window was not shown to let U reach the threshold of Mn2, and with Mpc and Mc at half width the gate failed at every corner. The upper bound is 1.5 times the lower bound. A wider window lets noise that is present when the window opens charge U for longer, which lowers the noise level the gate rejects. The bound is provisional until the reject row of npg_or8_1 is measured against it, and it will be narrowed then, never widened to pass.

| pin | limit | value |
|---|---|---|
| A | max_transition | 1.0 ns |
| X | max_capacitance | 0.1 pF |

The characterisation grid ends at these limits, and Liberty states them so that static timing keeps every use of the cell inside the tables. In the Liberty files that `make` characterises, the last stage, sized as sg13g2_inv_1, already has an output transition of 0.41 ns at 0.1 pF at tt, and 1.0 ns is above the cell's own output transition at full load at every corner, so one npg_dly_1 can drive another.

## Rows of cells not built yet

The rows below belong to cells that are not built yet. Each stands in signoff/pending until its cell and bench exist, and its limits will be set here when they are measured. The rules of the window, setup_fall, clk_low_width and reject rows come from the second review of the plan (doc/design_review.rst, cases R2-1 to R2-4).

NK must stay weak enough that Mp2 lifts F past the threshold of PK's inverter within the minimum CLK low width at ss. In the rough schematic of the second review (doc/design_review.rst), NK at 0.15/0.13 um never let Mp2 lift F above 0.24 V at ss. The clk_low_width bench catches that fault because it starts from Z high, and precharge_hold does not.

| row | cells | what it judges |
|---|---|---|
| evaluate | npg_or8_1, fk_or8_1 | each single input and all inputs, set up before CLK, give Z high within the stated delay at the max_capacitance load; for npg_or8_1 the pulse at U is narrower than the stated width |
| window | npg_or8_1 | at each corner and each input and CLK slew of the grid, the latest single rising input that still ends with Z above 90% of VDD is measured; the stated setup, and the hold against CLK falling, must come before that limit by a margin stated in ps, and the failing case is placed beyond the measured limit, never at a share of the setup |
| setup_fall | npg_or8_1 | the fall setup of each A is measured, not copied from the rise setup; with all eight inputs falling together, the stated fall setup must come before the latest 50% crossing that keeps Z below 10% of VDD, by the window row's margin |
| clk_low_width | every domino gate | Liberty gives CLK a minimum low pulse width, measured at each corner as the shortest low phase that, after an evaluation with Z high, keeps Z below 10% of VDD through a following evaluation with all inputs low; the bench runs the stated width, which must pass, and a shorter one below the measured minimum, which must leave Z high |
| reject | npg_or8_1, fk_or8_1 | a noise pulse on all inputs tied, of the stated amplitude and of 300 ps and 500 ps, leaves the highest Z over the whole evaluation phase below 10% of VDD for every start time, swept in steps of at most 25 ps from one pulse duration before CLK rises to the end of evaluation; the Monte Carlo reject fraction uses the same sweep |
| monotonic | npg_or8_1, fk_or8_1 | the bench's own input waveforms never fall while CLK is high, and the bench fails if they do |
| precharge_hold | npg_or8_1 | after CLK is held low for the stated time at the leakage corner, the next evaluation with all inputs low keeps Z low |
| f_hold | npg_or8_1 | with all inputs low and CLK held high, F stays above the output inverter's threshold for 10 us at the leakage corner |
| z_hold | npg_or8_1, fk_or8_1 | with one input high and CLK held high, Z stays above 90% of VDD for 10 us at the leakage corner |
| dly | dlyhf4_1 | delay and rise to fall delay ratio within the stated range, the lower bound judged at ff |
