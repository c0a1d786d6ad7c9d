# feedforward-domino specification

This is the specification of the feedforward-domino cells. Every limit that a testbench judges is given here, and again, with the same value, as a `[[spec]]` row of the sign-off configuration (signoff/feedforward-domino.toml). The rows of the specification's locked part are in signoff/feedforward-domino.limits.toml, which the configuration includes and which must never be edited, and the rows that are not locked yet are in the configuration itself. Rows are judged on the netlist that `signoff extract` writes, at every corner below unless the row says otherwise. The figures of the source paper ('High-Speed, Robust CMOS Dynamic Circuit Design') come from a 0.18 um, 1.8 V process and are not limits here.

## Corners

| corner | models | VDD | temperature |
|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C |
| ss | mos_ss | 1.08 V | 125 C |
| ff | mos_ff | 1.32 V | -40 C |

These are the corners of the kit's own Liberty files, so every table compares with sg13g2_stdcell at the same point. The hold rows of the domino gates run at 125 C at every corner, which makes ff at 125 C the leakage corner.

## npg_dly_1

npg_dly_1 is the NPG's delay element. Inside npg_or8_1 it takes CLK on A and drives P on X, and P opens the pulse window at U for a time tau after CLK rises.

| row | bench | condition | tt | ss | ff | unit |
|---|---|---|---|---|---|---|
| tau_tt, tau_ss, tau_ff | benches/tau.sp | A rising with a 60 ps (20 to 80%) slew, 4 fF on X, 50% to 50% | 115 to 143 | 180 to 224 | 80 to 99 | ps |

The 4 fF stands for the gates of Mpc (1.2 um) and Mn (0.42 um) with an allowance for their wire. A single ngspice run of those two gates alone, at tt, drew 2.4 fF of charge over swing; its deck is not kept in the project. It is the load that P carries in npg_or8_1, and it is a point of the Liberty grid, so tau equals the Liberty rise delay at 60 ps and 4 fF.

The lower bound at each corner is the tau with which the plan's schematic NPG gate evaluated every input at that corner (118 ps, 183 ps and 81 ps, rounded down). A narrower window was not shown to let U reach the threshold of Mn2, and with Mpc and Mc at half width the gate failed at every corner. A wider window lets noise that is present when the window opens charge U for longer, which lowers the noise level the gate rejects. The upper bound at each corner is therefore the largest tau at which npg_or8_1 still rejects noise of its stated amplitudes (section Noise rejection below), rounded down. study/tau_window.md measured it by stretching tau on the extracted netlists with a capacitor on n3, the input of the last stage of the delay element, and it found 143.9 ps at tt, 224.4 ps at ss and 99.5 ps at ff, where the plan had allowed 1.5 times the lower bound (175, 270 and 120 ps).

| pin | limit | value |
|---|---|---|
| A | max_transition | 1.0 ns |
| X | max_capacitance | 0.1 pF |

The characterisation grid ends at these limits, and Liberty states them so that static timing keeps every use of the cell inside the tables. In the Liberty files that `make` characterises, the last stage, sized as sg13g2_inv_1, already has an output transition of 0.41 ns at 0.1 pF at tt, and 1.0 ns is above the cell's own output transition at full load at every corner, so one npg_dly_1 can drive another.

## npg_or8_1

npg_or8_1 is the footed domino OR8 with the narrow pulse generator, Z = CLK & (A0 | ... | A7). Its rows run on the netlist that `signoff extract` writes with parasitics "c". Every domino gate of the library is characterised and benched with that one setting, so that the gates compare like for like. It was chosen from study/parasitics.md, where CLK to Z and the latest evaluating input moved by at most 1.4% between "c" and "rc" at any corner, which is below the 2% that would have called for "rc".

### Input contract

An input may change only while CLK is low, must be set up before CLK rises, and must never fall while CLK is high. Liberty states the contract as checks, so that static timing enforces it.

| pin | check or limit | value |
|---|---|---|
| A0 to A7 | max_transition | 0.4 ns |
| A0 to A7 | setup_rising, rise and fall tables | the measured limit, plus the margin below |
| A0 to A7 | hold_falling | 0 ns, a contract figure |
| A0 to A7 | hold_rising | the CLK min_pulse_width high at the same CLK slew |
| CLK | max_transition | 0.4 ns |
| CLK | min_pulse_width high and low | the measured limit, plus the margin below |
| Z | max_capacitance | 0.1 pF |

The margin is 20 ps. The characteriser measures each limit by bisection to 0.5 ps and adds 20 ps, rounded up to a whole picosecond, and the constraint bench measures the limit again and requires the stated figure to keep at least 20 ps from it.

The low width and the fall setup are measured from the worst legal previous cycle, because static timing checks them one at a time and a user may meet both at their stated values. That cycle evaluates with every input high, so that G and FOOT start the low phase at VSS. The low width is the shortest low phase after which, with every input falling as CLK falls, the next evaluation keeps Z low, and after which, with A0 high throughout, the next evaluation still ends with Z high. The second case matters for npg_or8_1: a low phase shorter than tau ends before P has fallen, so the next window opens late and short, and Z can rise and fall back. The fall setup follows the same evaluation and a low phase of the stated minimum low width, and an input that falls earlier than the low phase allows stretches the low phase instead, because no input may fall before CLK does. A fall inside the low phase can fail where both an earlier and a later one pass, so the fall setup is not bisected from both ends. It is scanned up in 10 ps steps from inputs that fall as CLK falls, and the first failure is then bisected to 0.5 ps. The highest Z of an evaluation includes Z at the CLK edge that starts it, where Z may still be falling from the evaluation before.

The hold against CLK falling has no failing case in the transistors. Once P has risen, an edge on A no longer reaches Z, so a search for a physical limit never resolves. The 0 ns figure keeps the Verilog model Z = CLK & OR(A) exact, and its bench runs the passing case only. The physical limit that does exist is the earliest fall of a high input after CLK rises that still evaluates, and the hold row shows that it lies inside the shortest legal high phase. OpenSTA pairs a rising launch with the next rising edge for setup and with the previous falling edge for hold_falling, so neither check can see an input launched on the same rising edge of CLK. hold_rising, equal to the shortest legal high phase, is the check that reports such a launch.

### Rows

| row | bench | condition | tt | ss | ff | unit |
|---|---|---|---|---|---|---|
| evaluate_delay_tt, _ss, _ff | benches/evaluate.sp | CLK to Z at 50%, each input alone and all eight, set up before CLK with the 0.4 ns max_transition, CLK slew 60 ps, 0.1 pF on Z, at most | 433 | 667 | 288 | ps |
| evaluate_level | benches/evaluate.sp | Z at the end of each of those evaluations, at least | 90 | 90 | 90 | % of VDD |
| evaluate_pulse_tt, _ss, _ff | benches/evaluate.sp | width of the pulse at U at half VDD in those evaluations, at most | 143 | 224 | 99 | ps |
| monotonic_evaluate | benches/evaluate.sp | fall of any input while CLK is high in that bench, at most | 1 | 1 | 1 | mV |
| window_margin | benches/constraints.py | latest single rising input that keeps Z above 90% of VDD over the last 0.5 ns of a 1.5 ns evaluation, less the stated rise setup, at least | 20 | 20 | 20 | ps |
| window_at_setup, window_past_limit | benches/constraints.py | lowest Z over that time with the input at the stated setup (at least), and 1 ps past the measured limit (at most) | 90 | 90 | 90 | % of VDD |
| setup_fall_margin | benches/constraints.py | latest 50% crossing of all eight inputs falling together that keeps Z below 10% of VDD through evaluation, after an evaluation with every input high and a low phase of the stated minimum, scanned up from inputs that fall as CLK falls, less the stated fall setup, at least | 20 | 20 | 20 | ps |
| setup_fall_at_setup, setup_fall_past_limit | benches/constraints.py | highest Z in evaluation with the fall at the stated setup (at most), and 1 ps past the measured limit (at least) | 10 | 10 | 10 | % of VDD |
| constraints_together | benches/constraints.py | highest Z in evaluation with every input low, after an evaluation with every input high, a low phase of the stated minimum and all eight inputs falling at the stated fall setup, at every point of the fall setup table, at most | 10 | 10 | 10 | % of VDD |
| clk_low_width_margin | benches/constraints.py | stated min_pulse_width low less the shortest CLK low phase that, after an evaluation with every input high, keeps Z below 10% of VDD through an evaluation with all inputs low, the inputs falling as CLK falls, at least | 20 | 20 | 20 | ps |
| clk_low_width_at_liberty, clk_low_width_short | benches/constraints.py | highest Z in that evaluation after the stated low phase (at most), and after one 1 ps shorter than the measured minimum (at least) | 10 | 10 | 10 | % of VDD |
| clk_low_width_over_temperature | benches/constraints.py, low width part | highest Z in that evaluation after the low phase of the ss Liberty, at 1.08 V and -40, 25 and 125 C, at most | - | 10 | - | % of VDD |
| clk_low_evaluate | benches/constraints.py | lowest Z over the last 0.5 ns of an evaluation with A0 high, after an evaluation with A0 high and a low phase of the stated minimum, at least | 90 | 90 | 90 | % of VDD |
| clk_low_evaluate_over_temperature | benches/constraints.py, low width part | the same after the low phase of the ss Liberty, at 1.08 V and -40, 25 and 125 C, at least | - | 90 | - | % of VDD |
| clk_high_width_margin | benches/constraints.py | stated min_pulse_width high less the shortest high phase in which Z reaches 90% of VDD into 0.1 pF, at least | 20 | 20 | 20 | ps |
| clk_high_width_at_liberty, clk_high_width_short | benches/constraints.py | highest Z in a high phase of the stated width (at least), and of one 1 ps shorter than the measured minimum (at most) | 90 | 90 | 90 | % of VDD |
| hold_inside_contract | benches/constraints.py | stated min_pulse_width high less the earliest fall of a high input after CLK rises that still evaluates, at least | 0 | 0 | 0 | ps |
| hold_at_contract | benches/constraints.py | lowest Z over the last 0.5 ns of evaluation with the input falling at the stated hold after CLK falls, at least | 90 | 90 | 90 | % of VDD |

The delay limit at each corner is the slowest rising path of the kit's sg13g2_or4_1 into sg13g2_or2_1, read from the kit's Liberty at the same slew and load by `python -m char.kit_pair --slew 0.06 --load 0.1` (433.0 ps at tt, 667.6 ps at ss, 288.1 ps at ff, rounded down). The pulse at U is reset by Mn once P rises, a time tau after CLK, so it must end within the longest window that the tau row of npg_dly_1 allows at that corner. With Mn missing, U stays high until the next precharge.

The constraint bench searches A0 and A7, the inputs at the two ends of the input strip, at every point of their rise setup tables, and the other six inputs at the point nearest to 80 ps on both axes. The fall setup is searched at every point of its table, and the pulse widths at every CLK slew. The low width part of the bench (`python3 benches/constraints.py npg_or8_1 low`) runs the three low width searches and the three evaluations after the stated low phase alone, for the temperature rows. A CLK low phase shorter than the clock's own edge (50% to 50%) never reaches VSS and is no legal clock, so where the shortest low phase lies within 5 ps of that edge the shorter case is not run and clk_low_width_short has no figure at that slew.

### Hold

The hold rows judge the dynamic nodes of the gate when the clock stops for the stated hold time of 10 us, high or low. Leakage grows with temperature, so each of these rows runs at 125 C at every corner (the `at` key of the row), with the corner's models and VDD. ff at 125 C, the leakage corner, is then among the runs, while the corner table's ff at -40 C would hide the decay that the rows look for.

| row | bench | condition | tt | ss | ff | unit |
|---|---|---|---|---|---|---|
| f_hold | benches/hold.py | lowest F, with all inputs low and CLK held high for 10 us after a 60 ps edge, less the threshold of the output inverter, at least | 0 | 0 | 0 | mV |
| z_hold | benches/hold.py | lowest Z into 0.1 pF, with A0 high from the start and CLK held high for 10 us, from 1.5 ns after the CLK edge to the end of the hold, at least | 90 | 90 | 90 | % of VDD |
| precharge_hold | benches/hold.py | highest Z into 0.1 pF over a 1.5 ns evaluation with all inputs low, after CLK is held low for 10 us and rises with a 60 ps slew, at most | 10 | 10 | 10 | % of VDD |
| precharge_hold_delay_tt, _ss, _ff | benches/hold.py | CLK to Z at 50% in the same evaluation with A0 high, A0 rising with the 0.4 ns max_transition in the middle of the low phase, at most | 433 | 667 | 288 | ps |

The threshold of the output inverter is measured and not taken as half VDD. The bench forces F of a second instance of the cell and bisects the level at which Z equals F between VSS and VDD, to 10 uV in at most 24 steps, on the same netlist at the same corner and temperature. A search that cannot bracket the crossing, or that does not resolve within its steps, fails the bench. The delay limits are those of the evaluate rows at each corner. The hold transients take time steps of at most 5 ns, and of at most 10 ps from just before the CLK edge to the end of the evaluation.

After an evaluation with Z high, Mp2 must lift F past the threshold of PK's inverter within the CLK low phase. NK reaches VSS through MNC, whose gate is CLK, so NK cannot hold F low against Mp2 while CLK is low. Without MNC the restore is a ratioed fight between Mp2 and NK that grows slower as the temperature falls at 1.08 V, so the ss corner at 125 C was not its slowest point. Static timing signs off all slow silicon with the ss Liberty, so clk_low_width_over_temperature and clk_low_evaluate_over_temperature judge the low width of the ss Liberty at 1.08 V from -40 to 125 C. The tt and ff corners run at higher supplies and are not repeated there. The clk_low_width rows catch a restore that is too slow because they start from Z high, and precharge_hold does not.

### Noise rejection

The reject bench (benches/reject.py) ties all eight inputs to one noise pulse, a trapezoid with 50 ps edges that is 300 ps or 500 ps wide at half height, and clocks the gate with a 60 ps CLK slew into a 1.5 ns evaluation, with 1 fF on Z. The start of the pulse is the time of its first 50% crossing, measured from the rising 50% crossing of CLK. It is swept in 25 ps steps from one pulse duration before CLK rises to the end of evaluation, and each run is judged by the highest Z over the whole evaluation phase. At each corner and duration the bench first searches, to 1 mV, the highest amplitude that keeps Z below 10% of VDD at every start (the measured limit). It then sweeps the stated amplitude over every start, and runs an amplitude 5% above the measured limit from its worst start on, which must flip Z. A run whose noise does not reach the amplitude it was given, or a sweep with a wider step, fails the bench.

| corner | stated amplitude, 300 ps | stated amplitude, 500 ps |
|---|---|---|
| tt | 610 mV | 610 mV |
| ss | 560 mV | 560 mV |
| ff | 620 mV | 620 mV |

Each stated amplitude is the limit that char/reject.py measured on the extracted netlist in `make` (642.4, 596.4 and 653.5 mV at 300 ps, 642.0, 594.3 and 653.5 mV at 500 ps, at tt, ss and ff), less a margin of 30 mV, rounded down to 10 mV. The margin keeps the row from turning on a change of a few millivolts in the extracted netlist, and the Monte Carlo study judges the spread that mismatch adds. cells/npg_or8_1/reject.toml holds the same amplitudes for the bench.

| row | bench | condition | tt | ss | ff | unit |
|---|---|---|---|---|---|---|
| reject_300, reject_500 | benches/reject.py | highest Z over evaluation with noise of the stated amplitude, at every start, at most | 10 | 10 | 10 | % of VDD |
| reject_margin_300, reject_margin_500 | benches/reject.py | measured limit less the stated amplitude, at least | 30 | 30 | 30 | mV |
| reject_above_300, reject_above_500 | benches/reject.py | highest Z with noise 5% above the measured limit, at least | 50 | 50 | 50 | % of VDD |

At the worst start of either duration the pulse ends 125 ps, 175 ps and 100 ps after CLK rises at tt, ss and ff. It is then at its full height when CLK rises and ends about when P rises. A longer pulse adds nothing once P has risen, and the 300 ps and 500 ps limits differ by at most 2.1 mV.

## fk_or8_1

fk_or8_1 is the footed domino OR8 with a PMOS feedback keeper, Z = CLK & (A0 | ... | A7). The keeper MK holds G high and is driven by K, an inverter of G that drives nothing else. The precharge, footer, inputs and output inverter have the sizes of npg_or8_1, and the rows run on the netlist that `signoff extract` writes with parasitics "c", as for npg_or8_1.

The keeper is sized so that the slowest CLK-to-Z delay of the evaluate bench at tt lies within 3% of that of npg_or8_1, so that a comparison of the two gates changes only the keeping scheme. cells/fk_or8_1/sizing.py ran that bench on the extracted netlist for keeper widths of 0.4 to 1.2 um and lengths of 0.13 to 0.6 um and chose 1.20 / 0.45 um, with 385.3 ps against 385.6 ps for npg_or8_1. The fk_equal_delay row judges the drawn keeper.

### Input contract

fk_or8_1 states the input contract of npg_or8_1 with the same checks, limits and margin, so that the two gates can replace one another in a block. The gate itself also evaluates an input that rises late in evaluation. The characteriser's rise setup search in `make` found a rising input up to 854 ps after CLK (80 ps slews, tt) that still brought Z above 90% of VDD within the evaluation. A setup stated from that limit would let static timing pass an input that arrives while CLK is high, which npg_or8_1 does not evaluate. So no setup of fk_or8_1 is stated below 0 ns (the input at 50% no later than CLK at 50%), for a rising or a falling input, and where the measured limit with the margin lies before CLK, that figure is stated. The holds and pulse widths are measured and stated as for npg_or8_1. The delay from an input is measured with the input rising 1 ns after CLK, when G has settled behind the keeper.

### Rows

| row | bench | condition | tt | ss | ff | unit |
|---|---|---|---|---|---|---|
| fk_evaluate_delay_tt, _ss, _ff | benches/fk_evaluate.sp | CLK to Z at 50%, each input alone and all eight, as in evaluate_delay of npg_or8_1, at most | 433 | 667 | 288 | ps |
| fk_equal_delay | benches/fk_evaluate.sp | slowest of those delays at tt, at least and at most | 374.1 to 397.1 | - | - | ps |
| fk_evaluate_level | benches/fk_evaluate.sp | Z at the end of each of those evaluations, at least | 90 | 90 | 90 | % of VDD |
| fk_monotonic_evaluate | benches/fk_evaluate.sp | fall of any input while CLK is high in that bench, at most | 1 | 1 | 1 | mV |
| fk_window_*, fk_setup_fall_*, fk_constraints_together, fk_clk_low_width_*, fk_clk_low_evaluate*, fk_clk_high_width_*, fk_hold_* | benches/constraints.py | the rows of the same names of npg_or8_1, run on fk_or8_1 against its own Liberty | as npg_or8_1 | as npg_or8_1 | as npg_or8_1 | |
| fk_reject_300, _500, fk_reject_margin_*, fk_reject_above_* | benches/reject.py | the reject rows of npg_or8_1, with the stated amplitudes below | as npg_or8_1 | as npg_or8_1 | as npg_or8_1 | |

The equal-delay bounds are 3% either side of 385.6 ps, the slowest CLK-to-Z delay that benches/evaluate.sp gave for npg_or8_1 at tt in the run of cells/fk_or8_1/sizing.py, rounded inward to 0.1 ps. They must be set again whenever the delay of npg_or8_1 moves.

Because the window rows ask for a rising input 1 ps past the measured limit to leave Z below 90% of VDD, they need the lowest Z over the judged time to include Z at its start. In fk_or8_1 that input still evaluates, only late, so Z is still rising at the start of the judged time, and the bench reads Z there as well as at the time points inside it.

### Hold

| row | bench | condition | tt | ss | ff | unit |
|---|---|---|---|---|---|---|
| fk_g_hold | benches/hold.py | lowest G, with all inputs low and CLK held high for 10 us after a 60 ps edge, less the threshold of the output inverter, at least | 0 | 0 | 0 | mV |
| fk_z_hold | benches/hold.py | as z_hold of npg_or8_1, at least | 90 | 90 | 90 | % of VDD |
| fk_precharge_hold | benches/hold.py | as precharge_hold of npg_or8_1, at most | 10 | 10 | 10 | % of VDD |
| fk_precharge_hold_delay_tt, _ss, _ff | benches/hold.py | as precharge_hold_delay of npg_or8_1, at most | 433 | 667 | 288 | ps |

These rows run at 125 C at every corner, as the hold rows of npg_or8_1 do. The threshold is that of the output inverter, whose input is G in this gate, measured on a second instance with G forced.

### Noise rejection

| corner | stated amplitude, 300 ps | stated amplitude, 500 ps |
|---|---|---|
| tt | 570 mV | 560 mV |
| ss | 550 mV | 530 mV |
| ff | 580 mV | 570 mV |

Each stated amplitude is the limit that char/reject.py measured on the extracted netlist in `make` (608.2, 588.5 and 613.6 mV at 300 ps, 591.2, 563.2 and 602.4 mV at 500 ps, at tt, ss and ff), less a margin of 30 mV, rounded down to 10 mV. cells/fk_or8_1/reject.toml holds the same amplitudes for the bench. The worst starts lie late in evaluation (875 to 1200 ps after CLK), where the whole pulse falls inside the evaluation, and a 500 ps pulse flips the gate at a lower amplitude than a 300 ps one. study/kit_comparison.md sets these figures beside those of npg_or8_1.

## dlyhf4_1

dlyhf4_1 is the four-stage hold-fix delay, X = A. It takes the place of sg13g2_dlygate4sd3_1 in a hold fix with more delay per area and no more energy per edge. Most of its delay is held by the second stage, a narrow inverter with a 1.0 um channel, which drives the small gate of a third stage with a 0.4 um channel. cells/dlyhf4_1/sizing.md gives the reasons for the sizes.

| pin | limit | value |
|---|---|---|
| A | max_transition | 1.0 ns |
| X | max_capacitance | 0.1 pF |

The characterisation grid ends at these limits, as for npg_dly_1. At every corner the output transition of dlyhf4_1 at 0.1 pF stays below 1.0 ns, so one dlyhf4_1 can drive another.

| row | bench | condition | tt | ss | ff | unit |
|---|---|---|---|---|---|---|
| dly_fast_tt, _ss, _ff | benches/dly.sp | faster of the A-to-X rise and fall delays, 50% to 50%, with A switching in a 60 ps (20 to 80%) slew and 4 fF on X, at least | 400 | 610 | 280 | ps |
| dly_slow_tt, _ss, _ff | benches/dly.sp | slower of the same two delays, at most | 750 | 1150 | 520 | ps |
| dly_ratio | benches/dly.sp | rise delay over fall delay at the same point | 0.9 to 1.1 | 0.9 to 1.1 | 0.9 to 1.1 | |
| dly_ratio_max_load | benches/dly.sp | rise delay over fall delay with 0.1 pF on X, the max_capacitance | 0.9 to 1.1 | 0.9 to 1.1 | 0.9 to 1.1 | |

The delay window at each corner follows from what the cell is for. A hold fix that one sg13g2_dlygate4sd3_1 closes must close with one dlyhf4_1, so both edges of dlyhf4_1 must be at least as slow as the slower edge of the kit cell at the same slew and load. One dlyhf4_1 must cost a setup path no more than the two kit cells that it can replace, so both edges must be at most twice as slow as the faster edge of the kit cell. A larger delay is the place of dlyhf8_1. The kit cell's delays, read from the kit's Liberty at 60 ps and 4 fF by bilinear interpolation, are 377.0 and 392.3 ps at tt, 579.3 and 609.2 ps at ss and 264.5 and 271.3 ps at ff (rise and fall), and each bound is rounded inward to 10 ps. The lower bound at ff is the one that a hold fix relies on, because the cell is fastest there.

The ratio rows keep both edges delayed alike, so that a fix sized for one edge holds for the other within 10%. At 4 fF the last stage hardly sets the delay, so its balance is judged again at the max_capacitance, where the same bench drives a second instance (design review case DLY-2). Both loads are points of the Liberty grid, so the delays of the bench equal entries of the Liberty tables.

## Rows of cells not built yet

The rows below belong to cells or benches that are not built yet. Each stands in signoff/pending until its cell and bench exist, and its limits will be set here when they are measured. The rules of the window, setup_fall, clk_low_width and reject rows come from the second review of the plan (doc/design_review.rst, cases R2-1 to R2-4).

| row | cells | what it judges |
|---|---|---|
| clk_low_width | ck_or8_1 | Liberty gives CLK a minimum low pulse width, measured at each corner as the shortest low phase that, after an evaluation with Z high, keeps Z below 10% of VDD through a following evaluation with all inputs low; the bench runs the stated width, which must pass, and a shorter one below the measured minimum, which must leave Z high |
