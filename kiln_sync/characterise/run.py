import os
import subprocess
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kiln_sync.characterise import decks, measure
from kiln_sync.characterise.measure import MeasureError

TIMEOUT = 1800
LIMITS = Path("signoff/kiln_sync.limits.toml")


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


def points(search):
    """(pin slew, CLK slew) of each point: 2 x 2 for constraints, the diagonal for pulse widths."""
    if search.kind in decks.PULSES:
        return [(slew, slew) for slew in decks.CONSTRAINT_SLEWS]
    return [(pin, clock) for pin in decks.CONSTRAINT_SLEWS for clock in decks.CONSTRAINT_SLEWS]


def jobs(cell, corner, header, netlist):
    """{name: (deck, plan)}, the longest first."""
    found = {}
    for slew in reversed(decks.SLEWS):
        found[f"grid{decks.SLEWS.index(slew)}"] = decks.grid_deck(cell, corner, header, netlist, slew)
    for search in decks.SEARCHES:
        found[search.name] = decks.search_deck(search, cell, corner, header, netlist, points(search))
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
    texts = {name: text for name, (text, _) in done.items()}
    seconds = {name: spent for name, (_, spent) in done.items()}

    found = {}
    for name, text in texts.items():
        try:
            found[name] = measure.results(text)
        except MeasureError as error:
            raise MeasureError(f"{folder / name}: {error}") from None
    result = assemble(cell, corner, area, planned, found)
    transients = {name: text.count("Initial Transient Solution") for name, text in texts.items()}
    result["effort"] = {"processes": len(texts), "transients": sum(transients.values()),
                        "cpu_seconds": round(sum(seconds.values()), 2),
                        "by_process": {name: [transients[name], round(seconds[name], 2)] for name in texts}}
    return result


def assemble(cell, corner, area, planned, found):
    vdd = corner.vdd
    size = len(decks.SLEWS), len(decks.LOADS)
    tables = {name: [[None] * size[1] for _ in range(size[0])] for name in (
        "cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power",
        "clear_fall", "clear_transition", "clear_power")}
    pins = {}
    rows, mean, leaking = measure.leakage(found["leakage"], vdd)
    kept = {measure.side(event) for event in decks.sequence(decks.SHORT_RUN, corner, decks.SLEWS[0], decks.LOADS[1])[0]
            if event.moves}
    for i, slew in enumerate(decks.SLEWS):
        name = f"grid{i}"
        _, plan = planned[name]
        for j, (tag, (load, events)) in enumerate(plan.items()):
            figures = measure.run_figures(found[name], tag, load, events, vdd, leaking)
            if j == 0:
                measure.check_sides(figures, kept)
                for (pin, edge), values in measure.pin_figures(figures, vdd).items():
                    pins.setdefault(pin, {}).setdefault(edge, {"energy": [], "capacitance": []})
                    pins[pin][edge]["energy"].append(values["energy"] * 1e12)
                    pins[pin][edge]["capacitance"].append(values["capacitance"] * 1e12)
            picked = measure.arcs(figures)
            for (pin, edge), (delay, transition, energy, _) in picked.items():
                if pin == "CLK":
                    tables[f"cell_{edge}"][i][j] = delay * 1e9
                    tables[f"{edge}_transition"][i][j] = transition * 1e9
                    tables[f"{edge}_power"][i][j] = energy * 1e12
                elif pin == "RESET_B" and edge == "fall":
                    tables["clear_fall"][i][j] = delay * 1e9
                    tables["clear_transition"][i][j] = transition * 1e9
                    tables["clear_power"][i][j] = energy * 1e12
                else:
                    raise MeasureError(f"{pin} moves Q to {edge}, which no arc describes")
    for name, table in tables.items():
        if any(value is None for row in table for value in row):
            raise MeasureError(f"table {name} has entries that no run measured")

    values = {}
    for search in decks.SEARCHES:
        _, plans = planned[search.name]
        values[search.name] = [measure.search_value(found[search.name], tag) for tag in plans]

    def grid2(name):
        return [values[name][2 * i:2 * i + 2] for i in range(2)]

    def guarded(name):
        return [[value + decks.GUARD for value in row] for row in grid2(name)]

    def worst(*names):
        return measure.worst_each(*(values[name] for name in names))

    capacitance = {pin: {edge: pins[pin][edge]["capacitance"][0] for edge in ("rise", "fall")} for pin in decks.PINS}
    return {
        "cell": cell, "corner": corner.name, "process": corner.process, "vdd": vdd, "temp": corner.temp,
        "area": area,
        "slews": list(decks.SLEWS), "loads": list(decks.LOADS), "constraint_slews": list(decks.CONSTRAINT_SLEWS),
        "capacitance": capacitance,
        "timing": [
            {"pin": "Q", "related": "CLK", "type": "rising_edge", "sense": "non_unate",
             "cell_rise": tables["cell_rise"], "rise_transition": tables["rise_transition"],
             "cell_fall": tables["cell_fall"], "fall_transition": tables["fall_transition"]},
            {"pin": "Q", "related": "RESET_B", "type": "clear", "sense": "positive_unate",
             "cell_fall": tables["clear_fall"], "fall_transition": tables["clear_transition"]},
        ],
        "power": [
            {"pin": "Q", "related": "CLK", "rise_power": tables["rise_power"], "fall_power": tables["fall_power"]},
            {"pin": "Q", "related": "RESET_B", "fall_power": tables["clear_power"]},
            {"pin": "CLK", "when": None, "rise_power": pins["CLK"]["rise"]["energy"], "fall_power": pins["CLK"]["fall"]["energy"]},
            {"pin": "D", "when": "!CLK&RESET_B", "rise_power": pins["D"]["rise"]["energy"], "fall_power": pins["D"]["fall"]["energy"]},
            {"pin": "RESET_B", "when": None, "rise_power": pins["RESET_B"]["rise"]["energy"],
             "fall_power": pins["RESET_B"]["fall"]["energy"]},
        ],
        "constraints": [
            {"pin": "D", "related": "CLK", "type": "setup_rising", "rise": guarded("setup_rise"),
             "fall": guarded("setup_fall")},
            {"pin": "D", "related": "CLK", "type": "hold_rising", "rise": guarded("hold_rise"), "fall": guarded("hold_fall")},
            {"pin": "RESET_B", "related": "CLK", "type": "recovery_rising", "rise": guarded("recovery")},
            {"pin": "RESET_B", "related": "CLK", "type": "removal_rising", "rise": guarded("removal")},
            {"pin": "CLK", "related": "CLK", "type": "min_pulse_width", "rise": worst("clock_high_0", "clock_high_1"),
             "fall": worst("clock_low_0", "clock_low_1")},
            {"pin": "RESET_B", "related": "RESET_B", "type": "min_pulse_width",
             "fall": worst("reset_clock_low", "reset_clock_high")},
        ],
        "leakage": [{"when": name, "value": watts} for name, watts in rows],
        "cell_leakage": mean,
    }
