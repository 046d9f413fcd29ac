import argparse
import sys
from pathlib import Path

from kiln_sync import circuits, family, functions


def _cell(name):
    return family.by_name(name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiln_sync")
    sub = parser.add_subparsers(dest="view", required=True)
    for view in ("cdl", "gds", "verilog"):
        one = sub.add_parser(view)
        one.add_argument("cell")
        one.add_argument("out", type=Path)
    lef = sub.add_parser("lef")
    lef.add_argument("cell")
    lef.add_argument("gds", type=Path)
    lef.add_argument("out", type=Path)
    check = sub.add_parser("params")
    check.add_argument("function")
    check.add_argument("--stages")
    check.add_argument("--clear")
    check.add_argument("--drive", default="1")
    args = parser.parse_args(argv)

    try:
        if args.view == "params":
            print(family.cell(args.function, args.stages, args.clear, args.drive).name)
            return 0
        cell = _cell(args.cell)
        if args.view == "cdl":
            circuits.write_cdl(functions.of(cell).circuit(), args.out)
        elif args.view == "gds":
            from kiln_sync import layout
            layout.write_gds(cell, args.out)
        elif args.view == "lef":
            from kiln_sync import views
            views.write_lef(cell, args.gds, args.out)
        elif args.view == "verilog":
            from kiln_sync import views
            # the typical Liberty, once characterised, gives the model its specify block
            typical = views.TYPICAL if views.TYPICAL.is_file() else None
            views.write_verilog(functions.of(cell).circuit(), args.out, typical)
    except (family.Refused, ValueError, RuntimeError, OSError) as error:
        print(f"kiln_sync: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
