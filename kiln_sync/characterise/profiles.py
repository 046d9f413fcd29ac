import itertools
from dataclasses import dataclass

from kiln_sync import family, functions


@dataclass(frozen=True)
class Search:
    """A capture search: the pin that moves, where the run starts, and what must follow the reference edge. A clear
    pulse is followed by one CLK rise for each entry of between, the levels that must hold just before that rise.
    Where reread is set, the levels of the passing end are echoed and checked again when the results are read.
    starts names the histories that a point must hold from, "idle" with CLK never high before the window and
    "clocked" with CLK high once under the clear: the first is searched, each other is tried at its passing end
    and searched on from there where it fails."""
    name: str
    kind: str
    pin: str
    start: dict
    initial: dict
    probes: tuple
    ends: dict
    between: tuple = ()
    reread: bool = False
    starts: tuple = ("idle",)


# .ic levels, and for setup and hold the levels that the reset and the loading cycle leave instead: slave 1 and
# slave 2 hold while CLK is low; with CLK high the masters hold and the slaves follow them
def held(s1, q, m1=None, m2=None):
    levels = {"t1": 1 - s1, "s1": s1, "t2": 1 - q, "s2": q}
    if m1 is not None:
        levels |= {"m1": m1, "m1b": 1 - m1, "m2": m2, "m2b": 1 - m2}
    return levels


# A CLK high phase under the clear leaves the first master's feedback node z1 low, and z1 shares that charge with m1
# at the next rise, which delays the master's decision. Recovery is later after such a phase and removal mostly
# earlier, so each is searched from the start that sets most of its table and tried from the other.
RECOVERY = ("clocked", "idle")
REMOVAL = ("idle", "clocked")


def _unique(states):
    found = []
    for levels in states:
        if levels not in found:
            found.append(levels)
    return tuple(found)


class Sync:
    """Two-stage synchroniser with an active-low clear (ks_sync2r_1)."""

    clear = "RESET_B"

    # every grid run starts with s1 = 1 and Q = 0, CLK low and RESET_B high
    levels = {"CLK": 0, "D": 0, "RESET_B": 1}
    start = {"s1": 1, "Q": 0}

    # slave 1 holds s1 and slave 2 holds Q while CLK is low; both masters follow their inputs
    grid_ic = {"t1": 0, "s1": 1, "t2": 1, "s2": 0}

    # at the lightest load: every side state of the short run, and a window of every input power state below and
    # edge with s1 low and with s1 high, wherever the state leaves Q still with either. No shorter run holds them all.
    full_run = (("CLK", 1), ("CLK", 0), ("D", 1), ("CLK", 1), ("CLK", 0), ("CLK", 1), ("RESET_B", 0),
                ("RESET_B", 1), ("RESET_B", 0), ("CLK", 0), ("RESET_B", 1), ("RESET_B", 0), ("RESET_B", 1),
                ("CLK", 1), ("RESET_B", 0), ("CLK", 0), ("RESET_B", 1), ("CLK", 1), ("D", 0), ("RESET_B", 0),
                ("RESET_B", 1), ("RESET_B", 0), ("CLK", 0), ("RESET_B", 1), ("RESET_B", 0), ("D", 1),
                ("RESET_B", 1), ("CLK", 1), ("D", 0), ("CLK", 0), ("RESET_B", 0), ("D", 1), ("RESET_B", 1),
                ("CLK", 1), ("CLK", 0), ("RESET_B", 0), ("RESET_B", 1), ("CLK", 1), ("CLK", 0), ("CLK", 1), ("D", 0),
                ("D", 1), ("D", 0), ("CLK", 0), ("D", 1), ("D", 0), ("CLK", 1), ("D", 1), ("CLK", 0), ("D", 0),
                ("CLK", 1), ("D", 1), ("D", 0), ("CLK", 0), ("CLK", 1), ("D", 1), ("CLK", 0), ("CLK", 1),
                ("CLK", 0), ("CLK", 1), ("CLK", 0), ("CLK", 1), ("CLK", 0), ("RESET_B", 0), ("CLK", 1),
                ("CLK", 0), ("D", 0), ("CLK", 1))

    # at the other loads: every side state, each edge of Q from CLK with D moving s1 and with D equal to s1, and
    # RESET_B to Q with CLK low and with CLK high, at most points the first with the slower transition and the
    # second with the slower delay. No shorter run holds them all.
    short_run = (("CLK", 1), ("CLK", 0), ("D", 1), ("CLK", 1), ("CLK", 0), ("CLK", 1), ("CLK", 0), ("RESET_B", 0),
                 ("RESET_B", 1), ("CLK", 1), ("CLK", 0), ("CLK", 1), ("RESET_B", 0), ("CLK", 0), ("RESET_B", 1),
                 ("CLK", 1), ("CLK", 0), ("D", 0), ("CLK", 1), ("CLK", 0), ("CLK", 1))

    # input power states, as the levels of the other pins before the edge, in the order of the kit's sg13g2_dfrbpq_1
    power_states = {
        "D": ({"CLK": 1}, {"CLK": 0, "RESET_B": 1}, {"CLK": 0, "RESET_B": 0}),
        "CLK": tuple({"D": data, "RESET_B": reset, "Q": q} for data, reset, q in
                     ((1, 1, 1), (1, 1, 0), (1, 0, 0), (0, 1, 1), (0, 1, 0), (0, 0, 0))),
        "RESET_B": tuple({"CLK": clock, "D": data, "Q": 0} for clock, data in ((1, 1), (1, 0), (0, 1), (0, 0))),
    }

    # output arcs: the related pin, timing type, sense and the edges of Q that it makes
    arcs = (("CLK", "rising_edge", "non_unate", ("rise", "fall")), ("RESET_B", "clear", "positive_unate", ("fall",)))

    searches = (
        Search("setup_rise", "setup", "D", {"CLK": 0, "D": 0, "RESET_B": 1}, held(0, 0), (("s1", 1),), {"s1": 1}),
        Search("setup_fall", "setup", "D", {"CLK": 0, "D": 1, "RESET_B": 1}, held(1, 0), (("s1", 0),), {"s1": 0}),
        Search("hold_rise", "hold", "D", {"CLK": 0, "D": 0, "RESET_B": 1}, held(1, 0), (("s1", 0),), {"s1": 0}),
        Search("hold_fall", "hold", "D", {"CLK": 0, "D": 1, "RESET_B": 1}, held(0, 0), (("s1", 1),), {"s1": 1}),
        Search("recovery", "recovery", "RESET_B", {"CLK": 0, "D": 1, "RESET_B": 0}, held(0, 0), (("s1", 1),),
               {"s1": 1}, starts=RECOVERY),
        Search("removal", "removal", "RESET_B", {"CLK": 0, "D": 1, "RESET_B": 0}, held(0, 0), (), {"s1": 0},
               starts=REMOVAL),
        Search("clock_high_0", "high", "CLK", {"CLK": 0, "D": 0, "RESET_B": 1}, held(1, 0), (("s1", 0), ("Q", 1)),
               {"s1": 0, "Q": 1}),
        Search("clock_high_1", "high", "CLK", {"CLK": 0, "D": 1, "RESET_B": 1}, held(0, 1), (("s1", 1), ("Q", 0)),
               {"s1": 1, "Q": 0}),
        Search("clock_low_0", "low", "CLK", {"CLK": 1, "D": 0, "RESET_B": 1}, held(1, 0, 1, 0),
               (("s1", 0), ("Q", 1)), {"s1": 0, "Q": 1}),
        Search("clock_low_1", "low", "CLK", {"CLK": 1, "D": 1, "RESET_B": 1}, held(0, 1, 0, 1),
               (("s1", 1), ("Q", 0)), {"s1": 1, "Q": 0}),
        Search("reset_clock_low", "reset", "RESET_B", {"CLK": 0, "D": 0, "RESET_B": 1}, held(1, 1),
               (("s1", 0), ("Q", 0)), {"s1": 0, "Q": 0}, ({"s1": 0, "Q": 0},)),
        Search("reset_clock_high", "reset", "RESET_B", {"CLK": 1, "D": 0, "RESET_B": 1}, held(1, 1, 1, 1),
               (("s1", 0), ("Q", 0)), {"s1": 0, "Q": 0}, ({"s1": 0, "Q": 0},)),
    )

    # constraint arcs: the constrained and related pin, the timing type and the searches of each table. A table of
    # one search is squared; the pulse rows take the largest of their searches, point by point.
    constraints = (
        ("D", "CLK", "setup_rising", {"rise": ("setup_rise",), "fall": ("setup_fall",)}),
        ("D", "CLK", "hold_rising", {"rise": ("hold_rise",), "fall": ("hold_fall",)}),
        ("RESET_B", "CLK", "recovery_rising", {"rise": ("recovery",)}),
        ("RESET_B", "CLK", "removal_rising", {"rise": ("removal",)}),
        ("CLK", "CLK", "min_pulse_width", {"rise": ("clock_high_0", "clock_high_1"),
                                           "fall": ("clock_low_0", "clock_low_1")}),
        ("RESET_B", "RESET_B", "min_pulse_width", {"fall": ("reset_clock_low", "reset_clock_high")}),
    )

    def __init__(self, cell):
        self.cell = cell
        self.function = functions.of(cell)
        self.inputs = self.function.inputs
        self.ports = self.function.circuit().ports
        self.roles = {"Q": "output", "CLK": "clock", "D": "data", self.clear: "clear"}

    @property
    def name(self):
        return self.cell.name

    def data(self, state):
        return state["D"]

    def logic(self, state, pin, level):
        """Pins and stages after one edge."""
        state = dict(state, **{pin: level})
        if not state[self.clear]:
            state.update(s1=0, Q=0)
        elif pin == "CLK" and level:
            state.update(Q=state["s1"], s1=self.data(state))
        return state

    def holds(self, s1, q):
        """Whether the stages can hold s1 and Q with the clear released."""
        return True

    def states(self):
        """Every state that the cell can hold, both stages cleared while the clear is low, in the order of the
        leakage run."""
        others = [pin for pin in self.inputs if pin != self.clear]
        found = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            pins = dict(zip(others, levels))
            cleared = {pin: pins.get(pin, 0) for pin in self.inputs} | {self.clear: 0}
            found.append(cleared | {"s1": 0, "Q": 0})
            for s1, q in itertools.product((0, 1), repeat=2):
                if self.holds(s1, q):
                    found.append(cleared | {self.clear: 1, "s1": s1, "Q": q})
        return found

    def when(self, levels):
        """A state as Liberty names it, such as !CLK&RESET_B."""
        return "&".join(("" if levels[pin] else "!") + pin for pin in (*self.inputs, "Q") if pin in levels)

    def key(self, state):
        return tuple(state[name] for name in (*self.inputs, "s1", "Q"))

    def side(self, event):
        """What else happens at an edge of Q: the pin, the edge of Q, the other pins before it, and whether s1
        moves."""
        others = tuple(event.before[pin] for pin in self.inputs if pin != self.clear)
        return (event.pin, event.after["Q"], *others, event.before["s1"] != event.after["s1"])

    def stage_levels(self, pin, level, levels):
        """The levels of s1 with which an edge of pin to level, from a state, leaves Q where it is."""
        found = set()
        for state in self.states():
            if state[pin] == level or any(state[name] != value for name, value in levels.items()):
                continue
            if self.logic(state, pin, level)["Q"] == state["Q"]:
                found.add(state["s1"])
        return sorted(found)

    def held_nodes(self, state):
        """Levels of the latch nodes in a state: with CLK low the masters follow their inputs, with CLK high they
        hold what the slaves show; the clear low forces each master's inverted node high."""
        s1, q = state["s1"], state["Q"]
        m1, m2 = (s1, q) if state["CLK"] else (self.data(state), s1)
        if not state[self.clear]:
            m1 = 0 if state["CLK"] else self.data(state)
            m2 = 0
        m1b = 1 if not state[self.clear] else 1 - m1
        m2b = 1 if not state[self.clear] else 1 - m2
        return {"m1": m1, "m1b": m1b, "t1": 1 - s1, "s1": s1, "m2": m2, "m2b": m2b, "t2": 1 - q, "s2": q}

    def flops(self):
        """(state, inverse, next_state) of each ff group, first stage first, and Q's function."""
        groups = []
        for stage in range(1, self.cell.stages + 1):
            last = stage == self.cell.stages
            source = "D" if stage == 1 else f"IQ{stage - 1}"
            groups.append(("IQ" if last else f"IQ{stage}", "IQN" if last else f"IQN{stage}", source))
        return groups, "IQ"


class Rstsync(Sync):
    """Reset synchroniser: the first stage's data is tied high inside the cell (ks_rstsync2_1)."""

    levels = {"CLK": 0, "RESET_B": 1}

    # a CLK rise moves Q only from s1 high and Q low, the second rise after a release, so Q never falls from CLK.
    # At the lightest load: every side state of the short run, and a window of every input power state and edge
    # with each level of s1 that leaves Q still. No shorter run holds them all.
    full_run = (("CLK", 1), ("CLK", 0), ("RESET_B", 0), ("CLK", 1), ("CLK", 0), ("RESET_B", 1), ("CLK", 1),
                ("CLK", 0), ("CLK", 1), ("CLK", 0), ("CLK", 1), ("RESET_B", 0), ("RESET_B", 1), ("CLK", 0),
                ("CLK", 1), ("CLK", 0), ("RESET_B", 0), ("RESET_B", 1), ("RESET_B", 0), ("RESET_B", 1), ("CLK", 1),
                ("RESET_B", 0), ("RESET_B", 1), ("RESET_B", 0))

    # at the other loads: every side state, Q rising from CLK and RESET_B to Q with CLK low and with CLK high, the
    # first slower in delay and the second in transition at 0.039 pF and at the fast slews of 0.108 pF. No shorter
    # run holds them all.
    short_run = (("CLK", 1), ("CLK", 0), ("RESET_B", 0), ("RESET_B", 1), ("CLK", 1), ("CLK", 0), ("CLK", 1),
                 ("RESET_B", 0))

    # the kit flop's states without D, each once
    power_states = {pin: _unique({name: value for name, value in levels.items() if name != "D"}
                                 for levels in states)
                    for pin, states in Sync.power_states.items() if pin != "D"}

    arcs = (("CLK", "rising_edge", "non_unate", ("rise",)), ("RESET_B", "clear", "positive_unate", ("fall",)))

    # A clear pulse must leave both stages cleared, with CLK held low and with CLK held high: s1, s2 and Q low at
    # its end, Q still low after the next CLK rise, which sets s1, and high after the second. A width after which
    # s1 came back high makes Q rise on the first.
    cleared = {"s1": 0, "s2": 0, "Q": 0}
    loaded = {"s1": 1, "s2": 0, "Q": 0}
    risen = {"s1": 1, "s2": 1, "Q": 1}

    searches = (
        Search("recovery", "recovery", "RESET_B", {"CLK": 0, "RESET_B": 0}, held(0, 0), (("s1", 1),), {"s1": 1},
               starts=RECOVERY),
        Search("removal", "removal", "RESET_B", {"CLK": 0, "RESET_B": 0}, held(0, 0), (), {"s1": 0}, starts=REMOVAL),
        Search("clock_high_0", "high", "CLK", {"CLK": 0, "RESET_B": 1}, held(0, 0), (("s1", 1),), {"s1": 1, "Q": 0}),
        Search("clock_high_1", "high", "CLK", {"CLK": 0, "RESET_B": 1}, held(1, 0), (("Q", 1),), {"s1": 1, "Q": 1}),
        Search("clock_low_0", "low", "CLK", {"CLK": 1, "RESET_B": 1}, held(0, 0, 0, 0), (("s1", 1),),
               {"s1": 1, "Q": 0}),
        Search("clock_low_1", "low", "CLK", {"CLK": 1, "RESET_B": 1}, held(1, 0, 1, 0), (("Q", 1),),
               {"s1": 1, "Q": 1}),
        Search("reset_clock_low", "reset", "RESET_B", {"CLK": 0, "RESET_B": 1}, held(1, 1),
               (("s1", 0), ("Q", 0)), risen, (cleared, loaded), True),
        Search("reset_clock_high", "reset", "RESET_B", {"CLK": 1, "RESET_B": 1}, held(1, 1, 1, 1),
               (("s1", 0), ("Q", 0)), risen, (cleared, loaded), True),
    )

    constraints = (
        ("RESET_B", "CLK", "recovery_rising", {"rise": ("recovery",)}),
        ("RESET_B", "CLK", "removal_rising", {"rise": ("removal",)}),
        ("CLK", "CLK", "min_pulse_width", {"rise": ("clock_high_0", "clock_high_1"),
                                           "fall": ("clock_low_0", "clock_low_1")}),
        ("RESET_B", "RESET_B", "min_pulse_width", {"fall": ("reset_clock_low", "reset_clock_high")}),
    )

    def __init__(self, cell):
        super().__init__(cell)
        self.roles = {"Q": "output", "CLK": "clock", self.clear: "clear"}

    def data(self, state):
        return 1

    def holds(self, s1, q):
        # Q is only ever loaded from a high s1, and s1 falls only with Q in a clear
        return s1 or not q

    def flops(self):
        groups = [(f"IQ{stage}", f"IQN{stage}", "1" if stage == 1 else f"IQ{stage - 1}")
                  for stage in range(1, self.cell.stages + 1)]
        return groups, groups[-1][0]


PROFILES = {"sync": Sync, "rstsync": Rstsync}


def of(name):
    """The profile of a cell by its name."""
    cell = family.by_name(name)
    if cell.function not in PROFILES or cell.clear != "reset":
        raise ValueError(f"{name}: no characterisation for function {cell.function!r} with clear {cell.clear!r} yet")
    return PROFILES[cell.function](cell)
