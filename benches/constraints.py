import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from liberty.parser import parse_liberty  # noqa: E402

from kiln_sync.clk_to_q import BenchError, nets, results, simulate  # noqa: E402

CELL = "ks_sync2r_1"
PREFIX = "sync2r"
SLEWS = (0.0186, 1.263)
LOAD = 0.001

# ngspice 45 steps by exactly tstep after a breakpoint and aborts with "Timestep too small" when such a step
# lands a few ulps short of a later one. Corners sit on a 0.1 ps grid, which whole steps of this size meet
# only after 19.99 ns, longer than any gap between corners, so no step lands that close.
STEP = 1.99937

# a run's edge, 30 % short of the Liberty value and 1 ns further from CLK (ns)
SHORT = 0.3
FAR = 1.0

# right within 10 % of a rail, disturbed when CLK to s1 is more than 1 % late
RAIL = 0.1
PUSH_OUT = 0.01

# largest value (ns) a run is built for
LIMIT = 4.0

# waveform margins (ns): a fast edge for the reset of the setup and hold runs, settling after each event,
# CLK high and low beyond its ramps, the wait for Q after the last edge, the read of s1 before the last ramp
FAST = 0.0186 / 0.6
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
    first: bool

    @property
    def pulse(self):
        return self.kind == "min_pulse_width"


# before: the edge comes ahead of E1 by the value; first: an edge E0 loads s1 = 1. The pulse case's edge is the
# fall of a CLK high pulse from E1, and its table has one row, on CLK's own slew.
CASES = (
    Case("setup_rise", "D", "setup_rising", "rise_constraint", True, True, 0, 1, False),
    Case("setup_fall", "D", "setup_rising", "fall_constraint", True, False, 1, 0, True),
    Case("hold_rise", "D", "hold_rising", "rise_constraint", False, True, 1, 0, True),
    Case("hold_fall", "D", "hold_rising", "fall_constraint", False, False, 0, 1, False),
    Case("recovery", "RESET_B", "recovery_rising", "rise_constraint", True, True, 0, 1, False),
    Case("removal", "RESET_B", "removal_rising", "rise_constraint", False, True, 0, 0, False),
    Case("clk_high", "CLK", "min_pulse_width", "rise_constraint", False, False, 0, 1, False),
)

# both slews of a point, index_1 the constrained pin's and index_2 CLK's (for a pulse, every CLK edge at index_1)
POINTS = {"fast": (0, 0), "slow": (1, 1)}


def quoted(value):
    return str(value).strip().strip('"')


def tables(path, cell=CELL):
    """{case name: values (ns), 2x2 or a row of 2 for a pulse} of a cell's constraint tables in a Liberty file."""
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
    for case in CASES:
        pins = [group for group in cells[0].get_groups("pin") if quoted(group.args[0]) == case.pin]
        arcs = [timing for pin in pins for timing in pin.get_groups("timing")
                if quoted(timing["related_pin"]) == "CLK" and quoted(timing["timing_type"]) == case.kind]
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
        rows = 1 if case.pulse else 2
        if len(array) != rows or any(len(row) != 2 or not all(map(math.isfinite, row)) for row in array):
            raise BenchError(f"{case.kind} {case.table} of {case.pin} is not {rows} x 2 finite values")
        if case.pulse and min(array[0]) <= 0:
            raise BenchError(f"{case.kind} {case.table} of {case.pin} holds a width that is not positive")
        found[case.name] = array[0] if case.pulse else array
    return found


def values(found, case, select=None):
    """{label: value (ns)} of a case's table at the points tried."""
    table = found[case.name]
    return {label: table[row] if case.pulse else table[row][column] for label, (row, column) in POINTS.items()
            if select is None or (case.name, label) in select}


def offsets(value):
    """Run offsets (ns) of a point: at the Liberty value, 30 % short of it and 1 ns further from CLK."""
    if abs(value) > LIMIT:
        raise BenchError(f"a value of {value} ns is beyond the bench's {LIMIT} ns")
    return {"value": value, "short": value - SHORT * abs(value), "far": value + FAR}


def runs(case, value):
    found = offsets(value)
    if case.name == "removal":
        del found["far"]
    return found


def ramp(start, level, length, vdd):
    """PWL corners of a straight ramp whose 50 % point is at start (ns)."""
    low, high = (0, vdd) if level else (vdd, 0)
    return [(round(start - length / 2, 4), low), (round(start + length / 2, 4), high)]


def pulse(start, width, length, vdd):
    """PWL corners of a high pulse, 50 % points at start and start + width (ns), the lower of its two ramps."""
    end = round(start + width, 4)
    rise, fall = ramp(start, 1, length, vdd), ramp(end, 0, length, vdd)
    if rise[1][0] < fall[0][0]:
        return rise + fall

    # A pulse narrower than its ramps peaks where they cross. When that is off the 0.1 ps grid, the two grid
    # corners either side keep both ramps straight through their 50 % points.
    ticks = round(start * 1e4) + round(end * 1e4)
    peak = [tick / 1e4 for tick in sorted({ticks // 2, (ticks + 1) // 2})]
    level = [min(vdd * (time - rise[0][0]) / length, vdd * (fall[1][0] - time) / length) for time in peak]
    return [rise[0], *zip(peak, level), fall[1]]


def waveforms(case, pin_slew, clock_slew, shifts, vdd):
    """Timing of a point's runs: {run: {source: corners}} and the read times (ns), E1 fixed for every run.

    shifts holds each run's edge time from E1 (50 % to 50 %), for a pulse its CLK fall."""
    pin_ramp, clock_ramp = pin_slew / 0.6, clock_slew / 0.6
    high, low = round(clock_ramp + HIGH, 4), round(clock_ramp + LOW, 4)
    reset = case.pin == "RESET_B"
    clock, data = [(0, 0)], [(0, 0 if case.name == "setup_rise" else vdd)]

    # reset released early, then E0, with the hold run's D falling while CLK is still high
    ready = SETTLE if reset else RELEASE + FAST / 2 + SETTLE
    if case.first:
        first = round(ready + clock_ramp / 2, 4)
        clock += ramp(first, 1, clock_ramp, vdd) + ramp(first + high, 0, clock_ramp, vdd)
        ready = first + high + clock_ramp / 2 + SETTLE
        if case.name == "hold_rise":
            fall = first + clock_ramp / 2 + SETTLE + pin_ramp / 2
            data += ramp(fall, 0, pin_ramp, vdd)
            ready = max(ready, fall + pin_ramp / 2 + SETTLE)

    # E1 late enough for the earliest edge, E2 one period later, after the widest pulse
    lead = 0.0 if case.pulse else max(0.0, max(-shift for shift in shifts.values()) + pin_ramp / 2)
    edge = round(ready + max(lead, clock_ramp / 2), 4)
    last = round(edge + (max(shifts.values()) if case.pulse else high) + low, 4)
    second = ramp(last, 1, clock_ramp, vdd)
    times = {"edge": edge, "start": round(edge - clock_ramp / 2 - EARLY, 4),
             "read": round(last - clock_ramp / 2 - EARLY, 4), "end": round(last + clock_ramp / 2 + WAIT, 4)}
    times["stop"] = times["end"] + 0.01

    sources = {}
    release = [(0, 0), *ramp(RELEASE, 1, FAST, vdd)]
    normal = clock + pulse(edge, high, clock_ramp, vdd) + second
    for name, shift in shifts.items():
        if case.pulse:
            sources[name] = {"clk": clock + pulse(edge, shift, clock_ramp, vdd) + second, "d": data, "rb": release}
            continue
        moved = ramp(edge + shift, int(case.rising), pin_ramp, vdd)
        if reset:
            sources[name] = {"clk": normal, "d": data, "rb": [(0, 0), *moved]}
        else:
            sources[name] = {"clk": normal, "d": data + moved, "rb": release}
    return sources, times


def corners(points):
    return " ".join(f"{time:.4f}e-9 {level:g}" for time, level in points)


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
            body += f"tran {STEP}p {times['stop']:.5f}n\n"
            body += f"meas tran {key}_start find v(xdut.s1) at={times['start']:.4f}n\n"
            body += f"meas tran {key}_s1 find v(xdut.s1) at={times['read']:.4f}n\n"
            body += f"meas tran {key}_q find v(q) at={times['end']:.4f}n\n"
            measured = ["start", "s1", "q"]
            if case.name == "removal":
                body += f"meas tran {key}_peak max v(xdut.s1) from={times['edge']:.4f}n to={times['read']:.4f}n\n"
                measured.append("peak")
            else:
                # s1 is forced past half VDD at the read, so a capture that never comes is as late as the read
                sign = "+" if case.expected else "-"
                direction = "rise" if case.expected else "fall"
                body += f"let guard = v(xdut.s1) {sign} {vdd} * (time ge {times['read']:.4f}e-9)\n"
                body += (f"meas tran {key}_delay trig at={times['edge']:.4f}n targ guard val={half} {direction}=1 "
                         f"td={times['edge']:.4f}n\n")
                measured.append("delay")
            body += "".join(f'echo "result {key}_{what} $&{key}_{what}"\n' for what in measured)
            body += "destroy all\n"

    return f"""constraints, {case.name}, {CELL}
.include "{Path(header).resolve()}"
.include "{Path(netlist).resolve()}"

vvdd vdd 0 {vdd}
vclk clk 0 pwl({corners(first['clk'])})
vd d 0 pwl({corners(first['d'])})
vrb rb 0 pwl({corners(first['rb'])})
xdut q clk d rb vdd 0 {CELL}
cq q 0 {LOAD}p

.control
set num_threads=1
{body}quit
.endc
.end
"""


def names(case, labels):
    measured = ["start", "s1", "q", "peak" if case.name == "removal" else "delay"]
    return [f"{label}_{name}_{what}" for label in labels for name in runs(case, 0) for what in measured]


def right(level, expected, vdd):
    return abs(level - expected * vdd) <= RAIL * vdd


def judge(case, found, label, vdd):
    """(miss, what was seen) of one point from the results of its runs."""
    def get(name, what):
        return found[f"{label}_{name}_{what}"]

    for name in runs(case, 0):
        if not right(get(name, "start"), case.start, vdd):
            level = get(name, "start")
            raise BenchError(f"{case.name} {label} {name}: s1 is {level:.3f} V before E1, not {case.start}")

    def taken(name):
        return right(get(name, "s1"), case.expected, vdd) and right(get(name, "q"), case.expected, vdd)

    captured = taken("value")
    seen = f"at the value s1 {get('value', 's1'):.3f} V, Q {get('value', 'q'):.3f} V"
    seen += f"; 30 % short s1 {get('short', 's1'):.3f} V"
    disturbed = not right(get("short", "s1"), case.expected, vdd)
    if case.name == "removal":
        disturbed |= get("short", "peak") > RAIL * vdd
        seen += f", peaking at {get('short', 'peak'):.3f} V"
    else:
        far = get("far", "delay")
        if captured and not taken("far"):
            raise BenchError(f"{case.name} {label}: the run 1 ns further from CLK misses what the run at the value takes")
        if not disturbed:
            disturbed = get("short", "delay") > (1 + PUSH_OUT) * far
            seen += f", CLK to s1 {get('short', 'delay') * 1e12:.1f} ps against {far * 1e12:.1f} ps 1 ns further"
    miss = not captured or not disturbed
    verdict = "miss" if miss else "met"
    reason = "" if not miss else " (not right at the value)" if not captured else " (not disturbed 30 % short)"
    return miss, f"{verdict}{reason}: {seen}"


def outcome(case, text, picked, vdd):
    """{label: (miss, line)} of a deck's log, picked holding the value (ns) of each point."""
    found = results(text, names(case, picked))
    verdicts = {}
    for label, value in picked.items():
        miss, seen = judge(case, found, label, vdd)
        slew = SLEWS[POINTS[label][0]]
        verdicts[label] = miss, f"{case.name} at {slew} ns, value {value:.4f} ns: {seen}"
    return verdicts


def measure(liberty, header, netlist, vdd, folder, select=None):
    """(points, misses, lines) of a cell's constraint tables; select picks (case name, label) pairs."""
    folder = Path(folder)
    if "s1" not in nets(Path(netlist).read_text(), CELL):
        raise BenchError(f"{CELL} has no net s1 to probe")
    found = tables(liberty)

    decks = {}
    for case in CASES:
        picked = values(found, case, select)
        if picked:
            points = {label: (SLEWS[POINTS[label][0]], SLEWS[POINTS[label][1]], runs(case, value))
                      for label, value in picked.items()}
            decks[case] = picked, deck(case, points, vdd, header, netlist)

    def run(case):
        picked, text = decks[case]
        place = folder / case.name
        try:
            return outcome(case, simulate(text, place), picked, vdd)
        except BenchError as error:
            raise BenchError(f"{place}: {error}") from None

    with ThreadPoolExecutor(min(WORKERS, len(decks))) as pool:
        verdicts = [verdict for found in pool.map(run, decks) for verdict in found.values()]
    return len(verdicts), sum(miss for miss, _ in verdicts), [line for _, line in verdicts]


def main():
    try:
        needed = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in needed if name not in os.environ]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
        liberty = ROOT / "lib" / f"kiln_sync_{os.environ['SIGNOFF_CORNER']}.lib"
        began = time.monotonic()
        points, misses, lines = measure(liberty, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                        float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_DIR"])
    except (BenchError, OSError, ValueError) as error:
        print(f"constraints: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line, file=sys.stderr)
    print(f"{PREFIX}_points = {points}")
    print(f"{PREFIX}_misses = {misses}")
    print(f"constraints: {time.monotonic() - began:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
