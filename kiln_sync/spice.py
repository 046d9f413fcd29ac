import math
import os
import re
import subprocess
import sys
from pathlib import Path

class BenchError(Exception):
    pass


NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# lines of an ngspice log that void a run
ERROR = re.compile(
    r"^\s*(?:Error|Fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|doAnalyses|"
    r"no such (?:command|vector|variable)|is not available|is not a valid|Unable to open|could not find|singular matrix|"
    r"^\s*Undefined parameter|^\s*Too (?:few|many) parameters|failed!|RHS .* invalid|bad syntax",
    re.I)


def results(text, error):
    """{name: value} of every 'result NAME VALUE' line; any ngspice error, garbled or repeated line raises error."""
    found = {}
    for line in text.splitlines():
        if ERROR.search(line):
            raise error(f"ngspice: {line.strip()[:200]}")
        if line.startswith("result"):
            words = line.split()
            if len(words) != 3 or not NUMBER.fullmatch(words[2]):
                raise error(f"garbled result line {line.strip()!r}")
            value = float(words[2])
            if words[1] in found:
                raise error(f"result {words[1]} is printed twice")
            if not math.isfinite(value):
                raise error(f"result {words[1]} is {value}")
            found[words[1]] = value
    return found


def bench_main(label, needed, measure, error):
    """The command of a bench that signoff runs: measure(environment) on the SIGNOFF_ variables named, each figure
    printed as 'name = value', and exit status 1 with the reason on stderr when it cannot be measured."""
    try:
        missing = [name for name in needed if name not in os.environ]
        if missing:
            raise error(f"{', '.join(missing)} not set; signoff runs this bench")
        values = measure({name: os.environ[name] for name in needed})
    except (error, OSError, ValueError) as reason:
        print(f"{label}: {reason}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


def simulate(deck, folder, error, timeout, together=False):
    """Run a deck in its own folder with one thread and return what ngspice wrote. Its two streams go to
    ngspice.log and ngspice.err and are read in that order, or together in the order written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text(deck)
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    with open(folder / "ngspice.log", "w") as out, open(folder / "ngspice.err", "w") as err:
        try:
            done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, stdout=out,
                                  stderr=subprocess.STDOUT if together else err, stdin=subprocess.DEVNULL,
                                  env=environment, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise error(f"ngspice had not finished after {timeout} s in {folder}") from None
    text = (folder / "ngspice.log").read_text(errors="replace") + (folder / "ngspice.err").read_text(errors="replace")
    if done.returncode:
        first = next((line.strip() for line in text.splitlines() if ERROR.search(line)), "no error line")
        raise error(f"ngspice exited with {done.returncode} in {folder}: {first[:200]}")
    return text


def named(text, names, error=BenchError):
    """{name: value} of the log's lines 'result NAME VALUE' for the names asked, each exactly once."""
    found = results(text, error)
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"result {missing[0]} is printed 0 times, not once")
    return {name: found[name] for name in names}


def nets(text, cell, error=BenchError):
    """Every word of a subcircuit's body, its nets among them."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends", text)
    if not body:
        raise error(f"the netlist holds no subcircuit {cell}")
    return set(body[1].split())
