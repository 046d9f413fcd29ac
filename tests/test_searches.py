import re
from pathlib import Path

import pytest

from kiln_sync.characterise import decks, measure, run
from kiln_sync.characterise.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
SCHEMATIC = ROOT / "cells" / "ks_sync2r_1" / "ks_sync2r_1.cdl"
CELL = "ks_sync2r_1"
TYPICAL = decks.Corner("typ_1p20V_25C", "tt", 1.2, 25)
SEARCH = {search.name: search for search in decks.SEARCHES}


def recorded(name):
    return measure.results((CASES / "typ" / f"{name}.out").read_text())


def planned(name, corner=TYPICAL):
    text, plans = decks.search_deck(SEARCH[name], CELL, corner, "header.spice", "netlist.spice")
    return text, plans


def values(name):
    found = recorded(name)
    _, plans = planned(name)
    pulse = SEARCH[name].kind in decks.PULSES
    return [measure.search_value(found, tag, narrowest(name, plan) if pulse else None) for tag, plan in plans.items()]


def narrowest(name, plan):
    return decks.window(SEARCH[name].kind, (plan.ramp, plan.ramp))[0]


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
    count = sum(len(decks.grid_points(search)) for search in decks.SEARCHES)
    tables = sum(search.kind not in decks.PULSES for search in decks.SEARCHES)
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
