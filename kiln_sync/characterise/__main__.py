import argparse
import json
import sys
from pathlib import Path

from kiln_sync import views
from kiln_sync.characterise import decks, liberty, profiles, run
from kiln_sync.characterise.measure import MeasureError


def _run(args):
    corner = run.corners()[args.corner]
    area = round(views.lef_area(args.lef.read_text(), args.cell), 4)
    result = run.characterise(args.cell, corner, args.netlist, args.folder, area, args.workers)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(result, indent=1) + "\n")
    effort = result["effort"]
    print(f"{args.cell} {args.corner}: {effort['processes']} ngspice processes, {effort['transients']} transients, "
          f"{effort['cpu_seconds']:.1f} CPU seconds")


def _liberty(args):
    results = [json.loads(path.read_text()) for path in args.results]
    liberty.write(results, args.corner, None, args.out)


def _searching(cell, effort):
    """Transients a search point, from the searches' processes."""
    searches = profiles.of(cell).searches
    spent = sum(effort["by_process"][search.name][0] for search in searches)
    return spent / sum(len(decks.grid_points(search)) for search in searches)


def _benchmark(args):
    rows = [json.loads(path.read_text()) for path in args.results]
    print(f"{'cell':<16} {'corner':<18} {'processes':>9} {'transients':>10} {'a point':>8} {'cpu s':>8} "
          f"{'runs of 0.5 s':>13}")
    totals = {}
    for row in rows:
        effort = row["effort"]
        print(f"{row['cell']:<16} {row['corner']:<18} {effort['processes']:>9} {effort['transients']:>10} "
              f"{_searching(row['cell'], effort):>8.2f} {effort['cpu_seconds']:>8.1f} "
              f"{effort['cpu_seconds'] / 0.5:>13.0f}")
        for name in (row["cell"], "library"):
            total = totals.setdefault(name, [0, 0, 0.0])
            totals[name] = [total[0] + effort["processes"], total[1] + effort["transients"],
                            total[2] + effort["cpu_seconds"]]

    # each cell at all its corners, then the library
    cells = [name for name in totals if name != "library"]
    for name in (cells if len(cells) > 1 else []) + ["library"]:
        processes, transients, spent = totals[name]
        label = "all corners" if name != "library" else ""
        print(f"{name:<16} {label:<18} {processes:>9} {transients:>10} {'':>8} {spent:>8.1f} {spent / 0.5:>13.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiln_sync.characterise")
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("run")
    one.add_argument("cell")
    one.add_argument("corner")
    one.add_argument("--netlist", type=Path, required=True)
    one.add_argument("--lef", type=Path, required=True)
    one.add_argument("--out", type=Path, required=True)
    one.add_argument("--folder", type=Path, required=True)
    one.add_argument("--workers", type=int)
    written = sub.add_parser("liberty")
    written.add_argument("corner")
    written.add_argument("out", type=Path)
    written.add_argument("results", type=Path, nargs="+")
    bench = sub.add_parser("benchmark")
    bench.add_argument("results", type=Path, nargs="+")
    args = parser.parse_args(argv)
    try:
        {"run": _run, "liberty": _liberty, "benchmark": _benchmark}[args.command](args)
    except (MeasureError, ValueError, KeyError, OSError) as error:
        print(f"kiln_sync.characterise: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
