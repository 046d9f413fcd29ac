import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from conftest import bench, built
from kiln_sync.spice import BenchError
from test_clk_to_q import header, kit_models  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "constraints"
SCHEMATIC = ROOT / "cells" / "ks_sync2r_1" / "ks_sync2r_1.cdl"
RSTSYNC_SCHEMATIC = ROOT / "cells" / "ks_rstsync2_1" / "ks_rstsync2_1.cdl"
EXTRACTED = ROOT / "build" / "extracted" / "ks_sync2r_1.spice"
VDD = 1.2

clk_to_q = bench("clk_to_q")
constraints = bench("constraints")
results = clk_to_q.results

CASE = {case.name: case for case in constraints.CASES}
FAST = constraints.FAST

# the values of tests/cases/constraints/schematic_typ.lib, the characteriser's searches on the schematic
GOOD = {
    "setup_rise": [[0.196461, 0.0688013, -0.0092025, -0.080847], [0.325314, 0.197654, 0.11965, 0.0480058],
                  [0.40964, 0.281979, 0.203976, 0.133117], [0.49135, 0.364698, 0.286694, 0.214334]],
    "setup_fall": [[0.11831, 0.0555139, 0.0276437, 0.0104186], [0.272601, 0.2076, 0.17973, 0.160184],
                  [0.38764, 0.318593, 0.290723, 0.269337], [0.515375, 0.442663, 0.413077, 0.392914]],
    "hold_rise": [[-0.0685838, 0.0213543, 0.0762022, 0.12825], [-0.196111, -0.108085, -0.0520345, 1.299e-05],
                 [-0.277678, -0.19135, -0.135299, -0.0832517], [-0.35147, -0.269953, -0.213902, -0.161855]],
    "hold_fall": [[-0.0712959, -0.0217182, 0.00084602, 0.0181495], [-0.223843, -0.173377, -0.149582, -0.132278],
                 [-0.331005, -0.282117, -0.258322, -0.241018], [-0.451272, -0.403171, -0.380579, -0.363275]],
    "recovery": [[0.022864, -0.118682, -0.210985, -0.297645], [0.162966, 0.00807311, -0.0819912, -0.166212],
                [0.417782, 0.158408, 0.0528276, -0.0367221], [0.912729, 0.465023, 0.258989, 0.134538]],
    "removal": [[0.0138874, 0.154624, 0.245175, 0.325135], [-0.0844406, 0.0462954, 0.129847, 0.210807],
               [-0.149187, -0.0224506, 0.0581014, 0.136061], [-0.213641, -0.0879056, -0.00735362, 0.0686064]],
    "clk_high": [0.10378, 0.8607, 2.1051, 4.1791],
    "clk_low": [0.206095, 0.8607, 2.1051, 4.1791],
    "reset_low": [0.185762, 0.8607, 2.1051, 4.1791],
}
GOOD["recovery_clocked"] = GOOD["recovery"]

RSTSYNC_CASE = {case.name: case for case in constraints.RSTSYNC_CASES}

# the ks_rstsync2_1 tables of tests/cases/constraints/rstsync_typ.lib: those of GOOD with removal 10 ps later, both
# clear cases reading the one RESET_B pulse width
RSTSYNC_GOOD = {
    "recovery": GOOD["recovery"],
    "recovery_clocked": GOOD["recovery"],
    "removal": [[entry + 0.010 for entry in row] for row in GOOD["removal"]],
    "clk_high": GOOD["clk_high"],
    "clk_low": GOOD["clk_low"],
    "reset_low": GOOD["reset_low"],
    "reset_low_clk_high": GOOD["reset_low"],
}

# 0.174 ns between the first two grid points
SHARE = (0.174 - 0.0186) / (0.51636 - 0.0186)


def read(name):
    return (CASES / name).read_text()


def edited(text, **values):
    for name, value in values.items():
        text, count = re.subn(rf"^result {name} \S+$", f"result {name} {value}", text, flags=re.M)
        assert count == 1, name
    return text


def value(text, name):
    return float(re.search(rf"^result {name} (\S+)$", text, re.M)[1])


def changed(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def verdicts(log, case, **values):
    picked = {label: setting for label, setting in constraints.values(GOOD, CASE[case]).items()
              if f"result {label}_value_s1 " in log}
    return constraints.outcome(CASE[case], edited(log, **values), picked, VDD)


def rstsync_verdicts(log, case, **values):
    picked = {label: setting for label, setting in constraints.values(RSTSYNC_GOOD, RSTSYNC_CASE[case]).items()
              if f"result {label}_value_s1 " in log}
    return constraints.outcome(RSTSYNC_CASE[case], edited(log, **values), picked, VDD)


def corner(top_left, top_right, bottom_left, bottom_right):
    """A 4 x 4 table holding the given 2 x 2 around 0.174 ns and values far off elsewhere."""
    table = [[9.0] * 4 for _ in range(4)]
    table[0][:2], table[1][:2] = [top_left, top_right], [bottom_left, bottom_right]
    return table


# Liberty
def test_every_case_reads_its_own_table():
    assert constraints.tables(CASES / "schematic_typ.lib") == GOOD


@pytest.mark.parametrize("table", [
    [[0.1, 0.2, 0.3, 0.9], [0.4, 0.5, 0.6, 0.7], [0.2, 0.3, 0.4, 0.5], [0.8, 0.7, 0.6, 0.55]],
    [[0.55, 0.6, 0.7, 0.8], [0.5, 0.4, 0.3, 0.2], [0.7, 0.6, 0.5, 0.4], [0.9, 0.3, 0.2, 0.1]],
], ids=["rising", "falling"])
def test_grid_points_are_the_ends_of_the_diagonal(table):
    found = dict(GOOD, setup_fall=table)
    picked = constraints.values(found, CASE["setup_fall"])
    assert picked["fast"] == table[0][0] and picked["slow"] == table[3][3]
    assert constraints.values(found, CASE["setup_fall"], {("setup_fall", "slow")}) == {"slow": table[3][3]}


def test_pulse_points_are_the_ends_of_the_row():
    found = dict(GOOD, clk_high=[0.3, 0.9, 2.2, 4.5])
    picked = constraints.values(found, CASE["clk_high"])
    assert picked["fast"] == 0.3 and picked["slow"] == 4.5
    assert picked["between"] == pytest.approx(0.3 + 0.6 * SHARE)
    assert constraints.values(found, CASE["clk_high"], {("clk_high", "fast")}) == {"fast": 0.3}


# the four neighbours around 0.174 ns, rising and falling along each axis (pin slew down, CLK slew across)
@pytest.mark.parametrize("neighbours", [(0.1, 0.3, 0.5, 0.9), (0.3, 0.1, 0.9, 0.5), (0.5, 0.9, 0.1, 0.3),
                                        (0.9, 0.5, 0.3, 0.1)],
                         ids=["pin_rising_clk_rising", "pin_rising_clk_falling", "pin_falling_clk_rising",
                              "pin_falling_clk_falling"])
def test_between_point_is_bilinear(neighbours):
    top_left, top_right, bottom_left, bottom_right = neighbours
    expected = (top_left + (bottom_left - top_left) * SHARE + (top_right - top_left) * SHARE
                + (bottom_right - bottom_left - top_right + top_left) * SHARE**2)
    found = dict(GOOD, recovery=corner(*neighbours))
    assert constraints.values(found, CASE["recovery"])["between"] == pytest.approx(expected, abs=1e-12)

    # each grid point gives its own entry
    assert constraints.interpolated(corner(*neighbours), 0.0186, 0.0186) == top_left
    assert constraints.interpolated(corner(*neighbours), 0.51636, 0.0186) == pytest.approx(bottom_left)
    assert constraints.interpolated(corner(*neighbours), 0.0186, 0.51636) == pytest.approx(top_right)


@pytest.mark.parametrize("row", [[0.2, 0.8606, 2.105, 4.179], [0.95, 0.8606, 2.105, 4.179]], ids=["rising", "falling"])
def test_between_point_of_a_row_is_linear(row):
    assert constraints.interpolated(row, 0.174) == pytest.approx(row[0] + (row[1] - row[0]) * SHARE, abs=1e-12)


def test_between_point_of_the_recorded_table():
    # bilinear at 0.174 ns: setup_fall's 0.11831 and 0.0555139 at a 0.0186 ns D slew, 0.272601 and 0.2076 at
    # 0.51636 ns, rising along D's slew and falling along CLK's; removal's 0.0138874 and 0.154624, then -0.0844406
    # and 0.0462954, the other way round
    assert constraints.values(GOOD, CASE["setup_fall"])["between"] == pytest.approx(0.146659, abs=1e-6)
    assert constraints.values(GOOD, CASE["removal"])["between"] == pytest.approx(0.026152, abs=1e-6)


# OpenSTA's own checks at 0.174 ns on every input, the clock propagated so that its pulse width sees the slew
STA_SCRIPT = """read_liberty {liberty}
read_verilog {netlist}
link_design top
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.174 [all_inputs]
set_input_delay 0 -clock clk [get_ports {{d rb}}]
report_checks -path_delay max -rise_to [get_pins cell/D] -digits 6
report_checks -path_delay max -fall_to [get_pins cell/D] -digits 6
report_checks -path_delay min -rise_to [get_pins cell/D] -digits 6
report_checks -path_delay min -fall_to [get_pins cell/D] -digits 6
report_checks -path_delay max -rise_to [get_pins cell/RESET_B] -digits 6
report_checks -path_delay min -rise_to [get_pins cell/RESET_B] -digits 6
report_check_types -min_pulse_width -verbose -digits 6
"""


def test_between_point_as_opensta_reads_it(tmp_path):
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (clk, d, rb);\n  input clk, d, rb;\n"
                       "  ks_sync2r_1 cell (.CLK(clk), .D(d), .RESET_B(rb));\nendmodule\n")
    script = tmp_path / "checks.tcl"
    script.write_text(STA_SCRIPT.format(liberty=CASES / "schematic_typ.lib", netlist=netlist))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0 and "warning" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr

    # setup and recovery come off the required time, hold and removal add to it
    checks = [float(number) for number in re.findall(r"^\s*(-?[\d.]+)\s+-?[\d.]+\s+library \w+ time$",
                                                     done.stdout, re.M)]
    width = float(re.search(r"^\s*([\d.]+)\s+required pulse width \(low\)$", done.stdout, re.M)[1])
    between = {name: constraints.values(GOOD, case)["between"] for name, case in CASE.items() if not case.clocked}
    expected = [-between["setup_rise"], -between["setup_fall"], between["hold_rise"], between["hold_fall"],
                -between["recovery"], between["removal"]]
    assert checks == pytest.approx(expected, abs=2e-6)
    assert width == pytest.approx(between["clk_low"], abs=2e-6)


def test_missing_table_raises():
    with pytest.raises(BenchError, match="removal_rising"):
        constraints.tables(CASES / "missing_removal.lib")


@pytest.mark.parametrize("start, end, message", [
    ("      timing () {\n        related_pin : \"CLK\";\n        timing_type : min_pulse_width;", "    pin (D)",
     "min_pulse_width arcs of CLK"),
    ("      timing () {\n        related_pin : \"RESET_B\";\n        timing_type : min_pulse_width;", "  }\n}",
     "min_pulse_width arcs of RESET_B"),
], ids=["clk", "reset"])
def test_missing_pulse_width_raises(tmp_path, start, end, message):
    text = read("schematic_typ.lib")
    first = text.index(start)
    path = tmp_path / "kiln_sync_typ_1p20V_25C.lib"
    path.write_text(text[:first] + "    }\n" + text[text.index(end, first):])
    with pytest.raises(BenchError, match=message):
        constraints.tables(path)


AXIS = '("0.0186, 0.51636, 1.263, 2.5074")'
SETUP_ROWS = ['"0.196461, 0.0688013, -0.0092025, -0.080847"', '"0.325314, 0.197654, 0.11965, 0.0480058"',
              '"0.40964, 0.281979, 0.203976, 0.133117"', '"0.49135, 0.364698, 0.286694, 0.214334"']


def values_group(rows, end=");"):
    return "values ( \\\n" + ", \\\n".join(f"            {row}" for row in rows) + f" \\\n          {end}"


SETUP_RISE = values_group(SETUP_ROWS)
TEMPLATE = "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;"
CLK_HIGH = values_group(['"0.10378, 0.8607, 2.1051, 4.1791"'])
RESET_LOW = '"0.185762, 0.8607, 2.1051, 4.1791"'
PULSE_TEMPLATE = "variable_1 : constrained_pin_transition;\n    index_1"


@pytest.mark.parametrize("old, new", [
    ("fall_constraint (CONSTRAINT_4x4) {\n          index_1", "fall_power (CONSTRAINT_4x4) {\n          index_1"),
    ("cell (ks_sync2r_1)", "cell (ks_sync3r_1)"),
    ('timing_type : hold_rising;', 'timing_type : setup_rising;'),
    ('"CLK";\n        timing_type : recovery_rising;', '"D";\n        timing_type : recovery_rising;'),
    (TEMPLATE, "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;"),
    ("lu_table_template (CONSTRAINT_4x4)", "lu_table_template (CONSTRAINT_2x2)"),
    (f"index_2 {AXIS};\n          {SETUP_RISE}", f'index_2 ("0.0186, 0.51636, 1.263, 2.6");\n          {SETUP_RISE}'),
    (f"index_1 {AXIS};\n          index_2 {AXIS};\n          {SETUP_RISE}",
     f'index_1 ("0.0186, 1.263");\n          index_2 {AXIS};\n          {SETUP_RISE}'),
    (SETUP_RISE, values_group(['"0.1965, 0.0686"', '"0.3252, 0.1981"'])),
    (SETUP_RISE, values_group([row.replace('"', ', 0.5"').replace(', 0.5"', '"', 1) for row in SETUP_ROWS])),
    (SETUP_RISE, values_group(SETUP_ROWS[:3])),
    (SETUP_RISE, SETUP_RISE.replace("0.197654", "nan")),
    (SETUP_RISE, ""),
    (SETUP_RISE, values_group(SETUP_ROWS, end=";")),
    ('time_unit : "1ns";', 'time_unit : "1ps";'),
    ("rise_constraint (mpw_CONSTRAINT_4)", "rise_power (mpw_CONSTRAINT_4)"),
    ('"CLK";\n        timing_type : min_pulse_width;', '"D";\n        timing_type : min_pulse_width;'),
    ('"RESET_B";\n        timing_type : min_pulse_width;', '"CLK";\n        timing_type : min_pulse_width;'),
    (PULSE_TEMPLATE, "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n    index_1"),
    (PULSE_TEMPLATE, "variable_1 : related_pin_transition;\n    index_1"),
    (f"index_1 {AXIS};\n          {CLK_HIGH}", f'index_1 ("0.0186, 0.51636, 1.263");\n          {CLK_HIGH}'),
    (CLK_HIGH, values_group(['"0.10378, 0.8607, 2.1051, 4.1791"'] * 2)),
    (CLK_HIGH, values_group(['"0.10378, 0.8607, 2.1051"'])),
    (CLK_HIGH, values_group(['"0.10378, 0.8607, 2.1051, inf"'])),
    (CLK_HIGH, values_group(['"0, 0.8607, 2.1051, 4.1791"'])),
    (CLK_HIGH, values_group(['"-0.10378, 0.8607, 2.1051, 4.1791"'])),
    (CLK_HIGH, values_group(['"0.10378, 0.8607, 2.1051, 4.1789"'])),
    (RESET_LOW, '"0.0309, 0.8607, 2.1051, 4.1791"'),
    (RESET_LOW, '"0.185762, 0.8605, 2.1051, 4.1791"'),
], ids=["no_fall_table", "no_cell", "two_setup_arcs", "not_clk", "swapped_template", "no_template", "other_axis",
        "two_slews", "two_by_two", "five_columns", "three_rows", "nan", "no_values", "garbled", "picoseconds",
        "no_pulse_rise", "pulse_of_d", "reset_pulse_by_clk", "pulse_by_clk_slew", "pulse_by_related_pin",
        "pulse_other_axis", "pulse_two_rows", "pulse_three_columns", "pulse_infinite", "pulse_zero",
        "pulse_negative", "pulse_under_its_ramp", "reset_under_its_fast_ramp", "reset_under_its_ramp"])
def test_bad_liberty_raises(tmp_path, old, new):
    path = tmp_path / "kiln_sync_typ_1p20V_25C.lib"
    path.write_text(changed(read("schematic_typ.lib"), old, new))
    with pytest.raises(BenchError):
        constraints.tables(path)


def test_pulse_of_exactly_one_ramp_is_read(tmp_path):
    path = tmp_path / "kiln_sync_typ_1p20V_25C.lib"
    path.write_text(changed(read("schematic_typ.lib"), RESET_LOW, '"0.031, 0.8606, 2.105, 4.179"'))
    assert constraints.tables(path)["reset_low"] == [0.031, 0.8606, 2.105, 4.179]


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(BenchError, match="no Liberty file"):
        constraints.tables(tmp_path / "kiln_sync_typ_1p20V_25C.lib")


def signoff_environment(monkeypatch, folder, liberty, netlist, header_file):
    (folder / "lib").mkdir(parents=True)
    shutil.copy(liberty, folder / "lib" / "kiln_sync_typ_1p20V_25C.lib")
    monkeypatch.setattr(constraints, "ROOT", folder)
    for name, setting in (("CORNER", "typ_1p20V_25C"), ("VDD", str(VDD)), ("HEADER", str(header_file)),
                          ("NETLIST", str(netlist)), ("DIR", str(folder / "run"))):
        monkeypatch.setenv(f"SIGNOFF_{name}", setting)


def test_main_fails_on_a_missing_table(monkeypatch, capsys, tmp_path):
    signoff_environment(monkeypatch, tmp_path, CASES / "missing_removal.lib", SCHEMATIC, tmp_path / "header.spice")
    assert constraints.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "removal_rising" in captured.err
    assert not (tmp_path / "run").exists()


def test_command_without_signoff():
    environment = {name: setting for name, setting in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "benches/constraints.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and done.stdout == ""
    assert "not set" in done.stderr and "Traceback" not in done.stderr


# runs and waveforms
@pytest.mark.parametrize("setting, short, far", [(0.2, 0.14, 1.2), (-0.2, -0.26, 0.8), (0.0, 0.0, 1.0)])
def test_offsets(setting, short, far):
    assert constraints.offsets(setting) == pytest.approx({"value": setting, "short": short, "far": far})


@pytest.mark.parametrize("setting", [-8.01, 8.01])
def test_value_beyond_reach_raises(setting):
    with pytest.raises(BenchError, match="beyond"):
        constraints.offsets(setting)


def test_slowest_ramp_within_reach():
    assert constraints.runs(CASE["clk_high"], 4.179, 2.5074) == {"value": 4.179}
    assert constraints.runs(CASE["clk_low"], constraints.LIMIT, 2.5074) == \
        pytest.approx({"value": 8.0, "short": 5.6, "far": 9.0})


@pytest.mark.parametrize("name", ["clk_high", "clk_low", "reset_low"])
@pytest.mark.parametrize("slew", constraints.SLEWS + (0.174,))
def test_pulse_narrower_than_its_ramp_is_refused(name, slew):
    length = round(slew / 0.6, 4)
    with pytest.raises(BenchError, match="narrower than one full ramp"):
        constraints.runs(CASE[name], length - 0.0001, slew)
    with pytest.raises(BenchError, match="narrower"):
        constraints.pulse(1.0, length - 0.0001, length, VDD)
    assert constraints.runs(CASE[name], length, slew) == {"value": length}


# the run 30 % short is made only where it reaches both rails: 0.7 of the value at least one full ramp
@pytest.mark.parametrize("name", ["clk_high", "clk_low", "reset_low"])
@pytest.mark.parametrize("slew", constraints.SLEWS + (0.174,))
def test_short_run_only_where_it_reaches_both_rails(name, slew):
    length = slew / 0.6
    assert list(constraints.runs(CASE[name], length / 0.7 + 0.0002, slew)) == ["value", "short", "far"]
    assert list(constraints.runs(CASE[name], length / 0.7 - 0.0002, slew)) == ["value"]


# nor where the width leans on an entry of one full ramp, which the characteriser gives where the cell takes less
@pytest.mark.parametrize("name", ["clk_high", "clk_low", "reset_low"])
def test_short_run_not_where_the_width_leans_on_a_full_ramp(name):
    assert list(constraints.runs(CASE[name], 0.6, 0.174, True)) == ["value"]
    assert list(constraints.runs(CASE[name], 0.6, 0.174, False)) == ["value", "short", "far"]


@pytest.mark.parametrize("above, leans", [(0.0001, True), (0.0002, False)])
@pytest.mark.parametrize("slew", [0.174, 2.5074])
def test_width_leans_on_a_full_ramp_within_a_tenth_of_a_ps(above, leans, slew):
    ramps = [round(value / 0.6, 4) for value in constraints.SLEWS]
    row = [ramps[0] + 0.1] + [ramp + above for ramp in ramps[1:]]
    assert constraints.floored(row, slew) is leans


def test_width_at_a_grid_point_leans_on_that_entry_alone():
    ramps = [round(value / 0.6, 4) for value in constraints.SLEWS]
    row = [ramps[0] + 0.1, ramps[1], ramps[2] + 0.5, ramps[3]]
    assert constraints.floored(row, 0.0186) is False
    assert constraints.floored(row, 1.263) is False
    assert constraints.floored(row, 0.51636) is True
    assert constraints.floored(row, 2.5074) is True


def test_short_runs_of_the_recorded_pulses():
    made = {(name, label): list(constraints.runs(CASE[name], setting, constraints.POINTS[label][0]))
            for name in ("clk_high", "clk_low", "reset_low")
            for label, setting in constraints.values(GOOD, CASE[name]).items()}
    assert [key for key, runs in made.items() if len(runs) == 3] == \
        [("clk_high", "fast"), ("clk_low", "fast"), ("reset_low", "fast")]
    assert all(runs == ["value"] for key, runs in made.items() if key[1] != "fast")


def ramps(corners):
    """(start, end, rising) of every ramp of a PWL source's corners."""
    found = []
    for (start, low), (end, high) in zip(corners, corners[1:]):
        if low != high:
            found.append((start, end, high > low))
    return found


def parsed(deck):
    """{run: {source: corners (ns)}} and {run: [meas lines]} of a deck, in the order of its runs."""
    sources, lines, current = {}, {}, {}
    for line in deck.splitlines():
        if match := re.match(r"alter @v(\w+)\[pwl\] = \[ (.*) \]", line):
            numbers = [float(x.removesuffix("e-9")) for x in match[2].split()]
            current[match[1]] = list(zip(numbers[::2], numbers[1::2]))
        elif line.startswith("tran"):
            run = f"run{len(sources)}"
            sources[run], lines[run], current = current, [], {}
        elif line.startswith("meas"):
            lines[f"run{len(sources) - 1}"].append(line)
    return sources, lines


def reads(measured):
    """{reading: time (ns)} of a run's find lines."""
    return {re.search(r"meas tran (\w+) ", line)[1].split("_")[-1]: float(re.search(r"at=([\d.]+)n", line)[1])
            for line in measured if " at=" in line and "find" in line}


@pytest.mark.parametrize("label", constraints.POINTS)
@pytest.mark.parametrize("case", [case for case in constraints.CASES + constraints.RSTSYNC_CASES
                                  if not case.pulse and not case.clocked],
                         ids=lambda case: f"{case.cell}-{case.name}")
@pytest.mark.parametrize("setting", [0.3, -0.3])
def test_edges_sit_at_their_offsets(case, label, setting):
    name = case.name
    pin_slew, clock_slew = constraints.POINTS[label]
    runs = constraints.runs(case, setting, pin_slew)
    deck = constraints.deck(case, {label: (pin_slew, clock_slew, runs)}, VDD, "header.spice", "netlist.spice")
    sources, lines = parsed(deck)
    assert len(sources) == len(runs) == (2 if name == "removal" else 3)
    assert all(line.endswith(f"n 0 {constraints.STEP}p") for line in deck.splitlines() if line.startswith("tran"))

    for (run, offset), (source, measured) in zip(runs.items(), zip(sources.values(), lines.values())):
        every = [time for corners in source.values() for time, _ in corners]
        assert all(abs(time * 1e4 - round(time * 1e4)) < 1e-6 for time in every)

        # E1 at the point's CLK slew, the loading edges, CLK's fall after E1 and the last edge fast
        clock = ramps(source["clk"])
        rising = [(start + end) / 2 for start, end, up in clock if up]
        assert len(rising) == case.loads + 2
        edge, last = rising[-2:]
        lengths = [end - start for start, end, _ in clock]
        assert lengths.pop(-3) == pytest.approx(clock_slew / 0.6)
        assert lengths == pytest.approx([FAST] * len(lengths))
        fall, second = clock[-2:]
        assert fall[0] >= clock[-3][1] + constraints.HIGH - 1e-9 and second[0] >= fall[1] + constraints.LOW - 1e-9

        moved = ramps(source["rb" if case.pin == "RESET_B" else "d"])
        start, end, up = moved[-1]
        assert up == case.rising and end - start == pytest.approx(pin_slew / 0.6)
        assert (start + end) / 2 - edge == pytest.approx(-offset if case.before else offset, abs=1e-4)

        # what comes before E1 has settled by the edge: the reset, the loading edge and its CLK fall, D's turn
        earlier = [ramp for ramp in ramps(source["rb"]) + ramps(source.get("d", [])) + clock
                   if ramp != moved[-1] and ramp[1] <= edge - clock_slew / 1.2]
        assert len(earlier) == (case.pin == "D") + case.turn + 2 * case.loads
        assert all(ramp[1] - ramp[0] == pytest.approx(FAST) for ramp in earlier)
        assert all(ramp[1] + constraints.SETTLE <= start + 1e-9 for ramp in earlier)

        found = reads(measured)
        assert found["start"] < edge - clock_slew / 1.2 and edge < found["s1"] < last - FAST / 2
        assert found["q"] > last + FAST / 2


@pytest.mark.parametrize("name", ["setup_fall", "hold_rise"])
def test_edge_one_fits_the_earliest_run_in_either_order(name):
    case = CASE[name]
    shifts = {"early": -1.3, "late": 0.4}
    forward = constraints.waveforms(case, 2.5074, 0.0186, shifts, VDD)
    backward = constraints.waveforms(case, 2.5074, 0.0186, dict(reversed(shifts.items())), VDD)
    assert forward[1] == backward[1]
    assert forward[0]["early"] == backward[0]["early"]
    start = ramps(forward[0]["early"]["d"])[-1][0]
    clock = ramps(forward[0]["early"]["clk"])
    assert start >= max(end for _, end, _ in clock if end < forward[1]["edge"]) + constraints.SETTLE


def test_no_step_lands_near_a_corner():
    # in units of 5e-18 s: corners on a 0.1 ps grid, a restart of 0.1 + 0.2 + 0.4 + 0.8 steps
    step = round(constraints.STEP * 2e5)
    assert step == pytest.approx(constraints.STEP * 2e5, abs=1e-6)
    gaps = numpy.arange(1, 199900, dtype=numpy.int64) * 20000
    for restart in (0, 3 * step // 2):
        remainder = (gaps - restart) % step
        assert numpy.minimum(remainder, step - remainder).min() >= 1

    # no gap between corners reaches 19.99 ns, even at the largest values and slews
    for case in constraints.CASES + constraints.RSTSYNC_CASES:
        limits = (constraints.LIMIT, -constraints.LIMIT)
        if case.pulse:
            limits = (constraints.LIMIT, 2.5074 / 0.6)
        elif case.clocked:
            limits = (5.7, -8.4)
        for limit in limits:
            runs = constraints.runs(case, limit, 2.5074)
            shifts = {name: -offset if case.before else offset for name, offset in runs.items()}
            sources, times = constraints.waveforms(case, 2.5074, 2.5074, shifts, VDD)
            for source in sources.values():
                corners = sorted({time for points in source.values() for time, _ in points} | {times["stop"]})
                assert max(later - earlier for earlier, later in zip(corners, corners[1:])) < 19.99


def crossings(corners, threshold):
    """(time, rising) of every pass of a PWL source through a level."""
    found = []
    for (start, low), (end, high) in zip(corners, corners[1:]):
        if min(low, high) < threshold < max(low, high):
            found.append((start + (threshold - low) * (end - start) / (high - low), high > low))
    return found


def on_grid(corners):
    times = [time for time, _ in corners]
    return all(abs(time * 1e4 - round(time * 1e4)) < 1e-6 for time in times) and times == sorted(set(times))


@pytest.mark.parametrize("high", [True, False])
def test_wide_pulse_reaches_the_rail(high):
    length = 0.0186 / 0.6
    corners = constraints.pulse(0.631, 0.1492, length, VDD, high)
    expected = [(0.631 - length / 2, 0), (0.631 + length / 2, VDD),
                (0.7802 - length / 2, VDD), (0.7802 + length / 2, 0)]
    if not high:
        expected = [(time, VDD - level) for time, level in expected]
    assert [number for corner in corners for number in corner] == \
        pytest.approx([number for corner in expected for number in corner])


@pytest.mark.parametrize("slew", constraints.SLEWS + (0.174,))
def test_pulse_as_wide_as_its_ramps_peaks_once(slew):
    length = round(slew / 0.6, 4)
    corners = constraints.pulse(3.0, length, length, VDD)
    expected = [(3.0 - length / 2, 0), (3.0 + length / 2, VDD), (3.0 + 1.5 * length, 0)]
    assert on_grid(corners)
    assert [number for corner in corners for number in corner] == \
        pytest.approx([number for corner in expected for number in corner])


def pulse_runs(name, label):
    case = CASE[name]
    slew = constraints.POINTS[label][0]
    runs = constraints.runs(case, constraints.values(GOOD, case)[label], slew)
    deck = constraints.deck(case, {label: (slew, slew, runs)}, VDD, "header.spice", "netlist.spice")
    sources, lines = parsed(deck)
    assert len(sources) == len(runs) == (3 if label == "fast" else 1)
    return case, slew / 0.6, runs, sources, lines


@pytest.mark.parametrize("label", constraints.POINTS)
def test_high_pulse_runs(label):
    case, length, runs, sources, lines = pulse_runs("clk_high", label)
    edges = set()
    for (run, width), (source, measured) in zip(runs.items(), zip(sources.values(), lines.values())):
        assert source["d"] == [(0, VDD)]
        reset = ramps(source["rb"])
        assert len(reset) == 1 and reset[0][2]
        clock = source["clk"]
        assert on_grid(clock) and clock[0] == (0, 0)

        # E1's rise and the pulse's fall 50 % points at the point's slew, then the last edge, fast
        passes = crossings(clock, VDD / 2)
        assert [rising for _, rising in passes] == [True, False, True]
        edge, fall, last = (time for time, _ in passes)
        assert fall - edge == pytest.approx(width, abs=1e-4)
        edges.add((round(edge, 4), round(last, 4)))
        assert [end - start for start, end, _ in ramps(clock)] == pytest.approx([length, length, FAST])
        assert reset[0][1] + constraints.SETTLE <= clock[1][0] + 1e-9

        found = reads(measured)
        assert found["start"] < edge - length / 2
        assert fall + length / 2 + constraints.LOW - constraints.EARLY - 1e-9 <= found["s1"] < last - FAST / 2
        assert found["q"] > last + FAST / 2

    # E1 and the last edge the same in every run, the low phase after the widest pulse as long as the other cases'
    assert len(edges) == 1
    (edge, last), = edges
    assert last - edge == pytest.approx(max(runs.values()) + length / 2 + constraints.LOW + FAST / 2, abs=1e-4)


@pytest.mark.parametrize("label", constraints.POINTS)
def test_low_pulse_runs(label):
    case, length, runs, sources, lines = pulse_runs("clk_low", label)
    edges = set()
    for (run, width), (source, measured) in zip(runs.items(), zip(sources.values(), lines.values())):
        clock = source["clk"]
        assert on_grid(clock) and clock[0] == (0, 0)
        assert ramps(source["rb"])[0][2] and len(ramps(source["rb"])) == 1

        # E0 loads D = 0 and D rises while CLK is high; CLK falls once, for the pulse, before E1
        passes = crossings(clock, VDD / 2)
        assert [rising for _, rising in passes] == [True, False, True, False, True]
        loading, fall, edge, after, last = (time for time, _ in passes)
        assert edge - fall == pytest.approx(width, abs=1e-4)
        edges.add((round(edge, 4), round(last, 4)))
        assert [end - start for start, end, _ in ramps(clock)] == pytest.approx([FAST, length, length, FAST, FAST])
        (turn_start, turn_end, up), = ramps(source["d"])
        assert source["d"][0] == (0, 0) and up
        assert turn_start >= loading + FAST / 2 + constraints.SETTLE - 1e-9
        assert turn_end + constraints.SETTLE <= fall - length / 2 + 1e-9

        found = reads(measured)
        assert fall - length / 2 < found["start"] < edge - length / 2
        assert after + FAST / 2 + constraints.LOW - constraints.EARLY - 1e-9 <= found["s1"] < last - FAST / 2
        assert found["q"] > last + FAST / 2
    assert len(edges) == 1


@pytest.mark.parametrize("label", constraints.POINTS)
def test_reset_pulse_runs(label):
    case, length, runs, sources, lines = pulse_runs("reset_low", label)
    edges = set()
    for (run, width), (source, measured) in zip(runs.items(), zip(sources.values(), lines.values())):
        reset = source["rb"]
        assert on_grid(reset) and reset[0] == (0, 0)

        # two clocked edges load s1 = Q = 1, D falls after the second, then the clear pulse with CLK low
        passes = crossings(reset, VDD / 2)
        assert [rising for _, rising in passes] == [True, False, True]
        release, edge, end = (time for time, _ in passes)
        assert end - edge == pytest.approx(width, abs=1e-4)
        assert [finish - start for start, finish, _ in ramps(reset)] == pytest.approx([FAST, length, length])
        clock = crossings(source["clk"], VDD / 2)
        assert [rising for _, rising in clock] == [True, False, True, False, True]
        *loading, last = (time for time, _ in clock)
        (turn_start, turn_end, up), = ramps(source["d"])
        assert source["d"][0] == (0, VDD) and not up
        assert loading[2] + FAST / 2 + constraints.SETTLE <= turn_start + 1e-9
        assert max(loading[3] + FAST / 2, turn_end) + constraints.SETTLE <= edge - length / 2 + 1e-9
        assert last - FAST / 2 >= end + length / 2 + constraints.LOW - 1e-9
        edges.add((round(edge, 4), round(last, 4)))

        # s1 and Q before the pulse and before the last edge, Q again after it
        found = reads(measured)
        assert found["start"] == found["qstart"] < edge - length / 2
        assert end + length / 2 < found["s1"] == found["qmid"] < last - FAST / 2
        assert found["q"] > last + FAST / 2
    assert len(edges) == 1


# log parsing
def test_recorded_points():
    for case in ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "reset_low"):
        found = verdicts(read(f"schematic/{case}.out"), case)
        assert [miss for miss, _ in found.values()] == [False, False, False], found

    # On the schematic, removal at 0.0186 ns is 6 ps, and the table's 6 ps raise at the centre of its first
    # cell leaves the run 30 % short working. The extracted cell's entry, 73 ps, does not show this.
    found = verdicts(read("schematic/removal.out"), "removal")
    assert [miss for miss, _ in found.values()] == [True, False, False]
    assert "value 0.0139 ns: miss (not disturbed 30 % short)" in found["fast"][1]
    miss, line = verdicts(read("schematic_misses/setup_too_small.out"), "setup_rise")["fast"]
    assert miss and "not right at the value" in line
    miss, line = verdicts(read("schematic_misses/setup_too_large.out"), "setup_rise")["fast"]
    assert miss and "not disturbed" in line


@pytest.mark.parametrize("log, case, name, level, miss", [
    ("setup_rise", "setup_rise", "fast_value_s1", 1.0801, False),
    ("setup_rise", "setup_rise", "fast_value_s1", 1.0799, True),
    ("setup_rise", "setup_rise", "between_value_q", 1.0801, False),
    ("setup_rise", "setup_rise", "between_value_q", 1.0799, True),
    ("setup_rise", "setup_rise", "slow_value_q", 1.0799, True),
    ("hold_rise", "hold_rise", "fast_value_s1", 0.1199, False),
    ("hold_rise", "hold_rise", "fast_value_s1", 0.1201, True),
    ("hold_rise", "hold_rise", "slow_value_q", 0.1199, False),
    ("hold_rise", "hold_rise", "slow_value_q", 0.1201, True),
    ("removal", "removal", "slow_value_s1", 0.1199, False),
    ("removal", "removal", "slow_value_s1", 0.1201, True),
    ("reset_low", "reset_low", "fast_value_qmid", 0.1199, False),
    ("reset_low", "reset_low", "fast_value_qmid", 0.1201, True),
    ("reset_low", "reset_low", "slow_value_qmid", 0.1201, True),
    ("reset_low", "reset_low", "between_value_q", 0.1201, True),
])
def test_right_within_a_tenth_of_the_rail(log, case, name, level, miss):
    label = name.split("_")[0]
    assert verdicts(read(f"schematic/{log}.out"), case, **{name: level})[label][0] is miss


@pytest.mark.parametrize("level, miss", [(1.0799, False), (1.0801, True)])
def test_short_run_right_within_a_tenth_of_the_rail(level, miss):
    # the delay is no later than 1 ns further, so only the level disturbs
    log = read("schematic/setup_rise.out")
    far = value(log, "fast_far_delay")
    assert verdicts(log, "setup_rise", fast_short_s1=level, fast_short_delay=far)["fast"][0] is miss


@pytest.mark.parametrize("label", ["fast", "between", "slow"])
@pytest.mark.parametrize("ratio, miss", [(1.0101, False), (1.0099, True), (0.95, True)])
def test_push_out_beyond_one_percent(label, ratio, miss):
    log = read("schematic/setup_rise.out")
    far = value(log, f"{label}_far_delay")
    found = verdicts(log, "setup_rise", **{f"{label}_short_s1": VDD, f"{label}_short_delay": f"{far * ratio:.6e}"})
    assert found[label][0] is miss


def test_push_out_compares_short_with_far_in_that_order():
    log = read("schematic/hold_rise.out")
    short, far = value(log, "fast_short_delay"), value(log, "fast_far_delay")
    assert short > 1.01 * far and verdicts(log, "hold_rise")["fast"][0] is False
    assert verdicts(log, "hold_rise", fast_short_delay=far, fast_far_delay=short)["fast"][0] is True


@pytest.mark.parametrize("peak, miss", [(0.1201, False), (0.1199, True)])
def test_removal_peak_above_a_tenth_of_vdd(peak, miss):
    found = verdicts(read("schematic/removal.out"), "removal", slow_short_s1=0.0, slow_short_peak=peak)
    assert found["slow"][0] is miss


@pytest.mark.parametrize("name, lines", [
    ("fast_value_s1", "result fast_value_s1 1.19941E-"),
    ("fast_value_s1", "result fast_value_s1"),
    ("fast_value_s1", "result fast_value_s1 1.19941 V"),
    ("fast_value_s1", "result fast_value_s1 nan"),
    ("between_short_delay", ""),
    ("slow_far_q", "result slow_far_q 1.2\nresult slow_far_q 1.2"),
    ("fast_far_delay", "Error: measure  fast_far_delay  trig(TARG) : out of interval\nresult fast_far_delay 1e-10"),
    ("fast_far_delay", "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09\nresult fast_far_delay 1e-10"),
], ids=["cut", "no_value", "trailing", "nan", "missing", "twice", "failed_measure", "timestep"])
def test_bad_log_raises(name, lines):
    replacement = lines + "\n" if lines else ""
    log, count = re.subn(rf"^result {name} \S+\n", replacement, read("schematic/setup_rise.out"), flags=re.M)
    assert count == 1
    with pytest.raises(BenchError):
        verdicts(log, "setup_rise")


def test_recorded_pulse_points():
    for case in ("clk_high", "clk_low", "reset_low"):
        found = verdicts(read(f"schematic/{case}.out"), case)
        assert [miss for miss, _ in found.values()] == [False, False, False], found
        for label in ("between", "slow"):
            line = found[label][1]
            assert line.startswith(f"{case} at {constraints.POINTS[label][0]} ns, value ")
            assert line.endswith("; no run 30 % short, which would be under one full ramp "
                                 f"({constraints.POINTS[label][0] / 0.6:.4f} ns) and not reach both rails")
        assert "no run 30 % short" not in found["fast"][1]


def test_value_only_pulse_needs_only_the_value():
    log = read("schematic/clk_high.out")
    assert "result slow_short_s1 " not in log and "result slow_far_s1 " not in log
    for values in ({"slow_value_s1": 0.6}, {"slow_value_q": 0.0}):
        miss, line = verdicts(log, "clk_high", **values)["slow"]
        assert miss and ": miss (not right at the value): " in line and "no run 30 % short" in line


@pytest.mark.parametrize("case, values, miss, reason", [
    ("clk_high", {"fast_value_s1": 0.6}, True, "miss (not right at the value)"),
    ("clk_high", {"fast_value_q": 0.0}, True, "miss (not right at the value)"),
    ("clk_high", {"fast_short_s1": VDD, "fast_short_q": VDD, "fast_short_delay": "1.5E-10"}, True,
     "miss (not disturbed 30 % short)"),
    ("clk_high", {"fast_short_s1": 0.0, "fast_short_delay": "1.5E-10"}, False, "met:"),
    ("clk_low", {"fast_value_s1": 0.0}, True, "miss (not right at the value)"),
    ("clk_low", {"fast_short_s1": VDD, "fast_short_q": VDD, "fast_short_delay": "1.5E-10"}, True,
     "miss (not disturbed 30 % short)"),
    ("reset_low", {"fast_value_qmid": VDD}, True, "miss (not right at the value)"),
    ("reset_low", {"fast_short_s1": 0.0, "fast_short_qmid": 0.0, "fast_short_q": 0.0,
                   "fast_short_delay": "1.5E-10"}, True, "miss (not disturbed 30 % short)"),
    ("reset_low", {"fast_short_s1": 0.0, "fast_short_q": 0.0}, False, "met:"),
], ids=["s1_at_the_value", "q_at_the_value", "not_pushed_out", "not_right_short", "low_s1_at_the_value",
        "low_not_pushed_out", "reset_q_before_the_last_edge", "reset_not_pushed_out", "reset_q_not_cleared_short"])
def test_pulse_verdicts(case, values, miss, reason):
    log = read(f"schematic/{case}.out")
    if "fast_short_delay" in values:
        values["fast_far_delay"] = values["fast_short_delay"]
    found = verdicts(log, case, **values)
    assert found["fast"][0] is miss and f"ns: {reason}" in found["fast"][1]


@pytest.mark.parametrize("case", ["clk_high", "clk_low"])
@pytest.mark.parametrize("ratio, miss", [(1.0101, False), (1.0099, True)])
def test_pulse_push_out_beyond_one_percent(case, ratio, miss):
    log = read(f"schematic/{case}.out")
    far = value(log, "fast_far_delay")
    found = verdicts(log, case, fast_short_s1=VDD, fast_short_delay=f"{far * ratio:.6e}")
    assert found["fast"][0] is miss


def test_run_not_starting_from_reset_raises():
    with pytest.raises(BenchError, match="before E1"):
        verdicts(read("schematic/setup_rise.out"), "setup_rise", slow_far_start=0.6)


def test_clear_not_starting_from_ones_raises():
    with pytest.raises(BenchError, match="Q is 0.600 V before the pulse"):
        verdicts(read("schematic/reset_low.out"), "reset_low", between_value_qstart=0.6)
    with pytest.raises(BenchError, match="before E1"):
        verdicts(read("schematic/reset_low.out"), "reset_low", fast_short_start=0.0)


def test_far_run_that_misses_raises():
    with pytest.raises(BenchError, match="1 ns further"):
        verdicts(read("schematic/setup_rise.out"), "setup_rise", between_far_s1=0.0)


# recovery after CLK has run under reset
CLOCKED = (CASE["recovery_clocked"], RSTSYNC_CASE["recovery_clocked"])


def clocked_verdicts(cell, **values):
    """Verdicts of the recorded recovery_clocked runs of a cell, some results edited."""
    if cell == constraints.CELL:
        return verdicts(read("schematic/recovery_clocked.out"), "recovery_clocked", **values)
    return rstsync_verdicts(read("rstsync/recovery_clocked.out"), "recovery_clocked", **values)


def test_clocked_recovery_points_are_the_table_corners():
    table = GOOD["recovery"]
    assert constraints.values(GOOD, CASE["recovery_clocked"]) == {
        "fast": table[0][0], "slowclk": table[0][3], "slowpin": table[3][0], "slow": table[3][3]}


@pytest.mark.parametrize("label", constraints.TABLE_CORNERS)
@pytest.mark.parametrize("case", CLOCKED, ids=lambda case: case.cell)
@pytest.mark.parametrize("setting", [0.13, -0.3])
def test_clocked_recovery_runs(case, label, setting):
    pin_slew, clock_slew = constraints.TABLE_CORNERS[label]
    runs = constraints.runs(case, setting, pin_slew)
    assert runs == pytest.approx({"value": setting + max(0.002, 0.05 * abs(setting)), "reference": 6.0})
    deck = constraints.deck(case, {label: (pin_slew, clock_slew, runs)}, VDD, "header.spice", "netlist.spice")
    sources, lines = parsed(deck)
    assert len(sources) == 2 and sources["run0"]["clk"] == sources["run1"]["clk"]

    edges = set()
    for (run, offset), (source, measured) in zip(runs.items(), zip(sources.values(), lines.values())):
        clock, reset = source["clk"], source["rb"]
        assert on_grid(clock) and on_grid(reset) and clock[0] == reset[0] == (0, 0)
        assert source.get("d", [(0, VDD)]) == [(0, VDD)]

        # one high phase of 6.25 ns under reset, then E1 at CLK's slew, its fall and the last edge
        passes = crossings(clock, VDD / 2)
        assert [rising for _, rising in passes] == [True, False, True, False, True]
        up, down, edge, fall, last = (time for time, _ in passes)
        assert down - up == pytest.approx(6.25, abs=1e-9)
        assert [end - start for start, end, _ in ramps(clock)] == \
            pytest.approx([FAST, FAST, clock_slew / 0.6, FAST, FAST])
        edges.add((round(edge, 4), round(last, 4)))

        # RESET_B low all through the phase, released once at the pin's slew after CLK has fallen and settled
        (release_start, release_end, rising), = ramps(reset)
        assert rising and release_end - release_start == pytest.approx(pin_slew / 0.6)
        assert release_start >= down + FAST / 2 + constraints.SETTLE - 1e-9
        assert (release_start + release_end) / 2 == pytest.approx(edge - offset, abs=1e-4)

        found = reads(measured)
        assert down < found["start"] < edge - clock_slew / 1.2
        assert edge < found["s1"] < last - FAST / 2 and found["q"] > last + FAST / 2
        delay, = (line for line in measured if "_delay " in line)
        assert f" trig at={edge:.4f}n targ guard val={VDD / 2} rise=1 " in delay
    assert len(edges) == 1


@pytest.mark.parametrize("setting, slack", [
    (0.04, 0.002), (0.0399, 0.002), (0.0401, 0.002005), (-0.04, 0.002), (-0.0399, 0.002), (-0.0401, 0.002005),
    (0.0, 0.002), (-0.2976, 0.01488), (0.9127, 0.045635),
])
def test_clocked_recovery_tolerance(setting, slack):
    assert constraints.tolerance(setting) == pytest.approx(slack, abs=1e-12)
    assert constraints.runs(CLOCKED[0], setting, 0.0186) == \
        pytest.approx({"value": setting + slack, "reference": 6.0}, abs=1e-12)


@pytest.mark.parametrize("setting", [5.72, -8.43])
def test_clocked_recovery_beyond_reach_raises(setting):
    with pytest.raises(BenchError, match="outside"):
        constraints.runs(CLOCKED[0], setting, 0.0186)


def test_recorded_clocked_recovery_points():
    found = clocked_verdicts(constraints.CELL)
    assert {label: miss for label, (miss, _) in found.items()} == \
        {"fast": True, "slowclk": False, "slowpin": False, "slow": True}
    assert found["fast"][1] == (
        "recovery_clocked at 0.0186 ns, CLK 0.0186 ns, value 0.0229 ns: miss (CLK to s1 over 1.10 times): at the value "
        "and 2.00 ps tolerance s1 1.200 V, Q 1.200 V, CLK to s1 170.7 ps against 155.2 ps released 6 ns before E1, "
        "ratio 1.1005")
    assert found["slowpin"][1].startswith("recovery_clocked at 2.5074 ns, CLK 0.0186 ns, value 0.9127 ns: met: at "
                                          "the value and 45.64 ps tolerance ")
    found = clocked_verdicts(constraints.RSTSYNC)
    assert {label: miss for label, (miss, _) in found.items()} == \
        {"fast": False, "slowclk": False, "slowpin": False, "slow": True}
    assert "miss (CLK to s1 over 1.10 times)" in found["slow"][1] and "ratio 1.1090" in found["slow"][1]


@pytest.mark.parametrize("label", constraints.TABLE_CORNERS)
@pytest.mark.parametrize("cell", [constraints.CELL, constraints.RSTSYNC])
@pytest.mark.parametrize("ratio, miss", [(1.1001, True), (1.0999, False)])
def test_clocked_recovery_push_out_past_ten_percent(cell, label, ratio, miss):
    log = read(f"{'schematic' if cell == constraints.CELL else 'rstsync'}/recovery_clocked.out")
    reference = value(log, f"{label}_reference_delay")
    found = clocked_verdicts(cell, **{f"{label}_value_delay": f"{reference * ratio:.6e}"})[label]
    assert found[0] is miss
    assert ("miss (CLK to s1 over 1.10 times)" in found[1]) is miss


def test_clocked_recovery_compares_value_with_reference_in_that_order():
    log = read("schematic/recovery_clocked.out")
    late, reference = value(log, "slow_value_delay"), value(log, "slow_reference_delay")
    assert late > 1.1 * reference and clocked_verdicts(constraints.CELL)["slow"][0] is True
    swapped = clocked_verdicts(constraints.CELL, slow_value_delay=reference, slow_reference_delay=late)["slow"]
    assert swapped[0] is False and "ratio 0.9059" in swapped[1]


@pytest.mark.parametrize("name, level, miss", [
    ("slowclk_value_s1", 1.0801, False), ("slowclk_value_s1", 1.0799, True),
    ("slowpin_value_q", 1.0801, False), ("slowpin_value_q", 1.0799, True),
])
def test_clocked_recovery_right_within_a_tenth_of_the_rail(name, level, miss):
    label = name.split("_")[0]
    found = clocked_verdicts(constraints.CELL, **{name: level})[label]
    assert found[0] is miss and ("miss (not right at the value)" in found[1]) is miss


@pytest.mark.parametrize("cell", [constraints.CELL, constraints.RSTSYNC])
@pytest.mark.parametrize("name", ["fast_reference_s1", "slowpin_reference_q"])
def test_clocked_recovery_reference_that_misses_raises(cell, name):
    with pytest.raises(BenchError, match="released 6 ns before E1 misses"):
        clocked_verdicts(cell, **{name: 0.0})


def test_clocked_recovery_not_starting_from_reset_raises():
    with pytest.raises(BenchError, match="slowclk reference: s1 is 0.600 V before E1"):
        clocked_verdicts(constraints.CELL, slowclk_reference_start=0.6)


@pytest.mark.parametrize("name, lines", [
    ("slowpin_reference_delay", ""),
    ("fast_value_delay", ""),
    ("slow_value_q", "result slow_value_q 1.2\nresult slow_value_q 1.2"),
    ("fast_reference_delay", "result fast_reference_delay 1.55l61E-10"),
    ("slowclk_value_s1", "result slowclk_value_s1"),
    ("slow_reference_s1", "result slow_reference_s1 nan"),
], ids=["no_reference_delay", "no_value_delay", "twice", "garbled", "no_value", "nan"])
def test_bad_clocked_recovery_log_raises(name, lines):
    replacement = lines + "\n" if lines else ""
    for folder, case in zip(("schematic", "rstsync"), CLOCKED):
        log, count = re.subn(rf"^result {name} \S+\n", replacement, read(f"{folder}/recovery_clocked.out"), flags=re.M)
        assert count == 1
        with pytest.raises(BenchError):
            constraints.outcome(case, log, constraints.values(GOOD, case), VDD)


# reset synchroniser
def test_reset_synchroniser_reads_its_own_tables():
    found = constraints.tables(CASES / "rstsync_typ.lib", constraints.RSTSYNC)
    assert list(found) == list(RSTSYNC_GOOD)
    for name, table in RSTSYNC_GOOD.items():
        rows = table if isinstance(table[0], list) else [table]
        assert numpy.array(found[name]).reshape(len(rows), -1) == pytest.approx(numpy.array(rows), abs=1e-9), name
    assert constraints.tables(CASES / "rstsync_typ.lib") == GOOD


def rstsync_part(old, new):
    """rstsync_typ.lib with one change inside the ks_rstsync2_1 group."""
    text = read("rstsync_typ.lib")
    start = text.index("cell (ks_rstsync2_1)")
    return text[:start] + changed(text[start:], old, new)


@pytest.mark.parametrize("old, new, message", [
    ("cell (ks_rstsync2_1)", "cell (ks_rstsync3_1)", "holds 0 cells ks_rstsync2_1"),
    ("timing_type : recovery_rising;", "timing_type : setup_rising;", "0 recovery_rising arcs of RESET_B"),
    ('"CLK";\n        timing_type : removal_rising;', '"RESET_B";\n        timing_type : removal_rising;',
     "0 removal_rising arcs of RESET_B"),
    ('"RESET_B";\n        timing_type : min_pulse_width;', '"CLK";\n        timing_type : min_pulse_width;',
     "0 min_pulse_width arcs of RESET_B"),
    ("pin (CLK)", "pin (CK)", "0 min_pulse_width arcs of CLK"),
    ('"0.185762, 0.8607, 2.1051, 4.1791"', '"0.185762, 0.8605, 2.1051, 4.1791"', "narrower than one full ramp"),
], ids=["no_cell", "no_recovery", "removal_by_reset", "reset_pulse_by_clk", "no_clk", "reset_under_its_ramp"])
def test_bad_reset_synchroniser_liberty_raises(tmp_path, old, new, message):
    path = tmp_path / "kiln_sync_typ_1p20V_25C.lib"
    path.write_text(rstsync_part(old, new))
    with pytest.raises(BenchError, match=message):
        constraints.tables(path, constraints.RSTSYNC)
    assert constraints.tables(path) == GOOD


def test_cell_without_cases_raises():
    with pytest.raises(BenchError, match="no cases for ks_sync3r_1"):
        constraints.tables(CASES / "rstsync_typ.lib", "ks_sync3r_1")


@pytest.mark.parametrize("case", constraints.RSTSYNC_CASES, ids=lambda case: case.name)
def test_reset_synchroniser_deck_has_no_d(case):
    slew = constraints.POINTS["fast"][0]
    runs = constraints.runs(case, constraints.values(RSTSYNC_GOOD, case)["fast"], slew)
    deck = constraints.deck(case, {"fast": (slew, slew, runs)}, VDD, "header.spice", "netlist.spice")
    assert deck.startswith(f"constraints, {case.name}, ks_rstsync2_1\n")
    assert "\nxdut q clk rb vdd 0 ks_rstsync2_1\n" in deck
    assert "vclk clk 0 pwl(" in deck and "vrb rb 0 pwl(" in deck
    assert " d " not in deck and "@vd[" not in deck
    assert set(parsed(deck)[0]["run0"]) == {"clk", "rb"}


def test_synchroniser_deck_keeps_d():
    case = CASE["setup_rise"]
    deck = constraints.deck(case, {"fast": (0.0186, 0.0186, {"value": 0.2})}, VDD, "header.spice", "netlist.spice")
    assert "\nvd d 0 pwl(" in deck and "\nxdut q clk d rb vdd 0 ks_sync2r_1\n" in deck


def rstsync_pulse_runs(name, label):
    case = RSTSYNC_CASE[name]
    slew = constraints.POINTS[label][0]
    runs = constraints.runs(case, constraints.values(RSTSYNC_GOOD, case)[label], slew)
    deck = constraints.deck(case, {label: (slew, slew, runs)}, VDD, "header.spice", "netlist.spice")
    sources, lines = parsed(deck)
    assert len(sources) == len(runs) == (3 if label == "fast" else 1)
    return case, slew / 0.6, runs, sources, lines


def level_at(corners, time):
    """A PWL source's level at a time (ns)."""
    for (start, low), (end, high) in zip(corners, corners[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start) if end > start else high
    return corners[-1][1]


@pytest.mark.parametrize("label", constraints.POINTS)
def test_reset_synchroniser_low_pulse_runs(label):
    case, length, runs, sources, lines = rstsync_pulse_runs("clk_low", label)
    edges = set()
    for (run, width), (source, measured) in zip(runs.items(), zip(sources.values(), lines.values())):
        clock, reset = source["clk"], source["rb"]
        assert on_grid(clock) and on_grid(reset) and clock[0] == reset[0] == (0, 0)

        # E0 with the reset held, the reset released while CLK is high, CLK falling once, for the pulse, before E1
        passes = crossings(clock, VDD / 2)
        assert [rising for _, rising in passes] == [True, False, True, False, True]
        loading, fall, edge, after, last = (time for time, _ in passes)
        assert edge - fall == pytest.approx(width, abs=1e-4)
        edges.add((round(edge, 4), round(last, 4)))
        (release_start, release_end, up), = ramps(reset)
        assert up and release_end - release_start == pytest.approx(FAST)
        assert release_start >= loading + FAST / 2 + constraints.SETTLE - 1e-9
        assert release_end + constraints.SETTLE <= fall - length / 2 + 1e-9

        found = reads(measured)
        assert release_end < found["start"] < edge - length / 2
        assert after + FAST / 2 + constraints.LOW - constraints.EARLY - 1e-9 <= found["s1"] < last - FAST / 2
        assert found["q"] > last + FAST / 2
    assert len(edges) == 1


@pytest.mark.parametrize("label", constraints.POINTS)
@pytest.mark.parametrize("name, held", [("reset_low", False), ("reset_low_clk_high", True)])
def test_reset_synchroniser_clear_runs(name, held, label):
    case, length, runs, sources, lines = rstsync_pulse_runs(name, label)
    edges = set()
    for (run, width), (source, measured) in zip(runs.items(), zip(sources.values(), lines.values())):
        clock, reset = source["clk"], source["rb"]
        assert on_grid(clock) and on_grid(reset) and clock[0] == reset[0] == (0, 0)

        # the reset released, two clocked edges load s1 = Q = 1, then the clear with CLK low or high all through
        passes = crossings(reset, VDD / 2)
        assert [rising for _, rising in passes] == [True, False, True]
        release, edge, end = (time for time, _ in passes)
        assert end - edge == pytest.approx(width, abs=1e-4)
        assert [finish - start for start, finish, _ in ramps(reset)] == pytest.approx([FAST, length, length])
        for time in (edge - length / 2, edge, end, end + length / 2):
            assert level_at(clock, time) == (VDD if held else 0)

        # CLK falls before the clear or, held high, after it; then the first edge after it and the second
        clock_passes = crossings(clock, VDD / 2)
        assert [rising for _, rising in clock_passes] == [True, False, True, False, True, False, True]
        loading, _, reloading, fall, first, after, second = (time for time, _ in clock_passes)
        assert loading - FAST / 2 >= release + FAST / 2 + constraints.SETTLE - 1e-9
        assert reloading + FAST + constraints.HIGH + constraints.SETTLE <= edge - length / 2 + 1e-9
        if held:
            assert fall - FAST / 2 >= end + length / 2 + constraints.SETTLE - 1e-9
            assert first - FAST / 2 >= fall + FAST / 2 + constraints.LOW - 1e-9
        else:
            assert fall + FAST / 2 + constraints.SETTLE <= edge - length / 2 + 1e-9
            assert first - FAST / 2 >= end + length / 2 + constraints.LOW - 1e-9
        assert second - FAST / 2 >= after + FAST / 2 + constraints.LOW - 1e-9
        edges.add((round(edge, 4), round(first, 4), round(second, 4)))

        # s1 and Q before the pulse and before the first edge after it, Q after that edge and after the second
        found = reads(measured)
        assert found["start"] == found["qstart"] < edge - length / 2
        assert end + length / 2 < found["s1"] == found["qmid"] < first - FAST / 2
        assert first + FAST / 2 < found["q"] < after - FAST / 2
        assert found["qnext"] > second + FAST / 2
        assert max(found.values()) == found["qnext"]
    assert len(edges) == 1


@pytest.mark.parametrize("name", ["reset_low", "reset_low_clk_high"])
def test_clear_fits_the_widest_run_in_either_order(name):
    case = RSTSYNC_CASE[name]
    shifts = {"wide": 1.3, "narrow": 0.2}
    forward = constraints.waveforms(case, 0.0186, 0.0186, shifts, VDD)
    backward = constraints.waveforms(case, 0.0186, 0.0186, dict(reversed(shifts.items())), VDD)
    assert forward[1] == backward[1]
    assert forward[0]["wide"] == backward[0]["wide"] and forward[0]["narrow"] == backward[0]["narrow"]
    widest = forward[1]["edge"] + 1.3 + FAST / 2
    clock = ramps(forward[0]["narrow"]["clk"])
    after = [start for start, _, _ in clock if start > forward[1]["edge"]]
    assert min(after) >= widest + (constraints.SETTLE if case.held else constraints.LOW) - 1e-9


def test_recorded_reset_synchroniser_points():
    for name in (name for name, case in RSTSYNC_CASE.items() if not case.clocked):
        found = rstsync_verdicts(read(f"rstsync/{name}.out"), name)
        assert [miss for miss, _ in found.values()] == [False, False, False], found
        for label in ("between", "slow"):
            assert ("no run 30 % short" in found[label][1]) is RSTSYNC_CASE[name].pulse
    line = rstsync_verdicts(read("rstsync/reset_low.out"), "reset_low")["fast"][1]
    assert re.fullmatch(r"reset_low at 0.0186 ns, value 0.1858 ns: met: at the value s1 -?0.000 V, Q -?0.000 V, "
                        r"-?0.000 V and 1.200 V after the next two edges; 30 % short s1 1.200 V, Q 1.200 V, "
                        r"1.200 V and 1.200 V after the next two edges", line)


@pytest.mark.parametrize("case, name, level, miss", [
    ("recovery", "fast_value_s1", 1.0801, False),
    ("recovery", "fast_value_s1", 1.0799, True),
    ("recovery", "slow_value_q", 1.0801, False),
    ("recovery", "slow_value_q", 1.0799, True),
    ("removal", "fast_value_s1", 0.1199, False),
    ("removal", "fast_value_s1", 0.1201, True),
    ("removal", "between_value_q", 0.1199, False),
    ("removal", "between_value_q", 0.1201, True),
    ("clk_low", "fast_value_s1", 1.0801, False),
    ("clk_low", "fast_value_s1", 1.0799, True),
    ("reset_low", "fast_value_q", 0.1199, False),
    ("reset_low", "fast_value_q", 0.1201, True),
    ("reset_low", "fast_value_qnext", 1.0801, False),
    ("reset_low", "fast_value_qnext", 1.0799, True),
    ("reset_low", "slow_value_qmid", 0.1199, False),
    ("reset_low", "slow_value_qmid", 0.1201, True),
    ("reset_low_clk_high", "fast_value_s1", 0.1199, False),
    ("reset_low_clk_high", "fast_value_s1", 0.1201, True),
    ("reset_low_clk_high", "between_value_qmid", 0.1199, False),
    ("reset_low_clk_high", "between_value_qmid", 0.1201, True),
    ("reset_low_clk_high", "slow_value_q", 0.1199, False),
    ("reset_low_clk_high", "slow_value_q", 0.1201, True),
    ("reset_low_clk_high", "slow_value_qnext", 1.0801, False),
    ("reset_low_clk_high", "slow_value_qnext", 1.0799, True),
])
def test_reset_synchroniser_right_within_a_tenth_of_the_rail(case, name, level, miss):
    label = name.split("_")[0]
    assert rstsync_verdicts(read(f"rstsync/{case}.out"), case, **{name: level})[label][0] is miss


# Q rising on the first edge after the clear, as where the clear leaves s1 set, is a miss at every point
@pytest.mark.parametrize("label", constraints.POINTS)
@pytest.mark.parametrize("case", ["reset_low", "reset_low_clk_high"])
def test_q_rising_on_the_first_edge_after_the_clear_misses(case, label):
    miss, line = rstsync_verdicts(read(f"rstsync/{case}.out"), case, **{f"{label}_value_q": VDD})[label]
    assert miss and ": miss (not right at the value): " in line
    assert re.search(r"at the value s1 -?0.000 V, Q -?0.000 V, 1.200 V and 1.200 V after the next two edges", line)


# a release never taken: s1 stays low after recovery or the CLK low pulse, or Q after the clear's second edge
@pytest.mark.parametrize("case, values", [
    ("recovery", {"fast_value_s1": 0.0, "fast_value_q": 0.0}),
    ("clk_high", {"fast_value_s1": 0.0, "fast_value_q": 0.0}),
    ("clk_low", {"slow_value_s1": 0.0, "slow_value_q": 0.0}),
    ("reset_low", {"fast_value_qnext": 0.0}),
    ("reset_low_clk_high", {"between_value_qnext": 0.0}),
])
def test_release_never_taken_misses(case, values):
    label = next(iter(values)).split("_")[0]
    miss, line = rstsync_verdicts(read(f"rstsync/{case}.out"), case, **values)[label]
    assert miss and ": miss (not right at the value): " in line


@pytest.mark.parametrize("values, miss", [
    ({"fast_short_q": 0.1201}, False),
    ({"fast_short_q": 0.1199}, True),
    ({"fast_short_qnext": 1.0799}, False),
    ({"fast_short_qnext": 1.0801}, True),
    ({"fast_short_qmid": 0.1201}, False),
    ({"fast_short_qmid": 0.1199}, True),
    ({"fast_short_s1": 0.1201}, False),
    ({"fast_short_s1": 0.1199}, True),
])
@pytest.mark.parametrize("case", ["reset_low", "reset_low_clk_high"])
def test_short_clear_disturbed_on_any_reading(case, values, miss):
    # the recorded short run cleared and followed as at the value, as late as 1 ns further, then one reading moved
    log = read(f"rstsync/{case}.out")
    cleared = {"fast_short_s1": 0.0, "fast_short_qmid": 0.0, "fast_short_q": 0.0, "fast_short_qnext": VDD,
               "fast_short_delay": value(log, "fast_far_delay")}
    found = rstsync_verdicts(log, case, **(cleared | values))["fast"]
    assert found[0] is miss
    if miss:
        assert "miss (not disturbed 30 % short)" in found[1]


@pytest.mark.parametrize("case", ["recovery", "clk_low", "reset_low", "reset_low_clk_high"])
@pytest.mark.parametrize("ratio, miss", [(1.0101, False), (1.0099, True)])
def test_reset_synchroniser_push_out_beyond_one_percent(case, ratio, miss):
    log = read(f"rstsync/{case}.out")
    far = value(log, "fast_far_delay")
    undisturbed = {"fast_short_s1": VDD, "fast_short_q": VDD}
    if RSTSYNC_CASE[case].clear:
        undisturbed = {"fast_short_s1": 0.0, "fast_short_qmid": 0.0, "fast_short_q": 0.0, "fast_short_qnext": VDD}
    found = rstsync_verdicts(log, case, **undisturbed, fast_short_delay=f"{far * ratio:.6e}")
    assert found["fast"][0] is miss


@pytest.mark.parametrize("peak, miss", [(0.1201, False), (0.1199, True)])
@pytest.mark.parametrize("label", constraints.POINTS)
def test_reset_synchroniser_removal_peak(label, peak, miss):
    log = read("rstsync/removal.out")
    found = rstsync_verdicts(log, "removal", **{f"{label}_short_s1": 0.0, f"{label}_short_peak": peak})
    assert found[label][0] is miss


@pytest.mark.parametrize("case, name, lines", [
    ("reset_low", "fast_value_qnext", ""),
    ("reset_low", "fast_value_qnext", "result fast_value_qnext 1.2 V"),
    ("reset_low", "fast_value_qnext", "result fast_value_qnext"),
    ("reset_low", "fast_far_qnext", "result fast_far_qnext 1.2\nresult fast_far_qnext 1.2"),
    ("reset_low_clk_high", "between_value_qmid", ""),
    ("reset_low_clk_high", "slow_value_qnext", "result slow_value_qnext nan"),
    ("recovery", "slow_short_delay", "result slow_short_delay 2.1e-1O"),
    ("removal", "between_short_peak", ""),
    ("clk_low", "fast_value_s1", "Error: measure  fast_value_s1  (FIND) : out of interval\nresult fast_value_s1 1.2"),
], ids=["no_qnext", "trailing", "no_value", "twice", "no_qmid", "nan", "garbled", "no_peak", "failed_measure"])
def test_bad_reset_synchroniser_log_raises(case, name, lines):
    replacement = lines + "\n" if lines else ""
    log, count = re.subn(rf"^result {name} \S+\n", replacement, read(f"rstsync/{case}.out"), flags=re.M)
    assert count == 1
    with pytest.raises(BenchError):
        rstsync_verdicts(log, case)


def test_reset_synchroniser_run_not_starting_right_raises():
    with pytest.raises(BenchError, match="Q is 0.600 V before the pulse"):
        rstsync_verdicts(read("rstsync/reset_low_clk_high.out"), "reset_low_clk_high", fast_short_qstart=0.6)
    with pytest.raises(BenchError, match="s1 is 1.200 V before E1, not 0"):
        rstsync_verdicts(read("rstsync/clk_low.out"), "clk_low", between_value_start=VDD)


def test_reset_synchroniser_far_run_that_misses_raises():
    with pytest.raises(BenchError, match="1 ns further"):
        rstsync_verdicts(read("rstsync/reset_low.out"), "reset_low", fast_far_qnext=0.0)
    with pytest.raises(BenchError, match="1 ns further"):
        rstsync_verdicts(read("rstsync/reset_low_clk_high.out"), "reset_low_clk_high", fast_far_q=VDD)


# ngspice
@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    # the kit's devices are subcircuits, so the CDL's M lines become X lines
    path = tmp_path_factory.mktemp("schematic") / "cells.spice"
    path.write_text(re.sub(r"(?m)^M", "XM", SCHEMATIC.read_text() + RSTSYNC_SCHEMATIC.read_text()))
    return path


@pytest.fixture(scope="module")
def extracted():
    return built(EXTRACTED)


# The bench runs live in `signoff run` on the extracted cells at both corners. These take its decks through
# ngspice output recorded on the schematics at typ_1p20V_25C (tests/cases/constraints/schematic* and rstsync*),
# so that measure and main are read end to end without simulating again. main runs each cell's cases in a folder
# of the cell's name, and folders maps it to that cell's recordings.
def recorded(folders):
    def simulate(text, place):
        place = Path(place)
        folder = folders[place.parent.name] if isinstance(folders, dict) else folders
        path = folder / f"{place.name}.out"
        if not path.is_file():
            raise BenchError(f"no recorded run {path}")
        return path.read_text()

    return simulate


RECORDED = {constraints.CELL: CASES / "schematic", constraints.RSTSYNC: CASES / "rstsync"}


# each a change of schematic_typ.lib: the first three far off, then setup of a falling D at 2.5074 ns 10 ps short,
# as searches that started from .ic gave it, and removal without its raise at the centre of the first cell
@pytest.mark.parametrize("liberty, case, label, reason", [
    ("setup_too_small.lib", "setup_rise", "fast", "not right at the value"),
    ("setup_too_large.lib", "setup_rise", "fast", "not disturbed 30 % short"),
    ("clk_high_too_small.lib", "clk_high", "fast", "not right at the value"),
    ("setup_fall_short.lib", "setup_fall", "slow", "not right at the value"),
    ("removal_unraised.lib", "removal", "between", "not right at the value"),
])
def test_recorded_miss(monkeypatch, schematic, tmp_path, liberty, case, label, reason):
    folder = tmp_path / "recorded"
    folder.mkdir()
    shutil.copy(CASES / "schematic_misses" / liberty.replace(".lib", ".out"), folder / f"{case}.out")
    monkeypatch.setattr(constraints, "simulate", recorded(folder))
    header_file = tmp_path / "typ.spice"
    header_file.write_text("* not read\n")
    points, misses, lines = constraints.measure(CASES / liberty, header_file, schematic, VDD, tmp_path / "run",
                                                {(case, label)})
    assert (points, misses) == (1, 1)
    assert reason in lines[0]


# each a change of rstsync_typ.lib: removal as ks_sync2r_1's, a clear of 160 ps at 0.0186 ns, which clears s1 but
# leaves Q high, and recovery far off
@pytest.mark.parametrize("liberty, case, label, reason, seen", [
    ("rstsync_removal_unraised.lib", "removal", "between", "not right at the value", "s1 1.200 V"),
    ("rstsync_clear_short.lib", "reset_low", "fast", "not right at the value",
     "s1 0.000 V, Q 1.200 V, 0.000 V and 1.200 V after the next two edges"),
    ("rstsync_recovery_too_large.lib", "recovery", "fast", "not disturbed 30 % short", "CLK to s1"),
])
def test_recorded_reset_synchroniser_miss(monkeypatch, schematic, tmp_path, liberty, case, label, reason, seen):
    folder = tmp_path / "recorded"
    folder.mkdir()
    shutil.copy(CASES / "rstsync_misses" / liberty.replace(".lib", ".out"), folder / f"{case}.out")
    monkeypatch.setattr(constraints, "simulate", recorded(folder))
    header_file = tmp_path / "typ.spice"
    header_file.write_text("* not read\n")
    points, misses, lines = constraints.measure(CASES / liberty, header_file, schematic, VDD, tmp_path / "run",
                                                {(case, label)}, constraints.RSTSYNC)
    assert (points, misses) == (1, 1)
    assert reason in lines[0] and seen in lines[0]


def replayed(monkeypatch, folder, schematic, runs, liberty=CASES / "rstsync_typ.lib"):
    header_file = folder / "typ.spice"
    header_file.write_text("* not read\n")
    signoff_environment(monkeypatch, folder, liberty, schematic, header_file)
    monkeypatch.setattr(constraints, "simulate", recorded(runs))


def test_bench_on_the_recorded_schematic(schematic, monkeypatch, capsys, tmp_path):
    replayed(monkeypatch, tmp_path, schematic, RECORDED)
    assert constraints.main() == 0
    captured = capsys.readouterr()
    assert captured.out == "sync2r_points = 31\nsync2r_misses = 3\nrstsync2_points = 22\nrstsync2_misses = 1\n"
    lines = [line for line in captured.err.splitlines() if " at " in line]
    missed = [line.split(": ")[0] for line in lines if line.split(": ")[1].startswith("miss")]
    assert [line.split()[0] for line in lines] == ["ks_sync2r_1"] * 31 + ["ks_rstsync2_1"] * 22
    assert missed == ["ks_sync2r_1 recovery_clocked at 0.0186 ns, CLK 0.0186 ns, value 0.0229 ns",
                      "ks_sync2r_1 recovery_clocked at 2.5074 ns, CLK 2.5074 ns, value 0.1345 ns",
                      "ks_sync2r_1 removal at 0.0186 ns, value 0.0139 ns",
                      "ks_rstsync2_1 recovery_clocked at 2.5074 ns, CLK 2.5074 ns, value 0.1345 ns"]
    assert sum("no run 30 % short" in line for line in lines[:31]) == 6
    assert sum("no run 30 % short" in line for line in lines[31:]) == 8
    for cell in ("ks_sync2r_1", "ks_rstsync2_1", ""):
        assert re.search(rf"^constraints: {cell}{' ' if cell else ''}[\d.]+ CPU s in [\d.]+ s$", captured.err, re.M)


# the recorded runs miss three points of ks_sync2r_1 (removal at 0.0186 ns, recovery after CLK under reset at both
# corners of equal slews) and one of ks_rstsync2_1 (that recovery at 2.5074 ns), and each edit adds a miss or takes
# one away
@pytest.mark.parametrize("edits, misses, rstsync_edits, rstsync_misses", [
    ({"setup_fall": {"between_value_s1": VDD}}, 4, {}, 1),
    ({"setup_fall": {"between_value_s1": VDD}, "reset_low": {"slow_value_qmid": VDD}}, 5, {}, 1),
    ({"clk_low": {"between_value_q": 0.0}, "removal": {"slow_short_s1": 0.0, "slow_short_peak": 0.0},
      "hold_fall": {"fast_value_s1": 0.0}}, 6, {}, 1),
    ({"removal": {"fast_short_s1": VDD, "fast_short_peak": VDD}}, 2, {}, 1),
    ({}, 3, {"reset_low_clk_high": {"fast_value_q": VDD}}, 2),
    ({}, 3, {"reset_low": {"between_value_qnext": 0.0}, "removal": {"slow_value_s1": VDD}}, 3),
    ({"recovery_clocked": {"slowpin_value_q": 0.0}}, 4, {"recovery_clocked": {"fast_value_delay": "1.70E-10"}}, 2),
    ({"recovery_clocked": {"fast_value_delay": "1.55E-10", "slow_value_delay": "4.54E-10"},
      "removal": {"fast_short_s1": VDD, "fast_short_peak": VDD}}, 0,
     {"recovery_clocked": {"slow_value_delay": "4.47E-10"}}, 0),
], ids=["one_more", "two_more", "three_more", "one_fewer", "rstsync_one", "rstsync_two", "clocked_more",
        "none"])
def test_points_and_misses_counted(schematic, monkeypatch, capsys, tmp_path, edits, misses, rstsync_edits,
                                   rstsync_misses):
    runs = {cell: tmp_path / "recorded" / cell for cell in RECORDED}
    for cell, changes in ((constraints.CELL, edits), (constraints.RSTSYNC, rstsync_edits)):
        shutil.copytree(RECORDED[cell], runs[cell])
        for case, values in changes.items():
            (runs[cell] / f"{case}.out").write_text(edited((runs[cell] / f"{case}.out").read_text(), **values))
    replayed(monkeypatch, tmp_path, schematic, runs)
    assert constraints.main() == 0
    captured = capsys.readouterr()
    assert captured.out == (f"sync2r_points = 31\nsync2r_misses = {misses}\n"
                            f"rstsync2_points = 22\nrstsync2_misses = {rstsync_misses}\n")


@pytest.mark.parametrize("cell", RECORDED)
def test_recorded_run_missing(schematic, monkeypatch, capsys, tmp_path, cell):
    replayed(monkeypatch, tmp_path, schematic, dict(RECORDED, **{cell: tmp_path / "none"}))
    assert constraints.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no recorded run" in captured.err and f"/{cell}/" in captured.err


def test_main_fails_without_the_reset_synchroniser(schematic, monkeypatch, capsys, tmp_path):
    # a Liberty file that holds ks_sync2r_1 alone, and a netlist without ks_rstsync2_1
    for name in ("liberty", "netlist"):
        (tmp_path / name).mkdir()
    replayed(monkeypatch, tmp_path / "liberty", schematic, RECORDED, CASES / "schematic_typ.lib")
    assert constraints.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "holds 0 cells ks_rstsync2_1, not one" in captured.err
    assert not (tmp_path / "liberty" / "run").exists()

    netlist = tmp_path / "ks_sync2r_1.spice"
    netlist.write_text(re.sub(r"(?m)^M", "XM", SCHEMATIC.read_text()))
    replayed(monkeypatch, tmp_path / "netlist", netlist, RECORDED)
    assert constraints.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no subcircuit ks_rstsync2_1" in captured.err


def capture(case, offsets, header_file, netlist, folder, slew=0.174):
    """Whether s1 and Q are right at each offset (ns), D and CLK at the slew, clk_to_q's 0.174 ns unless given."""
    runs = {f"run{index}": offset for index, offset in enumerate(offsets)}
    deck = constraints.deck(case, {"point": (slew, slew, runs)}, VDD, header_file, netlist)
    found = results(clk_to_q.simulate(deck, folder), [f"point_{run}_{what}" for run in runs for what in ("s1", "q")])
    return [all(constraints.right(found[f"point_{run}_{what}"], case.expected, VDD) for what in ("s1", "q"))
            for run in runs]


def test_setup_against_clk_to_q_hold(kit_models, extracted, tmp_path):
    # clk_to_q finds the capture point of a single D edge after a clocked load of the old value, at the same
    # slews, and the setup runs must capture D at minus that offset. Falling D starts from a clocked s1 = 1 as
    # there and agrees within 2 ps, the bench's 20 ps largest step wanting D about 1 ps earlier than clk_to_q's
    # 2 ps step. Rising D starts from the reset, which leaves the master's feedback node z1 at 1.16 V rather than
    # 0.83 V, so D may come up to 10 ps later (7 ps on the extracted netlist).
    header_file = header(tmp_path, "typ", kit_models)

    def hold(direction):
        deck = clk_to_q.hold_deck(clk_to_q.CELL, direction, VDD, header_file, extracted)
        return clk_to_q.hold(clk_to_q.simulate(deck, tmp_path / f"hold_{direction}"), VDD, direction) * 1e9

    with ThreadPoolExecutor(2) as pool:
        rise, fall = pool.map(hold, ("rise", "fall"))
    assert rise < fall < 0

    def setup(arguments):
        name, offsets = arguments
        return capture(CASE[name], offsets, header_file, extracted, tmp_path / name)

    with ThreadPoolExecutor(2) as pool:
        rising, falling = pool.map(setup, [("setup_rise", [-rise + 0.001, -rise - 0.010]),
                                           ("setup_fall", [-fall + 0.002, -fall - 0.001])])
    assert rising == [True, False]
    assert falling == [True, False]


def test_setup_against_clk_to_q_hold_between_grid_points(kit_models, extracted, monkeypatch, tmp_path):
    # clk_to_q's search takes its ramp from the module, set here to that of 0.51636 ns for this one search, and
    # searches a narrower window. Falling D agrees within 2 ps, as at 0.174 ns.
    header_file = header(tmp_path, "typ", kit_models)
    monkeypatch.setattr(clk_to_q, "RAMP", round(0.51636 / 0.6, 4))
    window = {"span": 0.4, "steps": 12, "centre": -0.2}
    deck = clk_to_q.hold_deck(clk_to_q.CELL, "fall", VDD, header_file, extracted, **window)
    fall = clk_to_q.hold(clk_to_q.simulate(deck, tmp_path / "hold_fall"), VDD, "fall", **window) * 1e9
    assert -0.6 < fall < 0
    offsets = [-fall + 0.002, -fall - 0.001]
    assert capture(CASE["setup_fall"], offsets, header_file, extracted, tmp_path / "setup_fall", 0.51636) == \
        [True, False]

    # the characterised entry lies a few ps on the safe side, at the search's push-out of 10 % and 2 ps more
    characterised = constraints.tables(ROOT / "lib" / "kiln_sync_typ_1p20V_25C.lib")["setup_fall"][1][1]
    assert 0 < characterised + fall < 0.02
