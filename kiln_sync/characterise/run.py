import os
import subprocess
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kiln_sync.characterise import decks, measure, profiles
from kiln_sync.characterise.measure import MeasureError

TIMEOUT = 1800
LIMITS = Path("signoff/kiln_sync.limits.toml")

# ngspice can abort a transient with "Timestep too small" at its stop time, where its last step has fallen a
# rounding error short of it (removal of ks_rstsync2_1 at slow_1p08V_125C, at one trial of 330). A search that
# meets it runs once more with every stop LATER ns later, which leaves every measured time as it was.
STOPPED = "Timestep too small"
LATER = 1e-6


def corners(path=LIMITS):
    """{name: Corner} of the locked specification."""
    found = {}
    for entry in tomllib.loads(Path(path).read_text()).get("corner", []):
        found[entry["name"]] = decks.Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
    if not found:
        raise MeasureError(f"{path} names no corner")
    return found


def workers():
    return len(os.sched_getaffinity(0))


def simulate(deck, folder):
    """Run one deck in a folder of its own, one thread; return what ngspice wrote and the CPU seconds it took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text(deck)
    (folder / ".spiceinit").write_text(decks.spiceinit())
    environment = os.environ | {"OMP_NUM_THREADS": "1", "PDK": "ihp-sg13g2"}
    environment.pop("SPICE_USERINIT_DIR", None)
    with open(folder / "ngspice.log", "w") as out, open(folder / "ngspice.err", "w") as err:
        process = subprocess.Popen(["ngspice", "-b", "deck.cir"], cwd=folder, stdout=out, stderr=err,
                                   stdin=subprocess.DEVNULL, env=environment)
        killed = threading.Event()

        def kill():
            killed.set()
            process.kill()

        timer = threading.Timer(TIMEOUT, kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if killed.is_set():
        raise MeasureError(f"ngspice had not finished after {TIMEOUT} s in {folder}")
    text = (folder / "ngspice.log").read_text(errors="replace") + (folder / "ngspice.err").read_text(errors="replace")
    if process.returncode:
        raise MeasureError(f"ngspice exited with {process.returncode} in {folder}")
    return text, usage.ru_utime + usage.ru_stime


def jobs(cell, corner, header, netlist):
    """{name: (deck, plan)}, the longest first."""
    found = {}
    for slew in reversed(decks.SLEWS):
        found[f"grid{decks.SLEWS.index(slew)}"] = decks.grid_deck(cell, corner, header, netlist, slew)
    for search in profiles.of(cell).searches:
        found[search.name] = decks.search_deck(search, cell, corner, header, netlist)
    found["leakage"] = (decks.leakage_deck(cell, corner, header, netlist), None)
    return found


def characterise(cell, corner, netlist, folder, area, count=None):
    """The characterisation result of one cell at one corner, as a dict in Liberty units."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(decks.header(corner))
    planned = jobs(cell, corner, header, netlist)

    with ThreadPoolExecutor(count or workers()) as pool:
        done = dict(zip(planned, pool.map(lambda name: simulate(planned[name][0], folder / name), planned)))
    efforts = {name: [text.count("Initial Transient Solution"), spent] for name, (text, spent) in done.items()}
    processes = len(done)

    late = [search for search in profiles.of(cell).searches if STOPPED in done[search.name][0]]
    if late:
        planned |= {search.name: decks.search_deck(search, cell, corner, header, netlist, later=LATER)
                    for search in late}
        with ThreadPoolExecutor(count or workers()) as pool:
            names = [search.name for search in late]
            done |= dict(zip(names, pool.map(lambda name: simulate(planned[name][0], folder / f"{name}_later"),
                                             names)))
        for name in names:
            efforts[name] = [efforts[name][0] + done[name][0].count("Initial Transient Solution"),
                             efforts[name][1] + done[name][1]]
        processes += len(late)
    texts = {name: text for name, (text, _) in done.items()}

    found = {}
    for name, text in texts.items():
        try:
            found[name] = measure.results(text)
        except MeasureError as error:
            raise MeasureError(f"{folder / name}: {error}") from None
    result = assemble(cell, corner, area, planned, found)
    leaking = measure.leakage(profiles.of(cell), found["leakage"], corner.vdd)[2]
    again = remeasure(cell, corner, header, netlist, folder, result, leaking, count)
    efforts |= {name: [text.count("Initial Transient Solution"), spent] for name, (text, spent) in again.items()}
    result["effort"] = {"processes": processes + len(again),
                        "transients": sum(transients for transients, _ in efforts.values()),
                        "cpu_seconds": round(sum(spent for _, spent in efforts.values()), 2),
                        "by_process": {name: [transients, round(spent, 2)]
                                       for name, (transients, spent) in efforts.items()}}
    if late:
        result["later"] = [search.name for search in late]
    return result


def searches(planned):
    """(name, {tag: Layout}) of every search among planned decks."""
    for name, (_, plans) in planned.items():
        if isinstance(plans, dict) and all(isinstance(plan, decks.Layout) for plan in plans.values()):
            yield name, plans


def searched(planned, found):
    """{search: [limit (ns)]} of every search in planned, in its order. A pulse width is checked against its
    narrowest, one full ramp, and the levels that a search keeps against what its checks ask for."""
    values = {}
    for name, plans in searches(planned):
        values[name] = []
        for tag, plan in plans.items():
            values[name].append(measure.search_value(found[name], tag, plan.floor))
            if plan.search.reread:
                measure.levels_held(found[name], tag, plan.checks)
    return values


def histories(planned, found):
    """{search: [start that set each point]} of every search in planned that has more than one start."""
    chosen = {}
    for name, plans in searches(planned):
        starts = next(iter(plans.values())).search.starts
        if len(starts) > 1:
            chosen[name] = [measure.search_start(found[name], tag, starts) for tag in plans]
    return chosen


def square(values):
    """A constraint table from its search's limits and the limit at the centre of its first cell, row by row, and
    what the centre gave. Every entry lies GUARD further on the safe side, and further by the shortfall, the
    amount by which the table's bilinear reading at that centre, the mean of the cell's corners, falls short of
    the limit there."""
    size = len(decks.CONSTRAINT_SLEWS)
    if len(values) != size * size + 1:
        raise MeasureError(f"{len(values)} limits are not a {size} x {size} table and the centre of its first cell")
    reading = (values[0] + values[1] + values[size] + values[size + 1]) / 4
    shortfall = max(0.0, values[-1] - reading)
    rows = [[value + decks.GUARD + shortfall for value in values[size * i:size * (i + 1)]] for i in range(size)]
    return rows, {"centre": values[-1], "reading": reading, "shortfall": shortfall}


def assemble(cell, corner, area, planned, found):
    profile = profiles.of(cell)
    vdd = corner.vdd
    size = len(decks.SLEWS), len(decks.LOADS)
    tables = {(related, edge, what): [[None] * size[1] for _ in range(size[0])]
              for related, _, _, edges in profile.arcs for edge in edges for what in ("delay", "transition", "energy")}
    energies, capacitance = {}, {}
    rows, mean, leaking = measure.leakage(profile, found["leakage"], vdd)
    kept = measure.kept_sides(profile, corner)
    for i, slew in enumerate(decks.SLEWS):
        name = f"grid{i}"
        _, plan = planned[name]
        for j, (tag, (load, events)) in enumerate(plan.items()):
            figures = measure.run_figures(profile, found[name], tag, load, events, vdd, leaking)
            if j == 0:
                measure.check_sides(profile, figures, kept)
                for key, energy in measure.state_energies(profile, figures).items():
                    energies.setdefault(key, []).append(energy * 1e12)
            if (i, j) == (0, 0):
                for (pin, edge), farads in measure.capacitances(profile, figures, vdd).items():
                    capacitance.setdefault(pin, {})[edge] = farads * 1e12
            picked = measure.arcs(profile, figures, kept)
            for (pin, edge), (delay, transition, energy, _) in picked.items():
                if (pin, edge, "delay") not in tables:
                    raise MeasureError(f"{pin} moves Q to {edge}, which no arc describes")
                tables[pin, edge, "delay"][i][j] = delay * 1e9
                tables[pin, edge, "transition"][i][j] = transition * 1e9
                tables[pin, edge, "energy"][i][j] = energy * 1e12
    for (related, edge, what), table in tables.items():
        if any(value is None for row in table for value in row):
            raise MeasureError(f"the {what} table of Q's {edge} from {related} has entries that no run measured")

    values = searched(planned, found)
    kinds = {search.name: search.kind for search in profile.searches}
    squares = {name: square(values[name]) for name, kind in kinds.items() if kind not in decks.PULSES}
    margins = {name: found for name, (_, found) in squares.items()}

    def table(names):
        if all(kinds[name] in decks.PULSES for name in names):
            return measure.worst_each(*(values[name] for name in names))
        if len(names) != 1:
            raise MeasureError(f"a constraint table takes one search, not {', '.join(names)}")
        return squares[names[0]][0]

    timing, power = [], []
    for related, kind, sense, edges in profile.arcs:
        arc = {"pin": "Q", "related": related, "type": kind, "sense": sense}
        for edge in edges:
            arc |= {f"cell_{edge}": tables[related, edge, "delay"],
                    f"{edge}_transition": tables[related, edge, "transition"]}
        timing.append(arc)
        power.append({"pin": "Q", "related": related} | {f"{edge}_power": tables[related, edge, "energy"]
                                                         for edge in edges})

    return {
        "cell": cell, "corner": corner.name, "process": corner.process, "vdd": vdd, "temp": corner.temp,
        "area": area,
        "slews": list(decks.SLEWS), "loads": list(decks.LOADS), "constraint_slews": list(decks.CONSTRAINT_SLEWS),
        "capacitance": capacitance,
        "timing": timing,
        "power": power + input_power(profile, energies),
        "constraints": [{"pin": pin, "related": related, "type": kind}
                        | {key: table(names) for key, names in keys.items()}
                        for pin, related, kind, keys in profile.constraints],
        "margins": margins,
        "starts": histories(planned, found),
        "leakage": [{"when": name, "value": watts} for name, watts in rows],
        "cell_leakage": mean,
    }


def default(pin, rows):
    """A pin's power entry without a state: the mean of its states' entries at each slew."""
    entry = {"pin": pin, "when": None}
    for key in ("rise_power", "fall_power"):
        entry[key] = [sum(column) / len(column) for column in zip(*(row[key] for row in rows))]
    return entry


def input_power(profile, energies):
    """Each input's power entries (pJ by slew) from {(pin, when, edge): [pJ]}: its states in the kit's order, then
    the default."""
    entries = []
    for pin, states in profile.power_states.items():
        rows = []
        for levels in states:
            name = profile.when(levels)
            rows.append({"pin": pin, "when": name, "rise_power": energies[pin, name, "rise"],
                         "fall_power": energies[pin, name, "fall"]})
        entries += rows + [default(pin, rows)]
    return entries


def tables_apart(result):
    """(entry, key, point) of each point that stands apart in an energy table of a result: Q's from CLK and from
    RESET_B by slew and load, and each input state's by slew. A default is a mean and is not looked at."""
    found = []
    for number, entry in enumerate(result["power"]):
        if "related" in entry:
            axes = (decks.SLEWS, decks.LOADS)
        elif entry["when"] is None:
            continue
        else:
            axes = (decks.SLEWS,)
        for key in ("rise_power", "fall_power"):
            if key in entry:
                found += [(number, key, point) for point in measure.apart(entry[key], *axes)]
    return found


def remeasure(cell, corner, header, netlist, folder, result, leaking, count=None):
    """Measures every point that stands apart in an energy table again, in a run of its own at the point's slew and
    load (the lightest for an input's state), puts the second value in the table and records both values in
    result["remeasured"]. Points of one slew and load share the run. Returns {name: (text, CPU seconds)}."""
    flagged = tables_apart(result)
    runs = {}
    for _, _, point in flagged:
        i, j = point[0], point[1] if len(point) > 1 else 0
        runs[i, j] = f"again{i}_{j}"
    profile = profiles.of(cell)
    planned = {name: decks.point_deck(cell, corner, header, netlist, decks.SLEWS[i], j)
               for (i, j), name in runs.items()}
    with ThreadPoolExecutor(count or workers()) as pool:
        done = dict(zip(planned, pool.map(lambda name: simulate(planned[name][0], Path(folder) / name), planned)))

    kept = measure.kept_sides(profile, corner)
    again = {}
    for (i, j), name in runs.items():
        ((tag, (load, events)),) = planned[name][1].items()
        try:
            figures = measure.run_figures(profile, measure.results(done[name][0]), tag, load, events, corner.vdd,
                                          leaking)
            again[i, j] = (measure.arcs(profile, figures, kept),
                           measure.state_energies(profile, figures) if j == 0 else {})
        except MeasureError as error:
            raise MeasureError(f"{Path(folder) / name}: {error}") from None

    records = []
    for number, key, point in flagged:
        entry = result["power"][number]
        edge = key.split("_")[0]
        i, j = point[0], point[1] if len(point) > 1 else 0
        arcs, states = again[i, j]
        record = {"pin": entry["pin"]}
        if "related" in entry:
            second = arcs[entry["related"], edge][2] * 1e12
            first, entry[key][i][j] = entry[key][i][j], second
            record["related"] = entry["related"]
        else:
            second = states[entry["pin"], entry["when"], edge] * 1e12
            first, entry[key][i] = entry[key][i], second
            record["when"] = entry["when"]
        records.append(record | {"table": key, "slew": decks.SLEWS[i], "load": decks.LOADS[j], "first": first,
                                 "second": second})
    still = set(tables_apart(result))
    for record, item in zip(records, flagged):
        record["apart"] = item in still
    for number, entry in enumerate(result["power"]):
        if entry.get("related") is None and entry["when"] is None:
            rows = [other for other in result["power"] if other["pin"] == entry["pin"] and other.get("when")]
            result["power"][number] = default(entry["pin"], rows)
    result["remeasured"] = records
    return done
