import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kiln_sync import spice  # noqa: E402
from kiln_sync.spice import BenchError, nets  # noqa: E402

CELL = "ks_rstsync2_1"
KIT = "sg13g2_dfrbpq_1"
TIE = "sg13g2_tiehi"

# instances below are written in these port orders
PORTS = {CELL: "Q CLK RESET_B VDD VSS", KIT: "Q CLK D RESET_B VDD VSS", TIE: "L_HI VDD VSS"}

# the kit's Liberty gives slews from 20 to 80 %, so its 0.174 ns is a 0.29 ns ramp from 0 to 100 %
RAMP = 0.29
LOAD = 0.039

# 50 % points (ns): RESET_B rises, CLK rises three times, RESET_B falls with CLK stopped
RELEASE = 0.5
EDGES = (1.75, 3.25, 4.75)
ASSERT = 6.5

# Q is read this long after each CLK edge, and just before the assert
SETTLE = 1.2
HELD = ASSERT - 0.2

# ngspice 45 steps by tstep from a breakpoint, and aborts with "Timestep too small" at tstop when such a step
# lands a few ulps short of it, so tstop is kept off the 1 ps grid of the sources' corners.
STOP = 7.8137

# largest time step (ps): against 2 ps, 10 ps moves the kit's figures by up to 0.3 ps and 20 ps by up to 1.6 ps
STEP = 10

# CLK at the release and at the assert of RESET_B, held low in one deck and high in the other
LEVELS = ("low", "high")

# our Q, and Q of the second kit flop
PROBES = {"ks": "q", "kit": "qk"}

WORKERS = min(len(LEVELS), len(os.sched_getaffinity(0)))
TIMEOUT = 600


def samples():
    """{name: time (ns)} of each reading of a Q: in reset, after release before the first edge, after each edge."""
    times = {"reset": RELEASE / 2, "edge0": EDGES[0] - 0.5}
    times |= {f"edge{number}": edge + SETTLE for number, edge in enumerate(EDGES, 1)}
    return times


def pwl(points):
    return " ".join(f"{time:.4f}n {level:g}" for time, level in points)


def ramp(time, old, new):
    return [(time - RAMP / 2, old), (time + RAMP / 2, new)]


def clock(level, vdd):
    """The CLK source's points: three rising edges, the first after a low phase, then CLK held at level."""
    period = EDGES[1] - EDGES[0]
    points = [(0, 0)] if level == "low" else [(0, vdd), *ramp(EDGES[0] - period / 2, vdd, 0)]
    for edge in EDGES:
        points += ramp(edge, 0, vdd)
        if level == "low" or edge != EDGES[-1]:
            points += ramp(edge + period / 2, vdd, 0)
    return points


def deck(level, vdd, header, netlist):
    half = vdd / 2
    reset = [(0, 0), *ramp(RELEASE, 0, vdd), *ramp(ASSERT, vdd, 0)]
    text = f"""reset synchroniser, release and assert with clk {level}
.include "{Path(header).resolve()}"
.include "{Path(netlist).resolve()}"

vvdd vdd 0 {vdd}
vrb rb 0 pwl({pwl(reset)})
vclk clk 0 pwl({pwl(clock(level, vdd))})
xdut q clk rb vdd 0 {CELL}
cq q 0 {LOAD}p

* the kit pair as Yosys maps the cell, its first D tied high
xtie hi vdd 0 {TIE}
xfirst q1 clk hi rb vdd 0 {KIT}
xkit qk clk q1 rb vdd 0 {KIT}
cqk qk 0 {LOAD}p

.control
set num_threads=1
tran {STEP}p {STOP}n
"""

    # A crossing is measured only where the levels show one, so that a Q that never moves is reported by the
    # levels rather than as a failed measure.
    last = f"edge{len(EDGES)}"
    for prefix, node in PROBES.items():
        lines = [f"meas tran {prefix}_{name} find v({node}) at={time}n" for name, time in samples().items()]
        lines += [f"meas tran {prefix}_held find v({node}) at={HELD}n",
                  f"meas tran {prefix}_end find v({node}) at={STOP - 0.1:.4f}n"]
        lines += [f'echo "result {prefix}_{name} $&{prefix}_{name}"' for name in (*samples(), "held", "end")]
        lines += [f"if {prefix}_{last} gt {half}",
                  f"  meas tran {prefix}_rise when v({node})={half} rise=1 td={RELEASE}n",
                  f'  echo "result {prefix}_rise $&{prefix}_rise"',
                  "end",
                  f"if ({prefix}_held gt {half}) & ({prefix}_end lt {half})",
                  f"  meas tran {prefix}_assert trig v(rb) val={half} fall=1 td={HELD}n targ v({node}) val={half} "
                  f"fall=1 td={HELD}n",
                  f'  echo "result {prefix}_assert $&{prefix}_assert"',
                  "end"]
        text += "\n".join(lines) + "\n"
    text += "quit\n.endc\n.end\n"
    return text


def rail(value, vdd, what):
    """True for a level at VDD and False at VSS. Anything between them, or beyond either, is an error."""
    if abs(value - vdd) < 0.1 * vdd:
        return True
    if abs(value) < 0.1 * vdd:
        return False
    raise BenchError(f"{what} is {value:.4g} V, not at a rail")


def follow(text, prefix, vdd):
    """The CLK edge after release on which a Q rises (1 to 3), CLK to Q on it and RESET_B to Q (s)."""
    times = samples()
    names = [f"{prefix}_{name}" for name in (*times, "held", "end")]
    found = spice.named(text, names)
    high = {name: rail(found[f"{prefix}_{name}"], vdd, f"{prefix} Q at {time} ns") for name, time in times.items()}
    if high["reset"]:
        raise BenchError(f"{prefix} Q is high in reset")
    rising = [name for name in times if high[name]]
    if not rising:
        raise BenchError(f"{prefix} Q never rises after the release")
    edge = list(times).index(rising[0]) - 1
    if rising != list(times)[edge + 1:]:
        raise BenchError(f"{prefix} Q falls again after edge {edge}")
    if edge == 0:
        raise BenchError(f"{prefix} Q rises after the release, before the first CLK edge")
    if not rail(found[f"{prefix}_held"], vdd, f"{prefix} Q at {HELD} ns"):
        raise BenchError(f"{prefix} Q falls before RESET_B does")
    if rail(found[f"{prefix}_end"], vdd, f"{prefix} Q at the end"):
        raise BenchError(f"{prefix} Q does not fall with RESET_B")

    crossings = spice.named(text, [f"{prefix}_rise", f"{prefix}_assert"])
    clk_q = crossings[f"{prefix}_rise"] - EDGES[edge - 1] * 1e-9
    if not 0 < clk_q < SETTLE * 1e-9:
        raise BenchError(f"{prefix} Q crosses VDD/2 {clk_q:g} s after edge {edge}, not within {SETTLE} ns")
    assertion = crossings[f"{prefix}_assert"]
    if not 0 < assertion < (STOP - ASSERT) * 1e-9:
        raise BenchError(f"{prefix} RESET_B to Q is {assertion:g} s, outside the run")
    return {"edge": edge, "clk_q": clk_q, "assert": assertion}


def level_figures(text, vdd):
    """{'ks': ..., 'kit': ...} of one deck's log, after the kit pair is seen to rise on the second edge."""
    found = {prefix: follow(text, prefix, vdd) for prefix in PROBES}
    if found["kit"]["edge"] != 2:
        raise BenchError(f"the kit pair rises on edge {found['kit']['edge']}, not the second, so the bench is wrong")
    return found


def worst_edge(edges):
    """The edge count farthest from 2, the later one of a tie."""
    return max(edges, key=lambda edge: (abs(edge - 2), edge))


def figures(levels):
    """The printed figures, in ps, a count or a ratio, from {'low': ..., 'high': ...} of level_figures."""
    values = {}
    asserts = {level: found["ks"]["assert"] / found["kit"]["assert"] for level, found in levels.items()}
    releases = {level: found["ks"]["clk_q"] / found["kit"]["clk_q"] for level, found in levels.items()}
    values["assert_ratio"] = max(asserts.values())
    values["release_edge"] = worst_edge([found["ks"]["edge"] for found in levels.values()])
    for level, found in levels.items():
        values[f"release_edge_clk_{level}"] = found["ks"]["edge"]
    for prefix in PROBES:
        for level, found in levels.items():
            values[f"{prefix}_assert_clk_{level}_ps"] = found[prefix]["assert"] * 1e12

    # CLK to Q on the rising edge, from the release with the larger ratio
    slower = max(releases, key=releases.get)
    values |= {"ks_release_clk_q_ps": levels[slower]["ks"]["clk_q"] * 1e12,
               "kit_release_clk_q_ps": levels[slower]["kit"]["clk_q"] * 1e12,
               "release_clk_q_ratio": releases[slower]}
    return values


def ports(text, cell):
    """The port names of a subcircuit, in order."""
    nets(text, cell)
    line = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    return line[1].split()


def simulate(deck, folder):
    """Run a deck in its own folder and return what ngspice wrote."""
    return spice.simulate(deck, folder, BenchError, TIMEOUT)


def measure(header, netlist, vdd, folder):
    """Every figure, from a header file (models, .temp), a netlist file holding the three cells, and vdd."""
    folder = Path(folder)
    cells = Path(netlist).read_text()
    for cell, order in PORTS.items():
        found = ports(cells, cell)
        if [port.upper() for port in found] != order.split():
            raise BenchError(f"{cell} has ports {' '.join(found)}, not {order}")

    def run(level):
        place = folder / f"clk_{level}"
        text = simulate(deck(level, vdd, header, netlist), place)
        try:
            return level_figures(text, vdd)
        except BenchError as error:
            raise BenchError(f"{place}: {error}") from None

    with ThreadPoolExecutor(WORKERS) as pool:
        return figures(dict(zip(LEVELS, pool.map(run, LEVELS))))


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR")
    return spice.bench_main("rstsync", names, lambda found: measure(
        found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"], float(found["SIGNOFF_VDD"]), found["SIGNOFF_DIR"]), BenchError)


if __name__ == "__main__":
    sys.exit(main())
