"""The clear arc (RESET_B to Q) of each committed Liberty file against a deck of this file's own on the extracted
netlist: Q set high by two CLK rises, then CLK held high in one instance and low in another while RESET_B falls on
both. The arc has no when, so its delay and fall_transition must each be the slower of the two, within the
specification's 5 % or 2 ps."""
from pathlib import Path

import pytest

from conftest import built
from kiln_sync import views
from kiln_sync.characterise import decks, measure, profiles, run

ROOT = Path(__file__).resolve().parent.parent
CORNERS = run.corners(ROOT / "signoff" / "kiln_sync.limits.toml")
POINTS = ((0.0186, 0.001), (0.174, 0.039), (2.5074, 0.039))
CELLS = ("ks_sync2r_1", "ks_rstsync2_1")

# edges, ns: RESET_B released, CLK high, low and high, low again where it is held low, then RESET_B falls
QUICK = decks.ramp(0.0186)
RELEASE, RISES, FALL, LOWERED, CLEAR, SETTLE = 1.0, (2.0, 4.0), 3.0, 5.0, 7.0, 4.0
TOLERANCE = (0.05, 2e-12)


def _ramp(at, r, level, vdd):
    """PWL points of an edge to level that starts at at and lasts r."""
    return f"{at:.6f}n {(1 - level) * vdd:g} {at + r:.6f}n {level * vdd:g}"


def deck(cell, corner, netlist, slew, load):
    vdd, r = corner.vdd, decks.ramp(slew)
    clock = [_ramp(RISES[0], QUICK, 1, vdd), _ramp(FALL, QUICK, 0, vdd), _ramp(RISES[1], QUICK, 1, vdd)]
    clocks = {"high": f"pwl(0 0 {' '.join(clock)})",
              "low": f"pwl(0 0 {' '.join(clock)} {_ramp(LOWERED, QUICK, 0, vdd)})"}
    lines = [f"clear arc of {cell}", decks.header(corner).rstrip(), f'.include "{netlist}"', f"vvdd vdd 0 {vdd}",
             f"vd d 0 {vdd}", f"vrb rb 0 pwl(0 0 {_ramp(RELEASE, QUICK, 1, vdd)} {_ramp(CLEAR, r, 0, vdd)})"]
    names = []
    for side, source in clocks.items():
        lines += [f"vclk_{side} clk_{side} 0 {source}", f"cq_{side} q_{side} 0 {load}p"]
        ports = {"Q": f"q_{side}", "CLK": f"clk_{side}", "D": "d", "RESET_B": "rb", "VDD": "vdd", "VSS": "0"}
        lines.append(f"x_{side} {' '.join(ports[port] for port in profiles.of(cell).ports)} {cell}")
    stop = CLEAR + r + SETTLE
    control = [".control", "set num_threads=1", f"tran 1p {stop:.6f}n 0 0.01n"]
    for side in clocks:
        control.append(f"meas tran {side}_before find v(q_{side}) at={CLEAR - 0.1}n")
        control.append(f"meas tran {side}_after find v(q_{side}) at={stop - 0.1:.6f}n")
        for what, share in (("high", 0.8), ("half", 0.5), ("low", 0.2)):
            control.append(f"meas tran {side}_{what} when v(q_{side})={share * vdd:g} fall=1 td={CLEAR}n")
        names += [f"{side}_{what}" for what in ("before", "after", "high", "half", "low")]
    control += [f'echo "result {name} $&{name}"' for name in names] + ["quit", ".endc"]
    return "\n".join(lines + [f".options {decks.OPTIONS}", *control, ".end"]) + "\n"


def clears(found, corner, slew):
    """{side: (delay, transition)} in s, after Q is checked high before the clear and low after it."""
    vdd, middle = corner.vdd, CLEAR + decks.ramp(slew) / 2
    figures = {}
    for side in ("high", "low"):
        assert found[f"{side}_before"] > 0.98 * vdd and found[f"{side}_after"] < 0.02 * vdd, side
        figures[side] = (found[f"{side}_half"] - middle * 1e-9, found[f"{side}_low"] - found[f"{side}_high"])
    return figures


def within(value, simulated):
    return abs(value - simulated) <= max(TOLERANCE[0] * simulated, TOLERANCE[1])


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("slew, load", POINTS)
def test_clear_arc_is_the_slower_clock_level(cell, corner, slew, load, tmp_path):
    netlist = built(ROOT / "build" / "extracted" / f"{cell}.spice")
    found = measure.results(run.simulate(deck(cell, CORNERS[corner], netlist, slew, load), tmp_path)[0])
    figures = clears(found, CORNERS[corner], slew)
    library, liberty = views._liberty_cell(ROOT / "lib" / f"kiln_sync_{corner}.lib", cell)
    arc = views._arc(liberty, "Q", "RESET_B", "clear")
    point = ((slew, 1.0), (load, 1.0))
    delay, transition = (views._entry(library, arc, table, point) * 1e-9 for table in ("cell_fall", "fall_transition"))
    slower = [max(values[k] for values in figures.values()) for k in (0, 1)]
    assert within(delay, slower[0]), (delay, figures)
    assert within(transition, slower[1]), (transition, figures)


@pytest.mark.parametrize("value, simulated, inside", [
    (104.9e-12, 100e-12, True), (105.1e-12, 100e-12, False), (94.9e-12, 100e-12, False),
    (21.9e-12, 20e-12, True), (22.1e-12, 20e-12, False), (17.9e-12, 20e-12, False)])
def test_tolerance_either_side(value, simulated, inside):
    assert within(value, simulated) == inside


@pytest.mark.parametrize("name, level", [("high_before", 0.97), ("low_after", 0.03)])
def test_q_not_set_or_not_cleared(name, level):
    corner = CORNERS["typ_1p20V_25C"]
    found = {f"{side}_{what}": value for side in ("high", "low") for what, value in (
        ("before", corner.vdd), ("after", 0.0), ("high", 7.1e-9), ("half", 7.12e-9), ("low", 7.14e-9))}
    clears(found, corner, 0.0186)
    found[name] = level * corner.vdd
    with pytest.raises(AssertionError):
        clears(found, corner, 0.0186)
