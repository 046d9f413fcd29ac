import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

KIT_CELL = "sg13g2_dfrbpq_1"
PLATFORM = "ihp-sg13g2"
FLIPS = ("R0", "MY")
OFFSETS = tuple(range(7))
SITE = 480
HEIGHT = 3780
TRACK = 420
ROW_PITCH = 10080
ROUTING_LAYERS = "Metal2-Metal5"
TIMEOUT = 900
DONE = "[INFO DRT-0166] Complete pin access."
HEADER = "kiln-sync pin access 1"
SCRIPT = Path(__file__).with_name("pin_access.tcl")


class AccessError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    offset: int
    flip: str
    pin: str
    points: int
    kit_minimum: int

    @property
    def passed(self):
        return enough(self.points, self.kit_minimum)


def enough(points, kit_minimum):
    return points >= 1 and points >= kit_minimum


@dataclass
class Result:
    kit: list
    rows: list

    @property
    def failures(self):
        return [row for row in self.rows if not row.passed]

    @property
    def passed(self):
        return bool(self.rows) and not self.failures

    def table(self, rows=None):
        rows = self.rows if rows is None else rows
        lines = [f"{'cell':<24} {'offset':>6} {'flip':<4} {'pin':<12} {'points':>6} {'kit minimum':>11}"]
        for row in rows:
            mark = "" if row.passed else "  FAIL"
            lines.append(
                f"{row.cell:<24} {row.offset:>6} {row.flip:<4} {row.pin:<12} {row.points:>6} {row.kit_minimum:>11}{mark}"
            )
        return "\n".join(lines)


def platform_files(environ=None):
    environ = os.environ if environ is None else environ
    flow = Path(environ.get("FLOW_HOME") or "/opt/orfs/flow")
    pdk = Path(environ.get("PDK_ROOT") or "/opt/pdk")
    return {
        "tech": flow / "platforms" / PLATFORM / "lef" / "sg13g2_tech.lef",
        "tracks": flow / "platforms" / PLATFORM / "make_tracks.tcl",
        "kit": pdk / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef",
    }


def macros(path):
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"no LEF at {path}")
    names = re.findall(r"^\s*MACRO\s+(\S+)\s*$", path.read_text(), re.M)
    if not names:
        raise AccessError(f"{path}: no MACRO")
    return names


def tcl(value):
    if isinstance(value, (list, tuple)):
        return "[list " + " ".join(tcl(item) for item in value) + "]"
    return re.sub(r"[^\w/.+,:=@%~-]", escape, str(value), flags=re.ASCII)


def escape(match):
    char = match.group()
    return "\\" + char if " " <= char <= "~" else f"\\U{ord(char):08x}"


def find_openroad(openroad=None):
    name = openroad or "openroad"
    found = shutil.which(name)
    if found is None:
        where = "at that path" if os.sep in name else "on PATH"
        raise AccessError(f"openroad not found: no executable {name!r} {where}")
    return found


def check_log(text, unreached=()):
    lines = text.splitlines()
    for line in lines:
        missing = re.fullmatch(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \(\S+\)\.", line)
        if missing and missing.groups() in unreached:
            continue
        if line.startswith("[ERROR"):
            raise AccessError(f"openroad reported an error: {line}")
    if lines.count(DONE) != 1:
        raise AccessError("openroad log lacks the end of pin access")


def parse(text, cells):
    lines = text.split("\n")
    if not lines or lines[-1] != "":
        raise AccessError("report does not end in a newline")
    lines = lines[:-1]
    if not lines or lines[0] != HEADER:
        raise AccessError("report lacks its header line")
    end = re.fullmatch(r"end (\d+)", lines[-1])
    if end is None or int(end.group(1)) != len(lines):
        raise AccessError("report is truncated: no end line with its line count")

    tracks = None
    pins, kinds, shifts, counts, instances = {}, {}, {}, {}, {}
    patterns = {
        "tracks": r"tracks Metal2 (-?\d+) (\d+)",
        "cell": r"cell (kit|test) (\S+) (\S+(?: \S+)*)",
        "inst": r"inst (\S+) (\S+) (\d) (R0|MY) (\d+)",
        "point": r"point (\S+) (\d) (R0|MY) (\S+) (\d+)",
    }
    for number, line in enumerate(lines[1:-1], 2):
        kind = line.split(" ", 1)[0]
        match = re.fullmatch(patterns[kind], line) if kind in patterns else None
        if match is None:
            raise AccessError(f"report line {number} not understood: {line!r}")
        if kind == "tracks":
            if tracks is not None:
                raise AccessError(f"report line {number}: tracks twice")
            tracks = (int(match.group(1)), int(match.group(2)))
        elif kind == "cell":
            cell = match.group(2)
            if cell in pins:
                raise AccessError(f"report line {number}: cell {cell} twice")
            kinds[cell] = match.group(1)
            pins[cell] = match.group(3).split(" ")
        elif kind == "inst":
            key = (match.group(2), int(match.group(3)), match.group(4))
            if key in shifts or match.group(1) in instances:
                raise AccessError(f"report line {number}: placement twice")
            shifts[key] = int(match.group(5))
            instances[match.group(1)] = key
        else:
            key = (match.group(1), int(match.group(2)), match.group(3), match.group(4))
            if key in counts:
                raise AccessError(f"report line {number}: pin twice")
            counts[key] = int(match.group(5))

    if tracks is None or tracks[1] != TRACK:
        raise AccessError(f"Metal2 tracks are not at a {TRACK} pitch: {tracks}")
    wanted = {KIT_CELL: "kit"} | {cell: "test" for cell in cells}
    if kinds != wanted:
        raise AccessError(f"report covers cells {sorted(kinds)}, wanted {sorted(wanted)}")
    for cell, names in pins.items():
        for flip in FLIPS:
            for offset in OFFSETS:
                if shifts.get((cell, offset, flip)) != offset * SITE % TRACK:
                    raise AccessError(f"{cell} at offset {offset} {flip} is not placed {offset * SITE % TRACK} past a track")
                for pin in names:
                    if (cell, offset, flip, pin) not in counts:
                        raise AccessError(f"report lacks {cell}/{pin} at offset {offset} {flip}")
    if len(shifts) != len(pins) * len(FLIPS) * len(OFFSETS) or len(counts) != sum(
        len(names) * len(FLIPS) * len(OFFSETS) for names in pins.values()
    ):
        raise AccessError("report has rows of cells it does not name")
    unreached = {(name, pin) for name, key in instances.items() for pin in pins[key[0]] if counts[key + (pin,)] == 0}
    return pins, counts, unreached


def judge(pins, counts, cells):
    kit, rows = [], []
    for flip in FLIPS:
        for offset in OFFSETS:
            points = [counts[(KIT_CELL, offset, flip, pin)] for pin in pins[KIT_CELL]]
            minimum = min(points)
            kit += [Row(KIT_CELL, offset, flip, pin, count, minimum) for pin, count in zip(pins[KIT_CELL], points)]
            for cell in cells:
                rows += [Row(cell, offset, flip, pin, counts[(cell, offset, flip, pin)], minimum) for pin in pins[cell]]
    order = {cell: number for number, cell in enumerate(cells)}
    rows.sort(key=lambda row: (order[row.cell], FLIPS.index(row.flip), row.offset))
    return Result(kit, rows)


def check(lefs, openroad=None, timeout=TIMEOUT, threads=None, environ=None, keep=None):
    lefs = [Path(lef).resolve() for lef in lefs]
    if not lefs:
        raise AccessError("no LEF to check")
    cells = [name for lef in lefs for name in macros(lef)]
    if len(set(cells)) != len(cells) or KIT_CELL in cells:
        raise AccessError(f"macro names repeat or hide the kit's: {' '.join(cells)}")
    files = platform_files(environ)
    for role, path in files.items():
        if not path.is_file():
            raise AccessError(f"no {role} file at {path}")
    if not SCRIPT.is_file():
        raise AccessError(f"no pin access script at {SCRIPT}")
    program = find_openroad(openroad)

    config = {
        "tech": str(files["tech"]),
        "kit": str(files["kit"]),
        "tracks": str(files["tracks"]),
        "lefs": [str(lef) for lef in lefs],
        "kit_cell": KIT_CELL,
        "site_name": "CoreSite",
        "site": SITE,
        "height": HEIGHT,
        "row_pitch": ROW_PITCH,
        "offsets": list(OFFSETS),
        "flips": list(FLIPS),
        "layers": ROUTING_LAYERS,
        "threads": threads or len(os.sched_getaffinity(0)) or 1,
        "header": HEADER,
    }
    with tempfile.TemporaryDirectory(prefix="kiln-access-") as scratch:
        folder = Path(keep) if keep else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "config.tcl").write_text("".join(f"set config({key}) {tcl(value)}\n" for key, value in config.items()))
        shutil.copyfile(SCRIPT, folder / SCRIPT.name)
        report = folder / "report.txt"
        report.unlink(missing_ok=True)
        log = folder / "openroad.log"
        try:
            with open(log, "w") as out:
                done = subprocess.run(
                    [program, "-no_init", "-no_splash", "-exit", SCRIPT.name],
                    cwd=folder, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT, timeout=timeout,
                )
        except subprocess.TimeoutExpired:
            raise AccessError(f"openroad did not finish within {timeout} s") from None
        except OSError as error:
            raise AccessError(f"openroad could not be started: {error}") from None
        text = log.read_text(errors="replace")
        if done.returncode != 0:
            tail = "\n".join(text.splitlines()[-5:])
            raise AccessError(f"openroad exited with {done.returncode}:\n{tail}")
        if not report.is_file():
            raise AccessError("openroad wrote no report")
        pins, counts, unreached = parse(report.read_text(), cells)
        check_log(text, unreached)
    return judge(pins, counts, cells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiln_sync.access", description="pin access of row cells in OpenROAD")
    parser.add_argument("lefs", nargs="+", type=Path, metavar="LEF")
    parser.add_argument("--openroad", help="openroad executable (default: openroad on PATH)")
    parser.add_argument("--timeout", type=float, default=TIMEOUT)
    parser.add_argument("--keep", type=Path, help="run in this folder and keep it")
    args = parser.parse_args(argv)

    try:
        result = check(args.lefs, openroad=args.openroad, timeout=args.timeout, keep=args.keep)
    except AccessError as error:
        print(f"pin access: {error}", file=sys.stderr)
        return 2
    print(f"kit cell {KIT_CELL}")
    print(result.table(result.kit))
    print()
    print(result.table())
    print()
    if result.passed:
        print(f"pin access: pass, {len(result.rows)} pin placements")
        return 0
    print(f"pin access: FAIL, {len(result.failures)} of {len(result.rows)} pin placements")
    print(result.table(result.failures))
    return 1


if __name__ == "__main__":
    sys.exit(main())
