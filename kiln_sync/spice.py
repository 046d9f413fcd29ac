import math
import os
import re
import sys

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
