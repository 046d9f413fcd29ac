import dataclasses
import re
from pathlib import Path

import pytest

from kiln_sync.characterise import decks, measure, profiles, run
from kiln_sync.characterise.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
SCHEMATIC = ROOT / "cells" / "ks_sync2r_1" / "ks_sync2r_1.cdl"
CELL = "ks_sync2r_1"
TYPICAL = decks.Corner("typ_1p20V_25C", "tt", 1.2, 25)
SYNC = profiles.of(CELL)
SEARCH = {search.name: search for search in SYNC.searches}


def recorded(name):
    return measure.results((CASES / "typ" / f"{name}.out").read_text())


def planned(name, corner=TYPICAL):
    text, plans = decks.search_deck(SEARCH[name], CELL, corner, "header.spice", "netlist.spice")
    return text, plans


def values(name):
    found = recorded(name)
    _, plans = planned(name)
    return [measure.search_value(found, tag, plan.floor) for tag, plan in plans.items()]


def point(**given):
    found = {"t_pass": 0.2, "t_fail": 0.1995, "t_steps": 4, "t_margin": 0.05, "t_failing": -0.05, "t_floor": 0}
    found.update({f"t_{name}": value for name, value in given.items()})
    return found


# grid and order


def test_tables_are_the_kits_axes():
    assert decks.CONSTRAINT_SLEWS == (0.0186, 0.51636, 1.263, 2.5074)
    points = decks.grid_points(SEARCH["setup_rise"])
    assert len(points) == 17
    assert points[1] == (0, 1, 0.0186, 0.51636)
    assert points[4] == (1, 0, 0.51636, 0.0186)
    assert decks.grid_points(SEARCH["clock_low_0"]) == [(k, k, slew, slew) for k, slew in enumerate(decks.CONSTRAINT_SLEWS)]


def test_every_corner_searches_120_entries_and_six_centres():
    count = sum(len(decks.grid_points(search)) for search in SYNC.searches)
    tables = sum(search.kind not in decks.PULSES for search in SYNC.searches)
    assert (count, tables) == (126, 6)
    assert decks.grid_points(SEARCH["removal"])[-1] == (4, 4, pytest.approx(0.26748), pytest.approx(0.26748))


def test_tables_fill_row_by_row():
    setup = values("setup_rise")
    table, found = run.square(setup)
    raised = decks.GUARD + found["shortfall"]
    assert table[1][0] == pytest.approx(setup[4] + raised)
    assert table[0][1] == pytest.approx(setup[1] + raised)
    assert table[3][2] == pytest.approx(setup[14] + raised)


@pytest.mark.parametrize("count", [16, 18])
def test_table_of_the_wrong_size_refused(count):
    with pytest.raises(MeasureError, match="4 x 4"):
        run.square([0.1] * count)


# the first cell's corners read 0.1, 0.2, 0.3 and 0.4 ns, so STA gives 0.25 ns at its centre
@pytest.mark.parametrize("centre, shortfall", [(0.2501, 0.0001), (0.2499, 0.0), (0.25, 0.0), (0.26, 0.01)])
def test_first_cell_raised_by_its_shortfall_at_the_centre(centre, shortfall):
    limits = [0.1, 0.2, 0.5, 0.6, 0.3, 0.4, 0.7, 0.8] + [0.9] * 8 + [centre]
    table, found = run.square(limits)
    assert found["reading"] == pytest.approx(0.25)
    assert found["shortfall"] == pytest.approx(shortfall, abs=1e-12)
    assert table[0][0] == pytest.approx(0.1 + decks.GUARD + shortfall)
    assert table[1][1] == pytest.approx(0.4 + decks.GUARD + shortfall)
    assert table[3][3] == pytest.approx(0.9 + decks.GUARD + shortfall)
    reading = (table[0][0] + table[0][1] + table[1][0] + table[1][1]) / 4
    assert reading >= centre + decks.GUARD - 1e-12


def test_recorded_removal_is_raised_at_the_centre():
    removal = values("removal")
    corners = (removal[0] + removal[1] + removal[4] + removal[5]) / 4
    table, found = run.square(removal)
    assert removal[16] > corners
    assert found["shortfall"] == pytest.approx(removal[16] - corners)
    assert table[0][0] == pytest.approx(removal[0] + decks.GUARD + found["shortfall"])
    assert table[3][3] == pytest.approx(removal[15] + decks.GUARD + found["shortfall"])


# predictions


def test_centre_starts_from_the_first_cell():
    assert decks.predict(SEARCH["setup_fall"], decks.CONSTRAINT_SLEWS, 4, 4) == (
        "(r0_0 + r0_1 + r1_0 + r1_1) / 4", decks.REACH[0])


def test_interior_point_starts_from_three_neighbours():
    expression, step = decks.predict(SEARCH["hold_rise"], decks.CONSTRAINT_SLEWS, 2, 3)
    assert expression == "r1_3 + r2_2 - r1_2"
    assert step == decks.REACH[0]


@pytest.mark.parametrize("name, sign", [("setup_rise", 1), ("recovery", 1), ("hold_fall", -1), ("removal", -1)])
def test_first_steps_along_each_axis(name, sign):
    extra = (0.51636 - 0.0186) / 0.6
    pin, _ = decks.predict(SEARCH[name], decks.CONSTRAINT_SLEWS, 1, 0)
    clock, _ = decks.predict(SEARCH[name], decks.CONSTRAINT_SLEWS, 0, 1)
    assert pin == f"r0_0 + {sign * decks.PIN_SHARE * extra:.6f}"
    assert clock == f"r0_0 + {sign * decks.CLOCK_SHARE * extra:.6f}"


def test_later_steps_extrapolate_at_half_slope():
    expression, step = decks.predict(SEARCH["setup_fall"], decks.CONSTRAINT_SLEWS, 3, 0)
    ratio = (2.5074 - 1.263) / (1.263 - 0.51636)
    assert expression == f"r2_0 + {0.5 * ratio:.6f} * (r2_0 - r1_0)"
    assert step == decks.REACH[1]


@pytest.mark.parametrize("name, row, column", [("setup_rise", 0, 0), ("clock_high_0", 2, 2), ("reset_clock_low", 0, 0)])
def test_points_that_search_their_window(name, row, column):
    assert decks.predict(SEARCH[name], decks.CONSTRAINT_SLEWS, row, column) is None


def test_deck_uses_the_prediction_and_shares_reference_runs():
    text, plans = planned("setup_rise")
    assert "let x = r0_1 + r1_0 - r0_0" in text
    assert len(re.findall(r"_wide ", text)) == 5
    assert text.count("let drefs1 = keeps1_3") == 3


def test_removal_runs_no_reference_but_its_first():
    text, _ = planned("removal")
    assert len(re.findall(r"_wide ", text)) == 1


# pulses


def test_pulse_window_starts_at_one_full_ramp():
    for slew in decks.CONSTRAINT_SLEWS:
        low, high = decks.window("high", (decks.ramp(slew), decks.ramp(slew)))
        assert low == pytest.approx(slew / 0.6 + 0.0001)
        assert high > low


def test_pulse_that_works_at_its_ramp_is_that_wide():
    ramp = decks.ramp(1.263)
    assert measure.search_value(point(**{"pass": ramp, "fail": ramp, "floor": 1, "failing": 1}), "t", ramp) == ramp


@pytest.mark.parametrize("share, fails", [(1 - 2e-6, True), (1.0, False), (1.5, False)])
def test_pulse_narrower_than_its_ramp_refused(share, fails):
    ramp = decks.ramp(0.51636)
    found = point(**{"pass": ramp * share, "fail": ramp * share - 0.0005})
    if fails:
        with pytest.raises(MeasureError, match="narrower than one full ramp"):
            measure.search_value(found, "t", ramp)
    else:
        assert measure.search_value(found, "t", ramp) == ramp * share


def test_floor_of_a_constraint_refused():
    with pytest.raises(MeasureError, match="floor"):
        measure.search_value(point(floor=1, failing=1), "t")


def test_recorded_pulses_reach_both_rails():
    for name in ("clock_high_0", "clock_high_1", "clock_low_0", "clock_low_1", "reset_clock_low", "reset_clock_high"):
        widths = values(name)
        ramps = [decks.ramp(slew) for slew in decks.CONSTRAINT_SLEWS]
        assert all(width >= ramp for width, ramp in zip(widths, ramps))
        assert widths[0] > 2 * ramps[0]


# closing


@pytest.mark.parametrize("given, problem", [
    ({"margin": 0.0}, "does not work"),
    ({"margin": -0.01}, "does not work"),
    ({"failing": 0.001}, "not bracketed"),
    ({"steps": decks.STEPS + 1}, "steps"),
    ({"steps": decks.STEPS + 100, "fail": 0.1}, "wide"),
    ({"pass": 0.2, "fail": 0.2 - 1.002 * decks.CLOSE, "margin": 1.01 * decks.ROOT}, "wide"),
])
def test_search_refused(given, problem):
    with pytest.raises(MeasureError, match=problem):
        measure.search_value(point(**given), "t")


@pytest.mark.parametrize("given", [{"steps": decks.STEPS}, {"fail": 0.2 - 0.999 * decks.CLOSE},
                                   {"fail": 0.1, "margin": 0.99 * decks.ROOT}])
def test_search_just_inside_its_limits(given):
    assert measure.search_value(point(**given), "t") == 0.2


@pytest.mark.parametrize("name", ["pass", "fail", "steps", "margin", "failing", "floor"])
def test_missing_search_result(name):
    found = point()
    del found[f"t_{name}"]
    with pytest.raises(MeasureError, match="missing"):
        measure.search_value(found, "t")


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    header, netlist = folder / "header.spice", folder / "netlist.spice"
    header.write_text(decks.header(TYPICAL))
    netlist.write_text(re.sub(r"^M", "X", SCHEMATIC.read_text(), flags=re.M))
    return header, netlist


def test_live_search_that_does_not_converge(schematic, tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "STEPS", 2)
    text, plans = decks.search_deck(SEARCH["setup_rise"], CELL, TYPICAL, *schematic, (0.0186,))
    output, seconds = run.simulate(text, tmp_path / "search")
    assert seconds > 0
    with pytest.raises(MeasureError, match="wide"):
        measure.search_value(measure.results(output), next(iter(plans)))


# the clear pulse of the reset synchroniser must leave both stages cleared (second review of the plan, case 2)

RSTSYNC = profiles.of("ks_rstsync2_1")
CLEAR = {search.name: search for search in RSTSYNC.searches if search.kind == "reset"}


def rstsync_text(name):
    return (CASES / "ks_rstsync2_1_typ" / f"{name}.out").read_text()


def rstsync_values(text, name):
    _, plans = decks.search_deck(CLEAR[name], RSTSYNC.name, TYPICAL, "header.spice", "netlist.spice")
    return run.searched({name: (None, plans)}, {name: measure.results(text)})[name]


def test_rstsync_searches_58_points():
    assert [search.name for search in RSTSYNC.searches] == [
        "recovery", "removal", "clock_high_0", "clock_high_1", "clock_low_0", "clock_low_1", "reset_clock_low",
        "reset_clock_high"]
    assert sum(len(decks.grid_points(search)) for search in RSTSYNC.searches) == 58
    assert {search.name: search for search in RSTSYNC.searches}["removal"] == SEARCH["removal"].__class__(
        "removal", "removal", "RESET_B", {"CLK": 0, "RESET_B": 0}, SEARCH["removal"].initial, (), {"s1": 0},
        starts=("idle", "clocked"))


def clock_edges(plan, x):
    """(start, end, level) of each ramp of CLK at x."""
    points = [(a + b * x, level) for a, b, level in plan.sources["CLK"]]
    return [(start, end, level) for (start, before), (end, level) in zip(points, points[1:]) if level != before]


@pytest.mark.parametrize("name", list(CLEAR))
@pytest.mark.parametrize("slew", decks.CONSTRAINT_SLEWS)
def test_clear_pulse_checked_through_two_clk_rises(name, slew):
    """s1, s2 and Q low before CLK moves after the pulse, Q still low and s1 high after the first rise, Q high after
    the second, with CLK held low (a rise, a fall and a rise) and held high (a fall first)."""
    plan = decks.layout(CLEAR[name], TYPICAL, slew, slew)
    assert [(when, levels) for when, _, levels in plan.checks] == [
        ("mid", {"s1": 0, "s2": 0, "Q": 0}), ("mid1", {"s1": 1, "s2": 0, "Q": 0}), ("end", {"s1": 1, "s2": 1, "Q": 1})]
    low, wide = decks.window("reset", (plan.ramp, plan.ramp))
    release = plan.reference + wide + plan.ramp / 2
    edges = clock_edges(plan, wide)
    levels = [level for _, _, level in edges]
    assert levels == ([0, 1, 0, 1] if CLEAR[name].start["CLK"] else [1, 0, 1])
    rises = [edge for edge in edges if edge[2]]
    (mid, first, end) = [at for _, at, _ in plan.checks]
    assert release < mid < edges[0][0]
    assert rises[0][1] < first < edges[edges.index(rises[0]) + 1][0]
    assert rises[1][1] < end < plan.stop
    # the read after each rise leaves CLK to Q at the slow corner's settling
    assert first - rises[0][1] > decks.QUIET and end - rises[1][1] > decks.QUIET


def test_sync_clear_pulse_checked_before_and_after_one_rise():
    plan = decks.layout(SEARCH["reset_clock_high"], TYPICAL, 0.0186, 0.0186)
    assert [(when, levels) for when, _, levels in plan.checks] == [
        ("mid", {"s1": 0, "Q": 0}), ("end", {"s1": 0, "Q": 0})]
    assert [level for _, _, level in clock_edges(plan, 0.3)] == [0, 1]


def test_clear_pulse_deck_judges_every_check():
    text, plans = decks.search_deck(CLEAR["reset_clock_low"], RSTSYNC.name, TYPICAL, "header.spice", "netlist.spice")
    condition = next(line for line in text.splitlines() if line.startswith("if ((mids1"))
    for term in ("(mids1 < 0.12)", "(mids2 < 0.12)", "(midQ < 0.12)", "(mid1s1 > 1.08)", "(mid1Q < 0.12)",
                 "(endQ > 1.08)"):
        assert term in condition
    for tag in plans:
        assert f'echo "result {tag}_seen_mid1_Q $&seenmid1Q"' in text
    assert "seen" not in planned("reset_clock_low")[0]


@pytest.mark.parametrize("name", list(CLEAR))
def test_recorded_clear_pulse_leaves_both_stages_cleared(name):
    widths = rstsync_values(rstsync_text(name), name)
    ramps = [decks.ramp(slew) for slew in decks.CONSTRAINT_SLEWS]
    assert all(width >= ramp for width, ramp in zip(widths, ramps))
    assert 0.15 < widths[0] < 0.25


# s1 back high after the pulse, so that Q rises on the first CLK rise; Q still low at the first, or the second
@pytest.mark.parametrize("changes", [
    {"mid_s1": 0.98, "mid1_Q": 0.99, "end_Q": 0.99},
    {"mid1_Q": 0.99},
    {"mid_Q": 0.95},
    {"end_Q": 0.01},
    {"mid1_s1": 0.02},
])
@pytest.mark.parametrize("name", list(CLEAR))
def test_clear_pulse_with_a_stage_left_refused(name, changes):
    text = rstsync_text(name)
    for check, share in changes.items():
        text = re.sub(rf"^result ({name}0_seen_{check}) \S+$", rf"result \1 {share}", text, flags=re.M)
    with pytest.raises(MeasureError, match="at the passing end"):
        rstsync_values(text, name)


@pytest.mark.parametrize("check, share, fails", [("mid_s1", 0.0999, False), ("mid_s1", 0.1001, True),
                                                 ("end_Q", 0.9001, False), ("end_Q", 0.8999, True)])
def test_clear_pulse_level_limits(check, share, fails):
    text = re.sub(rf"^result (reset_clock_high0_seen_{check}) \S+$", rf"result \1 {share}",
                  rstsync_text("reset_clock_high"), flags=re.M)
    if fails:
        with pytest.raises(MeasureError, match=check.split("_")[1]):
            rstsync_values(text, "reset_clock_high")
    else:
        rstsync_values(text, "reset_clock_high")


@pytest.mark.parametrize("name", list(CLEAR))
def test_clear_pulse_just_past_its_limit_on_each_side(name):
    """The recorded pulse alone at its search's failing end, at most a few ps short of the limit, clears both stages but
    pushes s1 or Q out by more than 10 %, which its deck refuses, and passes at the search's passing end. One full
    ramp leaves both stages set, which the deck and the reading both refuse."""
    found = measure.results(rstsync_text(f"{name}_ends"))
    search = measure.results(rstsync_text(name))
    _, plans = decks.search_deck(CLEAR[name], RSTSYNC.name, TYPICAL, "header.spice", "netlist.spice")
    checks = plans[f"{name}0"].checks
    flat = -decks.FLAT * TYPICAL.vdd / 2
    width = search[f"{name}0_pass"] - search[f"{name}0_fail"]
    assert 0 < width <= decks.CLOSE or 0 < search[f"{name}0_margin"] <= decks.ROOT
    assert flat < found["narrower_g"] < 0 < found["wider_g"]
    measure.levels_held(found, "narrower", checks)
    measure.levels_held(found, "wider", checks)
    assert found["shortest_g"] == pytest.approx(flat)
    with pytest.raises(MeasureError, match="at the passing end (s1|s2|Q) is 1 VDD at mid, not 0"):
        measure.levels_held(found, "shortest", checks)


def test_garbled_clear_pulse_output_refused():
    text = re.sub(r"^(result reset_clock_low0_seen_mid1_Q) \S+$", r"\1 0.0x1", rstsync_text("reset_clock_low"),
                  flags=re.M)
    with pytest.raises(MeasureError, match="garbled"):
        rstsync_values(text, "reset_clock_low")


@pytest.mark.parametrize("line", ["reset_clock_low0_seen_mid1_Q", "reset_clock_low2_seen_end_s1"])
def test_missing_clear_pulse_level_refused(line):
    text = re.sub(rf"^result {line} \S+\n", "", rstsync_text("reset_clock_low"), flags=re.M)
    with pytest.raises(MeasureError, match=f"result {line} is missing"):
        rstsync_values(text, "reset_clock_low")


def test_clear_pulse_without_a_passing_run_refused():
    text = re.sub(r"^(result reset_clock_low0_seen_\w+) \S+$", r"\1 -1", rstsync_text("reset_clock_low"), flags=re.M)
    with pytest.raises(MeasureError, match="no run of the search passed"):
        rstsync_values(text, "reset_clock_low")


# a drawn cell: s1, s2 and Q follow the clear's fall, then s1 comes back high just after the check at the pulse's
# end (1.552 ns at 0.0186 ns and typ), so that only the first CLK rise (from 1.572 ns) shows it: Q and s2 rise there
DRAWN = """.subckt ks_rstsync2_1 Q CLK RESET_B VDD VSS
rclk CLK VSS 1meg
rrb RESET_B VSS 1meg
vs1 s1 VSS pwl(0 1.2 0.3n 1.2 0.33n 0 1.555n 0 1.565n 1.2)
vs2 s2 VSS pwl(0 1.2 0.3n 1.2 0.33n 0 1.65n 0 1.68n 1.2)
vq Q VSS pwl(0 1.2 0.3n 1.2 0.33n 0 1.65n 0 1.68n 1.2)
rt1 t1 VSS 1meg
rt2 t2 VSS 1meg
.ends
"""


def test_live_clear_pulse_where_q_rises_on_the_first_edge(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "drawn.spice"
    header.write_text("* no devices\n")
    netlist.write_text(DRAWN)
    search = CLEAR["reset_clock_low"]
    text, plans = decks.search_deck(search, RSTSYNC.name, TYPICAL, header, netlist, (0.0186,))
    ((tag, plan),) = plans.items()
    assert plan.checks[0][1] < 1.555 and 1.565 < clock_edges(plan, 0.3)[0][0] < 1.65 < plan.checks[1][1]
    found = measure.results(run.simulate(text, tmp_path / "search")[0])
    assert found[f"{tag}_wide"] == pytest.approx(-decks.FLAT * TYPICAL.vdd / 2)
    with pytest.raises(MeasureError, match="does not work"):
        run.searched({search.name: (None, plans)}, {search.name: found})
    with pytest.raises(MeasureError, match="no run of the search passed"):
        measure.levels_held(found, tag, plan.checks)


# ngspice reads '>' in a let line as a redirect of its output to a file, not as a comparison
@pytest.mark.parametrize("cell", ["ks_sync2r_1", "ks_rstsync2_1"])
def test_no_let_redirects(cell, tmp_path):
    for search in profiles.of(cell).searches:
        deck, _ = decks.search_deck(search, cell, TYPICAL, tmp_path / "header.spice", tmp_path / "cell.spice")
        redirected = [line for line in deck.splitlines() if re.match(r"\s*let\b", line) and ">" in line]
        assert not redirected, (search.name, redirected[:2])


# recovery and removal hold after CLK ran under the clear as well as with CLK never high

def edges(plan, pin, x):
    """(start, end, level) of each ramp of a pin at x."""
    points = [(a + b * x, level) for a, b, level in plan.sources[pin]]
    return [(start, end, level) for (start, before), (end, level) in zip(points, points[1:]) if level != before]


@pytest.mark.parametrize("name", ["recovery", "removal"])
@pytest.mark.parametrize("slew", [decks.CONSTRAINT_SLEWS[0], decks.CONSTRAINT_SLEWS[-1]])
def test_clocked_start_holds_clk_high_under_the_clear(name, slew):
    search = SEARCH[name]
    idle = decks.layout(search, TYPICAL, slew, slew, "idle")
    clocked = decks.layout(search, TYPICAL, slew, slew, "clocked")
    quick = decks.ramp(decks.SLEWS[0])
    for x in decks.window(search.kind, (decks.ramp(slew), decks.ramp(slew))):
        clock, reset = edges(clocked, "CLK", x), edges(clocked, "RESET_B", x)
        (up, _, high), (down, fall_end, low), last = clock
        assert (high, low, last[2]) == (1, 0, 1)
        assert down - up == pytest.approx(decks.UNDER_CLEAR) and fall_end - down == pytest.approx(quick)
        (release, _, level), = reset
        assert level == 1 and release >= fall_end + decks.QUIET - 1e-9
        moved = [time - clocked.reference for start, end, _ in [last, *reset] for time in (start, end)]
        still = [time - idle.reference for start, end, _ in [edges(idle, "CLK", x)[0], *edges(idle, "RESET_B", x)]
                 for time in (start, end)]
        assert moved == pytest.approx(still)
    assert clocked.reference - idle.reference == pytest.approx(decks.UNDER_CLEAR + quick + decks.QUIET)
    assert decks.layout(search, TYPICAL, slew, slew) == decks.layout(search, TYPICAL, slew, slew, search.starts[0])


def test_clocked_start_refused_where_it_is_not_a_start():
    with pytest.raises(decks.DeckError, match="no start 'clocked'"):
        decks.layout(SEARCH["setup_rise"], TYPICAL, 0.0186, 0.0186, "clocked")
    setup = profiles.Search("setup_rise", "setup", "D", {"CLK": 0, "D": 0, "RESET_B": 1}, profiles.held(0, 0),
                            (("s1", 1),), {"s1": 1}, starts=("idle", "clocked"))
    with pytest.raises(decks.DeckError, match="clocked start needs"):
        decks.layout(setup, TYPICAL, 0.0186, 0.0186, "clocked")


def test_recovery_and_removal_search_their_later_start_first():
    assert SEARCH["recovery"].starts == ("clocked", "idle")
    assert SEARCH["removal"].starts == ("idle", "clocked")
    assert all(search.starts == ("idle",) for search in SYNC.searches if search.kind not in ("recovery", "removal"))


@pytest.mark.parametrize("name", ["recovery", "removal"])
def test_other_start_tried_at_every_passing_end(name):
    text, plans = planned(name)
    assert len(plans) == 17
    for tag in plans:
        assert text.count(f'echo "result {tag}_start1 $&g"') == 1
        assert text.count(f'echo "result {tag}_set $&set"') == 1
    assert text.count("let set = 1") == 17 and len(re.findall(r"^let x = xpass$", text, re.M)) == 17
    assert "_set" not in planned("setup_rise")[0] and "let set" not in planned("setup_rise")[0]


def started(**given):
    found = {"t_set": 0, "t_start1": 0.02}
    found.update({f"t_{name}": value for name, value in given.items()})
    return found


@pytest.mark.parametrize("given, chosen", [({}, "clocked"), ({"start1": 1e-6}, "clocked"),
                                           ({"set": 1, "start1": 0.0}, "idle"), ({"set": 1, "start1": -0.9}, "idle")])
def test_start_that_set_a_point(given, chosen):
    assert measure.search_start(started(**given), "t", ("clocked", "idle")) == chosen


@pytest.mark.parametrize("given, problem", [
    ({"set": 1}, "failed"), ({"start1": 0.0}, "failed"), ({"start1": -0.02}, "failed"), ({"set": 2}, "not a start"),
    ({"set": 0.5}, "not a start"), ({"set": -1}, "not a start"),
])
def test_start_that_set_a_point_refused(given, problem):
    with pytest.raises(MeasureError, match=problem):
        measure.search_start(started(**given), "t", ("clocked", "idle"))


@pytest.mark.parametrize("name", ["set", "start1"])
def test_start_result_missing(name):
    found = started()
    del found[f"t_{name}"]
    with pytest.raises(MeasureError, match="missing"):
        measure.search_start(found, "t", ("clocked", "idle"))


def test_live_recovery_takes_the_later_start_in_either_order(schematic, tmp_path):
    # on the schematic at 0.0186 ns the clocked start needs RESET_B earlier; searched first it sets the point, and
    # searched second it is tried at the idle start's passing end, fails there and searches on
    found = {}
    for starts in (("clocked", "idle"), ("idle", "clocked")):
        search = dataclasses.replace(SEARCH["recovery"], starts=starts)
        text, plans = decks.search_deck(search, CELL, TYPICAL, *schematic, (0.0186,))
        output, _ = run.simulate(text, tmp_path / "_".join(starts))
        results = measure.results(output)
        (tag, plan), = plans.items()
        found[starts[0]] = measure.search_value(results, tag), measure.search_start(results, tag, starts)
    assert found["clocked"][1] == found["idle"][1] == "clocked"
    assert found["clocked"][0] == pytest.approx(found["idle"][0], abs=decks.CLOSE)
