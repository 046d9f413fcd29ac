import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as kdb
from c4m.flexcell import factory
from c4m.pdk.ihpsg13g2.pdkmaster import cktfab, gds_layers, layoutfab, tech
from pdkmaster.design import library
from pdkmaster.io.klayout.export import export2db

CANVAS = {
    "cell_height": 3.78, "cell_horplacement_grid": 0.48,
    "m1_vssrail_width": 0.44, "m1_vddrail_width": 0.44,
    "nmos_min_w": 0.42, "pmos_min_w": 0.42, "well_edge_height": 1.89,
}
CELLS = (("inv", True), ("dff", True), ("dffnr", False))
FALLBACK_PYTHON = "/opt/eda/bin/python3"
DRC_TIMEOUT = 900


def fail(message):
    print(f"flexcell_trial: {message}", file=sys.stderr)
    sys.exit(1)


def build_factory():
    primitives = tech.primitives
    canvas = factory.StdCellCanvas(
        tech=tech, nmos=primitives["sg13g2_lv_nmos"], pmos=primitives["sg13g2_lv_pmos"],
        **CANVAS,
    )
    lib = library.RoutingGaugeLibrary(
        name="FlexcellTrial", tech=tech, routinggauge=canvas.routinggauge,
    )
    return factory.StdCellFactory(
        lib=lib, cktfab=cktfab, layoutfab=layoutfab, canvas=canvas,
    )


def drc_python():
    candidates = [os.environ["PYTHON_EXE"]] if "PYTHON_EXE" in os.environ else ["python3", FALLBACK_PYTHON]
    for python in candidates:
        if shutil.which(python) is None:
            continue
        probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True)
        if probe.returncode == 0:
            return python
    fail(f"no Python with the klayout module among {', '.join(candidates)}")


def run_drc(run_drc_script, python, gds, run_dir, topcell):
    # a stale database from an earlier run must never be read as this run's
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    command = [
        python, str(run_drc_script), f"--path={gds}", f"--run_dir={run_dir}",
        "--no_density", "--mp=2",
    ]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=DRC_TIMEOUT)
    except subprocess.TimeoutExpired:
        fail(f"DRC of {gds} did not finish within {DRC_TIMEOUT} s")
    output = result.stdout + result.stderr
    (run_dir / "run_drc.out").write_text(output)

    # run_drc.py exits 1 both for violations and for its own errors, and a
    # table that crashes under --mp is only logged, so the log is checked too
    if result.returncode not in (0, 1):
        fail(f"run_drc.py exited {result.returncode} on {gds}, see {run_dir / 'run_drc.out'}")
    if "generated an exception" in output or "Traceback" in output:
        fail(f"a DRC table failed to run on {gds}, see {run_dir / 'run_drc.out'}")

    database = run_dir / f"{gds.stem}_{topcell}_full.lyrdb"
    if not database.is_file():
        fail(f"no result database {database}, see {run_dir / 'run_drc.out'}")
    rules = failed_rules(database)

    if bool(rules) != (result.returncode == 1):
        fail(f"run_drc.py exit {result.returncode} disagrees with {len(rules)} failed rules in {database}")
    return rules


def failed_rules(database):
    try:
        root = ElementTree.parse(database).getroot()
    except ElementTree.ParseError as error:
        fail(f"cannot parse {database}: {error}")
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        fail(f"{database} is not a KLayout report database")
    if len(categories) == 0:
        fail(f"{database} lists no rules, so the deck did not run")

    rules = set()
    for item in items.iter("item"):
        category = item.findtext("category")
        if not category:
            fail(f"{database} has an item without a rule name")
        rules.add(category.strip().strip("'"))
    return sorted(rules)


def micron(value, dbu):
    return f"{value * dbu:.3f}"


def tap_band(tap, width):
    # the band where the tap covers most of the width, so that source and
    # drain Activ reaching in under the rail is not counted as tap
    levels = sorted({point.y for polygon in tap.each() for point in polygon.each_point_hull()})
    best, band = -1, None
    for bottom, top in zip(levels, levels[1:]):
        strip = tap & kdb.Region(kdb.Box(0, bottom, width, top))
        covered = strip.area() // (top - bottom)
        if covered > best:
            best, band = covered, strip
        elif covered == best:
            band = (band + strip).merged()
    return band.bbox(), best == width


def row_band(gds, topcell, width, height):
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(topcell)
    dbu = layout.dbu
    width, height = round(width / dbu), round(height / dbu)

    def region(name):
        layer, datatype = gds_layers[name]
        return kdb.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()

    metal1 = region("Metal1")
    activ = region("Activ")
    lines = []
    for rail, edge in (("vss", 0), ("vdd", height)):
        touching = metal1.interacting(kdb.Region(kdb.Box(0, edge - 1, width, edge + 1)))
        if touching.is_empty():
            lines.append(f"  {rail} rail   none on the edge at y = {micron(edge, dbu)}")
            lines.append(f"  {rail} tap    none")
            continue
        box = touching.bbox()
        centred = box.bottom + box.top == 2 * edge
        lines.append(
            f"  {rail} rail   Metal1 x {micron(box.left, dbu)} to {micron(box.right, dbu)},"
            f" y {micron(box.bottom, dbu)} to {micron(box.top, dbu)},"
            f" centred on the edge {'yes' if centred else 'no'}"
        )

        tap = activ & kdb.Region(box)
        if tap.is_empty():
            lines.append(f"  {rail} tap    no Activ under the rail")
            continue
        band, full = tap_band(tap, width)
        lines.append(
            f"  {rail} tap    Activ x {micron(band.left, dbu)} to {micron(band.right, dbu)},"
            f" y {micron(band.bottom, dbu)} to {micron(band.top, dbu)},"
            f" full width {'yes' if full else 'no'}"
        )
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", nargs="?", default="build/flexcell_trial")
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # tools
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    run_drc_script = pdk_root / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    if not run_drc_script.is_file():
        fail(f"kit DRC not found at {run_drc_script}")
    if shutil.which("klayout") is None:
        fail("klayout is not on PATH, and run_drc.py calls it")
    python = drc_python()

    # cells
    cell_factory = build_factory()
    cells = []
    for method, required in CELLS:
        if not hasattr(cell_factory, method):
            if required:
                fail(f"this c4m-flexcell has no {method} cell")
            print(f"{method}_x1  not in this c4m-flexcell")
            continue
        cell = getattr(cell_factory, method)(drive=1)
        gds = out / f"{cell.name}.gds"
        export2db(cell, gds_layers=gds_layers, add_pin_label=True).write(str(gds))
        cells.append((cell, gds))

    print("canvas  " + ", ".join(f"{key} {value}" for key, value in CANVAS.items()))

    # drc, one cell after another
    for cell, gds in cells:
        bounds = cell.layout.boundary
        width, height = bounds.right - bounds.left, bounds.top - bounds.bottom
        rules = run_drc(run_drc_script, python, gds, out / "drc" / cell.name, cell.name)
        print(f"{cell.name}  {width:.2f} x {height:.2f} um")
        print(f"  failed     {', '.join(rules) if rules else 'none (clean)'}")
        for line in row_band(gds, cell.name, width, height):
            print(line)
        sys.stdout.flush()


if __name__ == "__main__":
    main()
