import importlib.util
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import built
from kiln_sync import clk_to_q
from kiln_sync.clk_to_q import BenchError, results
from test_clk_to_q import header, kit_models  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "constraints"
SCHEMATIC = ROOT / "cells" / "ks_sync2r_1" / "ks_sync2r_1.cdl"
EXTRACTED = ROOT / "build" / "extracted" / "ks_sync2r_1.spice"
VDD = 1.2

spec = importlib.util.spec_from_file_location("constraints", ROOT / "benches" / "constraints.py")
constraints = importlib.util.module_from_spec(spec)
spec.loader.exec_module(constraints)

CASE = {case.name: case for case in constraints.CASES}

# the values of tests/cases/constraints/schematic_typ.lib, each table different from the others
GOOD = {
    "setup_rise": [[0.193, 0.45], [0.46, 0.202]],
    "setup_fall": [[0.117, 0.38], [0.39, 0.294]],
    "hold_rise": [[-0.068, -0.02], [-0.03, -0.1375]],
    "hold_fall": [[-0.0716, -0.01], [-0.04, -0.2625]],
    "recovery": [[0.0227, 0.21], [0.22, 0.0459]],
    "removal": [[0.0066, 0.11], [0.12, 0.0592]],
    "clk_high": [0.12, 0.5],
}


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


# Liberty
def test_every_case_reads_its_own_table():
    assert constraints.tables(CASES / "schematic_typ.lib") == GOOD


@pytest.mark.parametrize("table", [[[0.1, 0.9], [0.8, 0.2]], [[0.2, 0.8], [0.9, 0.1]]], ids=["rising", "falling"])
def test_points_are_the_diagonal(table):
    found = dict(GOOD, setup_fall=table)
    picked = constraints.values(found, CASE["setup_fall"])
    assert picked == {"fast": table[0][0], "slow": table[1][1]}
    assert constraints.values(found, CASE["setup_fall"], {("setup_fall", "slow")}) == {"slow": table[1][1]}


def test_pulse_points_are_the_row():
    found = dict(GOOD, clk_high=[0.3, 0.7])
    assert constraints.values(found, CASE["clk_high"]) == {"fast": 0.3, "slow": 0.7}
    assert constraints.values(found, CASE["clk_high"], {("clk_high", "fast")}) == {"fast": 0.3}


def test_missing_table_raises():
    with pytest.raises(BenchError, match="removal_rising"):
        constraints.tables(CASES / "missing_removal.lib")


def test_missing_pulse_width_raises(tmp_path):
    text = read("schematic_typ.lib")
    start = text.index("      timing () {\n        related_pin : \"CLK\";\n        timing_type : min_pulse_width;")
    end = text.index("    pin (D)")
    path = tmp_path / "kiln_sync_typ_1p20V_25C.lib"
    path.write_text(text[:start] + "    }\n" + text[end:])
    assert "min_pulse_width" not in path.read_text()
    with pytest.raises(BenchError, match="min_pulse_width arcs of CLK"):
        constraints.tables(path)


SETUP_RISE = 'values ("0.1930, 0.4500", "0.4600, 0.2020");'
TEMPLATE = "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;"
CLK_HIGH = 'values ("0.1200, 0.5000");'
PULSE_TEMPLATE = "variable_1 : constrained_pin_transition;\n    index_1"


@pytest.mark.parametrize("old, new", [
    ("fall_constraint (CONSTRAINT_2x2) {\n          index_1", "fall_power (CONSTRAINT_2x2) {\n          index_1"),
    ("cell (ks_sync2r_1)", "cell (ks_sync3r_1)"),
    ('timing_type : hold_rising;', 'timing_type : setup_rising;'),
    ('"CLK";\n        timing_type : recovery_rising;', '"D";\n        timing_type : recovery_rising;'),
    (TEMPLATE, "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;"),
    ("lu_table_template (CONSTRAINT_2x2)", "lu_table_template (CONSTRAINT_4x4)"),
    ('index_2 ("0.0186, 1.263");\n          values ("0.1930', 'index_2 ("0.0186, 2.5074");\n          values ("0.1930'),
    (SETUP_RISE, 'values ("0.1930, 0.4500, 0.5", "0.4600, 0.2020, 0.5");'),
    (SETUP_RISE, 'values ("0.1930, 0.4500");'),
    (SETUP_RISE, 'values ("nan, 0.4500", "0.4600, 0.2020");'),
    (SETUP_RISE, ""),
    (SETUP_RISE, 'values ("0.1930, 0.4500", "0.4600, 0.2020";'),
    ('time_unit : "1ns";', 'time_unit : "1ps";'),
    ("rise_constraint (mpw_CONSTRAINT_2)", "rise_power (mpw_CONSTRAINT_2)"),
    ('"CLK";\n        timing_type : min_pulse_width;', '"D";\n        timing_type : min_pulse_width;'),
    (PULSE_TEMPLATE, "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n    index_1"),
    (PULSE_TEMPLATE, "variable_1 : related_pin_transition;\n    index_1"),
    ('index_1 ("0.0186, 1.263");\n          values ("0.1200', 'index_1 ("0.0186, 2.5074");\n          values ("0.1200'),
    (CLK_HIGH, 'values ("0.1200, 0.5000", "0.1200, 0.5000");'),
    (CLK_HIGH, 'values ("0.1200, 0.5000, 0.6000");'),
    (CLK_HIGH, 'values ("0.1200, inf");'),
    (CLK_HIGH, 'values ("0.0000, 0.5000");'),
    (CLK_HIGH, 'values ("0.1200, -0.5000");'),
], ids=["no_fall_table", "no_cell", "two_setup_arcs", "not_clk", "swapped_template", "no_template", "other_axis",
        "three_columns", "one_row", "nan", "no_values", "garbled", "picoseconds", "no_pulse_rise", "pulse_of_d",
        "pulse_by_clk_slew", "pulse_by_related_pin", "pulse_other_axis", "pulse_two_rows", "pulse_three_columns",
        "pulse_infinite", "pulse_zero", "pulse_negative"])
def test_bad_liberty_raises(tmp_path, old, new):
    path = tmp_path / "kiln_sync_typ_1p20V_25C.lib"
    path.write_text(changed(read("schematic_typ.lib"), old, new))
    with pytest.raises(BenchError):
        constraints.tables(path)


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


def test_value_beyond_reach_raises():
    with pytest.raises(BenchError, match="beyond"):
        constraints.offsets(-5.0)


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


@pytest.mark.parametrize("label", constraints.POINTS)
@pytest.mark.parametrize("name", [name for name, case in CASE.items() if not case.pulse])
@pytest.mark.parametrize("setting", [0.3, -0.3])
def test_edges_sit_at_their_offsets(name, label, setting):
    case = CASE[name]
    pin_slew, clock_slew = (constraints.SLEWS[index] for index in constraints.POINTS[label])
    runs = constraints.runs(case, setting)
    deck = constraints.deck(case, {label: (pin_slew, clock_slew, runs)}, VDD, "header.spice", "netlist.spice")
    sources, lines = parsed(deck)
    assert len(sources) == len(runs) == (2 if name == "removal" else 3)

    for (run, offset), (source, measured) in zip(runs.items(), zip(sources.values(), lines.values())):
        every = [time for corners in source.values() for time, _ in corners]
        assert all(abs(time * 1e4 - round(time * 1e4)) < 1e-6 for time in every)

        clock = ramps(source["clk"])
        assert all(end - start == pytest.approx(clock_slew / 0.6) for start, end, _ in clock)
        rising = [(start + end) / 2 for start, end, up in clock if up]
        assert len(rising) == (3 if case.first else 2)
        edge, last = rising[-2:]

        moved = ramps(source["rb" if case.pin == "RESET_B" else "d"])
        start, end, up = moved[-1]
        assert up == case.rising and end - start == pytest.approx(pin_slew / 0.6)
        assert (start + end) / 2 - edge == pytest.approx(-offset if case.before else offset, abs=1e-4)

        # what comes before E1 has settled by the edge: the reset, E0 and its CLK fall, the hold run's D fall
        earlier = [ramp for ramp in ramps(source["rb"]) + ramps(source["d"]) + clock
                   if ramp != moved[-1] and ramp[1] <= edge - clock_slew / 1.2]
        assert len(earlier) == (case.pin == "D") + (name == "hold_rise") + 2 * case.first
        assert all(ramp[1] + constraints.SETTLE <= start + 1e-9 for ramp in earlier)

        reads = {re.search(r"meas tran \w+_(\w+) ", line)[1]: float(re.search(r"at=([\d.]+)n", line)[1])
                 for line in measured if " at=" in line and "find" in line}
        assert reads["start"] < edge - clock_slew / 2 and edge < reads["s1"] < last - clock_slew / 2
        assert reads["q"] > last + clock_slew / 2


@pytest.mark.parametrize("name", ["setup_fall", "hold_rise"])
def test_edge_one_fits_the_earliest_run_in_either_order(name):
    case = CASE[name]
    shifts = {"early": -1.3, "late": 0.4}
    forward = constraints.waveforms(case, 1.263, 0.0186, shifts, VDD)
    backward = constraints.waveforms(case, 1.263, 0.0186, dict(reversed(shifts.items())), VDD)
    assert forward[1] == backward[1]
    assert forward[0]["early"] == backward[0]["early"]
    start = ramps(forward[0]["early"]["d"])[-1][0]
    clock = ramps(forward[0]["early"]["clk"])
    assert start >= max(end for _, end, _ in clock if end < forward[1]["edge"]) + constraints.SETTLE


def test_no_step_lands_near_a_corner():
    # in units of 5e-18 s: corners on a 0.1 ps grid, a restart of 0.2 + 0.4 + 0.8 + 1.6 ps scaled to the step
    step = round(constraints.STEP * 2e5)
    assert step == pytest.approx(constraints.STEP * 2e5, abs=1e-6)
    for restart in (0, 3 * step // 2):
        nearest = min(min((gap * 20000 - restart) % step, -(gap * 20000 - restart) % step) for gap in range(1, 199900))
        assert nearest >= 1

    # no gap between corners reaches 19.99 ns, even at the largest values
    for case in constraints.CASES:
        for limit in (constraints.LIMIT, 0.01) if case.pulse else (constraints.LIMIT, -constraints.LIMIT):
            runs = constraints.runs(case, limit)
            shifts = {name: -offset if case.before else offset for name, offset in runs.items()}
            sources, times = constraints.waveforms(case, 1.263, 1.263, shifts, VDD)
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


def level(corners, time):
    for (start, low), (end, high) in zip(corners, corners[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start)
    return corners[-1][1]


def on_grid(corners):
    times = [time for time, _ in corners]
    return all(abs(time * 1e4 - round(time * 1e4)) < 1e-6 for time in times) and times == sorted(set(times))


# a slow CLK edge at E1 = 1.668 ns, the peak on and off the 0.1 ps grid
@pytest.mark.parametrize("width", [0.3634, 0.3633, 1.3])
def test_narrow_pulse_is_the_lower_ramp(width):
    length = 1.263 / 0.6
    corners = constraints.pulse(1.668, width, length, VDD)
    assert on_grid(corners)
    passes = crossings(corners, VDD / 2)
    assert [rising for _, rising in passes] == [True, False]
    assert [time for time, _ in passes] == pytest.approx([1.668, 1.668 + width], abs=1e-4)
    (start, low), (end, high) = corners[:2]
    assert (high - low) / (end - start) == pytest.approx(VDD / length)
    (start, high), (end, low) = corners[-2:]
    assert (high - low) / (end - start) == pytest.approx(VDD / length)

    # a triangle peaking halfway between the 50 % points, below the rail
    peak = 1.668 + width / 2
    assert all(abs(time - peak) <= 1e-4 for time, _ in corners[1:-1])
    assert max(high for _, high in corners) == pytest.approx(VDD * (0.5 + width / (2 * length)), abs=1e-4)
    for tick in range(-12000, 30000, 7):
        time = 1.668 + tick / 1e4
        rise = VDD * (time - 1.668) / length + VDD / 2
        fall = VDD * (1.668 + width - time) / length + VDD / 2
        assert level(corners, time) == pytest.approx(min(max(min(rise, fall), 0), VDD), abs=1e-4)


def test_wide_pulse_reaches_the_rail():
    length = 0.0186 / 0.6
    corners = constraints.pulse(0.631, 0.1492, length, VDD)
    expected = [(0.631 - length / 2, 0), (0.631 + length / 2, VDD),
                (0.7802 - length / 2, VDD), (0.7802 + length / 2, 0)]
    assert [number for corner in corners for number in corner] == \
        pytest.approx([number for corner in expected for number in corner])


def test_pulse_as_wide_as_its_ramps_peaks_once():
    length = 0.0186 / 0.6
    corners = constraints.pulse(0.631, length, length, VDD)
    expected = [(0.631 - length / 2, 0), (0.631 + length / 2, VDD), (0.631 + 1.5 * length, 0)]
    assert [number for corner in corners for number in corner] == \
        pytest.approx([number for corner in expected for number in corner])


@pytest.mark.parametrize("label", constraints.POINTS)
def test_pulse_runs(label):
    case = CASE["clk_high"]
    slew = constraints.SLEWS[constraints.POINTS[label][0]]
    length = slew / 0.6
    runs = constraints.runs(case, constraints.values(GOOD, case)[label])
    deck = constraints.deck(case, {label: (slew, slew, runs)}, VDD, "header.spice", "netlist.spice")
    sources, lines = parsed(deck)
    assert len(sources) == len(runs) == 3

    edges = set()
    for (run, width), (source, measured) in zip(runs.items(), zip(sources.values(), lines.values())):
        assert source["d"] == [(0, VDD)]
        reset = ramps(source["rb"])
        assert len(reset) == 1 and reset[0][2]
        clock = source["clk"]
        assert on_grid(clock) and clock[0] == (0, 0)

        # E1's rise and the pulse's fall 50 % points, then E2, every edge at the point's slew
        passes = crossings(clock, VDD / 2)
        assert [rising for _, rising in passes] == [True, False, True]
        edge, fall, last = (time for time, _ in passes)
        assert fall - edge == pytest.approx(width, abs=1e-4)
        edges.add((round(edge, 4), round(last, 4)))
        for (start, low), (end, high) in zip(clock, clock[1:]):
            assert abs(high - low) < 1e-4 or abs(high - low) / (end - start) == pytest.approx(VDD / length, rel=1e-4)
        assert reset[0][1] + constraints.SETTLE <= clock[1][0] + 1e-9

        reads = {re.search(r"meas tran \w+_(\w+) ", line)[1]: float(re.search(r"at=([\d.]+)n", line)[1])
                 for line in measured if " at=" in line and "find" in line}
        assert reads["start"] < edge - length / 2
        assert fall + length / 2 + constraints.LOW - constraints.EARLY <= reads["s1"] < last - length / 2
        assert reads["q"] > last + length / 2

    # E1 and E2 the same in every run, the low phase after the widest pulse as long as the other cases'
    assert len(edges) == 1
    (edge, last), = edges
    assert last - edge == pytest.approx(max(runs.values()) + length + constraints.LOW, abs=1e-4)


# log parsing
def test_recorded_points():
    for case in ("setup_rise", "hold_rise", "removal"):
        found = verdicts(read(f"{case}_typ.out"), case)
        assert [miss for miss, _ in found.values()] == [False, False], found
    miss, line = verdicts(read("setup_rise_too_small.out"), "setup_rise")["fast"]
    assert miss and "not right at the value" in line
    miss, line = verdicts(read("setup_rise_too_large.out"), "setup_rise")["fast"]
    assert miss and "not disturbed" in line


@pytest.mark.parametrize("log, case, name, level, miss", [
    ("setup_rise_typ.out", "setup_rise", "fast_value_s1", 1.0801, False),
    ("setup_rise_typ.out", "setup_rise", "fast_value_s1", 1.0799, True),
    ("setup_rise_typ.out", "setup_rise", "slow_value_q", 1.0801, False),
    ("setup_rise_typ.out", "setup_rise", "slow_value_q", 1.0799, True),
    ("hold_rise_typ.out", "hold_rise", "fast_value_s1", 0.1199, False),
    ("hold_rise_typ.out", "hold_rise", "fast_value_s1", 0.1201, True),
    ("hold_rise_typ.out", "hold_rise", "slow_value_q", 0.1199, False),
    ("hold_rise_typ.out", "hold_rise", "slow_value_q", 0.1201, True),
    ("removal_typ.out", "removal", "fast_value_s1", 0.1201, True),
])
def test_right_within_a_tenth_of_the_rail(log, case, name, level, miss):
    label = name.split("_")[0]
    assert verdicts(read(log), case, **{name: level})[label][0] is miss


@pytest.mark.parametrize("level, miss", [(1.0799, False), (1.0801, True)])
def test_short_run_right_within_a_tenth_of_the_rail(level, miss):
    # the delay is no later than 1 ns further, so only the level disturbs
    log = read("setup_rise_typ.out")
    far = value(log, "fast_far_delay")
    assert verdicts(log, "setup_rise", fast_short_s1=level, fast_short_delay=far)["fast"][0] is miss


@pytest.mark.parametrize("ratio, miss", [(1.0101, False), (1.0099, True), (0.95, True)])
def test_push_out_beyond_one_percent(ratio, miss):
    log = read("setup_rise_typ.out")
    far = value(log, "fast_far_delay")
    found = verdicts(log, "setup_rise", fast_short_s1=VDD, fast_short_delay=f"{far * ratio:.6e}")
    assert found["fast"][0] is miss


def test_push_out_compares_short_with_far_in_that_order():
    log = read("hold_rise_typ.out")
    short, far = value(log, "fast_short_delay"), value(log, "fast_far_delay")
    assert short > 1.01 * far and verdicts(log, "hold_rise")["fast"][0] is False
    assert verdicts(log, "hold_rise", fast_short_delay=far, fast_far_delay=short)["fast"][0] is True


@pytest.mark.parametrize("peak, miss", [(0.1201, False), (0.1199, True)])
def test_removal_peak_above_a_tenth_of_vdd(peak, miss):
    found = verdicts(read("removal_typ.out"), "removal", slow_short_s1=0.0, slow_short_peak=peak)
    assert found["slow"][0] is miss


@pytest.mark.parametrize("name, lines", [
    ("fast_value_s1", "result fast_value_s1 1.19941E-"),
    ("fast_value_s1", "result fast_value_s1"),
    ("fast_value_s1", "result fast_value_s1 1.19941 V"),
    ("fast_value_s1", "result fast_value_s1 nan"),
    ("fast_short_delay", ""),
    ("slow_far_q", "result slow_far_q 1.2\nresult slow_far_q 1.2"),
    ("fast_far_delay", "Error: measure  fast_far_delay  trig(TARG) : out of interval\nresult fast_far_delay 1e-10"),
    ("fast_far_delay", "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09\nresult fast_far_delay 1e-10"),
], ids=["cut", "no_value", "trailing", "nan", "missing", "twice", "failed_measure", "timestep"])
def test_bad_log_raises(name, lines):
    replacement = lines + "\n" if lines else ""
    log, count = re.subn(rf"^result {name} \S+\n", replacement, read("setup_rise_typ.out"), flags=re.M)
    assert count == 1
    with pytest.raises(BenchError):
        verdicts(log, "setup_rise")


def test_recorded_pulse_points():
    found = verdicts(read("clk_high_typ.out"), "clk_high")
    assert [miss for miss, _ in found.values()] == [False, False], found
    assert found["slow"][1].startswith("clk_high at 1.263 ns, value 0.5000 ns: met")


@pytest.mark.parametrize("values, miss, reason", [
    ({"slow_value_s1": 0.6}, True, "miss (not right at the value)"),
    ({"slow_value_q": 0.0}, True, "miss (not right at the value)"),
    ({"slow_short_delay": "3.53983E-10"}, True, "miss (not disturbed 30 % short)"),
    ({"slow_short_s1": 0.0, "slow_short_delay": "3.53983E-10"}, False, "met:"),
], ids=["s1_at_the_value", "q_at_the_value", "not_pushed_out", "not_right_short"])
def test_pulse_verdicts(values, miss, reason):
    log = read("clk_high_typ.out")
    assert value(log, "slow_far_delay") == 3.53983e-10
    found = verdicts(log, "clk_high", **values)
    assert found["slow"][0] is miss and f"ns: {reason}" in found["slow"][1]
    assert found["fast"][0] is False


@pytest.mark.parametrize("ratio, miss", [(1.0101, False), (1.0099, True)])
def test_pulse_push_out_beyond_one_percent(ratio, miss):
    log = read("clk_high_typ.out")
    far = value(log, "fast_far_delay")
    found = verdicts(log, "clk_high", fast_short_s1=VDD, fast_short_delay=f"{far * ratio:.6e}")
    assert found["fast"][0] is miss


def test_run_not_starting_from_reset_raises():
    with pytest.raises(BenchError, match="before E1"):
        verdicts(read("setup_rise_typ.out"), "setup_rise", slow_far_start=0.6)


def test_far_run_that_misses_raises():
    with pytest.raises(BenchError, match="1 ns further"):
        verdicts(read("setup_rise_typ.out"), "setup_rise", fast_far_s1=0.0)


# ngspice
@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    # the kit's devices are subcircuits, so the CDL's M lines become X lines
    path = tmp_path_factory.mktemp("schematic") / "ks_sync2r_1.spice"
    path.write_text(re.sub(r"(?m)^M", "XM", SCHEMATIC.read_text()))
    return path


@pytest.fixture(scope="module")
def extracted():
    return built(EXTRACTED)


# The bench runs live in `signoff run` on the extracted cell at both corners. These take its decks through
# ngspice output recorded on the schematic at typ_1p20V_25C (tests/cases/constraints/schematic*), so that
# measure and main are read end to end without simulating again.
def recorded(folder):
    def simulate(text, place):
        path = folder / f"{Path(place).name}.out"
        if not path.is_file():
            raise BenchError(f"no recorded run {path}")
        return path.read_text()

    return simulate


@pytest.mark.parametrize("liberty, case, reason", [("setup_too_small.lib", "setup_rise", "not right at the value"),
                                                   ("setup_too_large.lib", "setup_rise", "not disturbed 30 % short"),
                                                   ("clk_high_too_small.lib", "clk_high", "not right at the value")])
def test_recorded_miss(monkeypatch, schematic, tmp_path, liberty, case, reason):
    folder = tmp_path / "recorded"
    folder.mkdir()
    shutil.copy(CASES / "schematic_misses" / liberty.replace(".lib", ".out"), folder / f"{case}.out")
    monkeypatch.setattr(constraints, "simulate", recorded(folder))
    header_file = tmp_path / "typ.spice"
    header_file.write_text("* not read\n")
    points, misses, lines = constraints.measure(CASES / liberty, header_file, schematic, VDD, tmp_path / "run",
                                                {(case, "fast")})
    assert (points, misses) == (1, 1)
    assert reason in lines[0]


def replayed(monkeypatch, folder, schematic, runs):
    header_file = folder / "typ.spice"
    header_file.write_text("* not read\n")
    signoff_environment(monkeypatch, folder, CASES / "schematic_typ.lib", schematic, header_file)
    monkeypatch.setattr(constraints, "simulate", recorded(runs))


def test_bench_on_the_recorded_schematic(schematic, monkeypatch, capsys, tmp_path):
    replayed(monkeypatch, tmp_path, schematic, CASES / "schematic")
    assert constraints.main() == 0
    captured = capsys.readouterr()
    assert captured.out == "sync2r_points = 14\nsync2r_misses = 0\n"
    assert sum(line.split(": ")[1].startswith("met") for line in captured.err.splitlines() if " at " in line) == 14


def test_recorded_run_missing(schematic, monkeypatch, capsys, tmp_path):
    replayed(monkeypatch, tmp_path, schematic, tmp_path / "none")
    assert constraints.main() == 1
    assert "no recorded run" in capsys.readouterr().err


def capture(case, offsets, header_file, netlist, folder):
    """Whether s1 and Q are right at each offset (ns), D and CLK at clk_to_q's 0.174 ns."""
    runs = {f"run{index}": offset for index, offset in enumerate(offsets)}
    deck = constraints.deck(case, {"point": (0.174, 0.174, runs)}, VDD, header_file, netlist)
    found = results(clk_to_q.simulate(deck, folder), [f"point_{run}_{what}" for run in runs for what in ("s1", "q")])
    return [all(constraints.right(found[f"point_{run}_{what}"], case.expected, VDD) for what in ("s1", "q"))
            for run in runs]


def test_setup_against_clk_to_q_hold(kit_models, extracted, tmp_path):
    # clk_to_q finds the capture point of a single D edge after a clocked load of the old value, at the same
    # slews, and the setup runs must capture D at minus that offset. Falling D starts from a clocked s1 = 1 as
    # there and agrees within 1 ps. Rising D starts from the reset, which leaves the master's feedback node z1
    # at 1.16 V rather than 0.83 V, so D may come up to 10 ps later (7 ps on the extracted netlist).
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
                                           ("setup_fall", [-fall + 0.001, -fall - 0.001])])
    assert rising == [True, False]
    assert falling == [True, False]
