Design review
=============

The domino gates of this library are footed OR8 gates. In npg_or8_1 a narrow pulse generator takes the place of the
contending keeper on the dynamic node G. P is CLK delayed by tau through the npg_dly_1 circuit, so a pulse window
of width tau opens at U when CLK rises. U discharges the output node F through Mn2, and F is held by PK and NK. The
plan of the library ('feedforward-domino architecture') was put to a design review before any design work, and
every finding came with a failing case. The plan was changed for each finding that held.

This page keeps the result. Each row gives the failing case, its severity, the fix or the reason for none, and the
test or run in this project that covers it. Where that test comes with a later cell or study, the row stands in
signoff/pending under the key given until then, and you can follow its state there.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - DR-1
     - high
     - PK took its gate from Z. U is high for only about tau, so with 55 fF on Z the output rose too slowly to
       turn PK off in time, and PK refilled F (Z reached 0.54 V and fell back). With 300 fF even a weak PK won.
     - PK is driven by a small inverter of its own on F, and Z has a max_capacitance. The revised schematic of
       the plan evaluated into 50 fF at every corner, with CLK to Z of 289 ps (tt), 463 ps (ss) and 187 ps (ff).
     - Spec rows evaluate_delay_tt, _ss and _ff and evaluate_level, at the max_capacitance load of 0.1 pF at
       every corner, and the rows fk_evaluate_* of fk_or8_1 (benches/fk_evaluate.sp) under the same conditions.
   * - DR-2
     - high
     - With A launched on the rising edge of CLK, the old 1 was still on A when the footed gate evaluated, so Z
       stayed 1 where the model CLK & OR(A) fell to 0. OpenSTA, given only the arcs, found no violation.
     - The gates have an input contract. Inputs change only while CLK is low, are set up before CLK rises and
       never fall during evaluation. Liberty carries setup, hold, a minimum CLK high pulse, max_transition and
       max_capacitance, and the block launches into the domino gates and captures from them on the falling edge.
     - Spec rows window_*, the timing report of the routed block (tests/test_block_timing.py), and the copy of
       the block in tests/cases/dr2_same_edge, which OpenSTA flags through hold_rising (tests/test_dr2_same_edge.py,
       finding B-1 below). fk_or8_1 sits in the block beside npg_or8_1, on the same falling-edge launch and
       capture.
   * - DR-3
     - high
     - P was taken from G through an inverting delay. A 0.55 V, 300 ps noise pulse on all inputs left G at
       0.60 V, below the trip of the delay, so P rose and turned Mpc off, and an input rising 1 ns later could
       not evaluate (Z = 0 where the model gives 1). A smaller droop left G between that trip and the turn-off of
       Mc, and U charged for the rest of evaluation.
     - P is CLK through the delay element, as in section 2 of the paper, so the window is tau wide from the CLK
       edge whatever G does. The revised schematic evaluated at every corner, and the latest input that still
       evaluated arrived 11 to 23 ps after CLK.
     - Spec rows tau_tt, tau_ss and tau_ff (benches/tau.sp on npg_dly_1), evaluate_*, window_* and reject_*
       on npg_or8_1.
   * - DR-4
     - high
     - Once Z = 1, only leakage held F low. With the clock stopped high, Z fell after 1.1 us at ff, 125 C in an
       estimate and after 440 ns in the revised schematic, and no row looked at it.
     - Row z_hold asks for 10 us at the leakage corner (ff, 125 C). A weak NMOS keeper NK on F, gated by the
       inverter of PK, is planned to meet it.
     - Spec row z_hold (benches/hold.py), at 125 C at every corner. NK is 0.15 / 0.40 um and reaches VSS through
       MNC, which CLK turns on in evaluation (case U-2). In a `signoff run` of 2026-12-21 on the cell as now
       drawn, the lowest Z over 10 us with A0 high was 97.9% of VDD at ss and above 99.8% at tt and ff, and the
       lowest Z of fk_or8_1 in the same row (fk_z_hold) was 98.1% of VDD at ss.
   * - DR-5
     - high
     - The PK fault can only show through a leakage balance. The PMOS of the kit leak more than its NMOS (15
       against 7.1 nA/um at ff, 125 C), so with Mn2 about as wide as Mp2 and PK missing, F settled between
       0.87 V and 1.15 V and f_hold passed on the faulty layout.
     - The plan made Mn2 at least three times as wide as Mp2, and the bench runs for 10 us at 125 C at every
       corner. With Mn2 at 1.0 um, Mp2 at 0.3 um and no PK, the revised schematic let F cross the trip after
       1.4 us at ff, 125 C, and never at ss, 125 C. Mp2 is now 0.9 um against 1.2 um for Mn2 (case U-2), and once
       F falls past the threshold of its inverter NK pulls it the rest of the way. If the cell does not show the
       decay, the fault is listed as a miss and the design is left as it is.
     - Spec row f_hold (benches/hold.py) and the fault pk_contact_removed, which the row catches (Planted faults
       below). In the `signoff run` of 2026-12-21 named under DR-4, benches/hold.py on the netlist that the
       faults check extracted from the layout without PK's contact put F below the output inverter's threshold
       216 ns after the CLK edge at ff, 125 C and 1.6 us after it at tt, 125 C, and left F at 0.78 V at ss,
       125 C.
   * - DR-6
     - high
     - Holding U low with Mg on G needed Mg about three times as wide as Mc (U under 0.3 V at ff, 125 C with G at
       0.60 V), which moved the trip of U to G = 0.53 V. A single input with a 2.5 ns slew then pulled G down too
       late for the window, and Z stayed low.
     - Mg was removed once P came from the clock. Mr, gated by the inverted clock from the first stage of the
       delay element, holds U low through precharge and is off in evaluation. Inputs and CLK have a
       max_transition, and the characterisation grid ends there. In the revised schematic U stayed at or below
       45 uV through 10 us of precharge at ff, 125 C.
     - Spec rows evaluate_*, whose inputs ramp with the 0.4 ns max_transition of A, and precharge_hold and
       precharge_hold_delay_* (benches/hold.py), after 10 us of precharge at 125 C at every corner.
   * - DR-7
     - medium
     - Release 0.1 had no ff corner, although hold on dlyhf4_1 binds at ff (sg13g2_dlygate4sd3_1 is 240 ps at ff
       against 345 ps typical) and the leakage rows bind at ff, 125 C, where the NMOS leak 4.5 times as much as
       at tt, 125 C.
     - tt, ss and ff are all in release 0.1, and the leakage rows run at 125 C through the `at` key.
     - The sign-off configuration has the three corners, with Liberty and a tau row at each, and the hold rows
       precharge_hold, f_hold and z_hold run at 125 C at every corner through `at`. Spec row dly with its lower
       bound at ff is pending until dlyhf4_1 (spec:dly).
   * - DR-8
     - medium
     - The Eq. 6 refit could not be judged. Mg fought Mc during the slow fall of G that Eq. 6 describes, and
       Eqs. 7 to 9 force B^2/4AC to 0.75 while the fit of the paper (Eq. 11) gives 0.34. On the numbers of the
       paper, Ymin is then 35.0 mV from the fit and 13.2 mV from Eq. 10.
     - With Mr off in evaluation, only Mc and Mpc charge U. The study reports a free fit beside a fit with
       B = sqrt(3AC), gives B^2/4AC of the free fit as a figure, and checks for a factor of two by comparing the
       fitted curve with the simulated peak at one Vin.
     - The Eq. 6 refit study and its test, release 0.2. Pending (study:eq6_refit).
   * - DR-9
     - medium
     - Taps after one to four stage pairs need eight stages, not four. With taps after one to four single stages,
       pdly4_1 gives X = !A in two of its select states.
     - The chain has eight stages, tapped after stages 2, 4, 6 and 8. Its area is compared with
       sg13g2_dlygate4sd3_1 plus sg13g2_mux4_1.
     - Sign-off logic of pdly4_1 in all four select states, its arcs under `when`, and the fault with the select
       bits swapped. Release 0.3, pending (cell:pdly4_1, fault:select_swapped).
   * - DR-10
     - medium
     - From release 0.2 the characterisation reaches about 3,900 grid points. At 1 to 3 s a run that is 33 to
       98 min on 2 cores before sign-off starts. The sign-off budget of the plan also added two separate
       measurements into one figure.
     - Each release has a budget row of its own. A job sweeps its grid inside one ngspice process per arc, a
       grid point may take at most 0.5 s as measured on an extracted OR8, and the run time of an extracted
       npg_or16_1 is measured before release 0.2.
     - The CI log and the run-time table of the README, from the run named there: 0.40 s of ngspice for each
       grid point of the extracted npg_or8_1 and npg_dly_1. The npg_or16_1 time is measured with that cell in
       release 0.2 (cell:npg_or16_1).
   * - DR-11
     - high
     - On the revised gate, noise on all inputs that started at the CLK edge with 100 ps edges did not lift Z at
       any level up to 1.2 V, for 300 ps or 500 ps. A UNG search at that one alignment says nothing about noise
       that is already present when the window opens.
     - The UNG study sweeps the start of the pulse from before CLK rises to late in evaluation, and reports the
       lowest UNG.
     - The UNG study and its test, which must pick the minimum with the values given in both orders. Release
       0.2, pending (study:ung).
   * - DR-12
     - medium
     - The revised gate needed Mpc and Mc at 1.2 um. At 0.6 um, U peaked at 0.82 V (tt) and 0.75 V (ss) for 30
       to 45 ps, and Z never rose at any corner.
     - The sizes are fixed in the plan, and the evaluate row at ss with the max_capacitance load guards them.
     - Spec rows evaluate_delay_ss and evaluate_level at ss with 0.1 pF on Z.
   * - DR-13
     - medium
     - The logic check of sign-off raises inputs while CLK is high, and its arcs check raises an input about 2 ns
       after CLK, outside the window of the NPG.
     - npg_or8_1 gives the logic check its legal sequences through `vectors`. Arcs that sign-off cannot place
       inside the window stand in signoff/pending with a reason that starts with 'tool:', and the window bench
       takes their place. The window is never widened to suit the check.
     - Sign-off logic with `vectors`, and spec rows window_*. The arcs check of `signoff` runs no A-to-Z arc of
       npg_or8_1 and notes them as not simulated (table of notes below), so no 'tool:' row was needed.

Second review
-------------

A second review of the changed plan filed four cases against npg_or8_1. When they were filed no cell concerned was
built, so no case could be run on the real cell. R2-1, R2-3 and R2-4 were shown, and R2-2 was checked, on a rough schematic
of the gate described below. R2-4 rests first on arithmetic with the limits of the plan. Three cases hold, and
R2-2 does not.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run
   * - R2-1
     - high
     - The reject row gave the amplitude and the durations of the noise but not its start against CLK. A pulse
       that starts at the CLK edge reaches its top only as the window closes, so the row passes at almost any
       amplitude, while
       the same pulse started earlier is at its top when the window opens and flips the gate. The Monte Carlo
       reject fraction would reuse that bench. On the rough schematic at tt, a 300 ps pulse starting at the CLK
       edge did not lift Z even at 1.2 V, and one starting 100 to 150 ps before CLK lifted Z at 0.68 V.
     - The reject bench sweeps the start of the noise, in steps of at most 25 ps, from one pulse duration before
       CLK rises to the end of evaluation. It judges the highest Z over the whole evaluation phase, and the
       stated amplitude must hold at the worst start. The Monte Carlo reject fraction uses the same sweep.
     - Spec rows reject_*, reject_margin_* and reject_above_* of benches/reject.py on npg_or8_1. On the extracted
       cell the worst 300 ps pulse starts 175 ps before CLK at tt, 125 ps at ss and 200 ps at ff, and a start at
       the CLK edge is far from the worst (char/reject.py, run by `make`). fk_or8_1 has the same rows as
       fk_reject_*, with its worst starts late in evaluation (875 to 1200 ps after CLK). The Monte Carlo study is
       pending (study:monte_carlo).
   * - R2-2
     - not held
     - The case said that all eight inputs falling with 200 ps edges and crossing 50% at the CLK edge would
       discharge G far enough for a false evaluation, which a setup taken from rising inputs allows. It was not
       seen. On the rough schematic at tt, G fell only to 0.79 V, U stayed at the level it has with no input,
       and Z stayed low. At every corner, with 50 ps and with 200 ps edges, the latest fall that kept Z low came
       11 to 83 ps after the latest rise that still evaluated. The window ignores a slow and shallow droop of G,
       as it ignores noise.
     - No change to the plan. The fall setup of each A is a Liberty figure of its own all the same, so spec row
       setup_fall measures it with all eight inputs falling together.
     - Spec rows setup_fall_margin, setup_fall_at_setup and setup_fall_past_limit.
   * - R2-3
     - high
     - Liberty bounded only the high pulse of CLK. After an evaluation with Z = 1, a short low phase can end
       before Mp2 (0.3 um, working against NK) has lifted F past the threshold of the inverter of PK. NK then
       pulls F back down, and Z stays 1 through an evaluation with all inputs low, while setup, hold and the
       high pulse width are all met. On the rough schematic, low phases up to 150 ps at tt, 225 ps at ss and
       90 ps at ff left Z high. With NK at minimum length, Mp2 never lifted F above 0.24 V at ss, however long
       the low phase.
     - Every domino gate has a minimum low pulse width on CLK in Liberty, measured at each corner from an
       evaluation with Z high to a precharge that leaves Z low through the next evaluation. The constraint bench
       runs it.
     - Spec rows clk_low_width_* of the constraint bench on npg_or8_1, and fk_clk_low_width_* on fk_or8_1. ck_or8_1
       takes the same rows when it is built (spec:clk_low_width).
   * - R2-4
     - medium
     - The window row asked for a clean evaluation at the stated setup and a visible failure 30% later. The
       measured limits lie after CLK (15 ps at tt, 23 ps at ss, 11 ps at ff) while the setup is meant to lie
       before it. For a setup of 20 ps the 30% case arrives 14 ps before CLK and evaluates cleanly at every
       corner, so the row fails. It passes only with the setup after CLK and within 23% of the limit (11.5 to
       15 ps at tt, 17.7 to 23 ps at ss, 8.5 to 11 ps at ff), which leaves less than 2.6 ps at ff before a glitch
       on Z. On the rough schematic at ff, an input 0.2 ps past the last clean arrival put a 0.28 V glitch on Z.
     - The window bench measures the latest arrival that still evaluates at each corner and at each input and
       CLK slew of the grid. The stated setup must precede it by a margin stated in ps, and the failing case is
       placed beyond the measured limit instead of 30% after the setup.
     - Spec rows window_margin, window_at_setup and window_past_limit.

Review of the release 0.1 issues
--------------------------------

Before the issues of release 0.1 were filed, a reviewer who had no part in them read them against the requirements,
the plan, the project as built and the help of `signoff`. Each finding came with a failing case, and the issues were
changed before filing. npg_or8_1 is the first cell that these findings touch.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - IR-1
     - high
     - A constraint case 30% short of the setup cannot fail for the NPG gate. On a rough schematic the latest
       evaluating input arrived 13.9 ps (tt) and 9.3 ps (ff) after CLK, so with any safe margin the 30% case
       still evaluates, and a setup twice too large passes the same test. The hold against CLK falling has no
       failing case at all, because once P has risen an edge on A never reaches Z, and a bisection for it never
       resolves.
     - The setup cases run at the stated value and just past the measured limit, with the margin in ps. The hold
       against CLK falling is a contract figure, and its bench runs the passing case only. The physical limit (A
       falling inside the window) is measured and shown to lie inside the contract. One setup limit is checked
       by plain transients 1 ps either side of it.
     - Rows window_*, setup_fall_*, clk_low_width_*, clk_high_width_* and hold_* of benches/constraints.py, and
       the setup cross-check of the characteriser (tests/test_char_setup_crosscheck.py).
   * - IR-2
     - high
     - Under the function CLK & OR(A) both orders of an A edge and a CLK edge give the same final Z, so `signoff`
       notes the setup and hold of a precharge cell as not simulated, and its pulse widths too. With contract
       `vectors` the A-to-Z tables of npg_or8_1 are only noted as well. A note does not fail, so nothing would
       check those figures.
     - Both domino gates get the constraint rows of the project. Each note in report.json is mapped below to the
       row that covers it, one A-to-Z entry is compared with a second simulation, and `vectors` and `precharge`
       stand in each gate's own [[cell]] entry.
     - The constraint rows of npg_or8_1 and of fk_or8_1 (fk_window_* and the others), tests/test_data_arc_crosscheck.py
       and the table of notes below. For fk_or8_1 the arcs check gave neither an item nor a note about its
       constraints, which stands in signoff/pending (review:fk_or8_1_constraints).
   * - IR-3
     - high
     - The constraint searches were not counted. Per corner, eight rise-setup tables, one fall-setup table and
       eight hold tables on 3 by 3 grids are 153 searches, about 4,000 transients over three corners, 31 to 38
       CPU-minutes at 0.5 s each, doubled by fk_or8_1. With the arc grid that exceeds 60 minutes on two cores.
     - Count before building, measure the time per transient on the extracted OR8 first, start each search from
       its neighbour's result, drop the hold searches (IR-1), and state the two-core limit beside the
       eight-core goal.
     - The budget table of the README, from the run named there.
   * - IR-4
     - medium
     - npg_or8_1 was to move to "rc" parasitics if its delay moved by 2%, while fk_or8_1 stayed on "c". The two
       extractions can differ by 9 to 15%, so the keeper sized for equal delay would be compared on unlike
       netlists and come out stronger than equal delay calls for, which favours fk_or8_1 in the noise ranking.
     - One parasitics setting for every domino gate, chosen once from measured figures and stated in the
       specification. The keeper of fk_or8_1 is sized on that netlist.
     - The parasitics section of SPEC.md, from study/parasitics.py. The keeper sweep of fk_or8_1
       (cells/fk_or8_1/sizing.py) and spec row fk_equal_delay run on the netlist of that setting, and
       tests/test_fk_equal_delay.py checks the choice with a plain transient of both gates.
   * - IR-5
     - medium
     - The fallback for the keeper of fk_or8_1 picked the keeper that holds z_hold with the smallest delay. With an
       input high the keeper is off, so z_hold passes for any keeper, and the rule picks the weakest one, which
       flatters npg_or8_1.
     - Fall back to the keeper closest to equal delay that still evaluates at every corner, and record its delay
       gap and its reject figure.
     - The keeper sweep in the datasheet of fk_or8_1. The fallback was not needed, because eight keepers of the
       sweep came within 3% of npg_or8_1 at tt, and the closest, 1.20 / 0.45 um, was 0.1% from it.
   * - IR-6
     - low
     - Sharing diffusion wherever possible can leave PK without a contact of its own, so the PK fault would cut
       Mp2 too and be caught for the wrong reason.
     - PK keeps one contact that serves PK alone.
     - The layout generator of npg_or8_1 draws it (column mpk_vdd), and the fault pk_contact_removed takes out
       that contact alone, which leaves Mp2 whole.
   * - IR-7
     - low
     - The Via1 rule for pins was written for the block's own 0.48 um y-tracks, while the platform's Metal2
       tracks lie on a 0.42 um grid in y.
     - Every pin holds a whole Via1 at a crossing of the platform's own Metal1 and Metal2 tracks.
     - tests/test_access.py on both generators, and the routed block on the platform's Metal2 tracks.

Found while building npg_or8_1
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - B-1
     - high
     - DR-2 asked OpenSTA to report a same-edge launch as a setup violation. With only setup_rising and
       hold_falling on each input, OpenSTA paired the rising launch with the next rising edge for setup and with
       the previous falling edge for hold, and a rising-edge launch into npg_or8_1 met both (a run of sta on a
       two-flop netlist with a made-up domino cell).
     - Each input also has a hold_rising check as long as the shortest legal CLK high phase. OpenSTA reports the
       same-edge launch as a violation of that check, a hold and not a setup.
     - tests/test_dr2_same_edge.py at ss and ff: the copy in tests/cases/dr2_same_edge violates the rising-edge
       check, and the block does not.
   * - B-2
     - high
     - The first layout ran an inner Metal2 wire over the Via1 crossings of the eight inputs. The detailed router
       kept two Metal2 spacing violations through its stubborn iterations, and global routing then stopped with
       no access point for A0.
     - The inner Metal2 keeps clear of every input column, and the pin check refuses a Via1 site whose Metal2 pad
       comes within the kit's Metal2 spacing of in-cell Metal2.
     - tests/test_access.py, and the routed block, which routes with no violation.
   * - B-3
     - medium
     - The constraint bench declared its bracket flag after the loop that read it. ngspice only warned, the
       bracket was never widened, and a search at ss reported a limit 35 ps too early, so window_margin failed at
       -12 ps against a characterised setup that was right. Its pulse width searches also tried CLK phases
       shorter than the clock's own edge, and started from a shift of zero, which put the points of the CLK
       waveform out of order, and ngspice again only warned.
     - Every control vector is made first, each search starts at its passing end and is held above a floor at
       which the waveform is still legal, and the bench fails a run in which ngspice reports a vector as not
       available or PWL points out of order. The characteriser fails on the first of these warnings too.
     - tests/test_constraints_bench.py (every control vector is made before it is read, every edge is in order
       at the first shift and at the floor, and both warnings fail a search).

Found while measuring the noise rows
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - B-4
     - medium
     - The tau row of npg_dly_1 allowed up to 1.5 times its lower bound (175 ps at tt). With tau stretched to that
       bound on the extracted netlists, the noise limit of npg_or8_1 fell to about 570 mV at tt, 527 mV at ss and
       577 mV at ff (read between the steps of the study), below the stated amplitudes of 610, 560 and 620 mV, so a delay element inside the row could
       have failed the reject rows.
     - The upper bound of the tau row is the largest tau at which the stated amplitudes still hold: 143 ps at tt,
       224 ps at ss and 99 ps at ff. The evaluate_pulse rows, bounded by the same window, were narrowed with it.
       The drawn cell keeps 16, 32 and 11 ps below the new bounds.
     - study/tau_window.md and tests/test_tau_window.py, which also compares the study's tau in the cell with a
       plain transient.

Review of dlyhf4_1
------------------

The plan asked for long-channel and stacked devices in the hold-fix cells, so that delay per area is high. In
the schematic runs of cells/dlyhf4_1/sizing.md a stack of two devices gave 15 to 16% less delay than one long
device of the same poly span, because a stack needs a 0.18 um gate space (Gat.b) inside it, so dlyhf4_1 uses one
long device per side in its middle stages. Since that changes the plan, the first drawn cell (both middle stages
0.8 um long, NMOS 0.36 and 0.42 um and PMOS 1.00 um wide), its bench and its use in the block were given to a
reviewer who had no part in them, with the requirements and the plan. The reviewer simulated the netlist that
`signoff extract` wrote at every corner and found no fault in the change to long single devices. Leakage at
125 C lay within 10% of that of sg13g2_dlygate4sd3_1 at ss and ff, the rise over fall ratio stayed between
0.916 and 1.026 over the whole Liberty grid, and the path through the cell in the routed block kept 3.765 ns of
setup slack at ss and 0.302 ns of hold slack at ff. The four findings below concern what the rows can catch and
how tools see the library.

The same cell drew 26 to 28 fJ per edge of X at tt into 4 fF on the schematic, against 19 to 21 fJ for
sg13g2_dlygate4sd3_1 (sizing.md), while the cell is meant to draw no more. The delay of a long stage goes as its
L over its W times the gate area of the stage that it drives, so the middle stages were narrowed: the second
stage is now 0.16 and 0.50 um wide and 1.0 um long, and the third 0.30 and 0.70 um wide and 0.4 um long, which
keeps the edge into the output stage sharp. The drawn sizes draw 15.7 to 22.3% less energy than the kit cell on
every edge at every corner and both loads of sizing.md. The findings DLY-2 and DLY-3 were worked on the first
cell, and their tests run on the resized one.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - DLY-1
     - medium
     - OpenROAD reads dlyhf4_1 as a buffer with the highest drive resistance of the library (4239 ohm, against
       4066 ohm for sg13g2_buf_1). `buffer_ports` on the floorplan of the block, with no dont-use list, put 13
       dlyhf4_1 on the inputs and 7 on the outputs, and the worst setup slack at ss fell from 1.199 ns to
       0.102 ns. For hold repair OpenROAD still took sg13g2_dlygate4sd3_1.
     - doc/user_guide.md and the datasheets of npg_dly_1 and dlyhf4_1 tell you to list every cell of the library
       in DONT_USE_CELLS and place it yourself, as block/config.mk does. Liberty does not mark the cells dont_use,
       because a user's flow may place them on purpose.
     - The routed block, which lists every row cell in DONT_USE_CELLS (block/config.mk).
   * - DLY-2
     - medium
     - An output stage with its NMOS and PMOS widths exchanged passed the first rows of the dly bench at every
       corner, because at 4 fF the last stage hardly sets the delay (rise over fall 1.044, 1.008 and 1.077 at
       tt, ss and ff). At 0.1 pF the same fault gave 1.286, 1.246 and 1.280, against 1.012, 0.978 and 1.017 for
       the cell.
     - The dly bench also drives a second instance into the 0.1 pF max_capacitance, and row dly_ratio_max_load
       holds its rise over fall delay within 0.9 to 1.1.
     - Row dly_ratio_max_load. tests/test_dly_bench.py runs the bench on the resized schematic with the output
       widths exchanged, which must miss the row, and compares the delays of the bench at both loads with the
       entries of the Liberty tables.
   * - DLY-3
     - low
     - With one delay range for all corners, the lower bound only acted at ff. MN3 alone drawn at 0.13 um passed
       at tt (594.2 and 618.4 ps, 13% faster than the cell) and ss, and failed at ff by 4.5 ps only.
     - Each corner has its own delay window, set from sg13g2_dlygate4sd3_1 at that corner (SPEC.md), because
       the range must follow from what the cell is for and not from what it measured. A wrong device in the
       layout alone fails lvs. In the resized schematic MN3 at 0.13 um still lies inside the delay windows, and
       misses dly_ratio at ff (1.121). A whole middle stage at 0.13 um misses the windows at every corner.
     - Rows dly_fast_*, dly_slow_* and dly_ratio. tests/test_dly_bench.py runs the bench on the resized
       schematic with MN3 at 0.13 um and with the second stage at 0.13 um, and each must miss its row at ff.
   * - DLY-4
     - low
     - The LEF of every cell carries no ANTENNAGATEAREA or ANTENNADIFFAREA, while the kit's LEF gives 0.1092 um2
       for the same input stage as that of dlyhf4_1. OpenROAD's antenna repair cannot see a long route into A. A
       120 um Metal2 run onto A failed the kit's antenna deck, and a 90 um run passed.
     - Not fixed with this cell, because the LEF writer (layout/lef.py) is shared by every cell and the change
       touches the LEF of each.
     - Open in signoff/pending as review:lef_antenna. The antenna counts of the routed block cover the pins of
       the kit's cells only.

Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - U-1
     - high
     - Both gates evaluated a wrong Z with the low width and fall setup at their stated values, both measured
       from a best-case previous cycle.
     - Both are measured after an evaluation with every input high.
     - constraints_together, fk_constraints_together.
   * - U-2
     - high
     - At 1.08 V, 25 and -40 C, npg_or8_1 held Z high after the ss Liberty's low phase, as Mp2 fought NK.
     - NK's foot is clocked, Mp2 is 0.9 um, and the low width lets P fall.
     - clk_low_width_over_temperature, clk_low_evaluate.

Notes of `signoff`
------------------

`signoff run` prints what it left out or did not judge. Each note of the run in the README budget table is listed
here with the row or test of the project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - check
     - note
     - covered by
   * - pex
     - wire resistance is extracted only where parasitics = "rc"
     - study/parasitics.md, which found CLK to Z and the latest evaluating input of npg_or8_1 within 1.4% between
       "c" and "rc", and the parasitics statement of SPEC.md.
   * - drc
     - density rules run only on cells with density = true; antenna rules are not run
     - Density applies to a filled die, and no cell is one. Antennas are checked on the routed block
       (block/timing.py, tests/test_block_timing.py).
   * - abutment
     - above and below, a cell meets itself and a sample of the others
     - Every pair and flip side by side is checked. The vertical sample is what `signoff` runs, and no row of the
       project adds to it.
   * - routed
     - the block's timing, antennas and density are not checked here
     - tests/test_block_timing.py reads the flow's final OpenSTA report (setup, hold, slew, fanout and capacitance
       violation counts, at the slow and the fast corner) and the routing log's antenna counts. Density as above.
   * - logic
     - run with the configured precharge: npg_or8_1, fk_or8_1; run on the configured vectors only: npg_or8_1
     - The vectors walk each input alone and two groups of inputs through the contract. Rows evaluate_* and
       fk_evaluate_* cover every single input and all eight on the extracted netlists.
   * - arcs
     - constraints were not simulated, which takes a Liberty function that is read here, and no vectors:
       npg_or8_1
     - Rows window_*, setup_fall_*, constraints_together, clk_low_width_*, clk_low_evaluate, clk_high_width_* and
       hold_* of benches/constraints.py, tests/test_char_setup_crosscheck.py and
       tests/test_bench_case_crosscheck.py.
   * - arcs
     - not simulated, since no allowed input sequence shows them: npg_or8_1 A0-Z/rise to A7-Z/rise
     - tests/test_data_arc_crosscheck.py, which times the case that the table defines for A0 and A7 at tt.
   * - arcs
     - no note, and no item for the setup, hold and pulse-width tables of fk_or8_1
     - Rows fk_window_*, fk_setup_fall_*, fk_constraints_together, fk_clk_low_width_*, fk_clk_low_evaluate,
       fk_clk_high_width_* and fk_hold_* of benches/constraints.py run on fk_or8_1. The omission stands in
       signoff/pending with a reason that starts with 'tool:' (review:fk_or8_1_constraints).
   * - spec
     - the project's own commands, whose figures are taken as printed: constraints, reject, hold, fk_constraints,
       fk_reject, fk_hold, low_width, fk_low_width
     - tests/test_constraints_bench.py, and the setup cross-check above, which compares the same kind of limit
       with plain transients, as tests/test_bench_case_crosscheck.py compares the single cases. low_width and
       fk_low_width are the constraint bench's low width part alone. tests/test_reject.py, and
       tests/test_reject_crosscheck.py, which runs a plain transient at the measured noise limit of tt and 300 ps
       and at 5% more. tests/test_hold_bench.py, which also compares the bisected inverter threshold with a DC
       sweep. The fk_ commands are the same scripts
       given fk_or8_1, and tests/test_constraints_bench.py and tests/test_hold_bench.py check that each
       instantiates, forces and probes the gate that it is given.
   * - spec
     - tau_*, evaluate_delay_*, evaluate_pulse_*, precharge_hold_delay_*, fk_evaluate_delay_*,
       fk_precharge_hold_delay_*, dly_fast_* and dly_slow_* are measured only at their own corner
     - Each has a row at every corner.
   * - spec
     - clk_low_width_over_temperature, clk_low_evaluate_over_temperature and their fk_ twins are measured only at
       ss
     - Static timing signs off slow silicon with the ss Liberty, whose low width the rows judge from -40 to 125 C.
       Rows clk_low_width_*, clk_low_evaluate and their fk_ twins judge each corner's own Liberty.
   * - spec
     - fk_equal_delay is measured only at tt
     - The keeper is sized for equal delay at tt only, as the requirements ask. Rows fk_evaluate_delay_ss and
       _ff bound the other corners, and the keeper sweep records the delay at every corner.

Planted faults
--------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - fault
     - what it must fail
     - result
   * - mn_deleted
     - spec row evaluate_pulse_tt
     - Caught in the run of the README budget table. U stayed above half VDD for 1,248 to 1,258 ps of each 1.5 ns
       evaluation at tt (a `signoff sim` run on the patched copy), while Z still evaluated.
   * - mc_width_lvs
     - lvs
     - Caught in the run of the README budget table. In a copy with the patch applied and the GDS rebuilt,
       `signoff run --only drc,abutment,lvs,pex,lef,original,routed,rebuilt` failed lvs alone among the checks of
       the cell ("MC is sg13_lv_pmos W=1.2 L=0.13 in the schematic and W=1.215 L=0.13 in the layout"). routed
       failed too, because the copy's block was not routed again with the changed cell. logic, liberty, arcs and
       spec were not run on that copy.
   * - pk_contact_removed
     - spec row f_hold
     - Caught in the `signoff run` of 2026-12-21 named under DR-4, at ff and tt at 125 C (f_hold -725 mV at ff),
       and not at ss, 125 C, where F stayed at 0.78 V (case DR-5).

Rough schematic of the second review
------------------------------------

The runs above used a rough schematic of npg_or8_1 in the topology of the plan, simulated with ngspice and the
models of the kit at schematic level, with one thread. It is not the cell, and it was not kept in the project.
Where the plan gives a size, the schematic uses it. The input and footer NMOS were widened until the latest single
rising input that evaluates lay within 2 ps of the limits of the plan at every corner. The other sizes were
chosen for the run.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20

   * - device
     - W / L (um)
     - from
   * - A0 to A7, each
     - 1.0 / 0.13
     - chosen
   * - footer
     - 4.0 / 0.13
     - chosen
   * - precharge PMOS of G
     - 0.6 / 0.13
     - chosen
   * - delay element
     - schematic of npg_dly_1
     - plan
   * - Mc, Mpc
     - 1.2 / 0.13
     - plan
   * - Mn, Mr
     - 0.3 / 0.13
     - chosen
   * - Mn2
     - 1.0 / 0.13
     - plan
   * - Mp2
     - 0.3 / 0.13
     - plan
   * - PK
     - 0.15 / 0.13
     - chosen
   * - inverter of PK (NMOS, PMOS)
     - 0.15, 0.3 / 0.13
     - chosen
   * - NK
     - 0.15 / 0.5
     - chosen
   * - output inverter (NMOS, PMOS)
     - 0.74, 1.12 / 0.13, with 10 fF on Z
     - chosen

CLK had linear 40 ps edges (0 to 100%), and the inputs had linear ramps of the stated length. A noise pulse rose
in 100 ps and fell in 100 ps, and its duration counts from the start of the rise to the end of the fall. Z counts
as lifted when it passes 10% of VDD during evaluation, and an evaluation is clean when Z ends above 90% of VDD.
The input limits were found by bisection to 0.2 ps and the noise levels by bisection to 2 mV. The low phases were
stepped by 5 ps (10 ps at ff).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure
     - tt
     - ss
     - ff
   * - latest single rising input that evaluates, 50 ps ramp (after CLK)
     - 13.9 ps
     - 23.1 ps
     - 9.3 ps
   * - the same with a 200 ps ramp (before CLK)
     - 32.1 ps
     - 23.5 ps
     - 31.7 ps
   * - latest 50% crossing of all eight inputs falling that keeps Z low, 50 ps ramp (after CLK)
     - 28.9 ps
     - 38.6 ps
     - 20.8 ps
   * - the same with a 200 ps ramp (after CLK)
     - 45.0 ps
     - 59.7 ps
     - 30.5 ps
   * - least noise that lifts Z, 300 ps, starting at the CLK edge
     - not lifted at 1.2 V
     - not run
     - not run
   * - least noise that lifts Z, 300 ps, worst start (100 to 150 ps before CLK)
     - 0.68 V
     - not run
     - not run
   * - least noise that lifts Z, 500 ps, worst start (150 to 300 ps before CLK)
     - 0.67 V
     - not run
     - not run
   * - shortest CLK low phase after Z = 1 that leaves Z low in the next evaluation
     - 155 ps
     - 230 ps
     - 100 ps

The falling case of R2-2 was also run with 333 ps ramps at all three corners, and at tt with 200 ps CLK edges.
Z stayed low in each run with the inputs crossing 50% at the CLK edge.
