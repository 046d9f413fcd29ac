"""Writes schematic_typ.lib from the characteriser's searches on the schematic, the Liberty files of the miss cases
by editing one value of it each, and the constraint bench's ngspice output on the schematic below schematic/ and
schematic_misses/, which tests/test_constraints.py reads back.

    python tests/cases/constraints/schematic.py SCRATCH_FOLDER
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import constraints  # noqa: E402
from kiln_sync.characterise import decks, measure, profiles, run  # noqa: E402

CELL = "ks_sync2r_1"
CORNER = decks.Corner("typ_1p20V_25C", "tt", 1.2, 25)
AXIS = ", ".join(f"{slew:g}" for slew in decks.CONSTRAINT_SLEWS)

# Liberty files of the miss cases: the table and entry changed, the new value (ns) or a change of it, and the one
# point that the bench runs on it
MISSES = {
    "setup_too_small": ("setup_rise", (0, 0), -0.2, None, "fast"),
    "setup_too_large": ("setup_rise", (0, 0), 1.5, None, "fast"),
    "clk_high_too_small": ("clk_high", (0,), 0.05, None, "fast"),
    "setup_fall_short": ("setup_fall", (3, 3), None, -0.010, "slow"),
    "removal_unraised": ("removal", None, None, "raise", "between"),
}

# tables of the schematic Liberty: the bench's case, the Liberty pin, arc and table
TABLES = {
    "setup_rise": ("D", "CLK", "setup_rising", "rise_constraint"),
    "setup_fall": ("D", "CLK", "setup_rising", "fall_constraint"),
    "hold_rise": ("D", "CLK", "hold_rising", "rise_constraint"),
    "hold_fall": ("D", "CLK", "hold_rising", "fall_constraint"),
    "recovery": ("RESET_B", "CLK", "recovery_rising", "rise_constraint"),
    "removal": ("RESET_B", "CLK", "removal_rising", "rise_constraint"),
    "clk_high": ("CLK", "CLK", "min_pulse_width", "rise_constraint"),
    "clk_low": ("CLK", "CLK", "min_pulse_width", "fall_constraint"),
    "reset_low": ("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint"),
}
PULSES = {"clk_high": ("clock_high_0", "clock_high_1"), "clk_low": ("clock_low_0", "clock_low_1"),
          "reset_low": ("reset_clock_low", "reset_clock_high")}


def prepared(folder):
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "typ.spice", folder / f"{CELL}.spice"
    header.write_text(decks.header(CORNER))
    netlist.write_text(re.sub(r"(?m)^M", "XM", (ROOT / "cells" / CELL / f"{CELL}.cdl").read_text()))
    (folder / ".spiceinit").write_text(decks.spiceinit())
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    os.environ["PDK"] = "ihp-sg13g2"
    return header, netlist


def searched(folder, header, netlist):
    """{table: 4 x 4 values or a row of 4 (ns)} and {table: shortfall at its first cell's centre (ns)} of the
    characteriser's searches."""
    planned = {search.name: decks.search_deck(search, CELL, CORNER, header, netlist)
               for search in profiles.of(CELL).searches}
    with ThreadPoolExecutor(run.workers()) as pool:
        texts = dict(zip(planned, pool.map(lambda name: run.simulate(planned[name][0], folder / name)[0], planned)))
    values = run.searched(planned, {name: measure.results(text) for name, text in texts.items()})
    tables, margins = {}, {}
    for name in TABLES:
        if name in PULSES:
            tables[name] = measure.worst_each(*(values[search] for search in PULSES[name]))
        else:
            tables[name], found = run.square(values[name])
            margins[name] = found["shortfall"]
    return tables, margins


def rows(values):
    values = values if isinstance(values[0], list) else [values]
    return ", \\\n".join('            "' + ", ".join(f"{value:.6g}" for value in row) + '"' for row in values)


def liberty(tables, note):
    lines = [f"/* {note} */", "library (kiln_sync_typ_1p20V_25C) {", "  delay_model : table_lookup;",
             '  time_unit : "1ns";', "  lu_table_template (CONSTRAINT_4x4) {",
             "    variable_1 : constrained_pin_transition;", "    variable_2 : related_pin_transition;",
             f'    index_1 ("{AXIS}");', f'    index_2 ("{AXIS}");', "  }", "  lu_table_template (mpw_CONSTRAINT_4) {",
             "    variable_1 : constrained_pin_transition;", f'    index_1 ("{AXIS}");', "  }", f"  cell ({CELL}) {{"]
    for pin in ("CLK", "D", "RESET_B"):
        lines.append(f"    pin ({pin}) {{")
        lines += ["      clock : true;"] if pin == "CLK" else []
        lines.append('      direction : "input";')
        arcs = {}
        for name, (owner, related, kind, table) in TABLES.items():
            if owner == pin and name in tables:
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
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


def changed(tables, margins, table, entry, value, change):
    edited = {name: [list(row) for row in values] if isinstance(values[0], list) else list(values)
              for name, values in tables.items()}
    if change == "raise":
        edited[table] = [[value - margins[table] for value in row] for row in edited[table]]
    elif len(entry) == 2:
        row, column = entry
        edited[table][row][column] = value if change is None else edited[table][row][column] + change
    else:
        edited[table][entry[0]] = value
    return edited


SIMULATE = constraints.simulate


def saving(folder):
    def simulate(text, place):
        output = SIMULATE(text, place)
        (folder / f"{Path(place).name}.out").write_text(output)
        return output

    return simulate


def main(scratch):
    scratch = Path(scratch).resolve()
    header, netlist = prepared(scratch)
    tables, margins = searched(scratch / "searches", header, netlist)
    generator = "tests/cases/constraints/schematic.py"
    (HERE / "schematic_typ.lib").write_text(liberty(tables, (
        f"constraint tables of the kiln_sync.characterise searches on the schematic netlist at typ_1p20V_25C, "
        f"written by {generator}")))
    without = {name: values for name, values in tables.items() if name != "removal"}
    (HERE / "missing_removal.lib").write_text(liberty(without, (
        f"schematic_typ.lib without its removal arc, written by {generator}")))
    for name, (table, entry, value, change, _) in MISSES.items():
        edited = changed(tables, margins, table, entry, value, change)
        (HERE / f"{name}.lib").write_text(liberty(edited, (
            f"schematic_typ.lib with one change to {table}, written by {generator}")))

    (HERE / "schematic").mkdir(exist_ok=True)
    constraints.simulate = saving(HERE / "schematic")
    points, misses, _ = constraints.measure(HERE / "schematic_typ.lib", header, netlist, CORNER.vdd, scratch / "all")
    print(f"schematic_typ.lib: {points} points, {misses} misses")
    for name, (table, _, _, _, label) in MISSES.items():
        folder = scratch / "misses" / name
        folder.mkdir(parents=True, exist_ok=True)
        constraints.simulate = saving(folder)
        result = constraints.measure(HERE / f"{name}.lib", header, netlist, CORNER.vdd, folder / "run",
                                     {(table, label)})
        (HERE / "schematic_misses" / f"{name}.out").write_text((folder / f"{table}.out").read_text())
        print(f"{name}.lib: {result[0]} points, {result[1]} misses")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
