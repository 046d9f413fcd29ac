import re

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# lines of an ngspice log that void a run
ERROR = re.compile(
    r"^\s*(?:Error|Fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|doAnalyses|"
    r"no such (?:command|vector|variable)|is not available|is not a valid|Unable to open|could not find|singular matrix|"
    r"^\s*Undefined parameter|^\s*Too (?:few|many) parameters|failed!|RHS .* invalid|bad syntax",
    re.I)
