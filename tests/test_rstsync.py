import os
import re
import tomllib
from pathlib import Path

import numpy
import pytest

from conftest import bench
from kiln_sync.spice import BenchError

rstsync = bench("rstsync")

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rstsync"
LIMITS = {row["figure"]: row for row in tomllib.loads((ROOT / "signoff" / "kiln_sync.limits.toml").read_text())["spec"]}

LOW_LOG = "clk_low_typ.out"
HIGH_LOG = "clk_high_typ.out"

# the kit's typical Liberty, whose RESET_B clear arc of sg13g2_dfrbpq_1 is read at 0.174 ns and 0.039 pF
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBERTY = KIT_LIBERTY / "sg13g2_stdcell_typ_1p20V_25C.lib"

# The extracted kit flop clears 13 % (CLK low) and 6 % (CLK high) faster in ngspice than its Liberty's 389.5 ps. A
# factor of 2 falls outside this band, and so does a RESET_B ramp of 0.174 ns from 0 to 100 % (0.81 with CLK low).
BAND = (0.84, 0.97)


def read(name):
    return (CASES / name).read_text()


def changed(text, *pairs):
    for old, new in pairs:
        assert old in text
        text = text.replace(old, new)
    return text


def passes(figure, value):
    row = LIMITS[f"rstsync.{figure}"]
    return row.get("min", value) <= value <= row.get("max", value)


def level(edge=2, ks_assert=376.0, kit_assert=340.0, ks_clk_q=262.0, kit_clk_q=302.0):
    return {"ks": {"edge": edge, "assert": ks_assert * 1e-12, "clk_q": ks_clk_q * 1e-12},
            "kit": {"edge": 2, "assert": kit_assert * 1e-12, "clk_q": kit_clk_q * 1e-12}}


def recorded():
    return {"low": rstsync.level_figures(read(LOW_LOG), 1.2), "high": rstsync.level_figures(read(HIGH_LOG), 1.2)}


def crossings(points, level):
    """The times at which a PWL source's points rise through level."""
    return [t0 + (level - v0) * (t1 - t0) / (v1 - v0) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 < level <= v1]


def clear_fall(path, cell, slew, load):
    """cell_fall of a cell's RESET_B clear arc in a Liberty file, at a grid point."""
    text = path.read_text()
    start = text.index(f"cell ({cell})")
    body = text[start:text.find("\n  cell (", start + 1)]
    arc = re.search(r'related_pin : "RESET_B";[^}]*?timing_type : clear;\s*cell_fall \(\w+\) \{\s*index_1 \("([^"]*)"\);'
                    r'\s*index_2 \("([^"]*)"\);\s*values \((.*?)\);', body, re.S)
    slews = [float(value) for value in arc[1].split(",")]
    loads = [float(value) for value in arc[2].split(",")]
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', arc[3])]
    return rows[slews.index(slew)][loads.index(load)]


# stimulus
@pytest.mark.parametrize("clock_level", rstsync.LEVELS)
def test_clock(clock_level):
    points = rstsync.clock(clock_level, 1.2)
    assert crossings(points, 0.6) == pytest.approx(rstsync.EDGES)
    times, levels = zip(*points)
    held = 1.2 if clock_level == "high" else 0
    assert list(numpy.interp([rstsync.RELEASE, rstsync.ASSERT, rstsync.STOP], times, levels)) == [held] * 3


@pytest.mark.parametrize("clock_level", rstsync.LEVELS)
def test_decks_are_the_recorded_ones(clock_level):
    deck = rstsync.deck(clock_level, 1.2, "/signoff/header.spice", "/signoff/cells.spice")
    assert deck == read(f"clk_{clock_level}.cir")


# figures
def test_recorded_logs():
    found = recorded()
    for clock_level, (ks, kit) in {"low": (375.993, 339.624), "high": (396.088, 365.896)}.items():
        assert found[clock_level]["ks"]["edge"] == 2
        assert found[clock_level]["ks"]["assert"] * 1e12 == pytest.approx(ks, abs=0.01)
        assert found[clock_level]["kit"]["assert"] * 1e12 == pytest.approx(kit, abs=0.01)
    assert found["low"]["ks"]["clk_q"] * 1e12 == pytest.approx(262.01, abs=0.01)
    assert found["low"]["kit"]["clk_q"] * 1e12 == pytest.approx(302.12, abs=0.01)
    values = rstsync.figures(found)
    assert values["assert_ratio"] == pytest.approx(375.993 / 339.624, abs=1e-4)
    assert values["release_edge"] == 2
    assert not passes("assert_ratio", values["assert_ratio"])
    assert passes("release_edge", values["release_edge"])


@pytest.mark.parametrize("swap", [False, True])
def test_assert_ratio_is_the_larger_level(swap):
    # each CLK level against the same level: 380/340 low and 390/370 high, never 390/340
    levels = {"low": level(ks_assert=380, kit_assert=340), "high": level(ks_assert=390, kit_assert=370)}
    if swap:
        levels = {"low": levels["high"], "high": levels["low"]}
    values = rstsync.figures(levels)
    assert values["assert_ratio"] == pytest.approx(380 / 340)
    assert values[f"ks_assert_clk_{'high' if swap else 'low'}_ps"] == pytest.approx(380)


@pytest.mark.parametrize("ours, met", [(339.7, True), (340.3, False)])
def test_assert_ratio_at_the_limit(ours, met):
    values = rstsync.figures({"low": level(ks_assert=ours, kit_assert=340), "high": level(ks_assert=300, kit_assert=340)})
    assert passes("assert_ratio", values["assert_ratio"]) == met


@pytest.mark.parametrize("edges, worst", [((2, 2), 2), ((2, 3), 3), ((3, 2), 3), ((1, 2), 1), ((2, 1), 1), ((1, 3), 3),
                                          ((3, 1), 3)])
def test_release_edge_is_the_worse_level(edges, worst):
    values = rstsync.figures({"low": level(edge=edges[0]), "high": level(edge=edges[1])})
    assert values["release_edge"] == worst
    assert (values["release_edge_clk_low"], values["release_edge_clk_high"]) == edges
    assert passes("release_edge", values["release_edge"]) == (edges == (2, 2))


@pytest.mark.parametrize("swap", [False, True])
def test_release_clk_q_from_the_larger_ratio(swap):
    levels = {"low": level(ks_clk_q=262, kit_clk_q=302), "high": level(ks_clk_q=250, kit_clk_q=260)}
    if swap:
        levels = {"low": levels["high"], "high": levels["low"]}
    values = rstsync.figures(levels)
    assert values["release_clk_q_ratio"] == pytest.approx(250 / 260)
    assert (values["ks_release_clk_q_ps"], values["kit_release_clk_q_ps"]) == pytest.approx((250, 260))


# the edge on which Q rises, by the samples after each edge and the crossing between them
@pytest.mark.parametrize("pairs, edge", [
    ((("result ks_edge1 9.08958E-05", "result ks_edge1 1.19999"), ("result ks_rise 3.51201E-09", "result ks_rise 2.01201E-09")), 1),
    ((), 2),
    ((("result ks_edge2 1.19993", "result ks_edge2 5.2E-05"), ("result ks_rise 3.51201E-09", "result ks_rise 5.01201E-09")), 3),
], ids=["first", "second", "third"])
def test_edge_just_past_the_limit(pairs, edge):
    found = {"low": rstsync.level_figures(changed(read(LOW_LOG), *pairs), 1.2), "high": recorded()["high"]}
    values = rstsync.figures(found)
    assert values["release_edge"] == edge
    assert values["ks_release_clk_q_ps"] == pytest.approx(262.01, abs=0.01)
    assert passes("release_edge", values["release_edge"]) == (edge == 2)


def test_recorded_single_flop_rises_on_the_first_edge():
    # one sg13g2_dfrbpq_1 with D high in place of the cell
    found = {"low": rstsync.level_figures(read("first_edge_typ.out"), 1.2), "high": recorded()["high"]}
    values = rstsync.figures(found)
    assert values["release_edge"] == 1
    assert not passes("release_edge", values["release_edge"])


def test_recorded_release_that_never_comes():
    with pytest.raises(BenchError, match="never rises"):
        rstsync.level_figures(read("never_released_typ.out"), 1.2)


# bad logs
@pytest.mark.parametrize("pairs, message", [
    ((("result ks_assert 3.75993E-10", "result ks_assert 3.75993"),), "outside the run"),
    ((("result ks_assert 3.75993E-10", "result ks_assert 3.75993E-"),), "garbled"),
    ((("result ks_assert 3.75993E-10", "result ks_ass"),), "garbled"),
    ((("result ks_rise 3.51201E-09", "result ks_rise nan"),), "garbled|nan"),
    ((("result kit_assert 3.39624E-10", "result kit_assert 3.39624E-10 targ"),), "garbled"),
    ((("result ks_assert 3.75993E-10\n", ""),), "ks_assert is printed 0 times"),
    ((("result kit_edge2 1.2\n", ""),), "kit_edge2 is printed 0 times"),
    ((("result ks_held 1.2\n", "result ks_held 1.2\nresult ks_held 1.2\n"),), "twice"),
    ((("No. of Data Rows", "Error: measure  ks_rise  when(WHEN) : out of interval\nNo. of Data Rows"),), "ngspice"),
    ((("No. of Data Rows", "doAnalyses: TRAN:  Timestep too small\nNo. of Data Rows"),), "ngspice"),
    ((("result ks_edge2 1.19993", "result ks_edge2 0.6"),), "not at a rail"),
    ((("result ks_end 2.13488E-07", "result ks_end 2.4"),), "not at a rail"),
    ((("result ks_reset 4.55714E-08", "result ks_reset 1.2"),), "high in reset"),
    ((("result ks_edge0 3.54263E-08", "result ks_edge0 1.2"), ("result ks_edge1 9.08958E-05", "result ks_edge1 1.2")),
     "before the first CLK edge"),
    ((("result ks_edge3 1.19998", "result ks_edge3 4.1E-08"),), "falls again"),
    ((("result ks_rise 3.51201E-09", "result ks_rise 4.6E-09"),), "not within"),
    ((("result ks_rise 3.51201E-09", "result ks_rise 3.2E-09"),), "not within"),
    ((("result ks_held 1.2", "result ks_held 3.1E-08"),), "falls before RESET_B"),
    ((("result ks_end 2.13488E-07", "result ks_end 1.2"),), "does not fall"),
    ((("result ks_assert 3.75993E-10", "result ks_assert 2.1E-09"),), "outside the run"),
    ((("result kit_edge2 1.2", "result kit_edge2 5.3E-08"), ("result kit_rise 3.55212E-09", "result kit_rise 5.05212E-09")),
     "kit pair rises on edge 3"),
], ids=["cut", "cut_exponent", "cut_name", "nan", "trailing", "missing", "missing_level", "twice", "error", "timestep",
        "between_rails", "beyond_vdd", "high_in_reset", "before_any_edge", "falls_again", "late_crossing",
        "early_crossing", "falls_early", "never_falls", "assert_after_the_run", "kit_late"])
def test_bad_log_raises(pairs, message):
    with pytest.raises(BenchError, match=message):
        rstsync.level_figures(changed(read(LOW_LOG), *pairs), 1.2)


# netlists
@pytest.mark.parametrize("tie, message", [
    (".subckt sg13g2_tiehi VDD VSS L_HI", "sg13g2_tiehi has ports VDD VSS L_HI"),
    (".subckt sg13g2_tielo L_LO VDD VSS", "no subcircuit sg13g2_tiehi"),
], ids=["port_order", "missing_cell"])
def test_bad_netlist_raises(tmp_path, tie, message):
    netlist = tmp_path / "cells.spice"
    cells = f".subckt {rstsync.CELL} Q CLK RESET_B VDD VSS\n.ends\n.subckt {rstsync.KIT} Q CLK D RESET_B VDD VSS\n.ends\n"
    netlist.write_text(f"{cells}{tie}\n.ends\n")
    with pytest.raises(BenchError, match=message):
        rstsync.measure(tmp_path / "header.spice", netlist, 1.2, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_main_without_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rstsync.main() == 1
    assert capsys.readouterr().out == ""


# second source: the kit's Liberty
@pytest.mark.parametrize("clock_level", rstsync.LEVELS)
def test_kit_assert_against_liberty(clock_level):
    liberty = clear_fall(LIBERTY, rstsync.KIT, 0.174, rstsync.LOAD)
    assert liberty == pytest.approx(0.389549)
    measured = recorded()[clock_level]["kit"]["assert"] * 1e9
    assert BAND[0] < measured / liberty < BAND[1]
