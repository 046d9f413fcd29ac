"""Records the cases of ks_rstsync2_1 at typ_1p20V_25C that the tests read: the result lines of every run of a
characterisation folder, and the clear pulse run alone at one full ramp and at the failing and the passing end of its
search at 0.0186 ns, with CLK held low and held high, on the extracted netlist.

    python tests/cases/characterise/rstsync.py build/char/typ_1p20V_25C/ks_rstsync2_1 SCRATCH_FOLDER
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path[:0] = [str(ROOT)]

from kiln_sync.characterise import decks, measure, profiles, run  # noqa: E402

CELL = "ks_rstsync2_1"
CORNER = decks.Corner("typ_1p20V_25C", "tt", 1.2, 25)
OUT = HERE / f"{CELL}_typ"
SLEW = decks.CONSTRAINT_SLEWS[0]


def results(text):
    return "".join(line + "\n" for line in text.splitlines() if line.startswith("result "))


def copied(folder):
    OUT.mkdir(exist_ok=True)
    for log in sorted(Path(folder).glob("*/ngspice.log")):
        text = log.read_text() + (log.parent / "ngspice.err").read_text()
        (OUT / f"{log.parent.name}.out").write_text(results(text))


def pulse_edges(scratch):
    """One deck a search: its reference run, then a run at one full ramp (shortest), at the search's failing end
    (narrower) and at its passing end (wider), each with its margin and the level of every check as a share of
    VDD."""
    header = Path(scratch) / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(decks.header(CORNER))
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    for search in profiles.of(CELL).searches:
        if search.kind != "reset":
            continue
        found = measure.results((OUT / f"{search.name}.out").read_text())
        plan = decks.layout(search, CORNER, SLEW, SLEW)
        ends = {"shortest": plan.floor, "narrower": found[f"{search.name}0_fail"],
                "wider": found[f"{search.name}0_pass"]}
        control = ["setplot const", "let g = 0", "let x = 0", *(f"let dref{probe} = 0" for probe, _ in search.probes)]
        control += [f"let x = {decks.window(search.kind, (plan.ramp, plan.ramp))[1]:.6f}"]
        control += decks._trial(search, CORNER, plan, "reference", True)
        for tag, x in ends.items():
            lines = decks._trial(search, CORNER, plan, tag, False)
            shown = []
            for when, _, levels in plan.checks:
                for probe in levels:
                    shown += [f"let level = {when}{probe} / {CORNER.vdd:g}",
                              f'echo "result {tag}_seen_{when}_{probe} $&level"']
            control += [f"let x = {x:.6f}"] + lines[:-2] + shown + lines[-2:] + [f'echo "result {tag}_g $&g"']
        first = {pin: [(a, level * CORNER.vdd) for a, b, level in plan.sources[pin] if not b] for pin in search.start}
        deck = decks._deck(f"{search.name} at its ends, {CELL}", profiles.of(CELL), CORNER, header, netlist,
                           decks.SEARCH_LOAD, first, dict(search.initial), control, decks.SEARCH_OPTIONS)
        text, _ = run.simulate(deck, Path(scratch) / search.name)
        (OUT / f"{search.name}_ends.out").write_text(results(text))


if __name__ == "__main__":
    copied(sys.argv[1])
    pulse_edges(sys.argv[2])
