import math

from kiln_sync import spice
from kiln_sync.characterise import decks

# an output read at the end of its window must be this close to its rail, as a share of the supply
SETTLED = {"Q": 0.02, "s1": 0.10}

# a side state left out of the runs at heavier loads may be slower than the ones kept by at most this
SIDE_SHARE = 0.005
SIDE_SECONDS = 0.5e-12

# A point of an energy table stands apart where it lies off the straight line through its two neighbours, at an
# edge the line through the two points inside it, by more than APART_SHARE of its value and APART_FLOOR pJ, along
# every axis of the table and to the same side.
APART_SHARE = 0.1
APART_FLOOR = 0.002


class MeasureError(ValueError):
    pass


def results(text):
    """{name: value} of every 'result NAME VALUE' line; any ngspice error, garbled or repeated line fails."""
    return spice.results(text, MeasureError)


def need(found, name):
    if name not in found:
        raise MeasureError(f"result {name} is missing")
    return found[name]


def slowest(candidates):
    """The candidate with the largest first item; ties keep the first."""
    if not candidates:
        raise MeasureError("no candidate to pick from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[0] > best[0]:
            best = candidate
    return best


def worst_each(*rows):
    """Point by point, the largest of several searches' values."""
    if not rows or len({len(row) for row in rows}) != 1:
        raise MeasureError("searches to compare point by point differ in length")
    return [slowest([(value,) for value in column])[0] for column in zip(*rows)]


# grid runs


def window_figures(profile, found, name, event, vdd, load, start_q, leaking):
    """Levels, energy (J) and input charge (C) of one window, after its levels are checked. Leakage is the mean of
    the states before and after (W, from the leakage run); the load's share is what the supply gave it over the
    window, C x VDD x the rise of Q, so that a tail still to come is left out of both."""
    for node, share in SETTLED.items():
        level = need(found, f"{name}_{node.lower()}")
        wanted = event.after[node] * vdd
        if abs(level - wanted) > share * vdd:
            raise MeasureError(f"{name}: {node} is {level:.4g} V at the end of its window, not {wanted:g} V")
    span = (event.end - event.start) * 1e-9
    supplied = -vdd * need(found, f"{name}_charge")
    standing = (leaking[profile.key(event.before)] + leaking[profile.key(event.after)]) / 2 * span
    end_q = need(found, f"{name}_q")
    charged = load * 1e-12 * vdd * (end_q - start_q) if event.moves and event.after["Q"] else 0.0
    return {"energy": supplied - standing - charged, "input": abs(need(found, f"{name}_input")), "q": end_q}


def edge_figures(found, name, event, vdd):
    """Delay and 20 to 80 % transition (s) of an edge of Q."""
    low, half, high = (need(found, f"{name}_{what}") for what in ("low", "half", "high"))
    rising = event.after["Q"]
    if not (low < half < high if rising else high < half < low):
        raise MeasureError(f"{name}: Q crosses 20, 50 and 80 % out of order")
    delay = half - event.time * 1e-9
    if not 0 < delay < (event.end - event.time) * 1e-9:
        raise MeasureError(f"{name}: a delay of {delay:g} s lies outside its window")
    return {"delay": delay, "transition": abs(high - low)}


def run_figures(profile, found, tag, load, events, vdd, leaking):
    """Every window of one run: [(event, figures)]."""
    figures, start_q = [], 0.0
    for k, event in enumerate(events):
        name = f"{tag}e{k}"
        values = window_figures(profile, found, name, event, vdd, load, start_q, leaking)
        start_q = values["q"]
        if event.moves:
            values |= edge_figures(found, name, event, vdd)
        figures.append((event, values))
    return figures


def kept_sides(profile, corner):
    """Side states of the edges of Q that the run at every load holds."""
    events = decks.sequence(profile, profile.short_run, corner, decks.SLEWS[0], decks.LOADS[1])[0]
    return {profile.side(event) for event in events if event.moves}


def arcs(profile, figures, kept):
    """{(pin, edge of Q): (delay, transition, energy, side)} of each arc in one run: the delay and side of the
    slowest side state, the slowest transition of any side state apart from the delay, and the largest energy of
    the side states in kept."""
    grouped = {}
    for event, values in figures:
        if event.moves:
            key = (event.pin, "rise" if event.after["Q"] else "fall")
            grouped.setdefault(key, []).append((values["delay"], values["transition"], values["energy"],
                                                profile.side(event)))
    picked = {}
    for key, candidates in grouped.items():
        delay, _, _, state = slowest(candidates)
        transition = slowest([(transition,) for _, transition, _, _ in candidates])[0]
        energies = [energy for _, _, energy, other in candidates if other in kept]
        if not energies:
            raise MeasureError(f"no side state of {key} is kept at the heavier loads")
        picked[key] = (delay, transition, max(energies), state)
    return picked


def check_sides(profile, figures, kept):
    """The run at the lightest load holds every side state; those left out at heavier loads must be no slower, in
    delay and in transition, than the slowest kept."""
    grouped = {}
    for event, values in figures:
        if event.moves:
            key = (event.pin, "rise" if event.after["Q"] else "fall")
            grouped.setdefault(key, []).append((values, profile.side(event)))
    for key, candidates in grouped.items():
        if not any(state in kept for _, state in candidates):
            raise MeasureError(f"no side state of {key} is kept at the heavier loads")
        for what in ("delay", "transition"):
            inside = max(values[what] for values, state in candidates if state in kept)
            for values, state in candidates:
                if state not in kept and values[what] - inside > max(SIDE_SHARE * inside, SIDE_SECONDS):
                    raise MeasureError(f"side state {state} of {key} has a {what} of {values[what] * 1e12:.2f} ps, "
                                       f"slower than the {inside * 1e12:.2f} ps kept at heavier loads")


def quiet(figures, pin, level):
    """Windows of a pin's edge that move neither s1 nor Q."""
    return [values for event, values in figures if event.pin == pin and event.level == level
            and event.before["Q"] == event.after["Q"] and event.before["s1"] == event.after["s1"]]


def capacitances(profile, figures, vdd):
    """{(pin, edge): F} of each input's rise and fall where neither s1 nor Q moves, the largest of each."""
    found = {}
    for pin in profile.inputs:
        for level, edge in ((1, "rise"), (0, "fall")):
            windows = quiet(figures, pin, level)
            if not windows:
                raise MeasureError(f"the run has no quiet {edge} of {pin}")
            found[pin, edge] = max(values["input"] / vdd for values in windows)
    return found


def state_energies(profile, figures):
    """{(pin, when, edge): J} of every input power state: the largest energy of the windows in which the pin takes
    that edge from the state's levels and Q stays. Every level of s1 that the state allows must have a window."""
    found = {}
    for pin, states in profile.power_states.items():
        for levels in states:
            name = profile.when(levels)
            for level, edge in ((1, "rise"), (0, "fall")):
                windows = [(event.before["s1"], values["energy"]) for event, values in figures
                           if event.pin == pin and event.level == level and event.before["Q"] == event.after["Q"]
                           and all(event.before[other] == value for other, value in levels.items())]
                for s1 in profile.stage_levels(pin, level, levels):
                    if s1 not in {held for held, _ in windows}:
                        raise MeasureError(f"the run has no {edge} of {pin} in state {name} with s1 at {s1}")
                found[pin, name, edge] = max(energy for _, energy in windows)
    return found


# energy tables


def off_line(values, axis, k):
    """How far values[k] lies from the straight line through its neighbours along axis."""
    last = len(values) - 1
    a, b = (1, 2) if k == 0 else (last - 1, last - 2) if k == last else (k - 1, k + 1)
    return values[k] - values[a] - (values[b] - values[a]) * (axis[k] - axis[a]) / (axis[b] - axis[a])


def stands_apart(value, offsets):
    limit = max(APART_SHARE * abs(value), APART_FLOOR)
    return all(abs(offset) > limit for offset in offsets) and len({offset > 0 for offset in offsets}) == 1


def apart(table, slews, loads=None):
    """Points of an energy table (pJ) that stand apart: (row, column) of a table by slew and load, (row,) of a
    table by slew alone."""
    if loads is None:
        return [(i,) for i, value in enumerate(table) if stands_apart(value, [off_line(table, slews, i)])]
    found = []
    for i, row in enumerate(table):
        for j, value in enumerate(row):
            column = [line[j] for line in table]
            if stands_apart(value, [off_line(row, loads, j), off_line(column, slews, i)]):
                found.append((i, j))
    return found


# searches


def levels_held(found, tag, checks):
    """The levels that the passing end of a search kept, as shares of VDD, against those its checks ask for: below
    DISTURBANCE where low, above 1 - DISTURBANCE where high."""
    for when, _, levels in checks:
        for probe, level in levels.items():
            share = need(found, f"{tag}_seen_{when}_{probe}")
            if share < -0.5:
                raise MeasureError(f"{tag}: no run of the search passed, so it kept no levels")
            if not (share > 1 - decks.DISTURBANCE if level else share < decks.DISTURBANCE):
                raise MeasureError(f"{tag}: at the passing end {probe} is {share:.3g} VDD at {when}, not {level}")


def search_value(found, tag, floor=None):
    """The passing end (ns) of a search, after its ends and its bracket are checked. A pulse width is never
    narrower than floor, one full ramp, and one that works there needs no failing end."""
    passing, failing, steps, margin, against, least = (
        need(found, f"{tag}_{what}") for what in ("pass", "fail", "steps", "margin", "failing", "floor"))
    if margin <= 0:
        raise MeasureError(f"{tag}: the cell does not work at the passing end of the search")
    if floor is not None and passing < floor * (1 - 1e-6):
        raise MeasureError(f"{tag}: a pulse of {passing:g} ns is narrower than one full ramp, {floor:g} ns")
    if least:
        if floor is None or not math.isclose(passing, floor, rel_tol=1e-6):
            raise MeasureError(f"{tag}: the search stopped at a floor other than a pulse's full ramp")
        return passing
    if against > 0:
        raise MeasureError(f"{tag}: the cell works at the failing end, so the search has not bracketed its limit")
    closed = passing - failing <= decks.CLOSE * 1.001 or 0 < margin <= decks.ROOT
    if steps > decks.STEPS or not closed or passing < failing:
        raise MeasureError(f"{tag}: the search ended {passing - failing:g} ns wide after {steps:g} steps, "
                           f"not within {decks.CLOSE:g} ns")
    return passing


def search_start(found, tag, starts):
    """The start that set a point of a search with several: the first, unless a further one failed at the first's
    passing end and the point searched on with it (the last such)."""
    chosen = need(found, f"{tag}_set")
    if chosen not in range(len(starts)):
        raise MeasureError(f"{tag}: set is {chosen:g}, not a start of {', '.join(starts)}")
    margins = [need(found, f"{tag}_start{index}") for index in range(1, len(starts))]
    failed = [index for index, margin in enumerate(margins, 1) if margin <= 0]
    if chosen != (failed[-1] if failed else 0):
        raise MeasureError(f"{tag}: set is {chosen:g}, but the starts that failed at the first's passing end are "
                           f"{failed or 'none'}")
    return starts[int(chosen)]


# leakage


def leakage(profile, found, vdd):
    """[(when, pW)], each the mean over the states that the pins do not tell apart, the mean of all (pW), and
    {state: W} of every state."""
    groups = {}
    every = []
    each = {}
    for k, state in enumerate(profile.states()):
        name = profile.when(state)
        for node, label in (("Q", f"q{k}"), ("s1", f"s{k}")):
            level = need(found, label)
            if abs(level - state[node] * vdd) > SETTLED["s1"] * vdd:
                raise MeasureError(f"state {k} ({name}, s1={state['s1']}) is lost: {node} is {level:.4g} V")
        watts = need(found, f"leak{k}")
        if watts <= 0:
            raise MeasureError(f"state {k} draws {watts:g} W from the supply")
        groups.setdefault(name, []).append(watts)
        every.append(watts)
        each[profile.key(state)] = watts
    rows = [(name, sum(values) / len(values) * 1e12) for name, values in groups.items()]
    return rows, sum(every) / len(every) * 1e12, each
