# Using feedforward-domino in an OpenROAD-flow-scripts design

The cells of this library sit on the CoreSite row of the ihp-sg13g2 platform and abut sg13g2_stdcell, so you add them to a design as extra cells of the platform. The routed block in block/ is the worked example, and every setting below is taken from its configuration (block/config.mk).

## Views

| view | where | note |
|---|---|---|
| LEF | lef/NAME.lef | committed, one file per cell |
| Liberty | lib/feedforward_domino_tt.lib, _ss.lib, _ff.lib | committed, the kit's corners (1.20 V 25 C, 1.08 V 125 C, 1.32 V -40 C) |
| GDS | build/gds/NAME.gds | written by `make cells`, never committed |
| Verilog model | cells/NAME/NAME.v | for simulation, with delays from the typical Liberty |

The GDS comes from the layout generators, so you must run `make cells` in this project before the flow merges the final layout.

## Settings of the flow

The platform's config.mk reads the extra views from these variables. LEF paths must be absolute, because the GDS merge reads them from the results folder.

| variable | value in block/config.mk | purpose |
|---|---|---|
| ADDITIONAL_LEFS | the LEF of every cell that the design uses | placement and routing |
| ADDITIONAL_GDS | the GDS of the same cells | final merge |
| ADDITIONAL_LIBS, ADDITIONAL_TYP_LIBS | feedforward_domino_tt.lib | synthesis and typical timing |
| ADDITIONAL_SLOW_LIBS | feedforward_domino_ss.lib | the platform's slow corner |
| ADDITIONAL_FAST_LIBS | feedforward_domino_ff.lib | the platform's fast corner |
| CORNERS | slow fast | timing at both corners, where setup and hold bind |
| DONT_USE_CELLS | every cell of this library | keeps the resizer from using them |
| DONT_TOUCH_CELLS | every cell of this library | keeps them through buffer removal and repair |

You place every cell of this library yourself, in the netlist. npg_dly_1 and dlyhf4_1 have the function of a buffer, and without DONT_USE_CELLS the port buffering of OpenROAD takes them for its weakest buffers (case DLY-1 of doc/design_review.rst). The flow also removes cells that do no logic, so each instance must be marked dont_touch.

## Tracks and routing

The cells put their pins on the kit's grid (Metal1 tracks at x = 0.48k um, Metal2 at y = 0.42j um), and no cell of this library needs a routing setting of its own. The block was routed in copies with the platform's own make_tracks.tcl and global routing setup, and every copy routed with no violation, met timing at both corners and passed the routed DRC and LVS of `signoff` (runs of 2026-12-20 on the block with all four cells, OR_SEED = 42). With the platform's tracks, whose Metal1 and Metal2 pitches the installed make_tracks.tcl transposes, the detailed router needed 27 passes and 13 CPU-minutes to clear three Metal3 spacing violations where output pins on the block's right edge meet the VDD ring, against one pass and 6 CPU-seconds on tracks at 0.48 um in x and 0.42 um in y. The block therefore sets MAKE_TRACKS to block/make_tracks.tcl, which lays those tracks on Metal1 to Metal5, as later releases of the flow scripts do. You may add it to your own design for the same reason. The block uses the platform's own global routing setup.

## dont_touch and the supplies

global_connect skips instances that are marked dont_touch, so the supplies must be connected first, or VDD and VSS of the cells stay open and the routed LVS fails. The block does this in three hooks:

| hook | script | what it does |
|---|---|---|
| POST_SYNTH_TCL | block/keep_cells.tcl | connects VDD and VSS, then marks every instance of the cells and the nets into them dont_touch |
| PRE_CTS_TCL | block/release_cells.tcl | clears the marks, because the tree builder must move the delayed clock's input onto a leaf buffer and ODB refuses to reconnect a dont_touch instance |
| POST_CTS_TCL | block/post_cts.tcl | marks them again, then runs the repair that the flow would have run after the tree |

With the last hook, set SKIP_CTS_REPAIR_TIMING = 1, so that the repair runs only once the cells are marked again. The nets into the cells are marked as well, because the resizer fails (RSZ-3009) on a net whose only loads are dont_touch.

## Domino gates

npg_or8_1 and fk_or8_1 evaluate while CLK is high and precharge while it is low. Their inputs may change only while CLK is low, must be set up before CLK rises, and must never fall while CLK is high. Launch the inputs from registers on the falling edge of CLK, and capture Z on the falling edge too, as the block does. Liberty states the contract as timing checks, so static timing enforces it:

| check | on | what it catches |
|---|---|---|
| setup_rising | A0 to A7 against CLK | an input that arrives too late for the evaluation |
| hold_falling | A0 to A7 against CLK | an input that changes before precharge starts |
| hold_rising | A0 to A7 against CLK | an input launched on the same rising edge of CLK |
| min_pulse_width | CLK, high and low | a phase too short to evaluate or to precharge |
| max_transition | A0 to A7 and CLK | an edge slower than the tables |

OpenSTA pairs a rising launch with the next rising edge for setup, so a register that launches on the rising edge of CLK shows up as a violation of hold_rising. SPEC.md gives the figures behind each check.

The falling edge that captures Z also starts the precharge, which takes Z low a CLK-to-Z fall delay later, so the capture is a hold race. OpenSTA times it, but CLK reaches Z through the gate's combinational CLK-to-Z arc, so the tree builder and the hold repair take Z for part of the clock and add no buffer on it. The ff Liberty gives npg_or8_1 a CLK-to-Z fall of 40 ps with a 20 ps CLK and 1 fF, and in a build of the block on 2026-12-21 without the delay, the capture of its Z missed hold at ff by 0.05 ns. The block therefore puts a dlyhf4_1 between each Z and its capture register, and you should give the capture of Z a delay of your own in the same way. The Liberty tables hold the slowest input state. Other input states are faster, and the Liberty gives no minimum delay, so a hold check on a path from Z is optimistic and needs its own margin.

## Hold fixing with dlyhf4_1

dlyhf4_1 adds at every corner at least the delay of sg13g2_dlygate4sd3_1 and at most twice that (rows dly_fast_* and dly_slow_* of SPEC.md). You insert it in the netlist on a path whose hold fails, ahead of the capturing register. In the block it fixes the path from the register hold_launch, clocked by clk, to the register capture, clocked by the clock that npg_dly_1 delays, and the captures of Z of both domino gates. block/hold_fix.py times the first of these hold checks at ff on the routed block with and without the cell.
