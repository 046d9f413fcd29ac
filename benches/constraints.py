import math
import os
import resource
import sys
import time
from bisect import bisect_right
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from liberty.parser import parse_liberty  # noqa: E402

from kiln_sync import spice  # noqa: E402
from kiln_sync.spice import BenchError, nets  # noqa: E402

CELL = "ks_sync2r_1"
RSTSYNC = "ks_rstsync2_1"
SLEWS = (0.0186, 0.51636, 1.263, 2.5074)
LOAD = 0.001

# both slews of a point (ns), the constrained pin's and CLK's, two on the grid and one between grid points
POINTS = {"fast": (0.0186, 0.0186), "between": (0.174, 0.174), "slow": (2.5074, 2.5074)}

# the four corners of a table, for recovery after CLK has run under reset
TABLE_CORNERS = {"fast": (0.0186, 0.0186), "slowclk": (0.0186, 2.5074), "slowpin": (2.5074, 0.0186),
                 "slow": (2.5074, 2.5074)}

# The largest step is 20 ps. Against a 2 ps step it moves the limits of setup, hold, recovery, removal and CLK's
# high pulse by at most 2 ps on the extracted cell at typ, at a sixth of the cost.
#
# ngspice 45 takes whole largest steps after a breakpoint and aborts with "Timestep too small" when one lands a
# few ulps short of a later breakpoint. Corners sit on a 0.1 ps grid, which whole steps of this size meet only
# after 19.99 ns, longer than any gap between corners, so no step lands that close.
STEP = 19.9937

# a run's edge, 30 % short of the Liberty value and 1 ns further from CLK (ns)
SHORT = 0.3
FAR = 1.0

# right within 10 % of a rail, disturbed when CLK to s1 is more than 1 % late
RAIL = 0.1
PUSH_OUT = 0.01

# recovery after CLK under reset, the tolerance on its value (2 ps or 5 %) and its push-out against a release
# 6 ns before E1
SLACK = 0.002
SLACK_SHARE = 0.05
PUSH_LIMIT = 1.10
REFERENCE = 6.0

# A CLK high phase under reset pulls m1 and the floating node z1 of the first master low, and z1 shares that
# charge with m1 at the next CLK rise, which pushes CLK to s1 out. The phase is one high phase of the read-out
# block's 80 MHz clock.
UNDER_RESET = 6.25

# largest value (ns) a run is built for, about twice the full ramp at 2.5074 ns
LIMIT = 8.0

# Edges that only set the cell up or pass s1 on (reset release, loading edges, D's turn, CLK's fall after E1
# and the last edge) are fast whatever the point's slews, so that a slow point does not wait through ramps
# that test nothing.
FAST = 0.0186 / 0.6

# waveform margins (ns): release of the reset, settling after each event, CLK high after E1's ramp, the wait
# for Q after the last edge, the read of s1 before the last ramp
RELEASE = 0.1
SETTLE = 0.5
HIGH = 0.5
WAIT = 0.6
EARLY = 0.002

# At the slow corner the second stage's master holds its old value until ck has fallen, and pulls s1 down to
# 0.9 V when CLK falls, from which s1 takes 0.5 ns to return to its rail. The low phase before the read is
# longer so that s1 is read at its rail.
LOW = 1.0

WORKERS = len(os.sched_getaffinity(0))
TIMEOUT = 1200


def simulate(deck, folder):
    return spice.simulate(deck, folder, BenchError, TIMEOUT)


def results(text, names):
    return spice.named(text, names)


@dataclass(frozen=True)
class Case:
    name: str
    pin: str
    kind: str
    table: str
    before: bool
    rising: bool
    start: int
    expected: int
    loads: int = 0
    data: int = 1
    turn: bool = False
    held: bool = False
    second: bool = False
    clocked: bool = False
    cell: str = CELL

    @property
    def pulse(self):
        return self.kind == "min_pulse_width"

    @property
    def clear(self):
        return self.pulse and self.pin == "RESET_B"

    @property
    def related(self):
        return self.pin if self.pulse else "CLK"

    @property
    def points(self):
        return TABLE_CORNERS if self.clocked else POINTS


# before: the moved edge comes ahead of E1 by the value; rising: the moved edge's direction; start and expected:
# s1 before E1 and s1 and Q after; loads: clocked edges ahead of E1 taking D's first level; turn: D changes after
# them, or in a cell without D the reset is released then; held: CLK stays high after the last of them; second:
# Q is read again after one more CLK edge, where it takes D; clocked: the loading edge comes under reset and CLK
# stays high 6.25 ns. A pulse's E1 is its edge nearest the read, CLK's rise for CLK's pulses and RESET_B's fall for
# the clear.
CASES = (
    Case("setup_rise", "D", "setup_rising", "rise_constraint", True, True, 0, 1, data=0),
    Case("setup_fall", "D", "setup_rising", "fall_constraint", True, False, 1, 0, loads=1),
    Case("hold_rise", "D", "hold_rising", "rise_constraint", False, True, 1, 0, loads=1, turn=True),
    Case("hold_fall", "D", "hold_rising", "fall_constraint", False, False, 0, 1),
    Case("recovery", "RESET_B", "recovery_rising", "rise_constraint", True, True, 0, 1),
    Case("recovery_clocked", "RESET_B", "recovery_rising", "rise_constraint", True, True, 0, 1, loads=1,
         clocked=True),
    Case("removal", "RESET_B", "removal_rising", "rise_constraint", False, True, 0, 0),
    Case("clk_high", "CLK", "min_pulse_width", "rise_constraint", False, False, 0, 1),
    Case("clk_low", "CLK", "min_pulse_width", "fall_constraint", True, False, 0, 1, loads=1, data=0, turn=True,
         held=True),
    Case("reset_low", "RESET_B", "min_pulse_width", "fall_constraint", False, True, 1, 0, loads=2, turn=True),
)

# The reset synchroniser's D is tied high inside it. Its CLK low pulse starts from the reset released while CLK
# is high, which leaves the first master low as a clocked D = 0 does. The clear is applied with CLK held low and
# with CLK held high, and Q must stay low on the first CLK edge after it and rise on the second.
RSTSYNC_CASES = (
    Case("recovery", "RESET_B", "recovery_rising", "rise_constraint", True, True, 0, 1, cell=RSTSYNC),
    Case("recovery_clocked", "RESET_B", "recovery_rising", "rise_constraint", True, True, 0, 1, loads=1,
         clocked=True, cell=RSTSYNC),
    Case("removal", "RESET_B", "removal_rising", "rise_constraint", False, True, 0, 0, cell=RSTSYNC),
    Case("clk_high", "CLK", "min_pulse_width", "rise_constraint", False, False, 0, 1, cell=RSTSYNC),
    Case("clk_low", "CLK", "min_pulse_width", "fall_constraint", True, False, 0, 1, loads=1, turn=True, held=True,
         cell=RSTSYNC),
    Case("reset_low", "RESET_B", "min_pulse_width", "fall_constraint", False, True, 1, 0, loads=2, second=True,
         cell=RSTSYNC),
    Case("reset_low_clk_high", "RESET_B", "min_pulse_width", "fall_constraint", False, True, 1, 0, loads=2,
         held=True, second=True, cell=RSTSYNC),
)


@dataclass(frozen=True)
class Cell:
    name: str
    prefix: str
    ports: str
    cases: tuple

    @property
    def tied(self):
        return "d" not in self.ports.split()


# ports: the instance's nodes ahead of VDD and VSS
CELLS = {cell.name: cell for cell in (Cell(CELL, "sync2r", "q clk d rb", CASES),
                                      Cell(RSTSYNC, "rstsync2", "q clk rb", RSTSYNC_CASES))}


def quoted(value):
    return str(value).strip().strip('"')


def full_ramp(slew):
    """0 to 100 % time (ns) of a straight ramp whose 20 to 80 % time is the slew."""
    return slew / 0.6


def reaches(width, slew):
    """Whether a pulse reaches both rails, being at least one full ramp wide on the waveforms' 0.1 ps grid."""
    return round(width * 1e4) >= round(full_ramp(slew) * 1e4)


def floored(row, slew):
    """Whether a pulse width read at a slew leans on an entry of one full ramp, which the characteriser gives where
    the cell takes a narrower pulse: one within 0.1 ps of its ramp on the waveforms' grid."""
    return any(weight > 0 and round(row[index] * 1e4) <= round(full_ramp(SLEWS[index]) * 1e4) + 1
               for index, weight in neighbours(slew))


def tables(path, cell=CELL):
    """{case name: values (ns), 4 x 4 or a row of 4 for a pulse} of a cell's constraint tables in a Liberty file."""
    if cell not in CELLS:
        raise BenchError(f"the bench has no cases for {cell}")
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no Liberty file {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        first = (str(error).splitlines() or [type(error).__name__])[0]
        raise BenchError(f"{path.name} does not parse: {first[:200]}") from None
    unit = library["time_unit"]
    if unit is not None and quoted(unit) != "1ns":
        raise BenchError(f"{path.name} gives time in {quoted(unit)}, not 1ns")
    templates = {quoted(group.args[0]): group for group in library.get_groups("lu_table_template")}
    cells = [group for group in library.get_groups("cell") if quoted(group.args[0]) == cell]
    if len(cells) != 1:
        raise BenchError(f"{path.name} holds {len(cells)} cells {cell}, not one")

    found = {}
    size = len(SLEWS)
    for case in CELLS[cell].cases:
        pins = [group for group in cells[0].get_groups("pin") if quoted(group.args[0]) == case.pin]
        arcs = [timing for pin in pins for timing in pin.get_groups("timing")
                if quoted(timing["related_pin"]) == case.related and quoted(timing["timing_type"]) == case.kind]
        if len(arcs) != 1:
            raise BenchError(f"{cell} has {len(arcs)} {case.kind} arcs of {case.pin}, not one")
        groups = arcs[0].get_groups(case.table)
        if len(groups) != 1:
            raise BenchError(f"{cell} has no single {case.table} in {case.kind} of {case.pin}")
        table = groups[0]
        name = quoted(table.args[0]) if table.args else ""
        template = templates.get(name)
        if template is None:
            raise BenchError(f"{case.kind} {case.table} of {case.pin} names no known template ({name!r})")
        wanted = ["constrained_pin_transition"] + ([] if case.pulse else ["related_pin_transition"])
        variables = [quoted(template[f"variable_{axis}"]) for axis in (1, 2, 3)
                     if template[f"variable_{axis}"] is not None]
        if variables != wanted:
            varied = " and ".join(variables) or "nothing"
            raise BenchError(f"template {name} varies {varied}, not {' and '.join(wanted)}")
        for index in ("index_1", "index_2")[:len(wanted)]:
            axis = table if table[index] is not None else template
            if axis[index] is None or [float(x) for x in axis.get_array(index).flatten()] != list(SLEWS):
                raise BenchError(f"{case.kind} {case.table} of {case.pin}: {index} is not {SLEWS}")
        try:
            array = [[float(x) for x in row] for row in table.get_array("values")]
        except (TypeError, ValueError):
            array = []
        rows = 1 if case.pulse else size
        if len(array) != rows or any(len(row) != size or not all(map(math.isfinite, row)) for row in array):
            raise BenchError(f"{case.kind} {case.table} of {case.pin} is not {rows} x {size} finite values")
        if case.pulse:
            for slew, width in zip(SLEWS, array[0]):
                if not reaches(width, slew):
                    raise BenchError(f"{case.kind} {case.table} of {case.pin} holds {width} ns at {slew} ns, "
                                     f"narrower than one full ramp ({full_ramp(slew):.4f} ns)")
        found[case.name] = array[0] if case.pulse else array
    return found


def neighbours(slew):
    """(index, weight) of the two grid points around a slew, as OpenSTA picks them, extrapolating outside."""
    index = min(max(bisect_right(SLEWS, slew) - 1, 0), len(SLEWS) - 2)
    share = (slew - SLEWS[index]) / (SLEWS[index + 1] - SLEWS[index])
    return (index, 1 - share), (index + 1, share)


def interpolated(table, pin, clock=None):
    """A table's value (ns) at the constrained pin's slew and CLK's, bilinear between the neighbouring grid points,
    or linear along a row of pulse widths, which takes the pin's slew alone. On a grid point it is that entry."""
    if clock is None:
        return sum(weight * table[index] for index, weight in neighbours(pin))
    return sum(row_weight * column_weight * table[row][column] for row, row_weight in neighbours(pin)
               for column, column_weight in neighbours(clock))


def values(found, case, select=None):
    """{label: value (ns)} of a case's table at the points tried."""
    table = found[case.name]
    return {label: interpolated(table, *(slews[:1] if case.pulse else slews)) for label, slews in case.points.items()
            if select is None or (case.name, label) in select}


def offsets(value):
    """Run offsets (ns) of a point: at the Liberty value, 30 % short of it and 1 ns further from CLK."""
    if abs(value) > LIMIT:
        raise BenchError(f"a value of {value} ns is beyond the bench's {LIMIT} ns")
    return {"value": value, "short": value - SHORT * abs(value), "far": value + FAR}


def tolerance(value):
    """The specification's tolerance (ns) on a constraint value."""
    return max(SLACK, SLACK_SHARE * abs(value))


def runs(case, value, slew, floor=False):
    """{run: offset (ns)} of a point, its pin at the slew; floor says that a pulse width leans on an entry of one
    full ramp."""
    if case.clocked:
        moved = value + tolerance(value)
        if not -LIMIT <= moved < REFERENCE:
            raise BenchError(f"{case.name}: a release {moved:.4f} ns before E1 is outside the bench's {-LIMIT} to "
                             f"{REFERENCE} ns")
        return {"value": moved, "reference": REFERENCE}
    found = offsets(value)
    if case.name == "removal":
        del found["far"]
    if case.pulse:
        if not reaches(value, slew):
            raise BenchError(f"{case.name} at {slew} ns: a width of {value:.4f} ns is narrower than one full ramp "
                             f"({full_ramp(slew):.4f} ns), which the bench does not run")

        # The run 30 % short is made only where its pulse still reaches both rails and the width is the cell's
        # own, because a narrower pulse is under the one full ramp that every Liberty width keeps to, and a width
        # that leans on a full-ramp entry is longer than the cell needs, so the cell would still take either.
        if floor or not reaches(found["short"], slew):
            found = {"value": value}
    return found


def ramp(start, level, length, vdd):
    """PWL corners of a straight ramp whose 50 % point is at start (ns)."""
    low, high = (0, vdd) if level else (vdd, 0)
    return [(round(start - length / 2, 4), low), (round(start + length / 2, 4), high)]


def pulse(start, width, length, vdd, high=True):
    """PWL corners of a pulse from a rail to the other and back, 50 % points at start and start + width (ns)."""
    rise, fall = ramp(start, 1, length, vdd), ramp(round(start + width, 4), 0, length, vdd)
    if fall[0][0] < rise[1][0]:
        raise BenchError(f"a pulse of {width:.4f} ns is narrower than its {length:.4f} ns ramp")
    corners = rise + fall if rise[1][0] < fall[0][0] else rise + fall[1:]
    return corners if high else [(time, vdd - level) for time, level in corners]


def waveforms(case, pin_slew, clock_slew, shifts, vdd):
    """Timing of a point's runs: {run: {source: corners}} and the read times (ns), E1 fixed for every run.

    shifts holds each run's moved edge from E1 (50 % to 50 %), for a pulse its other edge."""
    pin_ramp = full_ramp(pin_slew)
    first = pin_ramp if case.pulse else full_ramp(clock_slew)
    tied = CELLS[case.cell].tied
    common = {"clk": [(0, 0)], "d": [(0, case.data * vdd)], "rb": [(0, 0)]}
    if tied:
        del common["d"]

    # reset released unless the case moves it, then the loading edges, D turning after the last while CLK is high;
    # a cell without D stays in reset through its loading edge and is released where D would turn
    ready = SETTLE
    if (case.pin != "RESET_B" or case.pulse) and not (tied and case.turn):
        common["rb"] += ramp(RELEASE, 1, FAST, vdd)
        ready += RELEASE + FAST / 2
    for count in range(case.loads):
        up = round(ready + FAST / 2, 4)
        common["clk"] += ramp(up, 1, FAST, vdd)
        down = round(up + (UNDER_RESET if case.clocked else FAST + HIGH), 4)
        ready = down + FAST / 2 + SETTLE
        if count == case.loads - 1 and case.turn:
            turn = round(up + FAST + SETTLE, 4)
            if tied:
                common["rb"] += ramp(turn, 1, FAST, vdd)
            else:
                common["d"] += ramp(turn, 1 - case.data, FAST, vdd)
            ready = max(ready, turn + FAST / 2 + SETTLE)
        if count < case.loads - 1 or not case.held:
            common["clk"] += ramp(down, 0, FAST, vdd)

    # E1 late enough for the earliest edge, the last edge after the latest one and after CLK's high and low phases
    lead = max(0.0, max(-shift for shift in shifts.values()) + pin_ramp / 2)
    edge = round(ready + max(lead, first / 2), 4)
    latest = edge + max(0.0, max(shifts.values())) + pin_ramp / 2
    fall = round(edge + first / 2 + HIGH + FAST / 2, 4)
    if case.clear and case.held:
        fall = round(latest + SETTLE + FAST / 2, 4)
    if case.pulse and not case.before and not case.held:
        last = round(latest + LOW + FAST / 2, 4)
    else:
        last = round(max(fall + FAST + LOW, latest + SETTLE + FAST / 2), 4)
    times = {"edge": edge, "start": round(edge - first / 2 - EARLY, 4), "read": round(last - FAST / 2 - EARLY, 4),
             "end": round(last + FAST / 2 + WAIT, 4)}
    times["stop"] = times["end"] + 0.01

    # CLK falls just after Q's read and rises again once the second master has taken s1
    if case.second:
        times["after"] = round(times["end"] + EARLY + FAST / 2, 4)
        times["second"] = round(times["after"] + FAST + LOW, 4)
        times["next"] = round(times["second"] + FAST / 2 + WAIT, 4)
        times["stop"] = times["next"] + 0.01

    sources = {}
    for name, shift in shifts.items():
        levels = {source: list(corners) for source, corners in common.items()}
        if case.name == "clk_high":
            levels["clk"] += pulse(edge, shift, pin_ramp, vdd)
        elif case.name == "clk_low":
            levels["clk"] += pulse(round(edge + shift, 4), -shift, pin_ramp, vdd, high=False)
        elif case.clear:
            levels["rb"] += pulse(edge, shift, pin_ramp, vdd, high=False)
        else:
            levels["clk"] += ramp(edge, 1, first, vdd)
            levels["d" if case.pin == "D" else "rb"] += ramp(edge + shift, int(case.rising), pin_ramp, vdd)
        if not (case.name == "clk_high" or case.clear and not case.held):
            levels["clk"] += ramp(fall, 0, FAST, vdd)
        levels["clk"] += ramp(last, 1, FAST, vdd)
        if case.second:
            levels["clk"] += ramp(times["after"], 0, FAST, vdd) + ramp(times["second"], 1, FAST, vdd)
        sources[name] = levels
    return sources, times


def corners(points):
    return " ".join(f"{time:.4f}e-9 {level:g}" for time, level in points)


def readings(case):
    """What each run measures: s1 before E1, s1 before the last edge, Q after it and how s1 moved; for the clear,
    Q before it and before the last edge too, and Q after the second edge where the case has one."""
    found = ["start", "s1", "q", "peak" if case.name == "removal" else "delay"]
    found += ["qstart", "qmid"] if case.clear else []
    return found + ["qnext"] if case.second else found


def deck(case, points, vdd, header, netlist):
    """One ngspice deck running every run of the points {label: (pin slew, clock slew, {run: offset})}."""
    half = vdd / 2
    body = ""
    first = None
    for label, (pin_slew, clock_slew, offset) in points.items():
        shifts = {name: -value if case.before else value for name, value in offset.items()}
        sources, times = waveforms(case, pin_slew, clock_slew, shifts, vdd)
        for name, levels in sources.items():
            first = first or levels
            key = f"{label}_{name}"
            body += "".join(f"alter @v{source}[pwl] = [ {corners(edges)} ]\n" for source, edges in levels.items())
            body += f"tran {STEP}p {times['stop']:.5f}n 0 {STEP}p\n"
            body += f"meas tran {key}_start find v(xdut.s1) at={times['start']:.4f}n\n"
            body += f"meas tran {key}_s1 find v(xdut.s1) at={times['read']:.4f}n\n"
            body += f"meas tran {key}_q find v(q) at={times['end']:.4f}n\n"
            if case.clear:
                body += f"meas tran {key}_qstart find v(q) at={times['start']:.4f}n\n"
                body += f"meas tran {key}_qmid find v(q) at={times['read']:.4f}n\n"
            if case.second:
                body += f"meas tran {key}_qnext find v(q) at={times['next']:.4f}n\n"
            if case.name == "removal":
                body += f"meas tran {key}_peak max v(xdut.s1) from={times['edge']:.4f}n to={times['read']:.4f}n\n"
            else:
                # s1 is forced past half VDD at the read, so a capture that never comes is as late as the read
                sign = "+" if case.expected else "-"
                direction = "rise" if case.expected else "fall"
                body += f"let guard = v(xdut.s1) {sign} {vdd} * (time ge {times['read']:.4f}e-9)\n"
                body += (f"meas tran {key}_delay trig at={times['edge']:.4f}n targ guard val={half} {direction}=1 "
                         f"td={times['edge']:.4f}n\n")
            body += "".join(f'echo "result {key}_{what} $&{key}_{what}"\n' for what in readings(case))
            body += "destroy all\n"

    sources = "".join(f"v{source} {source} 0 pwl({corners(edges)})\n" for source, edges in first.items())
    return f"""constraints, {case.name}, {case.cell}
.include "{Path(header).resolve()}"
.include "{Path(netlist).resolve()}"

vvdd vdd 0 {vdd}
{sources}xdut {CELLS[case.cell].ports} vdd 0 {case.cell}
cq q 0 {LOAD}p

.control
set num_threads=1
{body}quit
.endc
.end
"""


def names(case, picked, floors=frozenset()):
    return [f"{label}_{name}_{what}" for label, value in picked.items()
            for name in runs(case, value, case.points[label][0], label in floors) for what in readings(case)]


def right(level, expected, vdd):
    return abs(level - expected * vdd) <= RAIL * vdd


def started(case, found, label, made, vdd):
    for name in made:
        level = found[f"{label}_{name}_start"]
        if not right(level, case.start, vdd):
            raise BenchError(f"{case.name} {label} {name}: s1 is {level:.3f} V before E1, not {case.start}")
        if case.clear and not right(found[f"{label}_{name}_qstart"], 1, vdd):
            level = found[f"{label}_{name}_qstart"]
            raise BenchError(f"{case.name} {label} {name}: Q is {level:.3f} V before the pulse, not 1")


def judge(case, found, label, made, vdd):
    """(miss, what was seen) of one point from the results of the runs made."""
    def get(name, what):
        return found[f"{label}_{name}_{what}"]

    started(case, found, label, made, vdd)

    # the clear moves both stages at once, every other edge only the first
    moved = ("s1", "qmid") if case.clear else ("s1",)

    # where Q is read after a second edge too, it must have taken D there
    def taken(name):
        followed = not case.second or right(get(name, "qnext"), case.data, vdd)
        return followed and all(right(get(name, what), case.expected, vdd) for what in moved + ("q",))

    captured = taken("value")
    seen = f"at the value s1 {get('value', 's1'):.3f} V, Q {get('value', 'q'):.3f} V"
    if case.second:
        seen = (f"at the value s1 {get('value', 's1'):.3f} V, Q {get('value', 'qmid'):.3f} V, "
                f"{get('value', 'q'):.3f} V and {get('value', 'qnext'):.3f} V after the next two edges")
    if "short" not in made:
        ramp_time = full_ramp(case.points[label][0])
        if reaches((1 - SHORT) * made["value"], case.points[label][0]):
            seen += "; no run 30 % short, since the width leans on a table entry of one full ramp"
        else:
            seen += (f"; no run 30 % short, which would be under one full ramp ({ramp_time:.4f} ns) and not reach "
                     "both rails")
        verdict = "met" if captured else "miss (not right at the value)"
        return not captured, f"{verdict}: {seen}"

    seen += f"; 30 % short s1 {get('short', 's1'):.3f} V"
    disturbed = not all(right(get("short", what), case.expected, vdd) for what in moved)
    if case.clear:
        seen += f", Q {get('short', 'qmid'):.3f} V"
    if case.second:
        disturbed |= not taken("short")
        seen += f", {get('short', 'q'):.3f} V and {get('short', 'qnext'):.3f} V after the next two edges"
    if case.name == "removal":
        disturbed |= get("short", "peak") > RAIL * vdd
        seen += f", peaking at {get('short', 'peak'):.3f} V"
    else:
        far = get("far", "delay")
        if captured and not taken("far"):
            raise BenchError(f"{case.name} {label}: the run 1 ns further misses what the run at the value takes")
        if not disturbed:
            disturbed = get("short", "delay") > (1 + PUSH_OUT) * far
            source = "RESET_B" if case.clear else "CLK"
            seen += f", {source} to s1 {get('short', 'delay') * 1e12:.1f} ps against {far * 1e12:.1f} ps 1 ns further"
    miss = not captured or not disturbed
    verdict = "miss" if miss else "met"
    reason = "" if not miss else " (not right at the value)" if not captured else " (not disturbed 30 % short)"
    return miss, f"{verdict}{reason}: {seen}"


def judge_clocked(case, found, label, value, vdd):
    """(miss, what was seen) of a point of recovery after CLK has run under reset."""
    def get(name, what):
        return found[f"{label}_{name}_{what}"]

    def taken(name):
        return all(right(get(name, what), case.expected, vdd) for what in ("s1", "q"))

    made = runs(case, value, case.points[label][0])
    started(case, found, label, made, vdd)
    if not taken("reference"):
        raise BenchError(f"{case.name} {label}: the run released {REFERENCE:g} ns before E1 misses")
    captured = taken("value")
    delay, reference = get("value", "delay"), get("reference", "delay")
    late = delay > PUSH_LIMIT * reference
    seen = (f"at the value and {(made['value'] - value) * 1e3:.2f} ps tolerance s1 {get('value', 's1'):.3f} V, "
            f"Q {get('value', 'q'):.3f} V, CLK to s1 {delay * 1e12:.1f} ps against {reference * 1e12:.1f} ps "
            f"released {REFERENCE:g} ns before E1, ratio {delay / reference:.4f}")
    if not captured:
        return True, f"miss (not right at the value): {seen}"
    if late:
        return True, f"miss (CLK to s1 over {PUSH_LIMIT:.2f} times): {seen}"
    return False, f"met: {seen}"


def outcome(case, text, picked, vdd, floors=frozenset()):
    """{label: (miss, line)} of a deck's log, picked holding the value (ns) of each point and floors the labels of
    pulse widths that lean on a full-ramp entry."""
    found = results(text, names(case, picked, floors))
    verdicts = {}
    for label, value in picked.items():
        pin, clock = case.points[label]
        if case.clocked:
            miss, seen = judge_clocked(case, found, label, value, vdd)
            verdicts[label] = miss, f"{case.name} at {pin} ns, CLK {clock} ns, value {value:.4f} ns: {seen}"
        else:
            miss, seen = judge(case, found, label, runs(case, value, pin, label in floors), vdd)
            verdicts[label] = miss, f"{case.name} at {pin} ns, value {value:.4f} ns: {seen}"
    return verdicts


def planned(liberty, header, netlist, vdd, select=None, cell=CELL):
    """{case: (picked, floors, deck)} of a cell's points; select picks (case name, label) pairs."""
    if "s1" not in nets(Path(netlist).read_text(), cell):
        raise BenchError(f"{cell} has no net s1 to probe")
    found = tables(liberty, cell)
    decks = {}
    for case in CELLS[cell].cases:
        picked = values(found, case, select)
        floors = frozenset(label for label in picked
                           if case.pulse and floored(found[case.name], case.points[label][0]))
        if picked:
            points = {label: (*case.points[label], runs(case, value, case.points[label][0], label in floors))
                      for label, value in picked.items()}
            decks[case] = picked, floors, deck(case, points, vdd, header, netlist)
    return decks


def run(decks, vdd, folder):
    """(points, misses, lines) of planned decks, each case run in its own folder below folder."""
    folder = Path(folder)

    def one(case):
        picked, floors, text = decks[case]
        place = folder / case.name
        try:
            return outcome(case, simulate(text, place), picked, vdd, floors)
        except BenchError as error:
            raise BenchError(f"{place}: {error}") from None

    if not decks:
        return 0, 0, []
    with ThreadPoolExecutor(min(WORKERS, len(decks))) as pool:
        verdicts = [verdict for found in pool.map(one, decks) for verdict in found.values()]
    return len(verdicts), sum(miss for miss, _ in verdicts), [line for _, line in verdicts]


def measure(liberty, header, netlist, vdd, folder, select=None, cell=CELL):
    """(points, misses, lines) of a cell's constraint tables; select picks (case name, label) pairs."""
    return run(planned(liberty, header, netlist, vdd, select, cell), vdd, folder)


def processor_seconds():
    """CPU seconds of this process and of the ngspice runs it has waited for."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))


def main():
    try:
        needed = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in needed if name not in os.environ]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
        liberty = ROOT / "lib" / f"kiln_sync_{os.environ['SIGNOFF_CORNER']}.lib"
        vdd = float(os.environ["SIGNOFF_VDD"])
        began, used = time.monotonic(), processor_seconds()

        # every cell's decks are built before any runs, so that a value the bench refuses stops it first
        plans = {cell: planned(liberty, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, cell=cell)
                 for cell in CELLS}
        measured, costs = {}, {}
        for cell, decks in plans.items():
            start, spent = time.monotonic(), processor_seconds()
            measured[cell] = run(decks, vdd, Path(os.environ["SIGNOFF_DIR"]) / cell)
            costs[cell] = processor_seconds() - spent, time.monotonic() - start
    except (BenchError, OSError, ValueError) as error:
        print(f"constraints: {error}", file=sys.stderr)
        return 1
    for cell, (_, _, lines) in measured.items():
        for line in lines:
            print(f"{cell} {line}", file=sys.stderr)
    for cell, (points, misses, _) in measured.items():
        print(f"{CELLS[cell].prefix}_points = {points}")
        print(f"{CELLS[cell].prefix}_misses = {misses}")
    for cell, (processor, wall) in costs.items():
        print(f"constraints: {cell} {processor:.1f} CPU s in {wall:.1f} s", file=sys.stderr)
    print(f"constraints: {processor_seconds() - used:.1f} CPU s in {time.monotonic() - began:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
