import json
import math
import re
from pathlib import Path

import pytest

from kiln_sync import circuits, views
from kiln_sync.characterise import decks, measure, run
from kiln_sync.characterise.__main__ import main
from kiln_sync.characterise.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
SCHEMATIC = ROOT / "cells" / "ks_sync2r_1" / "ks_sync2r_1.cdl"
CELL = "ks_sync2r_1"

# recorded cases hold the result lines of every run of ks_sync2r_1 at the typical corner
TYPICAL = decks.Corner("typ_1p20V_25C", "tt", 1.2, 25)


def recorded(name):
    return (CASES / name).read_text()


def changed(text, name, value):
    pattern = rf"^result {re.escape(name)} \S+$"
    assert re.search(pattern, text, re.M), name
    return re.sub(pattern, f"result {name} {value}", text, flags=re.M)


def grid_plan():
    _, plan = decks.grid_deck(CELL, TYPICAL, "header.spice", "netlist.spice", decks.SLEWS[0])
    return plan


def leaking():
    return measure.leakage(measure.results(recorded("typ/leakage.out")), TYPICAL.vdd)[2]


def figures_of(text, tag="g0"):
    load, events = grid_plan()[tag]
    return measure.run_figures(measure.results(text), tag, load, events, TYPICAL.vdd, leaking())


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
    picked = measure.arcs(figures)
    assert picked["CLK", "rise"][0] == pytest.approx(86.2e-12, abs=0.5e-12)
    assert picked["CLK", "fall"][0] == pytest.approx(110.6e-12, abs=0.5e-12)
    assert picked["RESET_B", "fall"][0] == pytest.approx(212.9e-12, abs=0.5e-12)
    # RESET_B to Q is slower with CLK high, the side kept at heavier loads
    assert picked["RESET_B", "fall"][3][2] == 1
    kept = {measure.side(event) for event in decks.sequence(decks.SHORT_RUN, TYPICAL, decks.SLEWS[0], decks.LOADS[1])[0]
            if event.moves}
    measure.check_sides(figures, kept)
    pins = measure.pin_figures(figures, TYPICAL.vdd)
    assert set(pins) == {(pin, edge) for pin in decks.PINS for edge in ("rise", "fall")}


def test_heavier_loads_share_the_rows_energy():
    text = recorded("typ/grid0.out")
    energies = [measure.arcs(figures_of(text, tag))["CLK", "rise"][2] for tag in ("g0", "g4")]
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
def test_arc_takes_the_slower_side(order):
    pair = [(_event("CLK", 1, data=0, moves_s1=True), {"delay": 100e-12, "transition": 30e-12, "energy": 1e-15}),
            (_event("CLK", 1, data=1), {"delay": 101e-12, "transition": 31e-12, "energy": 2e-15})][::order]
    delay, transition, energy, _ = measure.arcs(pair)["CLK", "rise"]
    assert (delay, transition, energy) == (101e-12, 31e-12, 2e-15)


@pytest.mark.parametrize("excess, fails", [(0.0049, False), (0.0051, True)])
def test_side_left_out_limit(excess, fails):
    kept = _event("RESET_B", 0, clock=1, moves_s1=True)
    left = _event("RESET_B", 0, clock=0, moves_s1=True)
    figures = [(kept, {"delay": 400e-12}), (left, {"delay": 400e-12 * (1 + excess)})]
    if fails:
        with pytest.raises(MeasureError, match="slower"):
            measure.check_sides(figures, {measure.side(kept)})
    else:
        measure.check_sides(figures, {measure.side(kept)})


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
    pins = measure.pin_figures(figures_of(recorded("typ/grid0.out")), TYPICAL.vdd)
    for edge in ("rise", "fall"):
        assert pins["D", edge]["capacitance"] == pytest.approx(farads, rel=0.25)


# searches


def search_tags():
    search = next(s for s in decks.SEARCHES if s.name == "setup_rise")
    _, plans = decks.search_deck(search, CELL, TYPICAL, "header.spice", "netlist.spice", run.points(search))
    return list(plans)


def test_recorded_search():
    found = measure.results(recorded("typ/setup_rise.out"))
    values = [measure.search_value(found, tag) for tag in search_tags()]
    assert values[0] == pytest.approx(0.1979, abs=0.001)
    assert values[1] < 0 < values[0]


@pytest.mark.parametrize("name, value, problem", [
    ("setup_rise0_first", -0.01, "does not work"),
    ("setup_rise0_last", 0.01, "not bracketed"),
    ("setup_rise0_steps", decks.STEPS + 1, "steps"),
])
def test_recorded_search_refused(name, value, problem):
    text = changed(recorded("typ/setup_rise.out"), name, value)
    with pytest.raises(MeasureError, match=problem):
        measure.search_value(measure.results(text), "setup_rise0")


@pytest.mark.parametrize("width, margin, fails", [
    (0.999, 0.1, False), (1.002, 0.1, True), (1.002, 0.0019, False), (1.002, 0.0021, True)])
def test_search_closing_limits(width, margin, fails):
    found = {"t_first": 0.2, "t_last": -0.9, "t_pass": 0.2 + width * decks.CLOSE, "t_fail": 0.2, "t_steps": 5,
             "t_margin": margin}
    if fails:
        with pytest.raises(MeasureError, match="wide"):
            measure.search_value(found, "t")
    else:
        assert measure.search_value(found, "t") == found["t_pass"]


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """A header of the typical corner, and the schematic with its devices as the kit's subcircuits."""
    folder = tmp_path_factory.mktemp("schematic")
    header, netlist = folder / "header.spice", folder / "netlist.spice"
    header.write_text(decks.header(TYPICAL))
    netlist.write_text(re.sub(r"^M", "X", SCHEMATIC.read_text(), flags=re.M))
    return header, netlist


def test_live_search_that_does_not_converge(schematic, tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "STEPS", 2)
    search = next(s for s in decks.SEARCHES if s.name == "setup_rise")
    text, plans = decks.search_deck(search, CELL, TYPICAL, *schematic, [(0.0186, 0.0186)])
    output, seconds = run.simulate(text, tmp_path / "search")
    assert seconds > 0
    with pytest.raises(MeasureError, match="wide"):
        measure.search_value(measure.results(output), next(iter(plans)))


def test_alter_line_limit():
    with pytest.raises(decks.DeckError):
        decks._alter("CLK", " ".join(["1n 0"] * 1000))


# leakage


def test_recorded_leakage():
    rows, mean, each = measure.leakage(measure.results(recorded("typ/leakage.out")), TYPICAL.vdd)
    assert len(rows) == 12 and len(each) == 20
    assert min(value for _, value in rows) <= mean <= max(value for _, value in rows)


@pytest.mark.parametrize("name, value, problem", [("q3", 0.6, "lost"), ("leak5", -1e-12, "draws")])
def test_leakage_refused(name, value, problem):
    text = changed(recorded("typ/leakage.out"), name, value)
    with pytest.raises(MeasureError, match=problem):
        measure.leakage(measure.results(text), TYPICAL.vdd)


# the command


def test_corners_from_the_locked_limits():
    found = run.corners(ROOT / "signoff" / "kiln_sync.limits.toml")
    assert found["slow_1p08V_125C"] == decks.Corner("slow_1p08V_125C", "ss", 1.08, 125.0)


def test_benchmark_prints_each_and_all(tmp_path, capsys):
    paths = []
    for corner, spent in (("typ_1p20V_25C", 150.0), ("slow_1p08V_125C", 160.0)):
        path = tmp_path / f"{corner}.json"
        path.write_text(json.dumps({"cell": CELL, "corner": corner,
                                    "effort": {"processes": 18, "transients": 400, "cpu_seconds": spent}}))
        paths.append(path)
    assert main(["benchmark", *map(str, paths)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].split()[1:] == ["36", "800", "310.0", "620"]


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
    for search in decks.SEARCHES:
        for pin_slew, clock_slew in run.points(search):
            plan = decks.layout(search, found, pin_slew, clock_slew)
            fail, wide = decks.window(search.kind, (decks.ramp(pin_slew), decks.ramp(clock_slew)))
            for pin, points in plan.sources.items():
                for x in (fail, (fail + wide) / 2, wide):
                    if pin == plan.pulse and x < plan.ramp:
                        continue
                    times = [a + b * x for a, b, _ in points]
                    assert all(later > earlier for earlier, later in zip(times, times[1:])), (search.name, pin, x)
                    assert times[-1] > plan.read


@pytest.mark.parametrize("name", ["setup_rise", "setup_fall", "hold_rise", "hold_fall"])
def test_loading_cycle_takes_the_starting_s1(name):
    """Setup and hold runs clock s1's starting level in from D before the edge under test."""
    search = next(s for s in decks.SEARCHES if s.name == name)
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

    def searched(name):
        _, plans = planned[name]
        return [measure.search_value(found[name], tag) for tag in plans]

    # [constrained slew][CLK slew], the second search point being D at 0.0186 ns and CLK at 1.263 ns
    setup = [value + decks.GUARD for value in searched("setup_rise")]
    table = constraints["D", "setup_rising"]["rise"]
    assert table[0] == pytest.approx(setup[0:2]) and table[1] == pytest.approx(setup[2:4])
    removal = searched("removal")
    assert constraints["RESET_B", "removal_rising"]["rise"][0][1] == pytest.approx(removal[1] + decks.GUARD)
    highs = [searched("clock_high_0"), searched("clock_high_1")]
    assert constraints["CLK", "min_pulse_width"]["rise"] == [max(pair) for pair in zip(*highs)]
    timing = result["timing"][0]
    assert timing["cell_rise"][1][1] == pytest.approx(0.2714, abs=0.0005)
    assert timing["cell_fall"][1][1] == pytest.approx(0.2774, abs=0.0005)
    assert len(result["leakage"]) == 12
