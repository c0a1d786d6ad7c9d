# c4m-flexcell probe

import argparse
import collections
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from importlib.metadata import version
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PACKAGES = ("PDKMaster", "c4m-flexcell", "c4m-pdk-ihpsg13g2", "klayout")


class ProbeError(Exception):
    pass


def kit_canvas(fab, ihp, rail):
    # Flexcell draws only the half of each rail inside the cell, so 0.22 um
    # gives the kit's 0.44 um rail centred on the edge once rows abut.
    # Well edge and device widths follow the kit's inverter and flexcell's own IHP canvas.
    return fab.StdCellCanvas(
        tech=ihp.tech,
        nmos=ihp.tech.primitives["sg13g2_lv_nmos"], nmos_min_w=0.78,
        pmos=ihp.tech.primitives["sg13g2_lv_pmos"], pmos_min_w=0.78,
        cell_height=3.78, cell_horplacement_grid=0.48,
        m1_vssrail_width=rail, m1_vddrail_width=rail,
        well_edge_height=1.75,
    )


def build(canvas_name, canvas, cell_makers, folder):
    from pdkmaster.design import library
    from pdkmaster.io.klayout import export2db, merge
    from c4m.flexcell import factory as fab
    from c4m.pdk import ihpsg13g2 as ihp

    lib_name = "probe_" + canvas_name.replace("-", "_").replace(".", "p")
    lib = library.RoutingGaugeLibrary(name=lib_name, tech=ihp.tech, routinggauge=canvas.routinggauge)
    factory = fab.StdCellFactory(
        lib=lib, cktfab=ihp.cktfab, layoutfab=ihp.layoutfab, canvas=canvas,
    )

    # Generate layouts
    names, failures = [], {}
    for label, make in cell_makers:
        try:
            cell = make(factory)
            cell.layout
        except Exception as error:
            failures[label] = f"{type(error).__name__}: {error}"
            print(f"[{canvas_name}] {label}: build failed ({failures[label]})", flush=True)
        else:
            names.append(cell.name)
            print(f"[{canvas_name}] {label}: built as {names[-1]}", flush=True)

    # Export one GDS per cell
    merge(lib)
    layout = export2db(
        lib, gds_layers=ihp.gds_layers, textgds_layers=ihp.textgds_layers,
        merge=False, add_pin_label=True,
    )
    folder.mkdir(parents=True, exist_ok=True)
    gds = {}
    for name in names:
        gds[name] = folder / f"{name}.gds"
        layout.cell(name).write(str(gds[name]))
    return gds, failures


def run_drc(gds, cell):
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    run_dir = gds.parent / f"drc_{cell}"
    log = gds.parent / f"drc_{cell}.log"

    # Run the kit deck with the extra rules on
    shutil.rmtree(run_dir, ignore_errors=True)
    with open(log, "w") as stream:
        result = subprocess.run(
            [sys.executable, str(deck), f"--path={gds}", f"--topcell={cell}",
             f"--run_dir={run_dir}", "--no_density", "--mp=1"],
            stdout=stream, stderr=subprocess.STDOUT, timeout=1800,
        )

    # Check that both decks finished
    # The deck exits 1 for violations and for crashes alike, so completion is
    # read from its logs instead of its exit code.
    if result.returncode not in (0, 1):
        raise ProbeError(f"run_drc.py exited {result.returncode}, see {log}")
    for part, marker in (("main", "for tables 'main' completed"),
                         ("sg13g2_maximal", "for maximum ruleSet completed")):
        part_log = run_dir / f"{gds.stem}_{cell}_{part}.log"
        if not part_log.is_file() or marker not in part_log.read_text():
            raise ProbeError(f"DRC deck {part} did not complete, see {log}")
    report = run_dir / f"{gds.stem}_{cell}_full.lyrdb"
    if not report.is_file():
        raise ProbeError(f"no merged DRC report {report}")

    # Count markers per rule
    items = ElementTree.parse(report).getroot().find("items")
    if items is None:
        raise ProbeError(f"no items section in {report}")
    counts = collections.Counter(
        item.findtext("category", "").strip("'") for item in items
    )
    if "" in counts:
        raise ProbeError(f"DRC marker without a rule name in {report}")
    if (result.returncode == 0) != (not counts):
        raise ProbeError(f"run_drc.py exit {result.returncode} disagrees with {report}")
    return dict(sorted(counts.items()))


def extract_short(gds, cell):
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    run_dir = gds.parent / f"lvs_{cell}"
    log = gds.parent / f"lvs_{cell}.log"

    # Extract the layout netlist only
    shutil.rmtree(run_dir, ignore_errors=True)
    with open(log, "w") as stream:
        result = subprocess.run(
            [sys.executable, str(deck), f"--layout={gds}", f"--topcell={cell}",
             f"--run_dir={run_dir}", "--net_only"],
            stdout=stream, stderr=subprocess.STDOUT, timeout=1800,
        )
    netlist = run_dir / f"{gds.stem}_extracted.cir"
    if result.returncode != 0 or not netlist.is_file():
        raise ProbeError(f"exit {result.returncode}, see {log}")

    # Find the ports that carry vdd and vss
    # KLayout joins the labels of one net with '|' in the port list. The deck
    # writes no circuit at all for some broken layouts, which is reported as unchecked.
    header = [line.split() for line in netlist.read_text().splitlines()
              if line.upper().startswith(".SUBCKT")]
    if len(header) != 1 or header[0][1] != cell:
        raise ProbeError(f"no single .SUBCKT {cell} in {netlist}")
    ports = [set(port.split("|")) for port in header[0][2:]]
    vdd = [index for index, port in enumerate(ports) if "vdd" in port]
    vss = [index for index, port in enumerate(ports) if "vss" in port]
    if len(vdd) != 1 or len(vss) != 1:
        raise ProbeError(f"vdd or vss port missing in {netlist}: {header[0][2:]}")
    return vdd == vss


def trace_short(gds, cell):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    netlister = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    # Load the drawn layers
    activ, poly, contact, metal1, psd = (
        netlister.make_layer(layout.layer(number, 0), name)
        for number, name in ((1, "activ"), (5, "poly"), (6, "contact"), (8, "metal1"), (14, "psd"))
    )

    # Split diffusion at the gates and at the pSD edge
    diffusion = activ - poly
    pdiff, ndiff = diffusion & psd, diffusion - psd
    netlister.register(pdiff, "pdiff")
    netlister.register(ndiff, "ndiff")

    # Connect the conductors and trace
    for conductor in (metal1, contact, poly, pdiff, ndiff):
        netlister.connect(conductor)
    for lower in (metal1, poly, pdiff, ndiff):
        netlister.connect(contact, lower)
    netlister.extract_netlist()

    # Probe the nets under the supply labels
    nets = {}
    for shape in top.shapes(layout.layer(8, 25)).each():
        if shape.is_text() and shape.text_string in ("vdd", "vss"):
            net = netlister.probe_net(metal1, shape.text_dpos)
            if net is None:
                raise ProbeError(f"label {shape.text_string} is not on Metal1 in {gds}")
            nets.setdefault(shape.text_string, set()).add(net.cluster_id)
    if set(nets) != {"vdd", "vss"}:
        raise ProbeError(f"vdd or vss label missing in {gds}")
    return bool(nets["vdd"] & nets["vss"])


SHORT_CHECKS = (("extraction", extract_short), ("trace", trace_short))


def main():
    parser = argparse.ArgumentParser(description="Build c4m-flexcell cells and run the kit DRC on them.")
    parser.add_argument("--run-dir", type=Path, help="default build/probe/run-DATE-TIME")
    parser.add_argument(
        "--rails", default="0.22",
        help="comma-separated in-cell rail widths in um for the kit canvas (default 0.22)",
    )
    arguments = parser.parse_args()

    try:
        rails = [float(text) for text in arguments.rails.split(",")]
    except ValueError:
        parser.error(f"--rails is not a list of numbers: {arguments.rails}")
    if "PDK_ROOT" not in os.environ:
        print("PDK_ROOT is not set", flush=True)
        return 2
    run_dir = arguments.run_dir or ROOT / "build/probe" / time.strftime("run-%Y%m%d-%H%M%S")
    print(f"run folder {run_dir}", flush=True)
    print("packages " + ", ".join(f"{name} {version(name)}" for name in PACKAGES), flush=True)

    # Build the kit canvas cells and the IHP canvas control
    from c4m.flexcell import factory as fab
    from c4m.pdk import ihpsg13g2 as ihp
    kit_cells = (
        ("inv", lambda factory: factory.inv()),
        ("nand2", lambda factory: factory.nand(inputs=2)),
        ("nor4", lambda factory: factory.nor(inputs=4)),
        ("and4", lambda factory: factory.and_(inputs=4)),
    )
    control_cells = kit_cells[:1]
    builds = {}
    for rail in rails:
        name = f"kit-{rail:.2f}"
        builds[name] = build(name, kit_canvas(fab, ihp, rail), kit_cells, run_dir / name)
    builds["ihp"] = build("ihp", ihp.stdcellcanvas, control_cells, run_dir / "ihp")

    # Run DRC on every cell and the short check on the inverters
    rows, broken = [], any(failures for _, failures in builds.values())
    for canvas_name, (gds_files, failures) in builds.items():
        for label, reason in failures.items():
            rows.append((canvas_name, label, f"not built: {reason}", "not checked"))
        for cell, gds in gds_files.items():
            print(f"[{canvas_name}] {cell}: running DRC", flush=True)
            try:
                counts = run_drc(gds, cell)
                drc = ", ".join(f"{rule} {count}" for rule, count in counts.items()) or "none"
            except (ProbeError, subprocess.TimeoutExpired, ElementTree.ParseError) as error:
                drc, broken = f"DRC did not run: {error}", True
            print(f"[{canvas_name}] {cell}: failing rules: {drc}", flush=True)

            short = "not checked"
            if cell.startswith("inv"):
                answers = {}
                for method, check in SHORT_CHECKS:
                    print(f"[{canvas_name}] {cell}: short check by {method}", flush=True)
                    try:
                        answers[method] = "yes" if check(gds, cell) else "no"
                    except (ProbeError, subprocess.TimeoutExpired) as error:
                        answers[method] = "none"
                        print(f"[{canvas_name}] {cell}: {method} gave no answer ({error})", flush=True)
                    print(f"[{canvas_name}] {cell}: VDD-VSS short by {method}: {answers[method]}", flush=True)
                short = ", ".join(f"{method} {answer}" for method, answer in answers.items())
                if len(set(answers.values()) - {"none"}) != 1:
                    short, broken = f"undecided ({short})", True
            rows.append((canvas_name, cell, drc, short))

    # Print the summary
    print("\nsummary (kit-W is the kit canvas with W um of rail inside the cell,")
    print("extraction is the kit LVS deck with --net_only, trace follows Metal1, Cont, GatPoly and Activ)")
    print("| canvas | cell | failing rules (count) | VDD-VSS short |")
    print("|---|---|---|---|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    if broken:
        print("probe incomplete: a cell was not built or a check gave no answer", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
