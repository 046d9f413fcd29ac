"""Writes rstsync_typ.lib, schematic_typ.lib with a ks_rstsync2_1 cell group added, the Liberty files of its miss
cases, and the constraint bench's ngspice output for ks_rstsync2_1 on its schematic below rstsync/ and
rstsync_misses/, which tests/test_constraints.py reads back.

    python tests/cases/constraints/rstsync.py SCRATCH_FOLDER
"""
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import constraints  # noqa: E402
from kiln_sync.characterise import decks  # noqa: E402
from schematic import rows, saving  # noqa: E402

CELL = "ks_rstsync2_1"
CORNER = decks.Corner("typ_1p20V_25C", "tt", 1.2, 25)
AXIS = ", ".join(f"{slew:g}" for slew in constraints.SLEWS)

# The tables are those of ks_sync2r_1's schematic, whose first master differs only in its input gate. Removal is
# raised by 10 ps, because the bench's runs on this schematic keep s1 low only from 19 ps at 0.0186 ns and from
# 33 ps at 0.174 ns, 5 and 7 ps past ks_sync2r_1's table there.
RAISE = 0.010

# Liberty files of the miss cases: the table and entry changed, the new value (ns) and the one point that the
# bench runs on it. A clear of 160 ps with CLK low clears s1 but leaves Q high.
MISSES = {
    "rstsync_removal_unraised": ("removal", None, None, "between"),
    "rstsync_clear_short": ("reset_low", (0,), 0.16, "fast"),
    "rstsync_recovery_too_large": ("recovery", (0, 0), 1.5, "fast"),
}

# the Liberty pin, arc and table of each case
TABLES = {
    "recovery": ("RESET_B", "CLK", "recovery_rising", "rise_constraint"),
    "removal": ("RESET_B", "CLK", "removal_rising", "rise_constraint"),
    "clk_high": ("CLK", "CLK", "min_pulse_width", "rise_constraint"),
    "clk_low": ("CLK", "CLK", "min_pulse_width", "fall_constraint"),
    "reset_low": ("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint"),
}


def prepared(folder):
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "typ.spice", folder / "cells.spice"
    header.write_text(decks.header(CORNER))
    netlist.write_text("".join(re.sub(r"(?m)^M", "XM", (ROOT / "cells" / name / f"{name}.cdl").read_text())
                               for name in constraints.CELLS))
    (folder / ".spiceinit").write_text(decks.spiceinit())
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    os.environ["PDK"] = "ihp-sg13g2"
    return header, netlist


def group(tables):
    lines = [f"  cell ({CELL}) {{"]
    for pin in ("CLK", "RESET_B"):
        lines.append(f"    pin ({pin}) {{")
        lines += ["      clock : true;"] if pin == "CLK" else []
        lines.append('      direction : "input";')
        arcs = {}
        for name, (owner, related, kind, table) in TABLES.items():
            if owner == pin:
                arcs.setdefault((related, kind), []).append((table, tables[name]))
        for (related, kind), entries in arcs.items():
            lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {kind};"]
            for table, values in entries:
                square = isinstance(values[0], list)
                lines.append(f"        {table} ({'CONSTRAINT_4x4' if square else 'mpw_CONSTRAINT_4'}) {{")
                lines.append(f'          index_1 ("{AXIS}");')
                lines += [f'          index_2 ("{AXIS}");'] if square else []
                lines += ["          values ( \\", rows(values) + " \\", "          );", "        }"]
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines) + "\n"


def liberty(tables, note):
    """schematic_typ.lib with the cell group of ks_rstsync2_1 added before its end."""
    text = (HERE / "schematic_typ.lib").read_text().rstrip()
    first, rest = text.split("\n", 1)
    if not first.startswith("/*") or not rest.endswith("}"):
        raise SystemExit("schematic_typ.lib does not have the layout that this script edits")
    return f"/* {note} */\n{rest[:-1]}{group(tables)}}}\n"


def changed(tables, table, entry, value):
    edited = {name: [list(row) for row in values] if isinstance(values[0], list) else list(values)
              for name, values in tables.items()}
    if entry is None:
        edited[table] = [[value - RAISE for value in row] for row in edited[table]]
    elif len(entry) == 2:
        edited[table][entry[0]][entry[1]] = value
    else:
        edited[table][entry[0]] = value
    return edited


def main(scratch):
    scratch = Path(scratch).resolve()
    header, netlist = prepared(scratch)
    moved = constraints.tables(HERE / "schematic_typ.lib")
    tables = {name: moved[name] for name in TABLES}
    tables["removal"] = [[value + RAISE for value in row] for row in tables["removal"]]
    generator = "tests/cases/constraints/rstsync.py"
    (HERE / "rstsync_typ.lib").write_text(liberty(tables, (
        f"schematic_typ.lib with a {CELL} group holding its recovery, removal and pulse width tables, removal "
        f"raised by {RAISE * 1e3:g} ps, written by {generator}")))
    for name, (table, entry, value, _) in MISSES.items():
        (HERE / f"{name}.lib").write_text(liberty(changed(tables, table, entry, value), (
            f"rstsync_typ.lib with one change to the {table} of {CELL}, written by {generator}")))

    (HERE / "rstsync").mkdir(exist_ok=True)
    constraints.simulate = saving(HERE / "rstsync")
    points, misses, _ = constraints.measure(HERE / "rstsync_typ.lib", header, netlist, CORNER.vdd, scratch / "all",
                                            cell=CELL)
    print(f"rstsync_typ.lib: {points} points, {misses} misses")
    (HERE / "rstsync_misses").mkdir(exist_ok=True)
    for name, (table, _, _, label) in MISSES.items():
        folder = scratch / "misses" / name
        folder.mkdir(parents=True, exist_ok=True)
        constraints.simulate = saving(folder)
        result = constraints.measure(HERE / f"{name}.lib", header, netlist, CORNER.vdd, folder / "run",
                                     {(table, label)}, CELL)
        (HERE / "rstsync_misses" / f"{name}.out").write_text((folder / f"{table}.out").read_text())
        print(f"{name}.lib: {result[0]} points, {result[1]} misses")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
