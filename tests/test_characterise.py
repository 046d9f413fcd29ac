import itertools
import json
import math
import re
from pathlib import Path

import pytest

from conftest import built
from kiln_sync import circuits, views
from kiln_sync.characterise import decks, measure, profiles, run
from kiln_sync.characterise.__main__ import main
from kiln_sync.characterise.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
SCHEMATIC = ROOT / "cells" / "ks_sync2r_1" / "ks_sync2r_1.cdl"
CELL = "ks_sync2r_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
SYNC = profiles.of(CELL)

# recorded cases hold the result lines of every run of ks_sync2r_1 at the typical corner
TYPICAL = decks.Corner("typ_1p20V_25C", "tt", 1.2, 25)


def recorded(name):
    return (CASES / name).read_text()


def changed(text, name, value):
    pattern = rf"^result {re.escape(name)} \S+$"
    assert re.search(pattern, text, re.M), name
    return re.sub(pattern, f"result {name} {value}", text, flags=re.M)


def grid_plan(slew=decks.SLEWS[0]):
    _, plan = decks.grid_deck(CELL, TYPICAL, "header.spice", "netlist.spice", slew)
    return plan


def leaking():
    return measure.leakage(SYNC, measure.results(recorded("typ/leakage.out")), TYPICAL.vdd)[2]


def figures_of(text, tag="g0", slew=decks.SLEWS[0]):
    load, events = grid_plan(slew)[tag]
    return measure.run_figures(SYNC, measure.results(text), tag, load, events, TYPICAL.vdd, leaking())


# parsing


@pytest.mark.parametrize("text, problem", [
    ("result a 1\nresult a 2\n", "twice"),
    ("result a 1 2\n", "garbled"),
    ("result a one\n", "garbled"),
    ("result a nan\n", "garbled"),
    ("Error: no such vector a\n", "ngspice"),
    (" meas tran a find v(q) at=1n failed!\n", "ngspice"),
])
def test_results_refuse(text, problem):
    with pytest.raises(MeasureError, match=problem):
        measure.results(text)


def test_missing_result():
    with pytest.raises(MeasureError, match="missing"):
        measure.need({}, "a")


# grid runs


def test_recorded_grid_row():
    figures = figures_of(recorded("typ/grid0.out"))
    kept = measure.kept_sides(SYNC, TYPICAL)
    picked = measure.arcs(SYNC, figures, kept)
    assert picked["CLK", "rise"][0] == pytest.approx(80.7e-12, abs=0.5e-12)
    assert picked["CLK", "fall"][0] == pytest.approx(109.7e-12, abs=0.5e-12)
    assert picked["RESET_B", "fall"][0] == pytest.approx(210.9e-12, abs=0.5e-12)
    # the clear's delay is the one with CLK high, its transition the one with CLK low, 47.8 against 43.7 ps
    assert picked["RESET_B", "fall"][3][2] == 1
    assert picked["RESET_B", "fall"][1] == pytest.approx(47.8e-12, abs=0.5e-12)
    assert kept == {SYNC.side(event) for event, _ in figures if event.moves}
    measure.check_sides(SYNC, figures, kept)
    pins = measure.capacitances(SYNC, figures, TYPICAL.vdd)
    assert set(pins) == {(pin, edge) for pin in SYNC.inputs for edge in ("rise", "fall")}


@pytest.mark.parametrize("cell, slew, delay, transition", [
    ("ks_sync2r_1", decks.SLEWS[1], (395.9e-12, 1), (136.3e-12, 0)),
    ("ks_rstsync2_1", decks.SLEWS[4], (767.3e-12, 0), (153.8e-12, 1))])
def test_clear_at_a_heavier_load_from_both_clock_levels(cell, slew, delay, transition):
    """At 0.039 pF the run holds the clear with CLK high and with CLK low; the arc takes its delay from one and its
    transition from the other, each the slower (the recorded runs at 0.174 ns for ks_sync2r_1 and 2.5074 ns for
    ks_rstsync2_1)."""
    profile = SYNC if cell == CELL else RSTSYNC
    figures = figures_of(recorded("typ/grid1.out"), "g1", slew) if cell == CELL else rstsync_figures("g1", slew)
    clears = {profile.side(event)[2]: values for event, values in figures if event.pin == "RESET_B" and event.moves}
    assert set(clears) == {0, 1}
    picked = measure.arcs(profile, figures, measure.kept_sides(profile, TYPICAL))["RESET_B", "fall"]
    assert (picked[0], picked[3][2]) == (pytest.approx(delay[0], abs=0.5e-12), delay[1])
    assert picked[1] == pytest.approx(transition[0], abs=0.5e-12)
    assert picked[1] == clears[transition[1]]["transition"] > clears[1 - transition[1]]["transition"]
    assert picked[0] == clears[delay[1]]["delay"] > clears[1 - delay[1]]["delay"]


def test_heavier_loads_share_the_rows_energy():
    text = recorded("typ/grid0.out")
    kept = measure.kept_sides(SYNC, TYPICAL)
    energies = [measure.arcs(SYNC, figures_of(text, tag), kept)["CLK", "rise"][2] for tag in ("g0", "g4")]
    assert energies[1] == pytest.approx(energies[0], rel=0.05)


@pytest.mark.parametrize("share, fails", [(0.0199, False), (0.0201, True)])
def test_output_settled_limit(share, fails):
    text = recorded("typ/grid0.out")
    load, events = grid_plan()["g0"]
    k = next(k for k, event in enumerate(events) if event.moves and event.after["Q"])
    text = changed(text, f"g0e{k}_q", TYPICAL.vdd * (1 - share))
    if fails:
        with pytest.raises(MeasureError, match="end of its window"):
            figures_of(text)
    else:
        figures_of(text)


def test_edge_out_of_order():
    text = recorded("typ/grid0.out")
    _, events = grid_plan()["g0"]
    k = next(k for k, event in enumerate(events) if event.moves)
    values = measure.results(text)
    text = changed(text, f"g0e{k}_half", values[f"g0e{k}_high"] + 1e-12)
    with pytest.raises(MeasureError, match="out of order"):
        figures_of(text)


def _event(pin, q_after, clock=0, data=0, moves_s1=False):
    before = {"CLK": clock, "D": data, "RESET_B": 1, "s1": 1, "Q": 1 - q_after}
    after = dict(before, Q=q_after, s1=0 if moves_s1 else 1)
    return decks.Event(pin, 1, 1.0, 0.5, 2.0, before, after)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("faster", [100e-12, 102e-12])
@pytest.mark.parametrize("edge", [29e-12, 33e-12])
def test_arc_timing_from_the_slower_side_energy_from_the_kept_ones(order, faster, edge):
    """Whichever of two near-equal sides is slower, the arc's delay is the slower one's, its transition the slowest
    of every side, kept or not, and its energy the larger of the kept sides' energies."""
    moving, equal, left = (_event("CLK", 1, data=0, moves_s1=True), _event("CLK", 1, data=1),
                           _event("CLK", 1, clock=1, data=1))
    figures = [(moving, {"delay": faster, "transition": 30e-12, "energy": 3.4e-14}),
               (equal, {"delay": 101e-12, "transition": 31e-12, "energy": 2.2e-14}),
               (left, {"delay": 90e-12, "transition": edge, "energy": 5e-14})][::order]
    delay, transition, energy, side = measure.arcs(SYNC, figures, {SYNC.side(moving), SYNC.side(equal)})["CLK", "rise"]
    assert (delay, side) == ((101e-12, SYNC.side(equal)) if faster < 101e-12 else (faster, SYNC.side(moving)))
    assert transition == max(31e-12, edge)
    assert energy == 3.4e-14


def test_arc_without_a_kept_side():
    figures = [(_event("CLK", 1, data=1), {"delay": 101e-12, "transition": 31e-12, "energy": 2.2e-14})]
    with pytest.raises(MeasureError, match="kept"):
        measure.arcs(SYNC, figures, {SYNC.side(_event("CLK", 1, data=0, moves_s1=True))})


@pytest.mark.parametrize("what, other", [("delay", "transition"), ("transition", "delay")])
@pytest.mark.parametrize("excess, fails", [(0.0049, False), (0.0051, True)])
def test_side_left_out_limit(what, other, excess, fails):
    kept = _event("RESET_B", 0, clock=1, moves_s1=True)
    left = _event("RESET_B", 0, clock=0, moves_s1=True)
    figures = [(kept, {what: 400e-12, other: 100e-12}), (left, {what: 400e-12 * (1 + excess), other: 90e-12})]
    if fails:
        with pytest.raises(MeasureError, match=f"a {what} of .* slower"):
            measure.check_sides(SYNC, figures, {SYNC.side(kept)})
    else:
        measure.check_sides(SYNC, figures, {SYNC.side(kept)})


@pytest.mark.parametrize("what", ["delay", "transition"])
@pytest.mark.parametrize("seconds, fails", [(0.49e-12, False), (0.51e-12, True)])
def test_side_left_out_floor(what, seconds, fails):
    """Below 100 ps the limit is 0.5 ps, over the slowest of two kept sides in either order."""
    kept = [_event("RESET_B", 0, clock=1, moves_s1=True), _event("RESET_B", 0, clock=1, data=1, moves_s1=True)]
    left = _event("RESET_B", 0, clock=0, moves_s1=True)
    for order in (1, -1):
        figures = [(kept[0], {"delay": 40e-12, "transition": 40e-12}),
                   (kept[1], {"delay": 50e-12, "transition": 50e-12})][::order]
        figures.append((left, {"delay": 40e-12, "transition": 40e-12} | {what: 50e-12 + seconds}))
        if fails:
            with pytest.raises(MeasureError, match=f"a {what} of"):
                measure.check_sides(SYNC, figures, {SYNC.side(event) for event in kept})
        else:
            measure.check_sides(SYNC, figures, {SYNC.side(event) for event in kept})


def test_side_check_without_a_kept_side():
    figures = [(_event("RESET_B", 0, clock=0, moves_s1=True), {"delay": 40e-12, "transition": 40e-12})]
    with pytest.raises(MeasureError, match="no side state"):
        measure.check_sides(SYNC, figures, {SYNC.side(_event("RESET_B", 0, clock=1, moves_s1=True))})


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_both_orders(order):
    assert measure.slowest([(1.0, "a"), (2.0, "b")][::order]) == (2.0, "b")
    assert measure.worst_each([1.0, 5.0], [2.0, 4.0])[::order] == [2.0, 5.0][::order]


def test_nothing_to_pick():
    with pytest.raises(MeasureError):
        measure.slowest([])
    with pytest.raises(MeasureError):
        measure.worst_each([1.0], [1.0, 2.0])


def test_capacitance_of_d_against_device_sizes():
    """Gate and overlap capacitance of D's inverter from its widths and the kit's oxide and overlap lengths."""
    parameters = (decks.kit_root() / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib").read_text()

    def value(kind, name, pre_layout=0):
        block = parameters[parameters.index(f"sg13g2_lv_{kind}"):]
        text = re.search(rf"\b{name}\s*=\s*'([^']*)'", block)[1]
        text = re.sub(r"\*sg13g2_lv_\w+", "", text).replace("pre_layout", str(pre_layout))
        return eval(text, {"__builtins__": {}})

    permittivity = 3.9 * 8.854e-12
    wn, wp = circuits.SIZES["input"]
    length = circuits.LENGTH * 1e-6
    farads = 0.0
    for kind, width in (("nmos", wn), ("pmos", wp)):
        oxide = permittivity / value(kind, "toxo")
        farads += width * 1e-6 * oxide * (length + 2 * value(kind, "lov"))
    pins = measure.capacitances(SYNC, figures_of(recorded("typ/grid0.out")), TYPICAL.vdd)
    for edge in ("rise", "fall"):
        assert pins["D", edge] == pytest.approx(farads, rel=0.25)


# input power states


@pytest.mark.parametrize("pin, level, levels, held", [
    ("CLK", 1, {"D": 1, "RESET_B": 1, "Q": 0}, [0]),
    ("CLK", 1, {"D": 1, "RESET_B": 1, "Q": 1}, [1]),
    ("CLK", 0, {"D": 0, "RESET_B": 1, "Q": 1}, [0, 1]),
    ("RESET_B", 0, {"CLK": 1, "D": 1, "Q": 0}, [0, 1]),
    ("RESET_B", 1, {"CLK": 0, "D": 0, "Q": 0}, [0]),
    ("D", 1, {"CLK": 0, "RESET_B": 0}, [0]),
])
def test_levels_of_s1_that_leave_q_still(pin, level, levels, held):
    assert SYNC.stage_levels(pin, level, levels) == held


@pytest.mark.parametrize("cell", [CELL, "ks_rstsync2_1"])
def test_every_state_in_the_full_run(cell):
    """A window of each input power state and edge with each level of s1 that the state allows, at every slew."""
    profile = profiles.of(cell)
    for slew in decks.SLEWS:
        _, plan = decks.grid_deck(cell, TYPICAL, "header.spice", "netlist.spice", slew)
        _, events = plan["g0"]
        for pin, states in profile.power_states.items():
            for levels in states:
                for level in (1, 0):
                    held = {event.before["s1"] for event in events if event.pin == pin and event.level == level
                            and event.before["Q"] == event.after["Q"]
                            and all(event.before[name] == value for name, value in levels.items())}
                    assert held == set(profile.stage_levels(pin, level, levels)), (slew, pin, levels, level)


def test_recorded_state_energies():
    energies = measure.state_energies(SYNC, figures_of(recorded("typ/grid0.out")))
    assert list(energies) == [(pin, SYNC.when(levels), edge) for pin, states in SYNC.power_states.items()
                              for levels in states for edge in ("rise", "fall")]
    # a CLK rise that moves s1 costs more than one that moves nothing, and D costs more where it moves the master
    assert energies["CLK", "D&RESET_B&!Q", "rise"] > 1.3 * energies["CLK", "!D&RESET_B&!Q", "rise"]
    assert energies["D", "!CLK&RESET_B", "rise"] > 1.3 * energies["D", "CLK", "rise"]


@pytest.mark.parametrize("pin, level, levels, s1", [
    ("CLK", 0, {"D": 1, "RESET_B": 1, "Q": 1}, 0),
    ("CLK", 1, {"D": 0, "RESET_B": 1, "Q": 1}, 1),
    ("D", 1, {"CLK": 0, "RESET_B": 0}, 0),
    ("RESET_B", 0, {"CLK": 1, "D": 0, "Q": 0}, 1),
])
def test_missing_state_window(pin, level, levels, s1):
    figures = [(event, values) for event, values in figures_of(recorded("typ/grid0.out"))
               if not (event.pin == pin and event.level == level and event.before["s1"] == s1
                       and all(event.before[name] == value for name, value in levels.items()))]
    edge = "rise" if level else "fall"
    state = re.escape(SYNC.when(levels))
    with pytest.raises(MeasureError, match=rf"no {edge} of {pin} in state {state} with s1 at {s1}"):
        measure.state_energies(SYNC, figures)


def test_short_run_holds_no_states():
    with pytest.raises(MeasureError, match="no .* in state"):
        measure.state_energies(SYNC, figures_of(recorded("typ/grid0.out"), "g1"))


def test_states_in_the_kits_order_then_their_mean():
    energies = {}
    for pin, states in SYNC.power_states.items():
        for k, levels in enumerate(states):
            energies[pin, SYNC.when(levels), "rise"] = [0.01 * k, 0.02 + k]
            energies[pin, SYNC.when(levels), "fall"] = [0.03, -0.01 * k]
    entries = run.input_power(SYNC, energies)
    for pin, states in SYNC.power_states.items():
        mine = [entry for entry in entries if entry["pin"] == pin]
        assert [entry["when"] for entry in mine] == [SYNC.when(levels) for levels in states] + [None]
        count = len(states)
        assert mine[-1]["rise_power"] == pytest.approx([0.01 * (count - 1) / 2, 0.02 + (count - 1) / 2])
        assert mine[-1]["fall_power"] == pytest.approx([0.03, -0.01 * (count - 1) / 2])
    assert [(entry["pin"], entry["when"]) for entry in entries if entry["pin"] == "D"] == [
        ("D", "CLK"), ("D", "!CLK&RESET_B"), ("D", "!CLK&!RESET_B"), ("D", None)]


@pytest.fixture(scope="module")
def extracted():
    return built(EXTRACTED)


def test_d_energy_with_clk_high_against_a_deck_of_its_own(extracted, tmp_path):
    """D's energy with CLK high at 0.174 ns in the recorded grid against a deck with only that: CLK and RESET_B held
    high, D rising at 1 ns and falling at 4 ns, and the supply's charge over 2.5 ns from each edge less the mean
    current before the first, which is the cell's leakage."""
    vdd, slew = TYPICAL.vdd, decks.SLEWS[1]
    r = decks.ramp(slew)
    header = tmp_path / "header.spice"
    header.write_text(decks.header(TYPICAL))
    held = SYNC.held_nodes({"CLK": 1, "D": 0, "RESET_B": 1, "s1": 0, "Q": 0})
    deck = "\n".join([
        "D with CLK high", f'.include "{header}"', f'.include "{extracted}"',
        f"vvdd vdd 0 {vdd}", f"vclk clk 0 {vdd}", f"vrb rb 0 {vdd}",
        f"vd d 0 pwl(0 0 1n 0 {1 + r:.6f}n {vdd} 4n {vdd} {4 + r:.6f}n 0)",
        f"xdut q clk d rb vdd 0 {CELL}", "cq q 0 0.001p", f".options {decks.OPTIONS}",
        *(f".ic v(xdut.{node})={level * vdd:g}" for node, level in held.items()),
        ".control", "set num_threads=1", f"tran 1p 7n 0 {decks.LONGEST_STEP}n",
        "meas tran rest avg i(vvdd) from=0.5n to=1n",
        "meas tran rise integ i(vvdd) from=1n to=3.5n",
        "meas tran fall integ i(vvdd) from=4n to=6.5n",
        *decks._echo(["rest", "rise", "fall"]), "quit", ".endc", ".end"]) + "\n"
    found = measure.results(run.simulate(deck, tmp_path / "d")[0])
    energies = measure.state_energies(SYNC, figures_of(recorded("typ/grid1.out"), slew=slew))
    for edge in ("rise", "fall"):
        alone = -vdd * (found[edge] - found["rest"] * 2.5e-9)
        assert energies["D", "CLK", edge] == pytest.approx(alone, rel=0.15)


# energy tables


def linear_table():
    return [[0.03 + 0.004 * slew + 0.01 * load for load in decks.LOADS] for slew in decks.SLEWS]


def spike(value, sign, factor):
    """A step off the line that lies factor times the limit for a point of this value, which counts the step."""
    share = measure.APART_SHARE
    return sign * factor * share * value / (1 - sign * share)


@pytest.mark.parametrize("point", [(2, 2), (0, 0), (4, 1)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, apart", [(0.99, False), (1.01, True)])
def test_point_apart_in_a_table(point, sign, factor, apart):
    table = linear_table()
    i, j = point
    table[i][j] += spike(table[i][j], sign, factor)
    assert measure.apart(table, decks.SLEWS, decks.LOADS) == ([point] if apart else [])


def linear_row():
    return [0.03 + 0.004 * slew for slew in decks.SLEWS]


@pytest.mark.parametrize("i", [0, 4])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, apart", [(0.99, False), (1.01, True)])
def test_point_apart_in_a_row(i, sign, factor, apart):
    row = linear_row()
    row[i] += spike(row[i], sign, factor)
    assert measure.apart(row, decks.SLEWS) == ([(i,)] if apart else [])


@pytest.mark.parametrize("i, end", [(1, 0), (2, 4), (3, 4)])
def test_point_apart_in_a_row_moves_an_ends_line(i, end):
    """An end's line runs through the two points inside it and on past them, so a lone point inside a row puts
    an end off its line too, and both are measured again."""
    row = linear_row()
    row[i] += spike(row[i], 1, 1.01)
    assert measure.apart(row, decks.SLEWS) == sorted([(i,), (end,)])


@pytest.mark.parametrize("step, apart", [(0.0019, False), (0.0021, True)])
def test_floor_of_small_values(step, apart):
    row = [0.005] * len(decks.SLEWS)
    row[4] -= step
    assert measure.apart(row, decks.SLEWS) == ([(4,)] if apart else [])


def test_bend_along_one_axis_is_not_apart():
    table = linear_table()
    for row in table:
        row[-1] += 0.01
    assert measure.apart(table, decks.SLEWS, decks.LOADS) == []


def recorded_rise_power():
    table = [[None] * len(decks.LOADS) for _ in decks.SLEWS]
    kept = measure.kept_sides(SYNC, TYPICAL)
    for i, slew in enumerate(decks.SLEWS):
        text = recorded(f"typ/grid{i}.out")
        for j in range(len(decks.LOADS)):
            table[i][j] = measure.arcs(SYNC, figures_of(text, f"g{j}", slew), kept)["CLK", "rise"][2] * 1e12
    return table


def test_recorded_tables_are_smooth():
    assert measure.apart(recorded_rise_power(), decks.SLEWS, decks.LOADS) == []


@pytest.mark.parametrize("j", [0, 3])
def test_point_deck_repeats_the_grid_run(j):
    slew = decks.SLEWS[2]
    deck, plan = decks.point_deck(CELL, TYPICAL, "header.spice", "netlist.spice", slew, j)
    assert plan == {f"g{j}": grid_plan(slew)[f"g{j}"]}
    assert deck.count("\ntran ") == 1 and f"cq q 0 {decks.LOADS[j]:g}p" in deck and "alter" not in deck


def test_point_apart_measured_again(extracted, tmp_path):
    """A point planted 50 % off in a table of the recorded runs is measured again in a run of its own, and the
    second value, back in line, replaces it."""
    table = recorded_rise_power()
    first = table[0][1] * 1.5
    table[0][1] = first
    result = {"power": [{"pin": "Q", "related": "CLK", "rise_power": table}]}
    header = tmp_path / "header.spice"
    header.write_text(decks.header(TYPICAL))
    done = run.remeasure(CELL, TYPICAL, header, extracted, tmp_path, result, leaking(), 1)
    assert list(done) == ["again0_1"] and (tmp_path / "again0_1" / "ngspice.log").is_file()
    (record,) = result["remeasured"]
    assert record == {"pin": "Q", "related": "CLK", "table": "rise_power", "slew": decks.SLEWS[0],
                      "load": decks.LOADS[1], "first": first, "second": table[0][1], "apart": False}
    assert table[0][1] == pytest.approx(first / 1.5, rel=0.03)


# searches


def test_alter_line_limit():
    with pytest.raises(decks.DeckError):
        decks._alter("CLK", " ".join(["1n 0"] * 1000))


# leakage


def test_recorded_leakage():
    rows, mean, each = measure.leakage(SYNC, measure.results(recorded("typ/leakage.out")), TYPICAL.vdd)
    assert len(rows) == 12 and len(each) == 20
    assert min(value for _, value in rows) <= mean <= max(value for _, value in rows)


@pytest.mark.parametrize("name, value, problem", [("q3", 0.6, "lost"), ("leak5", -1e-12, "draws")])
def test_leakage_refused(name, value, problem):
    text = changed(recorded("typ/leakage.out"), name, value)
    with pytest.raises(MeasureError, match=problem):
        measure.leakage(SYNC, measure.results(text), TYPICAL.vdd)


# the command


def test_corners_from_the_locked_limits():
    found = run.corners(ROOT / "signoff" / "kiln_sync.limits.toml")
    assert found["slow_1p08V_125C"] == decks.Corner("slow_1p08V_125C", "ss", 1.08, 125.0)


def test_benchmark_prints_each_and_all(tmp_path, capsys):
    paths = []
    # 6 tables of 85 transients and 6 pulse rows of 20 over 126 points
    by_process = {search.name: [20 if search.kind in decks.PULSES else 85, 1.0] for search in SYNC.searches}
    by_process["grid0"] = [5, 10.0]
    for corner, spent in (("typ_1p20V_25C", 150.0), ("slow_1p08V_125C", 160.0)):
        path = tmp_path / f"{corner}.json"
        path.write_text(json.dumps({"cell": CELL, "corner": corner, "effort": {
            "processes": 18, "transients": 400, "cpu_seconds": spent, "by_process": by_process}}))
        paths.append(path)
    assert main(["benchmark", *map(str, paths)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[4] == "5.00"
    assert lines[-1].split()[1:] == ["36", "800", "310.0", "620"]


def test_benchmark_prints_each_cell_beside_the_other(tmp_path, capsys):
    """Transients a search point from each cell's own searches, and each cell's corners added up."""
    paths = []
    # ks_rstsync2_1: 2 tables of 85 transients and 6 pulse rows of 20 over 58 points
    for cell, processes, transients in (("ks_sync2r_1", 18, 600), ("ks_rstsync2_1", 14, 300)):
        by_process = {search.name: [20 if search.kind in decks.PULSES else 85, 1.0]
                      for search in profiles.of(cell).searches}
        for corner, spent in (("typ_1p20V_25C", 150.0), ("slow_1p08V_125C", 160.0)):
            path = tmp_path / f"{cell}_{corner}.json"
            path.write_text(json.dumps({"cell": cell, "corner": corner, "effort": {
                "processes": processes, "transients": transients, "cpu_seconds": spent, "by_process": by_process}}))
            paths.append(path)
    assert main(["benchmark", *map(str, paths)]) == 0
    lines = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert [line[4] for line in lines[1:5]] == ["5.00", "5.00", f"{290 / 58:.2f}", f"{290 / 58:.2f}"]
    assert lines[5] == ["ks_sync2r_1", "all", "corners", "36", "1200", "310.0", "620"]
    assert lines[6] == ["ks_rstsync2_1", "all", "corners", "28", "600", "310.0", "620"]
    assert lines[7][1:] == ["64", "1800", "620.0", "1240"]


def test_committed_liberty_against_the_clk_to_q_bench():
    """CLK to Q at 0.174 ns and 0.039 pF in the typical Liberty against the clk_to_q bench's own run of the same
    extracted netlist (its run in 'signoff run signoff/kiln_sync.toml' on 2026-12-20: 262.0 ps rise, 272.2 ps fall)."""
    library, cell = views._liberty_cell(ROOT / "lib" / "kiln_sync_typ_1p20V_25C.lib", CELL)
    arc = views._arc(cell, "Q", "CLK", "rising_edge")
    point = ((0.174, 1.0), (0.039, 1.0))
    found = {table: views._entry(library, arc, table, point) * 1e3 for table in ("cell_rise", "cell_fall")}
    assert found["cell_rise"] == pytest.approx(262.0, rel=0.01)
    assert found["cell_fall"] == pytest.approx(272.2, rel=0.01)
    assert not math.isclose(found["cell_rise"], found["cell_fall"], rel_tol=0.01)


@pytest.mark.parametrize("corner", sorted(run.corners(ROOT / "signoff" / "kiln_sync.limits.toml")))
def test_search_sources_run_forward(corner):
    """Every source's corners come in time order at both ends and the middle of every search window."""
    found = run.corners(ROOT / "signoff" / "kiln_sync.limits.toml")[corner]
    for search in SYNC.searches:
        for (_, _, pin_slew, clock_slew), history in itertools.product(decks.grid_points(search), search.starts):
            plan = decks.layout(search, found, pin_slew, clock_slew, history)
            fail, wide = decks.window(search.kind, (decks.ramp(pin_slew), decks.ramp(clock_slew)))
            for pin, points in plan.sources.items():
                for x in (fail, (fail + wide) / 2, wide):
                    times = [a + b * x for a, b, _ in points]
                    assert all(later > earlier for earlier, later in zip(times, times[1:])), (search.name, pin, x)
                    assert times[-1] > plan.read


@pytest.mark.parametrize("name", ["setup_rise", "setup_fall", "hold_rise", "hold_fall"])
def test_loading_cycle_takes_the_starting_s1(name):
    """Setup and hold runs clock s1's starting level in from D before the edge under test."""
    search = next(s for s in SYNC.searches if s.name == name)
    plan = decks.layout(search, TYPICAL, 0.0186, 0.0186)
    clock = [(a, level) for a, _, level in plan.sources["CLK"]]
    first_rise = next(a for (a, level), (_, before) in zip(clock[1:], clock) if level == 1 and before == 0)
    data_at_first = [level for a, b, level in plan.sources["D"] if not b and a <= first_rise][-1]
    assert first_rise < plan.reference - 0.5
    assert data_at_first == search.initial["s1"]


@pytest.mark.parametrize("rising", [True, False])
def test_window_measures_on_a_drawn_waveform(rising, tmp_path):
    """The grid's measure lines on a Q drawn as a straight ramp, with a known supply current, in ngspice alone."""
    vdd = TYPICAL.vdd
    before = {"CLK": 0, "D": 0, "RESET_B": 1, "s1": 0, "Q": 1 - rising}
    event = decks.Event("CLK", 1, 1.0, 0.9, 3.0, before, dict(before, Q=int(rising)))
    lines, names = decks._event_measures("t", [event], vdd)
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    deck = "\n".join([
        "drawn",
        f"vq q 0 pwl(0 {low} 1.2n {low} 1.6n {high} 4n {high})",
        f"vs s 0 {vdd if not rising else 0}",
        "xdut s bridge",
        ".subckt bridge s",
        "rs s s1 1",
        "rg s1 0 1meg",
        ".ends",
        "vvdd vdd 0 1.2",
        "ivdd vdd 0 pwl(0 0 1n 0 1.0001n 1m 1.1n 1m 1.1001n 0 4n 0)",
        "vclk clk 0 pwl(0 0 0.9n 0 1.1n 1.2 4n 1.2)",
        "cclk clk 0 1p",
        ".control",
        "tran 1p 3.2n",
        *lines,
        *decks._echo(names),
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    output, _ = run.simulate(deck, tmp_path / "drawn")
    found = measure.results(output)
    # Q crosses 20, 50 and 80 % of its swing 80, 200 and 320 ps into its 0.4 ns ramp from 1.2 ns
    marks = {"low": 0.2, "half": 0.5, "high": 0.8}
    for name, share in marks.items():
        crossing = 1.2e-9 + (share if rising else 1 - share) * 0.4e-9
        assert found[f"te0_{name}"] == pytest.approx(crossing, abs=0.5e-12)
    # the current source draws 1 mA from the supply for 0.1 ns, and CLK charges 1 pF by 1.2 V
    assert found["te0_charge"] == pytest.approx(-1e-13, rel=0.01)
    assert found["te0_input"] == pytest.approx(-1.2e-12, rel=0.01)


def test_recorded_corner_assembles():
    """Every recorded run of the typical corner, through to the result that the Liberty writer takes."""
    planned = run.jobs(CELL, TYPICAL, "header.spice", "netlist.spice")
    found = {name: measure.results(recorded(f"typ/{name}.out")) for name in planned}
    result = run.assemble(CELL, TYPICAL, 90.72, planned, found)
    constraints = {(entry["pin"], entry["type"]): entry for entry in result["constraints"]}

    searched = run.searched(planned, found)

    # [constrained slew][CLK slew], the second search point being D at 0.0186 ns and CLK at 0.51636 ns
    setup = [value + decks.GUARD for value in searched["setup_rise"]]
    table = constraints["D", "setup_rising"]["rise"]
    assert result["margins"]["setup_rise"]["shortfall"] == 0
    assert table[0] == pytest.approx(setup[0:4]) and table[3] == pytest.approx(setup[12:16])
    removal = searched["removal"]
    shortfall = result["margins"]["removal"]["shortfall"]
    assert shortfall > 0
    rows = constraints["RESET_B", "removal_rising"]["rise"]
    assert rows[0][0] == pytest.approx(removal[0] + decks.GUARD + shortfall)
    assert rows[3][1] == pytest.approx(removal[13] + decks.GUARD + shortfall)
    assert result["starts"] == {"recovery": ["clocked"] * 17, "removal": ["idle"] * 17}
    highs = [searched["clock_high_0"], searched["clock_high_1"]]
    assert constraints["CLK", "min_pulse_width"]["rise"] == [max(pair) for pair in zip(*highs)]
    timing = result["timing"][0]
    assert timing["cell_rise"][1][1] == pytest.approx(0.2620, abs=0.0005)
    assert timing["cell_fall"][1][1] == pytest.approx(0.2723, abs=0.0005)
    assert len(result["leakage"]) == 12

    # every energy table in line, and each input's states in the kit's order, then their mean
    for entry in result["power"]:
        for key in ("rise_power", "fall_power"):
            if key in entry and entry.get("when", "") is not None:
                axes = (decks.SLEWS, decks.LOADS) if "related" in entry else (decks.SLEWS,)
                assert measure.apart(entry[key], *axes) == [], (entry["pin"], entry.get("when"), key)
    for pin, states in SYNC.power_states.items():
        rows = [entry for entry in result["power"] if entry["pin"] == pin]
        assert [row["when"] for row in rows] == [SYNC.when(levels) for levels in states] + [None]
        for key in ("rise_power", "fall_power"):
            mean = [sum(column) / len(states) for column in zip(*(row[key] for row in rows[:-1]))]
            assert rows[-1][key] == pytest.approx(mean)


# the reset synchroniser, from the recorded runs of ks_rstsync2_1 at the typical corner

RSTSYNC = profiles.of("ks_rstsync2_1")


def rstsync_found(name):
    return measure.results(recorded(f"ks_rstsync2_1_typ/{name}.out"))


def rstsync_figures(tag="g0", slew=decks.SLEWS[0]):
    _, plan = decks.grid_deck(RSTSYNC.name, TYPICAL, "header.spice", "netlist.spice", slew)
    load, events = plan[tag]
    leaks = measure.leakage(RSTSYNC, rstsync_found("leakage"), TYPICAL.vdd)[2]
    found = rstsync_found(f"grid{decks.SLEWS.index(slew)}")
    return measure.run_figures(RSTSYNC, found, tag, load, events, TYPICAL.vdd, leaks)


def test_rstsync_q_rises_on_the_second_clk_rise_after_release():
    state = {"CLK": 0, "RESET_B": 0, "s1": 0, "Q": 0}
    seen = []
    for pin, level in (("RESET_B", 1), ("CLK", 1), ("CLK", 0), ("CLK", 1), ("CLK", 0), ("CLK", 1), ("RESET_B", 0)):
        state = RSTSYNC.logic(state, pin, level)
        seen.append((state["s1"], state["Q"]))
    assert seen == [(0, 0), (1, 0), (1, 0), (1, 1), (1, 1), (1, 1), (0, 0)]


def test_rstsync_states_hold_no_q_without_s1():
    states = RSTSYNC.states()
    assert len(states) == 8 and all(set(state) == {"CLK", "RESET_B", "s1", "Q"} for state in states)
    assert [(state["s1"], state["Q"]) for state in states if state["RESET_B"]] == [(0, 0), (1, 0), (1, 1)] * 2


def test_rstsync_power_states_are_the_kits_without_d():
    found = {pin: [RSTSYNC.when(levels) for levels in states] for pin, states in RSTSYNC.power_states.items()}
    assert found == {"CLK": ["RESET_B&Q", "RESET_B&!Q", "!RESET_B&!Q"], "RESET_B": ["CLK&!Q", "!CLK&!Q"]}


@pytest.mark.parametrize("cell", [CELL, "ks_rstsync2_1"])
def test_instances_follow_the_schematic_ports(cell):
    ports = re.search(rf"^\.SUBCKT {cell} (.*)$", (ROOT / "cells" / cell / f"{cell}.cdl").read_text(), re.M)[1].split()
    nodes = [decks.NODE[port] for port in ports]
    deck, _ = decks.grid_deck(cell, TYPICAL, "header.spice", "netlist.spice", decks.SLEWS[0])
    assert f"\nxdut {' '.join(nodes)} {cell}\n" in deck
    leakage = decks.leakage_deck(cell, TYPICAL, "header.spice", "netlist.spice")
    assert f"\nx3 {' '.join(node + '3' if node != '0' else node for node in nodes)} {cell}\n" in leakage
    assert ("vd d 0" in deck) == ("D" in ports)


def test_rstsync_clock_never_moves_q_down():
    for run_steps in (RSTSYNC.full_run, RSTSYNC.short_run):
        events = decks.sequence(RSTSYNC, run_steps, TYPICAL, decks.SLEWS[0], decks.LOADS[0])[0]
        assert not [event for event in events if event.pin == "CLK" and event.moves and not event.after["Q"]]
        assert [event.pin for event in events if event.moves][:2] == ["CLK", "RESET_B"]


def test_recorded_rstsync_grid_row():
    figures = rstsync_figures()
    kept = measure.kept_sides(RSTSYNC, TYPICAL)
    picked = measure.arcs(RSTSYNC, figures, kept)
    assert set(picked) == {("CLK", "rise"), ("RESET_B", "fall")}
    assert picked["CLK", "rise"][0] == pytest.approx(85.0e-12, abs=0.5e-12)
    assert picked["RESET_B", "fall"][0] == pytest.approx(110.9e-12, abs=0.5e-12)
    # the clear is slower with CLK low at the lightest load, in delay and in transition
    assert picked["RESET_B", "fall"][3][2] == 0
    assert picked["RESET_B", "fall"][1] == pytest.approx(30.3e-12, abs=0.5e-12)
    assert kept == {RSTSYNC.side(event) for event, _ in figures if event.moves}
    measure.check_sides(RSTSYNC, figures, kept)
    assert set(measure.capacitances(RSTSYNC, figures, TYPICAL.vdd)) == {
        (pin, edge) for pin in ("CLK", "RESET_B") for edge in ("rise", "fall")}


@pytest.mark.parametrize("what, excess, fails", [
    ("delay", lambda value: value * 1.0049, False), ("delay", lambda value: value * 1.0051, True),
    ("transition", lambda value: value + 0.49e-12, False), ("transition", lambda value: value + 0.51e-12, True)])
def test_rstsync_clear_left_out_no_slower_than_kept(what, excess, fails):
    """The recorded clear with CLK high, were it left out at heavier loads, against the clear with CLK low: its
    delay of about 111 ps by 0.5 %, its transition of about 30 ps by 0.5 ps."""
    figures = rstsync_figures()
    high = ("RESET_B", 0, 1, True)
    kept = measure.kept_sides(RSTSYNC, TYPICAL) - {high}
    clears = [(RSTSYNC.side(event), values) for event, values in figures if event.pin == "RESET_B" and event.moves]
    assert {side for side, _ in clears} == {high, ("RESET_B", 0, 0, True)}
    slowest = max(values[what] for side, values in clears if side in kept)
    changed = [(event, dict(values, **{what: excess(slowest)}) if RSTSYNC.side(event) == high else values)
               for event, values in figures]
    if fails:
        with pytest.raises(MeasureError, match=rf"side state \('RESET_B', 0, 1, True\) .* a {what}"):
            measure.check_sides(RSTSYNC, changed, kept)
    else:
        measure.check_sides(RSTSYNC, changed, kept)


def test_recorded_rstsync_corner_assembles():
    planned = run.jobs(RSTSYNC.name, TYPICAL, "header.spice", "netlist.spice")
    found = {name: rstsync_found(name) for name in planned}
    result = run.assemble(RSTSYNC.name, TYPICAL, 83.46, planned, found)

    # Q only rises from CLK
    clocked, cleared = result["timing"]
    assert (clocked["related"], clocked["type"], cleared["related"], cleared["type"]) == (
        "CLK", "rising_edge", "RESET_B", "clear")
    assert set(clocked) == {"pin", "related", "type", "sense", "cell_rise", "rise_transition"}
    assert set(cleared) == {"pin", "related", "type", "sense", "cell_fall", "fall_transition"}
    assert clocked["cell_rise"][1][1] == pytest.approx(0.2681, abs=0.0005)
    assert set(result["power"][0]) == {"pin", "related", "rise_power"}

    searched = run.searched(planned, found)
    constraints = {(entry["pin"], entry["type"]): entry for entry in result["constraints"]}
    assert list(constraints) == [("RESET_B", "recovery_rising"), ("RESET_B", "removal_rising"),
                                 ("CLK", "min_pulse_width"), ("RESET_B", "min_pulse_width")]
    shortfall = result["margins"]["removal"]["shortfall"]
    assert constraints["RESET_B", "removal_rising"]["rise"][0][0] == pytest.approx(
        searched["removal"][0] + decks.GUARD + shortfall)
    # removal with a fast RESET_B and a slow CLK is set after CLK ran under the clear, every other point with CLK
    # never high, and recovery after CLK ran under the clear everywhere
    assert result["starts"]["recovery"] == ["clocked"] * 17
    assert [index for index, start in enumerate(result["starts"]["removal"]) if start == "clocked"] == [2, 3, 7]
    pulses = [searched["reset_clock_low"], searched["reset_clock_high"]]
    assert constraints["RESET_B", "min_pulse_width"]["fall"] == [max(pair) for pair in zip(*pulses)]
    assert set(constraints["CLK", "min_pulse_width"]) == {"pin", "related", "type", "rise", "fall"}
    assert [entry["when"] for entry in result["leakage"]] == [
        "!CLK&!RESET_B&!Q", "!CLK&RESET_B&!Q", "!CLK&RESET_B&Q", "CLK&!RESET_B&!Q", "CLK&RESET_B&!Q", "CLK&RESET_B&Q"]
    assert [(entry["pin"], entry["when"]) for entry in result["power"][2:]] == [
        ("CLK", "RESET_B&Q"), ("CLK", "RESET_B&!Q"), ("CLK", "!RESET_B&!Q"), ("CLK", None),
        ("RESET_B", "CLK&!Q"), ("RESET_B", "!CLK&!Q"), ("RESET_B", None)]


STOPPED = ('doAnalyses: TRAN:  Timestep too small; time = 5.706e-09, timestep = 2.23339e-23: '
           'trouble with node "vrb#branch"')


@pytest.mark.parametrize("again", [False, True])
def test_search_stopped_at_its_end_runs_once_more(tmp_path, monkeypatch, again):
    """The recorded runs of ks_rstsync2_1 through the whole characterisation, with the removal search aborted by
    ngspice as it did at slow_1p08V_125C: it runs again with every stop 1 fs later, and a second abort fails."""
    decks_run = {}

    def simulate(deck, folder):
        name = Path(folder).name
        decks_run[name] = deck
        text = recorded(f"ks_rstsync2_1_typ/{name.removesuffix('_later')}.out")
        if name == "removal" or (again and name == "removal_later"):
            text += f"{STOPPED}\ntran simulation(s) aborted\n"
        return text, 1.0

    monkeypatch.setattr(run, "simulate", simulate)
    if again:
        with pytest.raises(MeasureError, match=r"removal: ngspice: doAnalyses: TRAN:  Timestep too small"):
            run.characterise(RSTSYNC.name, TYPICAL, "netlist.spice", tmp_path, 83.46, 1)
        return
    result = run.characterise(RSTSYNC.name, TYPICAL, "netlist.spice", tmp_path, 83.46, 1)
    assert result["later"] == ["removal"]
    assert result["effort"]["processes"] == 15 and result["effort"]["by_process"]["removal"][1] == 2.0
    stops = [[float(line.split()[2][:-1]) for line in decks_run[name].splitlines() if line.strip().startswith("tran ")]
             for name in ("removal", "removal_later")]
    assert len(stops[0]) == len(stops[1]) > 17
    assert all(later - first == pytest.approx(run.LATER, abs=1e-9) for first, later in zip(*stops))
    changed = set(decks_run["removal"].splitlines()) ^ set(decks_run["removal_later"].splitlines())
    assert changed and all(line.strip().startswith("tran ") for line in changed)
