# c4m-flexcell probe

The library's cells are drawn by klayout.db generators on the row template, not by PDKMaster with c4m-flexcell. The reason is that flexcell cannot hold the kit's row geometry. On a canvas with the kit's row values its cells break the kit's DRC and its inverter has VDD shorted to VSS. The probe in `layout/probe_flexcell.py` rebuilds that evidence, so you can rerun it whenever a new PDKMaster, c4m-flexcell or c4m-pdk-ihpsg13g2 release appears.

## What the probe builds

The probe builds flexcell's cells with PDKMaster on two canvases and writes one GDS per cell.

| canvas | height | placement grid | Metal1 rail inside the cell | well edge | cells |
|---|---|---|---|---|---|
| kit-0.22 | 3.78 um | 0.48 um | 0.22 um | 1.75 um | inv_x1, nand2_x1, nor4_x1, and4_x1 |
| ihp (control) | 5.31 um | 0.80 um | 1.12 um | 2.66 um | inv_x1 |

Flexcell draws only the half of each rail that lies inside the cell. A setting of 0.22 um therefore gives the kit's 0.44 um rail, centred on the cell edge, once rows abut. The well edge of the kit canvas is the NWell edge of the kit's sg13g2_inv_1. Both canvases use flexcell's minimum device width of 0.78 um for the NMOS and the PMOS. The ihp canvas is the default `stdcellcanvas` of c4m-pdk-ihpsg13g2, and it shows that the tools and the DRC run pass a flexcell cell that fits.

Every cell goes through the kit's KLayout DRC (`run_drc.py` with `--no_density` and the extra rules left on). The probe counts the markers per rule in the merged report. Because the deck exits with 1 both for violations and for a crash, the probe also requires the completion line of the main deck and of the extra-rule deck in their logs.

Each inverter is checked for a VDD-VSS short in two ways, and both answers are printed.

| method | what it does | short means |
|---|---|---|
| extraction | the kit's LVS deck (`run_lvs.py --net_only`) extracts the layout netlist | vdd and vss are labels of one port of the extracted subcircuit |
| trace | KLayout's LayoutToNetlist follows Metal1, Cont, GatPoly and Activ, with Activ cut at the gates and at the pSD edge | the vdd and vss labels probe to one net |

The trace does not extract devices, and it does not treat butting n+ and p+ Activ as connected. The extraction writes no circuit at all for some broken layouts, and its answer is then reported as `none`.

## Running the probe

The probe runs in its own virtual environment, build/probe-venv, with the packages pinned in `requirements-probe.txt`. `PDK_ROOT` must point to the folder that holds ihp-sg13g2, and `klayout` must be on the PATH.

```
make probe
```

The target creates the environment on first use and runs the probe. You can do the same steps yourself:

```
python3 -m venv build/probe-venv
build/probe-venv/bin/pip install --no-cache-dir -r requirements-probe.txt
build/probe-venv/bin/python layout/probe_flexcell.py
```

Results go to build/probe/run-DATE-TIME, with one folder per canvas that holds the GDS files, the DRC and extraction logs and the KLayout reports. Use `--run-dir` to choose the folder. With `--rails` you give a comma-separated list of in-cell rail widths, and every width gets its own kit canvas with all four cells (for example `--rails 0.22,0.44`). The default run takes about 2 minutes on 8 cores, and each extra rail width adds about 2 minutes.

The probe prints its progress and ends with a summary table. It exits with 0 when every cell was built, every DRC run completed and every inverter got a decided short answer, whatever the DRC found. It exits with 1 when a cell could not be built, a DRC run did not complete, or the two short checks gave no answer or disagreed. It exits with 2 when `PDK_ROOT` is not set. A run that exits with 1 is never a result, and a cell without DRC markers is reported as `none`, never as clean.

## Results

The run below was made on 2026-12-19 with PDKMaster 0.12.1, c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2 0.1.3 and the klayout Python module 0.30.12, using KLayout 0.30.8 for the decks and the kit at `$PDK_ROOT/ihp-sg13g2`. It exited with 0.

| canvas | cell | failing rules (count) | VDD-VSS short |
|---|---|---|---|
| kit-0.22 | inv_x1 | Cnt.b 1, Cnt.f 2, Cnt.g1 1, Cnt.g2 1, CntB.a 4, CntB.a1 2, CntB.b2 2, CntB.d 4, CntB.h1 4, CntB.j 2, LU.a 1, M1.b 4, M1.c1 2 | yes (extraction yes, trace yes) |
| kit-0.22 | nand2_x1 | Cnt.b 1, Cnt.d 2, Cnt.g1 1, Cnt.g2 1, Cnt.j 4, CntB.a 4, CntB.a1 3, CntB.b2 8, CntB.f 2, CntB.h1 4, LU.a 1, M1.b 5, M1.c1 3 | not checked |
| kit-0.22 | nor4_x1 | Cnt.b 6, Cnt.d 4, Cnt.f 4, Cnt.g1 2, Cnt.g2 2, Cnt.j 8, CntB.a 2, CntB.a1 1, CntB.b2 2, CntB.h1 1, LU.a 1, M1.b 7, M1.c1 1 | not checked |
| kit-0.22 | and4_x1 | Cnt.b 1, Cnt.d 4, Cnt.f 6, Cnt.g1 2, Cnt.g2 2, Cnt.j 6, CntB.a 8, CntB.a1 4, CntB.b2 12, CntB.f 4, CntB.h1 2, LU.a 1, M1.b 7, M1.c1 4, M1.e 2 | not checked |
| ihp | inv_x1 | none | no (extraction no, trace no) |

On the kit canvas each tie contact overlaps the neighbouring source contact under the rail, and the deck checks the merged pair as a contact bar (the CntB rules). Each tie also shares one Activ shape with the transistors beside it. The extracted inverter has a single port that carries the labels i, nq, vdd and vss, and it contains only one PMOS and no NMOS.

The rail width was swept in a second run on the same day with the same versions (`--rails 0.22,0.32,0.42,0.44,0.52,0.62,0.72,0.82,0.92,1.02,1.12`). No width gave a cell without DRC markers. The table lists the rules that failed on at least one of the four cells, and the inverter's short answers.

| rail inside the cell | rules failing on at least one cell | inverter VDD-VSS short |
|---|---|---|
| 0.22 um | Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, LU.a, M1.b, M1.c1, M1.e | extraction yes, trace yes |
| 0.32 um | Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, LU.a, M1.b, M1.c1, M1.e | extraction yes, trace yes |
| 0.42 um | Cnt.b, Cnt.d, Cnt.f, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, Gat.c, LU.a, M1.c1, pSD.i | extraction yes, trace yes |
| 0.44 um | Cnt.b, Cnt.d, Cnt.f, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, Gat.c, LU.a, M1.c1, pSD.i | extraction yes, trace yes |
| 0.52 um | Act.c, Cnt.b, Cnt.d, Cnt.f, Cnt.g2, Cnt.j, LU.a, pSD.c, pSD.i | extraction none, trace yes |
| 0.62 um | Act.c, Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, LU.a, pSD.c, pSD.i | extraction none, trace yes |
| 0.72 um | Act.b, Act.c, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, LU.c1, pSD.e, pSD.f, pSD.i | extraction none, trace yes |
| 0.82 um | Act.b, Cnt.f, Cnt.g1, Cnt.g2, Gat.d, pSD.d, pSD.e, pSD.f, pSD.j | extraction no, trace no |
| 0.92 um | Cnt.g1, Gat.d, NW.d, pSD.d, pSD.e, pSD.f, pSD.j | extraction no, trace no |
| 1.02 um | Cnt.e, Gat.d, M1.b, M1.e, NW.d, pSD.j | extraction no, trace no |
| 1.12 um | Act.c, Cnt.e, Gat.c, Gat.d, Gat.f, M1.b, M1.d, M1.e, NW.d, pSD.d, pSD.j | extraction no, trace no |

The per-cell counts of the sweep are in the summary that the probe prints. The 0.22 um rows of the sweep are equal to the default run above.

The probe checks each cell on its own. It does not check abutted or mirrored cells, the short of the nand2, nor4 and and4 cells, or a canvas with other device widths or well edges.
