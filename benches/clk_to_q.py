import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kiln_sync import spice  # noqa: E402
from kiln_sync.spice import BenchError, nets  # noqa: E402

CELL = "ks_sync2r_1"
KIT = "sg13g2_dfrbpq_1"

# the kit's Liberty gives slews from 20 to 80 %, so its 0.174 ns is a 0.29 ns ramp from 0 to 100 %
RAMP = 0.29
LOAD = 0.039
PERIOD = 4.0

# energy window, whole periods of the data pattern
WINDOW = (16.0, 48.0)
CYCLES = 8

# The hold time of a direction is the capture point of the first stage: a D edge later than it (50 % to 50 %)
# leaves the old value, an earlier one is taken. There is no push-out criterion.
EDGE = 4.0
SAMPLE = 5.9
SPAN = 0.8
STEPS = 12

# ngspice 45 steps by tstep from a breakpoint, and aborts with "Timestep too small" at tstop when such a step
# lands a few ulps short of it, so each tstop is kept off that grid for every breakpoint of its deck.
TIMING_STOP = 48.2
HOLD_STOP = 6.0137
RACE_STOP = 4.8137

# race of a rising s1 into the last master, at the Liberty's largest CLK slew (2.5074 ns from 20 to 80 %)
SLOW_RAMP = 2.5074 / 0.6
RACE_EDGE = 3.0

# The run stops with CLK at 93 % of VDD, 0.4 ns after s1 has settled at slow, to keep the deck near 2 CPU seconds.
RACE_SAMPLE = 4.7

# first-stage output read after the edge under test, and the clock that the output stage sees
FIRST_STAGE = {CELL: "xdut.s1", KIT: "q"}
CLOCK_NODE = {CELL: "xdut.ck", KIT: "xdut.clkpos"}

WORKERS = min(4, len(os.sched_getaffinity(0)))
TIMEOUT = 1200



def prologue(title, vdd, header, netlist):
    return f"""{title}
.include "{Path(header).resolve()}"
.include "{Path(netlist).resolve()}"

vvdd vdd 0 {vdd}
vrb rb 0 pwl(0 0 0.355n 0 {0.355 + RAMP:.4f}n {vdd})
cq q 0 {LOAD}p
"""


def timing_deck(cell, vdd, header, netlist):
    half = vdd / 2
    start, stop = WINDOW
    text = prologue(f"clk to q, clock delay and energy, {cell}", vdd, header, netlist)

    # clock edges at 3 + 4k ns, d rising at 6 + 16k ns and falling at 14 + 16k ns, all at 50 %
    text += f"""vclk clk 0 pulse(0 {vdd} {3 - RAMP / 2:.4f}n {RAMP:.4f}n {RAMP:.4f}n {PERIOD / 2 - RAMP:.4f}n {PERIOD}n)
vd d 0 pulse(0 {vdd} {6 - RAMP / 2:.4f}n {RAMP:.4f}n {RAMP:.4f}n {8 - RAMP:.4f}n 16n)
"""
    # the kit pair stands in for the two stages of ks_sync2r_1
    if cell == KIT:
        text += f"xfirst q1 clk d rb vdd 0 {KIT}\nxdut q clk q1 rb vdd 0 {KIT}\n"
    else:
        text += f"xdut q clk d rb vdd 0 {cell}\n"

    # d rises at 22 ns and falls at 30 ns, so q rises after the edge at 27 ns and falls after the one at 35 ns
    text += f"""
.control
set num_threads=1
tran 2p {TIMING_STOP}n
meas tran clk_q_rise trig v(clk) val={half} rise=1 td=26.5n targ v(q) val={half} rise=1 td=26.5n
meas tran clk_q_fall trig v(clk) val={half} rise=1 td=34.5n targ v(q) val={half} fall=1 td=34.5n
meas tran q_before_rise find v(q) at=27n
meas tran q_before_fall find v(q) at=35n
meas tran clock_delay trig v(clk) val={half} rise=1 td=26.5n targ v({CLOCK_NODE[cell]}) val={half} rise=1 td=26.5n
meas tran charge integ i(vvdd) from={start}n to={stop}n
let energy = -{vdd} * charge / {CYCLES}
echo "result clk_q_rise $&clk_q_rise"
echo "result clk_q_fall $&clk_q_fall"
echo "result q_before_rise $&q_before_rise"
echo "result q_before_fall $&q_before_fall"
echo "result clock_delay $&clock_delay"
echo "result energy $&energy"
quit
.endc
.end
"""
    return text


def hold_deck(cell, direction, vdd, header, netlist, span=SPAN, steps=STEPS, centre=0.0):
    half = vdd / 2
    old, new = (0, vdd) if direction == "rise" else (vdd, 0)
    taken, kept = ("gt", "lt") if direction == "rise" else ("lt", "gt")
    text = prologue(f"hold, d {direction}, {cell}", vdd, header, netlist)

    # the edge at 1.5 ns loads the old value
    clock = [(0, 0), (1.5 - RAMP / 2, 0), (1.5 + RAMP / 2, vdd), (2.5 - RAMP / 2, vdd), (2.5 + RAMP / 2, 0),
             (EDGE - RAMP / 2, 0), (EDGE + RAMP / 2, vdd)]
    points = " ".join(f"{time:.4f}n {level}" for time, level in clock)
    text += f"""vclk clk 0 pwl({points})
vd d 0 pulse({old} {new} 10n {RAMP:.4f}n {RAMP:.4f}n 10n 40n)
xdut q clk d rb vdd 0 {cell}
"""

    # one run at offset, from the const plot, which keeps lo, hi and the levels across destroy
    trial = f"""let start = {EDGE - RAMP / 2:.4f}e-9 + offset
alter @vd[pulse] = [ {old} {new} $&start {RAMP:.4f}e-9 {RAMP:.4f}e-9 10e-9 40e-9 ]
tran 2p {HOLD_STOP}n
meas tran level find v({FIRST_STAGE[cell]}) at={SAMPLE}n
"""
    nested = "".join(f"    {line}\n" for line in trial.splitlines())

    # both ends first, then the bisection, only when they bracket the capture point
    text += f"""
.control
set num_threads=1
setplot const
let lo = {centre - span}e-9
let hi = {centre + span}e-9
let early_level = 0
let late_level = 0
let offset = lo
{trial}let const.early_level = level
destroy all
let offset = hi
{trial}let const.late_level = level
destroy all
echo "result early_level $&early_level"
echo "result late_level $&late_level"
if (early_level {taken} {half}) & (late_level {kept} {half})
  repeat {steps}
    let mid = (lo + hi) / 2
    let offset = mid
{nested}    if level {kept} {half}
      let const.hi = const.mid
    else
      let const.lo = const.mid
    end
    destroy all
  end
  echo "result hold $&hi"
  echo "result hold_lo $&lo"
end
quit
.endc
.end
"""
    return text


def race_deck(vdd, header, netlist):
    start = RACE_EDGE - SLOW_RAMP / 2
    text = prologue(f"race of s1 into the last master, {CELL}", vdd, header, netlist)

    # the reset leaves s1 low, and d, high from the start, is taken on the one slow edge
    text += f"""vclk clk 0 pwl(0 0 {start:.4f}n 0 {RACE_EDGE + SLOW_RAMP / 2:.4f}n {vdd})
vd d 0 {vdd}
xdut q clk d rb vdd 0 {CELL}

.control
set num_threads=1
tran 2p {RACE_STOP}n
meas tran s1_before find v(xdut.s1) at={start:.4f}n
meas tran s1_after find v(xdut.s1) at={RACE_SAMPLE}n
meas tran s1_moves when v(xdut.s1)={0.1 * vdd:.4f} rise=1 td={start:.4f}n
meas tran ck_high when v(xdut.ck)={vdd - 0.3:.4f} rise=1 td={start:.4f}n
echo "result s1_before $&s1_before"
echo "result s1_after $&s1_after"
echo "result s1_moves $&s1_moves"
echo "result ck_high $&ck_high"
quit
.endc
.end
"""
    return text


def results(text, names):
    """{name: value} of the log's lines 'result NAME VALUE', each name exactly once."""
    return spice.named(text, names)


def timing(text, vdd):
    """clk_q_rise, clk_q_fall, clock_delay (s) and energy (J a cycle) of a timing deck's log."""
    found = results(text, ["clk_q_rise", "clk_q_fall", "q_before_rise", "q_before_fall", "clock_delay", "energy"])
    if found["q_before_rise"] > 0.1 * vdd or found["q_before_fall"] < 0.9 * vdd:
        raise BenchError("q does not follow d two edges late")
    for name in ("clk_q_rise", "clk_q_fall", "clock_delay"):
        if not 0 < found[name] < PERIOD / 2 * 1e-9:
            raise BenchError(f"{name} is {found[name]:g} s, outside half a clock period")
    if not 0 < found["energy"] < 1e-12:
        raise BenchError(f"the energy a cycle is {found['energy']:g} J")
    return {name: found[name] for name in ("clk_q_rise", "clk_q_fall", "clock_delay", "energy")}


def hold(text, vdd, direction, span=SPAN, steps=STEPS, centre=0.0):
    """The hold time (s) of a hold deck's log, after both ends of its search are checked."""
    ends = results(text, ["early_level", "late_level"])
    rising = direction == "rise"
    if (ends["early_level"] > vdd / 2) != rising:
        raise BenchError(f"the search has not bracketed: d {direction} {span} ns before the edge is not taken")
    if (ends["late_level"] > vdd / 2) == rising:
        raise BenchError(f"the search has not bracketed: d {direction} {span} ns after the edge is taken")
    found = results(text, ["hold", "hold_lo"])
    step = 2 * span * 1e-9 / 2**steps
    low, high = (centre - span) * 1e-9, (centre + span) * 1e-9
    if not low <= found["hold_lo"] < found["hold"] <= high or found["hold"] - found["hold_lo"] > 1.02 * step:
        raise BenchError(f"the search ended at {found['hold_lo']:g} to {found['hold']:g} s, not one step of {step:g} s")
    return found["hold"]


def race(s1_time, ck_time):
    """The margin (s) of a rising s1 over ck being high, positive when s1 moves late enough."""
    return s1_time - ck_time


def race_margin(text, vdd):
    """The race margin (s) of a race deck's log, after s1 is seen to rise on the edge."""
    found = results(text, ["s1_before", "s1_after", "s1_moves", "ck_high"])
    if found["s1_before"] > 0.1 * vdd or found["s1_after"] < 0.9 * vdd:
        raise BenchError("s1 does not rise on the slow CLK edge")
    start = (RACE_EDGE - SLOW_RAMP / 2) * 1e-9
    for name in ("s1_moves", "ck_high"):
        if not start < found[name] < RACE_STOP * 1e-9:
            raise BenchError(f"{name} is at {found[name]:g} s, outside the run of the edge")
    return race(found["s1_moves"], found["ck_high"])


def figures(ours, kit):
    """The printed figures, in ps, fJ or a ratio, from the SI values of ks_sync2r_1 and of the kit pair."""
    ratio = max(ours["clk_q_rise"] / kit["clk_q_rise"], ours["clk_q_fall"] / kit["clk_q_fall"])
    excess = max(ours["hold_rise"] - kit["hold_rise"], ours["hold_fall"] - kit["hold_fall"])
    values = {"sync2r_ratio": ratio, "sync2r_hold_excess_ps": excess * 1e12, "sync2r_race_ps": ours["race"] * 1e12}
    for prefix, found in (("ks", ours), ("kit", kit)):
        for name in ("clk_q_rise", "clk_q_fall", "hold_rise", "hold_fall", "clock_delay"):
            values[f"{prefix}_{name}_ps"] = found[name] * 1e12
    values |= {"ks_energy_fj": ours["energy"] * 1e15, "kit_pair_energy_fj": kit["energy"] * 1e15}
    return values


def simulate(deck, folder):
    """Run a deck in its own folder and return what ngspice wrote."""
    return spice.simulate(deck, folder, BenchError, TIMEOUT)


def measure(header, netlist, vdd, folder):
    """Every figure, from a header file (models, .temp), a netlist file holding both cells, and vdd."""
    folder = Path(folder)
    cells = Path(netlist).read_text()
    for cell, node in (*FIRST_STAGE.items(), *CLOCK_NODE.items()):
        if node.startswith("xdut.") and node[5:] not in nets(cells, cell):
            raise BenchError(f"{cell} has no net {node[5:]} to probe")

    # one folder a deck, the longest first
    decks = {(f"hold_{direction}", cell): hold_deck(cell, direction, vdd, header, netlist)
             for cell in (CELL, KIT) for direction in ("rise", "fall")}
    decks |= {("timing", cell): timing_deck(cell, vdd, header, netlist) for cell in (CELL, KIT)}
    decks[("race", CELL)] = race_deck(vdd, header, netlist)

    def run(key):
        name, cell = key
        place = folder / f"{name}_{cell}"
        text = simulate(decks[key], place)
        try:
            if name == "timing":
                return timing(text, vdd)
            if name == "race":
                return {"race": race_margin(text, vdd)}
            return {name: hold(text, vdd, name.removeprefix("hold_"))}
        except BenchError as error:
            raise BenchError(f"{place}: {error}") from None

    with ThreadPoolExecutor(WORKERS) as pool:
        found = dict(zip(decks, pool.map(run, decks)))
    ours, kit = {}, {}
    for (name, cell), values in found.items():
        (ours if cell == CELL else kit).update(values)
    return figures(ours, kit)


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR")
    return spice.bench_main("clk_to_q", names, lambda found: measure(
        found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"], float(found["SIGNOFF_VDD"]), found["SIGNOFF_DIR"]), BenchError)


if __name__ == "__main__":
    sys.exit(main())
