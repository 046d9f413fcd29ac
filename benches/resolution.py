import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kiln_sync import spice  # noqa: E402
from kiln_sync.spice import BenchError, nets  # noqa: E402

CELL = "ks_sync2r_1"
KIT = "sg13g2_dfrbpq_1"
PREFIX = "sync2r"
RSTSYNC = "ks_rstsync2_1"
RSTSYNC_PREFIX = "rstsync2"

# every run that a fit reads; tstep is off any grid of the sources' corners
TOLERANCES = "reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-18"
STEP = 19.9937
LONGEST_STEP = 10.0

# D and CLK at the kit's 0.174 ns slew, given from 20 to 80 % (ns), and the clk_to_q bench's load (pF)
RAMP = 0.29
LOAD = 0.039

# a run has resolved when m1 and m1b differ by this share of the supply
THRESHOLD = 0.4

# Fit 1 bisects D's offset from CLK (ns) first with loose settings, which place its metastable point 0.14 to
# 0.25 ps from where the bench's own settings put it, then with the bench's settings from a bracket of 2^12 fs
# around that, checked at both ends, to 1 fs.
BRACKET = (-0.45, 0.074288)
LOOSE = "reltol=1e-3 vntol=1e-6 abstol=1e-12 chgtol=1e-14"
LOOSE_STEPS = 12
STEPS = 12
NEAREST = 1e-15
FARTHEST = 10e-12
PER_DECADE = 2

# Fit 1 of ks_rstsync2_1 moves the release of RESET_B in place of D. Its metastable point lies 69 (ff) to 144 ps (ss)
# after CLK, and the loose settings place it within 0.08 ps of the bench's own, so 13 loose steps from a bracket of
# 2^18 fs and then 9 from a bracket of 2^9 fs reach 1 fs, with fewer runs at the bench's settings.
RELEASE_BRACKET = (-0.1, 0.162144)
RELEASE_LOOSE_STEPS = 13
RELEASE_STEPS = 9

# CLK's edge, and the longest a run waits for a decision after it (ns)
CLOCK_EDGE = 0.65
WAIT = {"tt": 2.0, "ss": 3.5, "ff": 1.5}

# fit 2: the imbalance that a latch is released with, and the levels of its growth that are timed (V)
IMBALANCE = 1e-5
LOWEST = 1e-4
PER_DECADE_LEVELS = 4

# A held latch's balance is where a source forcing its first node gives no current. Each DC sweep narrows the
# bracket, which starts between these shares of the supply, to one of its steps.
BALANCE_RANGE = (0.1, 0.9)
BALANCE_SWEEPS = 4
BALANCE_POINTS = 25

# a fit takes the longest run of points whose slopes between neighbours are within this share of their median, and
# needs this many
STRAIGHT = 0.05
FEWEST = 4

# CLK to s1: a clean capture of each edge of D, with the delay benches' settings (ns)
DELAY_OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.3"
DELAY_STEP = 0.2
DELAY_EDGES = (0.6, 3.1)

# What ngspice prints when a stop condition of the bench ends a run. It names the cause of the pause in words of
# its own, which are not an error here, but only on the line right after the condition.
CONDITION = re.compile(r"condition met: stop\s+when v\((done|grown)\)")
PAUSE = re.compile(r"^doAnalyses: .*$|^tran simulation interrupted$")

WORKERS = min(3, len(os.sched_getaffinity(0)))
TIMEOUT = 1200


class FitError(BenchError):
    pass


@dataclass(frozen=True)
class Latches:
    """Inner nodes of a cell's first stage: each latch as (the node that follows D, its complement), and the clock
    that closes the master."""
    master: tuple
    slave: tuple
    clock: str


# the kit flop's master takes D through a nand with RESET_B, so its net4 follows D
LATCHES = {
    CELL: Latches(("m1", "m1b"), ("s1", "t1"), "ck"),
    KIT: Latches(("net4", "net6"), ("net5", "net2"), "clkpos"),
    RSTSYNC: Latches(("m1", "m1b"), ("s1", "t1"), "ck"),
}

# held at the start of fit 1, with D low: the slave of every stage holds a low output. RESET_B low clears
# ks_rstsync2_1 at the operating point.
HELD = {CELL: {"s1": 0, "t1": 1, "s2": 0, "t2": 1}, KIT: {"net5": 0, "net2": 1}, RSTSYNC: {}}

# the cells whose latches fit 2 releases in one balance deck, each with the tag of its figures
SYNC2R_HELD = ((CELL, "ks"), (KIT, "kit"))
RSTSYNC_HELD = ((RSTSYNC, RSTSYNC_PREFIX),)


def offsets():
    """Distances from the metastable point (s) at which fit 1 runs on each side."""
    count = round(math.log10(FARTHEST / NEAREST) * PER_DECADE)
    return [NEAREST * 10 ** (k / PER_DECADE) for k in range(count + 1)]


def levels(vdd):
    """Growth levels (V) that fit 2 times, up to the threshold of fit 1."""
    top = THRESHOLD * vdd
    count = math.floor(math.log10(top / LOWEST) * PER_DECADE_LEVELS + 1e-9)
    return [LOWEST * 10 ** (k / PER_DECADE_LEVELS) for k in range(count + 1)] + [top]


def held_latches(cells=SYNC2R_HELD):
    """(key, cell, latch, CLK high): each cell's master held with CLK high and its slave with CLK low."""
    return [(f"{tag}_{latch}", cell, latch, latch == "master") for cell, tag in cells for latch in ("master", "slave")]


def _inputs(cell, clock, data):
    # ks_rstsync2_1 ties its first D inside the cell
    return f"{clock} rb" if cell == RSTSYNC else f"{clock} {data} rb"


def _prologue(title, header, netlist, vdd, reset=None):
    return [title, f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"', "",
            f"vvdd vdd 0 {vdd:g}", f"vrb rb 0 {reset or f'{vdd:g}'}"]


def _deck(lines, control):
    return "\n".join(lines + ["", ".control", "set num_threads=1", *control, "quit", ".endc", ".end"]) + "\n"


# fit 1


def sweep_deck(cell, vdd, process, header, netlist):
    """Fit 1 of one cell in one ngspice process: the bisection of the offset of D's rise (of RESET_B's release in
    ks_rstsync2_1) from CLK's to 1 fs, then a run at each distance of offsets() on both sides of it, timed from CLK
    to the decision of the master."""
    a, b = (f"xd.{node}" for node in LATCHES[cell].master)
    threshold = THRESHOLD * vdd
    stop = CLOCK_EDGE + WAIT[process]
    idle = f"pwl(0 0 {stop:.6f}n 0)"
    released = cell == RSTSYNC
    if released:
        source, bracket, loose_steps, tight_steps = "vrb", RELEASE_BRACKET, RELEASE_LOOSE_STEPS, RELEASE_STEPS
    else:
        source, bracket, loose_steps, tight_steps = "vd", BRACKET, LOOSE_STEPS, STEPS
    lines = _prologue(f"resolution fit 1, {cell}", header, netlist, vdd, idle if released else None)
    lines += [f"vclk clk 0 pwl(0 0 {CLOCK_EDGE - RAMP / 2:.6f}n 0 {CLOCK_EDGE + RAMP / 2:.6f}n {vdd:g})"]
    lines += [] if released else [f"vd d 0 {idle}"]
    lines += [f"xd q {_inputs(cell, 'clk', 'd')} vdd 0 {cell}", f"cq q 0 {LOAD}p",
              f"bdiff diff 0 v=v({a})-v({b})",
              f"bdone done 0 v=v(xd.{LATCHES[cell].clock}) > {0.9 * vdd:g} ? abs(v({a})-v({b})) : 0"]
    if HELD[cell]:
        lines.append(".ic " + " ".join(f"v(xd.{node})={level * vdd:g}" for node, level in HELD[cell].items()))
    lines.append(f".options {TOLERANCES}")

    def trial(offset, indent):
        steps = ["let wave = 0 * vector(6)", f"let wave[2] = {CLOCK_EDGE - RAMP / 2:.6f}e-9 + {offset}",
                 f"let wave[4] = wave[2] + {RAMP}e-9", f"let wave[5] = {vdd:g}", f"alter @{source}[pwl] = wave",
                 f"tran {STEP}p {stop:.6f}n 0 {LONGEST_STEP}p",
                 "let level = v(diff)[length(time) - 1]",
                 f"if abs(level) lt {threshold:g}", "  let const.undecided = const.undecided + 1", "end"]
        return [indent + line for line in steps]

    def bisection(count, indent):
        body = ["let mid = (lo + hi) / 2", *trial("mid", ""), "if level gt 0", "  let const.lo = const.mid", "else",
                "  let const.hi = const.mid", "end", "destroy all"]
        return [f"{indent}repeat {count}", *(f"{indent}  {line}" for line in body), f"{indent}end"]

    width = 2**tight_steps * 1e-15
    control = [f"stop when v(done) > {threshold:g}", "setplot const", "let undecided = 0", "let level = 0",
               "let mid = 0", "let early = 0", "let late = 0", f"let lo = {bracket[0]}e-9", f"let hi = {bracket[1]}e-9",
               f"option {LOOSE}", *bisection(loose_steps, ""), f"option {TOLERANCES}",
               "let centre = (lo + hi) / 2", f"let lo = centre - {width / 2:g}", f"let hi = centre + {width / 2:g}",
               *trial("lo", ""), "let const.early = level", "destroy all",
               *trial("hi", ""), "let const.late = level", "destroy all",
               'echo "result early_end $&early"', 'echo "result late_end $&late"',
               "if (early gt 0) & (late lt 0)", *bisection(tight_steps, "  "),
               "  let width = hi - lo", "  let centre = (lo + hi) / 2",
               '  echo "result width $&width"', '  echo "result centre $&centre"']
    for k, distance in enumerate(offsets()):
        for side, sign, edge, target in (("early", "-", "rise", threshold), ("late", "+", "fall", -threshold)):
            name = f"{side}{k}"
            control += [f"  let offset = centre {sign} {distance:.6e}", *trial("offset", "  "),
                        f"  meas tran {name} when v(diff)={target:g} {edge}=1 td={CLOCK_EDGE}n",
                        f'  echo "result {name} $&{name}"', f'  echo "result {name}_level $&level"', "  destroy all"]
    control += ["end", 'echo "result undecided $&undecided"']
    return _deck(lines, control)


def delay_deck(vdd, header, netlist):
    """CLK to s1 of both cells, each edge of D taken cleanly: ks_sync2r_1, and a kit pair whose first Q is s1."""
    half = vdd / 2
    first, second = DELAY_EDGES
    clock = [(0, 0)]
    for edge in DELAY_EDGES:
        clock += [(edge - RAMP / 2, 0), (edge + RAMP / 2, vdd), (edge + 1.5 - RAMP / 2, vdd), (edge + 1.5 + RAMP / 2, 0)]
    data = [(0, 0), (0.1, 0), (0.1 + RAMP, vdd), (first + 1.5, vdd), (first + 1.5 + RAMP, 0)]
    lines = _prologue("resolution, clk to s1", header, netlist, vdd)
    lines += ["vclk clk 0 pwl(" + " ".join(f"{t:.6f}n {v:g}" for t, v in clock) + ")",
              "vd d 0 pwl(" + " ".join(f"{t:.6f}n {v:g}" for t, v in data) + ")",
              f"xks ksq clk d rb vdd 0 {CELL}", f"cks ksq 0 {LOAD}p",
              f"xkit kitq1 clk d rb vdd 0 {KIT}", f"xkitn kitq clk kitq1 rb vdd 0 {KIT}", f"ckit kitq 0 {LOAD}p",
              ".ic " + " ".join(f"v({name}.{node})={level * vdd:g}" for name, cell in (("xks", CELL), ("xkit", KIT), ("xkitn", KIT))
                                for node, level in HELD[cell].items()),
              f".options {DELAY_OPTIONS}"]
    control = [f"tran 1p {second + 2.0:.6f}n 0 {DELAY_STEP}n"]
    # the first flop of the kit pair gives s1 on its Q
    for tag, node in (("ks", "xks.s1"), ("kit", "kitq1")):
        control += [f"meas tran {tag}_clk_s1_rise trig v(clk) val={half:g} rise=1 targ v({node}) val={half:g} rise=1",
                    f"meas tran {tag}_clk_s1_fall trig v(clk) val={half:g} rise=2 targ v({node}) val={half:g} fall=1",
                    f"meas tran {tag}_s1_high find v({node}) at={first + 1.4:.6f}n",
                    f"meas tran {tag}_s1_low find v({node}) at={second + 1.4:.6f}n"]
        control += [f'echo "result {tag}_{what} $&{tag}_{what}"' for what in ("clk_s1_rise", "clk_s1_fall", "s1_high", "s1_low")]
    return _deck(lines, control)


# fit 2 and the slave


def _held_instance(key, cell, latch, high, vdd):
    lines = [f"x{key} {key}q {_inputs(cell, 'vdd' if high else '0', '0')} vdd 0 {cell}", f"c{key} {key}q 0 {LOAD}p"]
    return lines, [f"x{key}.{node}" for node in getattr(LATCHES[cell], latch)]


def balance_deck(vdd, header, netlist, cells=SYNC2R_HELD):
    """The balance of each held latch of the cells: the level of its first node, forced by a source, at which the
    source gives no current. Each DC sweep counts the points below the balance, where the latch pulls the node down,
    and the next sweep spans the step in which the current changes sign."""
    title = "resolution balance" + ("" if cells == SYNC2R_HELD else ", " + ", ".join(cell for cell, tag in cells))
    lines = _prologue(title, header, netlist, vdd)
    control = ["setplot const", "let lo = 0", "let step = 0", "let below = 0"]
    low, high = (share * vdd for share in BALANCE_RANGE)
    for key, cell, latch, high_clock in held_latches(cells):
        instance, (a, b) = _held_instance(key, cell, latch, high_clock, vdd)
        lines += instance + [f"vf{key} {a} 0 {vdd / 2:g}"]
        control += [f"let lo = {low:g}", f"let step = {(high - low) / BALANCE_POINTS:g}"]
        for sweep in range(BALANCE_SWEEPS):
            control += [f"let top = lo + step * {BALANCE_POINTS + 0.5}",
                        f"dc vf{key} $&lo $&top $&step",
                        f"let current = i(vf{key})", "let count = length(current)",
                        "let const.below = floor(mean(current lt 0) * count + 0.5)",
                        "let first = current[0]", "let last = current[count - 1]",
                        "let under = current[const.below - 1]", "let over = current[const.below]",
                        "let above = current ge 0", "let changes = mean(abs(above[1,count - 1] - above[0,count - 2])) * (count - 1)",
                        *(f'echo "result {key}_{sweep}_{what} $&{what}"'
                          for what in ("count", "first", "last", "under", "over", "changes")),
                        "let const.lo = const.lo + const.step * (const.below - 1)",
                        f"let const.step = const.step / {BALANCE_POINTS}", "destroy all"]
        control += [f"let mid = lo + step * {BALANCE_POINTS / 2:g}", f"dc vf{key} $&mid $&mid 1", f"let other = v({b})", f"let current = i(vf{key})",
                    f'echo "result {key}_a $&const.mid"', f'echo "result {key}_b $&other"',
                    f'echo "result {key}_current $&current"', "destroy all"]
    lines.append(f".options {TOLERANCES}")
    return _deck(lines, control)


def release_deck(vdd, process, header, netlist, key, balance):
    """One held latch released from its balance with its first node IMBALANCE above it, and the times at which the
    growth of the difference of its nodes passes each of levels()."""
    cell, latch, high_clock = next((cell, latch, high) for name, cell, latch, high
                                   in held_latches(SYNC2R_HELD + RSTSYNC_HELD) if name == key)
    lines = _prologue(f"resolution release, {key}", header, netlist, vdd)
    instance, (a, b) = _held_instance(key, cell, latch, high_clock, vdd)
    level_a, level_b = balance
    lines += instance + [f"bgrown grown 0 v=abs(v({a})-v({b})-({level_a - level_b:.12g}))",
                         f".ic v({a})={level_a + IMBALANCE:.12g} v({b})={level_b:.12g}", f".options {TOLERANCES}"]
    control = [f"stop when v(grown) > {THRESHOLD * vdd * 1.01:g}",
               f"tran {STEP}p {2 * WAIT[process]:g}n 0 {LONGEST_STEP}p"]
    for k, mark in enumerate(levels(vdd)):
        control += [f"meas tran level{k} when v(grown)={mark:.6g} rise=1", f'echo "result level{k} $&level{k}"']
    return _deck(lines, control)


# running and reading


def simulate(deck, folder):
    """Run a deck in its own folder and return what ngspice wrote, both streams in the order written, which
    results() needs to tell a pause after a stop condition from an error."""
    return spice.simulate(deck, folder, BenchError, TIMEOUT, together=True)


def results(text):
    """{name: value} of the log's 'result NAME VALUE' lines. An ngspice error, a garbled or repeated line fails;
    the report of a pause is not an error on the lines right after a stop condition of this bench."""
    kept, paused = [], False
    for line in text.splitlines():
        words = line.strip()
        if CONDITION.search(line):
            paused = True
            kept.append(CONDITION.split(words)[0])
        elif paused and (not words or PAUSE.match(words)):
            continue
        else:
            paused = False
            kept.append(line)
    return spice.results("\n".join(kept), BenchError)


def need(found, name):
    if name not in found:
        raise BenchError(f"result {name} is missing")
    return found[name]


def _median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def straight(xs, ys):
    """Least-squares slope and intercept of y on x, and the count of points, over the straight part: the longest run
    of neighbouring points between which the slope is within STRAIGHT of the median of those slopes."""
    if len(xs) != len(ys) or len(xs) < FEWEST:
        raise FitError(f"{len(xs)} points to fit, fewer than {FEWEST}")
    order = sorted(range(len(xs)), key=lambda k: xs[k])
    xs, ys = [xs[k] for k in order], [ys[k] for k in order]
    if any(x1 <= x0 for x0, x1 in zip(xs, xs[1:])):
        raise FitError("two points at the same x")
    slopes = [(y1 - y0) / (x1 - x0) for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:])]
    middle = _median(slopes)
    if middle == 0:
        raise FitError("the median slope is zero")
    best, start = range(0), None
    for k, inside in enumerate([abs(slope - middle) <= STRAIGHT * abs(middle) for slope in slopes] + [False]):
        if inside and start is None:
            start = k
        elif not inside and start is not None:
            if k + 1 - start > len(best):
                best = range(start, k + 1)
            start = None
    if len(best) < FEWEST:
        raise FitError(f"the straight part holds {len(best)} points, fewer than {FEWEST}")
    x, y = [xs[k] for k in best], [ys[k] for k in best]
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    slope = sum((u - mean_x) * (v - mean_y) for u, v in zip(x, y)) / sum((u - mean_x) ** 2 for u in x)
    return slope, mean_y - slope * mean_x, len(best)


def sweep(found, vdd, process, moving="D"):
    """{side: {tau, window, points}} of fit 1 (s), from the log of a sweep deck that moves the edge named. The
    window T_w is such that the resolution time from the CLK edge is tau ln(T_w / offset) on the side's straight
    part."""
    if need(found, "undecided"):
        raise FitError(f"{need(found, 'undecided'):g} runs ended before the master had decided")
    early, late = need(found, "early_end"), need(found, "late_end")
    if not early > 0 or not late < 0:
        raise FitError(f"the bisection has not bracketed the metastable point: {moving} at the early end is "
                       f"{'taken' if early > 0 else 'not taken'}, at the late end {'taken' if late > 0 else 'not taken'}")
    width = need(found, "width")
    if not 0 < width <= 1.01 * NEAREST:
        raise FitError(f"the bisection ended {width:g} s wide, not {NEAREST:g} s")
    need(found, "centre")
    figures = {}
    for side, sign in (("early", 1), ("late", -1)):
        logs, times = [], []
        for k, distance in enumerate(offsets()):
            level = need(found, f"{side}{k}_level")
            if level * sign < THRESHOLD * vdd:
                raise FitError(f"the {side} run {distance:g} s from the metastable point ends with m1 - m1b at "
                               f"{level:.4g} V, on the other side")
            logs.append(math.log(distance))
            times.append(need(found, f"{side}{k}") - CLOCK_EDGE * 1e-9)
            if not 0 < times[-1] < WAIT[process] * 1e-9:
                raise FitError(f"the {side} run {distance:g} s from the metastable point decides {times[-1]:g} s after CLK, "
                               "outside its run")
        if any(later >= earlier for earlier, later in zip(times, times[1:])):
            raise FitError(f"the {side} side does not resolve sooner the farther {moving} is from the metastable point")
        slope, intercept, count = straight(logs, times)
        figures[side] = {"tau": -slope, "window": math.exp(-intercept / slope), "points": count}
    return figures


def delays(found, vdd):
    """{cell tag: (CLK to s1 rise, fall)} (s), after s1 is checked at its rail after each edge."""
    values = {}
    for tag in ("ks", "kit"):
        if need(found, f"{tag}_s1_high") < 0.9 * vdd or need(found, f"{tag}_s1_low") > 0.1 * vdd:
            raise FitError(f"{tag}: s1 does not follow D on the CLK edges")
        rise, fall = need(found, f"{tag}_clk_s1_rise"), need(found, f"{tag}_clk_s1_fall")
        if not (0 < rise < 1.5e-9 and 0 < fall < 1.5e-9):
            raise FitError(f"{tag}: CLK to s1 is {rise:g} s rising and {fall:g} s falling")
        values[tag] = (rise, fall)
    return values


def balances(found, vdd, cells=SYNC2R_HELD):
    """{key: (level of the first node, level of the second)} of each held latch of the cells, after every sweep is
    checked to bracket one change of sign of the forcing current."""
    values = {}
    for key, cell, latch, high_clock in held_latches(cells):
        for sweep_ in range(BALANCE_SWEEPS):
            name = f"{key}_{sweep_}"
            if need(found, f"{name}_count") != BALANCE_POINTS + 1:
                raise FitError(f"{key}: DC sweep {sweep_} holds {need(found, f'{name}_count'):g} points, "
                               f"not {BALANCE_POINTS + 1}")
            if not need(found, f"{name}_first") < 0 < need(found, f"{name}_last"):
                raise FitError(f"{key}: DC sweep {sweep_} does not span the balance")
            if round(need(found, f"{name}_changes")) != 1 or not need(found, f"{name}_under") < 0 <= need(found, f"{name}_over"):
                raise FitError(f"{key}: the forcing current of DC sweep {sweep_} changes sign more than once")
        values[key] = (need(found, f"{key}_a"), need(found, f"{key}_b"))
    return values


def growth(found, vdd):
    """tau (s) of a held latch, from the times at which its growth passes each level."""
    marks = levels(vdd)
    times = [need(found, f"level{k}") for k in range(len(marks))]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise FitError("the growth does not pass its levels in order")
    slope, intercept, count = straight([math.log(mark) for mark in marks], times)
    if slope <= 0:
        raise FitError("the difference does not grow")
    return slope


def _apart(first, second):
    """How far two figures lie apart, as a share of the smaller."""
    return max(first, second) / min(first, second) - 1


def _ratios(prefix, tag, ours, kit, held):
    # side by side, and the worse side is kept
    sides = ("early", "late")
    master = held[f"{tag}_master"]
    return {f"{prefix}_tau_ratio": max(ours[side]["tau"] / kit[side]["tau"] for side in sides),
            f"{prefix}_fit_agreement_pct": 100 * max(_apart(ours[side]["tau"], master) for side in sides),
            f"{prefix}_slave_tau_ratio": held[f"{tag}_slave"] / held["kit_slave"]}


def _fits(tag, found, held):
    values = {}
    for side in ("early", "late"):
        values[f"{tag}_tau_{side}_ps"] = found[side]["tau"] * 1e12
        values[f"{tag}_window_{side}_fs"] = found[side]["window"] * 1e15
        values[f"{tag}_points_{side}"] = found[side]["points"]
    values[f"{tag}_master_tau_fit2_ps"] = held[f"{tag}_master"] * 1e12
    values[f"{tag}_slave_tau_ps"] = held[f"{tag}_slave"] * 1e12
    return values


def figures(ours, kit, held, delay):
    """The printed figures (ps, fs or a ratio) from fit 1 of both cells, fit 2 of the four held latches and CLK to
    s1. The ratios are taken side by side and the worse side is kept."""
    values = _ratios(PREFIX, "ks", ours, kit, held)
    values["kit_fit_agreement_pct"] = 100 * max(_apart(kit[side]["tau"], held["kit_master"])
                                                for side in ("early", "late"))
    for tag, found in (("ks", ours), ("kit", kit)):
        values |= _fits(tag, found, held)
        values[f"{tag}_clk_s1_rise_ps"] = delay[tag][0] * 1e12
        values[f"{tag}_clk_s1_fall_ps"] = delay[tag][1] * 1e12
    return values


def rstsync_figures(ours, kit, held):
    """The printed figures of ks_rstsync2_1 from its fit 1, the kit flop's fit 1 and fit 2 of the held latches of
    both, taken as figures() takes them."""
    return _ratios(RSTSYNC_PREFIX, RSTSYNC_PREFIX, ours, kit, held) | _fits(RSTSYNC_PREFIX, ours, held)


def mtbf(values, tag, clock, data):
    """Mean time between failures (s) of a two-stage synchroniser from the printed figures of one cell (tag ks or
    kit) at a clock and data rate (Hz). The master holds through CLK high and the slave through CLK low, each
    resolving with its own tau, and s1 must have settled a CLK to s1 before the next rising edge; each side of fit
    1 adds its own rate."""
    half = 0.5 / clock
    slave = values[f"{tag}_slave_tau_ps"] * 1e-12
    settle = max(values[f"{tag}_clk_s1_rise_ps"], values[f"{tag}_clk_s1_fall_ps"]) * 1e-12
    if settle >= half:
        raise FitError(f"{tag}: CLK to s1 of {settle:g} s leaves the slave no time in a half period of {half:g} s")
    rate = 0.0
    for side in ("early", "late"):
        master = values[f"{tag}_tau_{side}_ps"] * 1e-12
        window = values[f"{tag}_window_{side}_fs"] * 1e-15
        rate += clock * data * window * math.exp(-half / master - (half - settle) / slave)
    return 1 / rate


def measure(header, netlist, vdd, process, folder):
    """Every figure, from a header file (models, .temp), a netlist file holding the three cells, vdd and the
    process."""
    folder = Path(folder)
    if process not in WAIT:
        raise BenchError(f"no wait is set for process {process!r}")
    cells = Path(netlist).read_text()
    for cell, latches in LATCHES.items():
        inner = nets(cells, cell)
        for node in (*latches.master, *latches.slave, latches.clock):
            if node not in inner:
                raise BenchError(f"{cell} has no net {node} to probe")

    def read(reader, deck, name, *extra):
        place = folder / name
        try:
            return reader(results(simulate(deck, place)), vdd, *extra)
        except BenchError as error:
            raise BenchError(f"{place}: {error}") from None

    def release(found, key):
        deck = release_deck(vdd, process, header, netlist, key, found[key])
        return pool.submit(read, growth, deck, f"release_{key}")

    with ThreadPoolExecutor(WORKERS) as pool:
        ours = pool.submit(read, sweep, sweep_deck(CELL, vdd, process, header, netlist), f"sweep_{CELL}", process)
        kit = pool.submit(read, sweep, sweep_deck(KIT, vdd, process, header, netlist), f"sweep_{KIT}", process)
        reset = pool.submit(read, sweep, sweep_deck(RSTSYNC, vdd, process, header, netlist), f"sweep_{RSTSYNC}",
                            process, "the release of RESET_B")
        delay = pool.submit(read, delays, delay_deck(vdd, header, netlist), "delay")
        held = {}
        for cells, name in ((SYNC2R_HELD, "balance"), (RSTSYNC_HELD, f"balance_{RSTSYNC}")):
            found = read(balances, balance_deck(vdd, header, netlist, cells), name, cells)
            held |= {key: release(found, key) for key, *rest in held_latches(cells)}
        held = {key: future.result() for key, future in held.items()}
        kit = kit.result()
        return figures(ours.result(), kit, held, delay.result()) | rstsync_figures(reset.result(), kit, held)


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_PROCESS", "SIGNOFF_DIR")
    return spice.bench_main("resolution", names, lambda found: measure(
        found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"], float(found["SIGNOFF_VDD"]), found["SIGNOFF_PROCESS"],
        found["SIGNOFF_DIR"]), BenchError)


if __name__ == "__main__":
    sys.exit(main())
