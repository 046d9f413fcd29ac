import os
from dataclasses import dataclass, field
from pathlib import Path

from kiln_sync.characterise import profiles

SLEWS = (0.0186, 0.174, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.039, 0.108, 0.18, 0.3)
CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)
SEARCH_LOAD = 0.001

# the kit's Liberty gives slews from 20 to 80 %, so an input of slew s is a straight ramp of s / 0.6 from 0 to 100 %
SHARE = 0.6

# ns before the first ramp, after the operating point
LEAD = 0.1

# settling after a ramp, ns: an edge of Q takes longer with the load, an edge that moves no output only waits for
# inner nodes. Every window checks its levels at its end, so one too short is an error, never a value.
SETTLE = 0.4
SETTLE_PER_PF = 10.0
QUIET = 0.4
SLOWER = {"tt": 1.0, "ss": 1.7, "ff": 0.8}

# With these device models ngspice takes its longest step straight through an edge unless the truncation error
# is held tightly, so every run has gear integration with a small trtol and a long largest step, which gives edge
# times within 1 ps of a run at a 0.5 ps step.
OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.3"
LONGEST_STEP = 0.2

# A search only has to place s1 against a threshold, which ngspice's own integration with a 20 ps largest step
# does within 2 ps of the settings above, at half the cost.
SEARCH_OPTIONS = "reltol=1e-3"
SEARCH_STEP = 0.02

# ngspice drops an alter line longer than about 4,000 characters without a word
ALTER_LIMIT = 3000

# searches: trials of one point after its first, and the bracket that ends it (ns)
STEPS = 14
CLOSE = 0.002
FLAT = 1.5

# A point starts from its neighbours' limits and steps towards its own by the margin over the slope that the point
# before it closed on, OVER past the root; a step that stays on its side is at least doubled. Where the margin is
# too far from zero to tell the distance (a passing margin over half that of the reference run, a failing one
# beyond the straight part), the first step is REACH ns for a prediction from three neighbours, from two along an
# axis and from one, four times that for removal, whose margin only tells the side and whose predictions lie a
# few ps further out. The margin's slope near a limit runs from about 20 mV a ps (setup of a rising D) to 170 mV a
# ps (falling D), V/ns.
SLOPE = 20.0
OVER = 0.0005
REACH = (0.002, 0.006, 0.016)
REMOVAL_REACH = 4

# neighbours along one axis: a table's first step in pin slew moves setup and recovery later by about this share
# of the extra ramp, and hold and removal earlier; a first step in CLK slew moves them the other way by about as
# much. Further steps extrapolate the last one at half its slope, since the tables flatten.
PIN_SHARE = 0.18
CLOCK_SHARE = -0.16
DAMPING = 0.5

# a passing end whose margin is this small (V) lies within a small part of a ps of the limit, since s1 crosses
# half the supply at tens of mV a ps, and ends the search as a bracket of CLOSE does
ROOT = 0.002
LINEAR = 0.25

# ns that D is given to settle into the first master before the edge that captures it, at the typical corner
SETUP = 0.5

# ns that CLK is high under the clear in a clocked start, one high phase of the read-out block's 80 MHz clock
UNDER_CLEAR = 6.25

# push-out that sets setup, hold, recovery and pulse widths, and the rise of s1 that sets removal
PUSH_OUT = 1.10
DISTURBANCE = 0.10

# A capture limit lies where the first master decides, so an edge there lands on either side in decks with other
# steps, and the searches' own integration places it up to 2 ps off the grid's settings. Setup, hold, recovery
# and removal tables give each limit this much further on the safe side (ns).
GUARD = 0.002

SOURCE = {"CLK": "vclk", "D": "vd", "RESET_B": "vrb"}
NODE = {"Q": "q", "CLK": "clk", "D": "d", "RESET_B": "rb", "VDD": "vdd", "VSS": "0"}
PROBE = {"s1": "xdut.s1", "s2": "xdut.s2", "Q": "q"}

SECTIONS = {
    "cornerMOSlv.lib": "mos_{}",
    "cornerMOShv.lib": "mos_{}",
    "cornerRES.lib": "res_typ",
    "cornerCAP.lib": "cap_typ",
    "cornerDIO.lib": "dio_{}",
}


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def slower(self):
        return SLOWER[self.process]


def ramp(slew):
    return slew / SHARE


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def header(corner):
    models = kit_root() / "libs.tech/ngspice/models"
    lines = [f"* {corner.name}"]
    lines += [f".lib {models / name} {section.format(corner.process)}" for name, section in SECTIONS.items()]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted((kit_root() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]) + "\n"


def _pwl(points):
    return " ".join(f"{time:.6f}n {level:g}" for time, level in points)


def instance(profile, name, suffix=""):
    """The cell's instance line, its ports on the deck's nodes, the supplies' with a suffix of their own."""
    nodes = [NODE[port] + (suffix if port != "VSS" else "") for port in profile.ports]
    return f"{name} {' '.join(nodes)} {profile.name}"


def _deck(title, profile, corner, header_path, netlist, load, sources, initial, control, options=OPTIONS):
    lines = [title, f'.include "{Path(header_path).resolve()}"', f'.include "{Path(netlist).resolve()}"', "",
             f"vvdd vdd 0 {corner.vdd:g}"]
    lines += [f"{SOURCE[pin]} {NODE[pin]} 0 pwl({_pwl(points)})" for pin, points in sources.items()]
    lines += [instance(profile, "xdut"), f"cq q 0 {load:g}p", f".options {options}"]
    lines += [f".ic v(xdut.{node})={level * corner.vdd:g}" for node, level in initial.items()]
    lines += ["", ".control", "set num_threads=1", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _alter(pin, text):
    line = f"alter @{SOURCE[pin]}[pwl] = [ {text} ]"
    if len(line) > ALTER_LIMIT:
        raise DeckError(f"an alter line of {len(line)} characters, which ngspice would drop")
    return line


def _echo(names):
    return [f'echo "result {name} $&{name}"' for name in names]


# grid runs


@dataclass
class Event:
    pin: str
    level: int
    time: float
    start: float
    end: float
    before: dict = field(default_factory=dict)
    after: dict = field(default_factory=dict)

    @property
    def moves(self):
        return self.before["Q"] != self.after["Q"]


def settle(corner, load):
    return (SETTLE + SETTLE_PER_PF * load) * corner.slower


def sequence(profile, steps, corner, slew, load):
    """The events of a run, each in a window of its own, the PWL points of each pin (levels 0 and 1) and the end."""
    r = ramp(slew)
    state = dict(profile.levels, **profile.start)
    points = {pin: [(0.0, level)] for pin, level in profile.levels.items()}
    events, start = [], LEAD
    for pin, level in steps:
        if state[pin] == level:
            raise DeckError(f"step {pin} to {level} moves nothing")
        before, state = state, profile.logic(state, pin, level)
        slot = r + (settle(corner, load) if before["Q"] != state["Q"] else QUIET * corner.slower)
        events.append(Event(pin, level, start + r / 2, start, start + slot, before, state))
        points[pin] += [(start, 1 - level), (start + r, level)]
        start += slot
    for pin in points:
        points[pin].append((start + 0.1, state[pin]))
    return events, points, start


def reading(event):
    """Where a window's settled levels are read, just short of its end."""
    return event.end - 0.01 * (event.end - event.start)


def _event_measures(tag, events, vdd):
    lines, names = [], []
    for k, event in enumerate(events):
        name = f"{tag}e{k}"
        lines += [
            f"meas tran {name}_charge integ i(vvdd) from={event.start:.6f}n to={event.end:.6f}n",
            f"meas tran {name}_input integ i({SOURCE[event.pin]}) from={event.start:.6f}n to={event.end:.6f}n",
            f"meas tran {name}_q find v(q) at={reading(event):.6f}n",
            f"meas tran {name}_s1 find v(xdut.s1) at={reading(event):.6f}n",
        ]
        names += [f"{name}_{what}" for what in ("charge", "input", "q", "s1")]
        if event.moves:
            edge = "rise" if event.after["Q"] else "fall"
            for what, share in (("low", 0.2), ("half", 0.5), ("high", 0.8)):
                lines.append(f"meas tran {name}_{what} when v(q)={share * vdd:g} {edge}=1 td={event.start:.6f}n")
                names.append(f"{name}_{what}")
    return lines, names


def _grid_run(profile, j, corner, slew):
    """The run of load j at one slew: its events, its sources (V) and the control lines from its transient on."""
    events, points, stop = sequence(profile, profile.full_run if j == 0 else profile.short_run, corner, slew, LOADS[j])
    sources = {pin: [(time, level * corner.vdd) for time, level in points[pin]] for pin in profile.inputs}
    measures, names = _event_measures(f"g{j}", events, corner.vdd)
    control = [f"tran 1p {stop + 0.05:.6f}n 0 {LONGEST_STEP:g}n", *measures, *_echo(names), "destroy all"]
    return events, sources, control


def grid_deck(cell, corner, header_path, netlist, slew):
    """One slew row of the delay grid, a run a load, in one ngspice process; returns the deck and each run's events."""
    profile = profiles.of(cell)
    control, plan = [], {}
    for j, load in enumerate(LOADS):
        events, sources, lines = _grid_run(profile, j, corner, slew)
        plan[f"g{j}"] = (load, events)
        if j == 0:
            first = sources
        else:
            control.append(f"alter @cq[capacitance] = {load * 1e-12:g}")
            control += [_alter(pin, _pwl(sources[pin])) for pin in profile.inputs]
        control += lines
    title = f"grid, slew {slew:g} ns, {cell}"
    return _deck(title, profile, corner, header_path, netlist, LOADS[0], first, profile.grid_ic, control), plan


def point_deck(cell, corner, header_path, netlist, slew, j):
    """The grid's run of load j at one slew again, alone in one ngspice process, with the same events."""
    profile = profiles.of(cell)
    events, sources, control = _grid_run(profile, j, corner, slew)
    title = f"grid point, slew {slew:g} ns, load {LOADS[j]:g} pF, {cell}"
    deck = _deck(title, profile, corner, header_path, netlist, LOADS[j], sources, profile.grid_ic, control)
    return deck, {f"g{j}": (LOADS[j], events)}


# searches


# setup and recovery move their pin before CLK by x, hold and removal after it; pulses are x wide
BEFORE = ("setup", "recovery")
LOADED = ("setup", "hold")
TOP = 0.0001
AFTER = ("hold", "removal")
PULSES = ("high", "low", "reset")


def window(kind, ramps):
    """(failing x, passing x) in ns for the ramps of the pin and of CLK. A pulse reaches both rails, so its
    narrowest is one full ramp, with a top of TOP ns that keeps the source's corners in time order."""
    both = sum(ramps)
    if kind in BEFORE:
        return -0.2 - 0.25 * both, 0.6 + 0.3 * both
    if kind in AFTER:
        return -0.6 - 0.3 * both, 0.4 + 0.1 * both
    return ramps[0] + TOP, ramps[0] + 0.6


@dataclass
class Layout:
    """Times of one search point in ns: the edge that the outputs follow, the read and the end of the run, the
    sources as (a, b, level) points at a + b * x, and the levels that must hold, as (label, time, levels). A pulse
    narrower than its ramps has its top cut to a peak."""
    search: profiles.Search
    reference: float
    read: float
    stop: float
    sources: dict
    pulse: str = ""
    ramp: float = 0.0
    checks: list = field(default_factory=list)

    @property
    def floor(self):
        """The narrowest width of a pulse, one full ramp; None for a constraint."""
        return window(self.search.kind, (self.ramp, self.ramp))[0] if self.search.kind in PULSES else None


def _edge(at, level, r, moved=0.0):
    return [(at - r / 2, moved, 1 - level), (at + r / 2, moved, level)]


def layout(search, corner, pin_slew, clock_slew, history=None):
    """The plan of one point from one of the search's starts, the first unless history names another."""
    history = search.starts[0] if history is None else history
    if history not in search.starts:
        raise DeckError(f"{search.name} has no start {history!r}")
    r_pin, r_clock = ramp(pin_slew), ramp(clock_slew)
    fail, wide = window(search.kind, (r_pin, r_clock))
    rest = QUIET * corner.slower + settle(corner, SEARCH_LOAD)
    start, moved = dict(search.start), 1 - search.start[search.pin]
    pulse, width, checks = "", 0.0, []
    # Setup and hold start from a reset and a CLK cycle that loads s1 from D, with no .ic. The master's feedback
    # stack holds a floating node that .ic leaves at a level that a clocked cycle does not undo, which moved a
    # falling D's setup at 2.5074 ns on both pins by 10 ps against a start from a reset. The reset, the loading
    # cycle and D's turn before the edge have the fastest ramps, whatever the point's slews.
    loaded = search.kind in LOADED
    quick = ramp(SLEWS[0])
    early = LEAD + quick / 2
    after = early + quick / 2 + QUIET * corner.slower + quick if loaded else LEAD

    # a clocked start holds CLK high under the clear, then low for a quiet spell before the window
    clocked = history == "clocked"
    if clocked:
        if start.get("CLK") or start.get(search.pin, 1) or search.kind in LOADED + PULSES:
            raise DeckError(f"{search.name}: a clocked start needs CLK low and the clear held by the searched pin")
        fall = early + UNDER_CLEAR
        after = fall + quick / 2 + QUIET * corner.slower
    if search.kind in BEFORE:
        reference = after + max(r_clock / 2, wide + r_pin / 2)
        read = max(reference + r_clock / 2, reference - fail + r_pin / 2) + rest
        sources = {"CLK": _edge(reference, 1, r_clock), search.pin: _edge(reference, moved, r_pin, -1.0)}
    elif search.kind in AFTER:
        reference = after + max(r_clock / 2, r_pin / 2 - fail)
        read = max(reference + r_clock / 2, reference + wide + r_pin / 2) + rest
        sources = {"CLK": _edge(reference, 1, r_clock), search.pin: _edge(reference, moved, r_pin, 1.0)}
        if loaded:
            # D first holds s1's level for the loading cycle, then takes the level that the edge captures
            turn = after + quick / 2
            reference = max(turn + quick / 2 + r_pin / 2 - fail + 0.01, turn + quick / 2 + SETUP * corner.slower + r_clock / 2)
            read = max(reference + r_clock / 2, reference + wide + r_pin / 2) + rest
            start[search.pin] = 1 - start[search.pin]
            sources = {"CLK": _edge(reference, 1, r_clock),
                       search.pin: _edge(turn, 1 - start[search.pin], quick) + _edge(reference, moved, r_pin, 1.0)}
    elif search.kind == "high":
        reference = LEAD + r_clock / 2
        read = reference + wide + r_clock / 2 + rest
        sources = {"CLK": _edge(reference, 1, r_clock) + _edge(reference, 0, r_clock, 1.0)}
        pulse, width = "CLK", r_clock
    elif search.kind == "low":
        reference = LEAD + wide + r_clock
        read = reference + r_clock / 2 + rest
        sources = {"CLK": _edge(reference, 0, r_clock, -1.0) + _edge(reference, 1, r_clock)}
        pulse, width = "CLK", r_clock
    else:
        # the pulse, then a CLK rise for each set of levels in between, checked just before CLK moves towards it:
        # with CLK low the first rise alone, otherwise a fall and a rise
        reference = LEAD + r_pin / 2
        after = reference + wide + r_pin + rest
        sources = {search.pin: _edge(reference, 0, r_pin) + _edge(reference, 1, r_pin, 1.0), "CLK": []}
        at = after
        for k, levels in enumerate(search.between):
            checks.append(("mid" if k == 0 else f"mid{k}", at - r_clock / 2 - 0.02, levels))
            if k or start["CLK"]:
                sources["CLK"] += _edge(at, 0, r_clock)
                at = at + r_clock + rest
            sources["CLK"] += _edge(at, 1, r_clock)
            last, at = at, at + r_clock + rest
        read = after + 2 * len(search.between) * (r_clock + rest) if start["CLK"] else last + r_clock / 2 + rest
        pulse, width = search.pin, r_pin
    if loaded:
        fall = early + quick / 2 + QUIET * corner.slower + quick / 2
        sources["CLK"] = _edge(early, 1, quick) + _edge(fall, 0, quick) + sources["CLK"]
        start["RESET_B"] = 0
        sources["RESET_B"] = _edge(LEAD / 2, 1, quick)
    if clocked:
        sources["CLK"] = _edge(early, 1, quick) + _edge(fall, 0, quick) + sources["CLK"]
    stop = read + 0.05
    for pin in start:
        points = [(0.0, 0.0, start[pin])] + sources.get(pin, [])
        sources[pin] = points + [(stop + 0.1, 0.0, points[-1][2])]
    return Layout(search, reference, read, stop, sources, pulse, width, checks + [("end", read, search.ends)])


def _times(name, points):
    """let lines that place each point, and the PWL text that names them."""
    lets, words = [], []
    for k, (a, b, level) in enumerate(points):
        if b:
            lets.append(f"let {name}{k} = ({a:.6f} + {b:g} * x) * 1e-9")
            words.append(f"$&{name}{k} {level:g}")
        else:
            words.append(f"{a:.6f}n {level:g}")
    return lets, words


def _trial(search, corner, plan, tag, reference_run):
    """Control lines of one run at x: sources, the transient and the margin g (V, positive when the cell works)."""
    vdd, half = corner.vdd, corner.vdd / 2
    lines = []
    for pin in search.start:
        points = [(a, b, level * vdd) for a, b, level in plan.sources[pin]]
        lets, words = _times(f"t{NODE[pin]}", points)
        lines += lets
        lines.append(_alter(pin, " ".join(words)))
    if not reference_run:
        lines += [f"let tp{probe} = {plan.reference:.6f}e-9 + {PUSH_OUT:g} * dref{probe}" for probe, _ in search.probes]
    lines.append(f"tran 1p {plan.stop:.6f}n 0 {SEARCH_STEP:g}n")

    # the margin is the push-out term; an output that ends wrong makes it a flat failure, which the search bisects
    terms = []
    for probe, level in search.probes:
        node = PROBE[probe]
        if reference_run:
            direction = "rise" if level else "fall"
            lines.append(f"meas tran cross{probe} when v({node})={half:g} {direction}=1 td={plan.reference - plan.ramp:.6f}n")
            lines.append(f"let dref{probe} = cross{probe} - {plan.reference:.6f}e-9")
            lines.append(f'echo "result {tag}_dref_{probe} $&dref{probe}"')
            lines.append(f"let tp{probe} = {plan.reference:.6f}e-9 + {PUSH_OUT:g} * dref{probe}")
        lines.append(f"meas tran late{probe} find v({node}) at=$&tp{probe}")
        terms.append(f"late{probe} - {half:g}" if level else f"{half:g} - late{probe}")
    if search.kind == "removal":
        lines.append(f"meas tran peak max v(xdut.s1) from={plan.reference - plan.ramp:.6f}n to={plan.read:.6f}n")
        terms.append(f"{DISTURBANCE * vdd:g} - peak")
    # a pulse on RESET_B must leave both stages cleared before CLK moves again, and right after each CLK rise
    right = []
    for when, at, levels in plan.checks:
        for probe, level in levels.items():
            lines.append(f"meas tran {when}{probe} find v({PROBE[probe]}) at={at:.6f}n")
            right.append(f"({when}{probe} > {(1 - DISTURBANCE) * vdd:g})" if level else f"({when}{probe} < {DISTURBANCE * vdd:g})")
    lines.append(f"let margin = {terms[0]}")
    for term in terms[1:]:
        lines += [f"if {term} < margin", f"  let margin = {term}", "end"]
    lines += [f"if ({' & '.join(right)}) = 0", f"  let margin = {-FLAT * half:g}", "end"]
    if search.reread:
        lines.append("if margin > 0")
        lines += [f"  let const.{_seen(when, probe)} = {when}{probe} / {vdd:g}" for when, _, levels in plan.checks
                  for probe in levels]
        lines.append("end")
    lines += ["let const.g = margin", "destroy all"]
    return lines


def _seen(when, probe):
    """The vector that keeps a level of the last passing run, as a share of VDD."""
    return f"seen{when}{probe}"


def grid_points(search, slews=None):
    """(row, column, pin slew, CLK slew) of each point in search order: the diagonal for a pulse width, else the
    table row by row, index_1 the pin's slew and index_2 CLK's, and then the centre of its first cell, where STA
    reads the table between its points at the slews of a routed block (row and column one past the table's)."""
    slews = CONSTRAINT_SLEWS if slews is None else slews
    if search.kind in PULSES:
        return [(k, k, slew, slew) for k, slew in enumerate(slews)]
    points = [(i, j, pin, clock) for i, pin in enumerate(slews) for j, clock in enumerate(slews)]
    if len(slews) > 1:
        centre = (slews[0] + slews[1]) / 2
        points.append((len(slews), len(slews), centre, centre))
    return points


def predict(search, slews, row, column):
    """The expression of a point's first x from the limits r<row>_<column> already found, and the first step
    out from it (ns); None for a point that searches its whole window."""
    if search.kind in PULSES or (row, column) == (0, 0):
        return None
    if row == len(slews):
        return "(r0_0 + r0_1 + r1_0 + r1_1) / 4", REACH[0]
    if row and column:
        return f"r{row - 1}_{column} + r{row}_{column - 1} - r{row - 1}_{column - 1}", REACH[0]
    sign = 1 if search.kind in BEFORE else -1
    along, index = (column, lambda k: f"r0_{k}") if row == 0 else (row, lambda k: f"r{k}_0")
    step = ramp(slews[along]) - ramp(slews[along - 1])
    if along == 1:
        share = PIN_SHARE if row else CLOCK_SHARE
        return f"{index(0)} + {sign * share * step:.6f}", REACH[2]
    scale = DAMPING * step / (ramp(slews[along - 1]) - ramp(slews[along - 2]))
    return f"{index(along - 1)} + {scale:.6f} * ({index(along - 1)} - {index(along - 2)})", REACH[1]


def _judged(search, corner, plan, tag):
    """A trial at x, then x taken as the passing or the failing end."""
    return _trial(search, corner, plan, tag, False) + [
        "let steps = steps + 1", 'echo "step $&steps $&x $&g"',
        "if g > 0", "  let xpass = x", "  let gpass = g", "  let havepass = 1",
        "else", "  let xfail = x", "  let gfail = g", "  let havefail = 1", "end"]


def _close(search, corner, plan, tag, reach_step):
    """Control lines that step out from the trials so far to a passing and a failing x, then close the bracket to
    CLOSE ns by false position (Illinois, on weights wpass and wfail) where both ends lie on the straight part of
    the margin, and by halving otherwise."""
    pulse = search.kind in PULSES
    reach = LINEAR * corner.vdd

    # steps out to a bracket
    control = ["let h = 0", f"while ((havepass = 0) | (havefail = 0)) & (steps < {STEPS}) & (floor = 0)"]
    body = [f"let move = {reach_step:g}"]
    if search.kind != "removal":
        body += ["if havepass",
                 "  if gpass < gwide / 2", f"    let move = gpass / slope + {OVER:g}", "  end",
                 "else",
                 f"  if gfail > {-reach:g}", f"    let move = -gfail / slope + {OVER:g}", "  end",
                 "end"]
    body += ["if move < h", "  let move = h", "end", "let h = 2 * move",
             "if havepass", "  let x = xpass - move", "  if x < xlow", "    let x = xlow", "  end",
             "else", "  let x = xfail + move", "  if x > xhigh", "    let x = xhigh", "  end", "end"]
    body += _judged(search, corner, plan, tag)
    body += ["if (havefail = 0) & (x <= xlow)"]
    body += ["  let floor = 1"] if pulse else ["  let steps = steps + 100"]
    body += ["end", "if (havepass = 0) & (x >= xhigh)", "  let steps = steps + 100", "end"]
    control += ["  " + line for line in body] + ["end"]

    # false position
    control += ["let side = 0", "let wpass = gpass", "let wfail = gfail"]
    control.append(f"while (steps < {STEPS}) & (xpass - xfail > {CLOSE:g}) & (gpass > {ROOT:g}) & havepass & "
                   "havefail & (floor = 0)")
    body = [f"if (gfail > {-reach:g}) & (gpass < {reach:g})",
            "  let x = (xfail * wpass - xpass * wfail) / (wpass - wfail)",
            "else", "  let x = (xpass + xfail) / 2", "end"]
    body += _trial(search, corner, plan, tag, False)
    body += ["if g > 0", "  let xpass = x", "  let gpass = g", "  let wpass = g", "  if side > 0", "    let wfail = wfail / 2",
             "  end", "  let side = 1", "else", "  let xfail = x", "  let gfail = g", "  let wfail = g", "  if side < 0",
             "    let wpass = wpass / 2", "  end", "  let side = -1", "end", "let steps = steps + 1",
             'echo "step $&steps $&x $&g"']
    return control + ["  " + line for line in body] + ["end"]


def search_deck(search, cell, corner, header_path, netlist, slews=None, later=0.0):
    """Every point of one search inside one ngspice process. A point starts where its neighbours' limits put it,
    steps out from there until it holds a passing and a failing x, then closes to CLOSE ns by false position
    (Illinois). The first point of a table, and the first of a pulse row, bracket their whole window instead.
    A reference run far on the safe side gives the delays that the margin pushes out; CLK's slew alone sets
    them, so the first row's runs serve the rows below, and the centre of the first cell runs its own. A pulse
    that works at one full ramp is that wide. Each further start of the search is tried at the passing end, and
    where it fails there the point searches on from that end with it, so that the point holds from every start.
    later moves the stop of every transient (ns)."""
    slews = CONSTRAINT_SLEWS if slews is None else slews
    points = grid_points(search, slews)
    probes = [probe for probe, _ in search.probes]
    pulse = search.kind in PULSES
    names = ["g", "x", "xpass", "xfail", "gpass", "gfail", "gwide", "havepass", "havefail", "floor", "steps", "h",
             "side", "wpass", "wfail", "xlow", "xhigh", "slope", "move", *(f"dref{probe}" for probe in probes)]
    names += ["set"] if len(search.starts) > 1 else []
    names += [f"keep{probe}_{slot}" for probe in probes for slot in range(len(slews) + 1)]
    names += [f"top_{slot}" for slot in range(len(slews) + 1)]
    names += [f"r{row}_{column}" for row, column, _, _ in points]
    seen = []
    if search.reread:
        checks = layout(search, corner, points[0][2], points[0][3]).checks
        seen = [(when, probe) for when, _, levels in checks for probe in levels]
        names += [_seen(when, probe) for when, probe in seen]
    control, plans = ["setplot const", *(f"let {name} = 0" for name in names)], {}
    control.append(f"let slope = {SLOPE / corner.slower:g}")
    for row, column, pin_slew, clock_slew in points:
        tag = f"{search.name}{len(plans)}"
        histories = [layout(search, corner, pin_slew, clock_slew, history) for history in search.starts]
        for plan in histories:
            plan.stop += later
        plan = plans[tag] = histories[0]
        low, high = window(search.kind, (ramp(pin_slew), ramp(clock_slew)))
        guess, reach_step = predict(search, slews, row, column) or (None, REACH[2])
        if search.kind == "removal":
            reach_step *= REMOVAL_REACH
        slot = column
        control += [f"let xlow = {low:.6f}", f"let xhigh = {high:.6f}", "let steps = 0", "let floor = 0",
                    "let havepass = 0", "let havefail = 0", "let xpass = xhigh", "let gpass = -1", "let xfail = xlow",
                    "let gfail = 1"] + (["let set = 0"] if len(histories) > 1 else [])
        control += [f"let {_seen(when, probe)} = -1" for when, probe in seen]

        # reference delays, from a run at the passing end of the window from the first start; the release lies
        # so far from CLK there that every start gives the same delays
        if guess is None or (probes and (row in (0, len(slews)) or pulse)):
            control += ["let x = xhigh"] + _trial(search, corner, plan, tag, bool(probes))
            control += ["let gwide = g", f'echo "result {tag}_wide $&gwide"', f"let top_{slot} = gwide"]
            control += [f"let keep{probe}_{slot} = dref{probe}" for probe in probes]
        else:
            control += [f"let gwide = top_{slot}"] + [f"let dref{probe} = keep{probe}_{slot}" for probe in probes]

        # first trial: a pulse's full ramp, the window's failing end or the neighbours' prediction
        if pulse:
            control += ["let x = xlow"] + _judged(search, corner, plan, tag) + ["if havepass", "  let floor = 1", "end"]
            if guess is None:
                control += ["if floor = 0", "  let xpass = xhigh", "  let gpass = gwide", "  let havepass = gwide gt 0",
                            "end"]
        elif guess is None:
            control += ["let xpass = xhigh", "let gpass = gwide", "let havepass = gwide gt 0", "let x = xlow"]
            control += _judged(search, corner, plan, tag)
        else:
            control += [f"let x = {guess}", "if x < xlow", "  let x = xlow", "end", "if x > xhigh", "  let x = xhigh",
                        "end"] + _judged(search, corner, plan, tag)
        control += _close(search, corner, plan, tag, reach_step)

        # every further start at the passing end; one that fails there becomes the failing end, and the point
        # searches on with it, its trials counted afresh
        for index, other in enumerate(histories[1:], 1):
            control += ["let x = xpass"] + _trial(search, corner, other, tag, False)
            control += [f'echo "result {tag}_start{index} $&g"', "if g <= 0"]
            fallback = ["let xfail = x", "let gfail = g", "let havefail = 1", "let havepass = 0", "let xpass = xhigh",
                        "let gpass = -1", "let steps = 0", f"let set = {index}"]
            fallback += _close(search, corner, other, tag, REACH[0])
            control += ["  " + line for line in fallback] + ["end"]
        control.append(f"let r{row}_{column} = xpass")

        # the slope that the next point steps by
        reach = LINEAR * corner.vdd
        control += [f"if (gfail > {-reach:g}) & (gpass < {reach:g}) & (xpass > xfail) & havepass & havefail",
                    "  let slope = (gpass - gfail) / (xpass - xfail)", "end"]
        outputs = [("pass", "xpass"), ("fail", "xfail"), ("steps", "steps"), ("margin", "gpass"), ("failing", "gfail"),
                   ("floor", "floor")] + ([("set", "set")] if len(histories) > 1 else [])
        control += [f'echo "result {tag}_{name} $&{vector}"' for name, vector in outputs]
        control += [f'echo "result {tag}_seen_{when}_{probe} $&{_seen(when, probe)}"' for when, probe in seen]
    initial = {} if search.kind in LOADED else dict(search.initial)
    first = {pin: [(a, level * corner.vdd) for a, b, level in plans[f"{search.name}0"].sources[pin] if not b]
             for pin in search.start}
    title = f"{search.name} search, {cell}"
    profile = profiles.of(cell)
    return _deck(title, profile, corner, header_path, netlist, SEARCH_LOAD, first, initial, control,
                 SEARCH_OPTIONS), plans


# leakage


def leakage_deck(cell, corner, header_path, netlist):
    """One operating point of a copy of the cell in each state, each with supplies of its own."""
    profile = profiles.of(cell)
    vdd = corner.vdd
    lines = [f"leakage, {cell}", f'.include "{Path(header_path).resolve()}"', f'.include "{Path(netlist).resolve()}"', ""]
    control = []
    for k, state in enumerate(profile.states()):
        lines += [f"vvdd{k} vdd{k} 0 {vdd:g}"]
        lines += [f"v{NODE[pin]}{k} {NODE[pin]}{k} 0 {state[pin] * vdd:g}" for pin in profile.inputs]
        lines += [instance(profile, f"x{k}", str(k)), f"cq{k} q{k} 0 {SEARCH_LOAD:g}p"]
        lines += [f".nodeset v(x{k}.{node})={level * vdd:g}" for node, level in profile.held_nodes(state).items()]
        control += [f"let leak{k} = -{vdd:g} * i(vvdd{k})", f"let q{k} = v(q{k})", f"let s{k} = v(x{k}.s1)"]
        control += _echo([f"leak{k}", f"q{k}", f"s{k}"])
    lines += [f".options {OPTIONS}", "", ".control", "set num_threads=1", "op", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
