import functools
import math
from pathlib import Path

from liberty.parser import LibertyParser

from kiln_sync.characterise import profiles
from kiln_sync.characterise.decks import kit_root

FIRST_LINE = "/* written by kiln_sync.characterise from ngspice runs on extracted netlists */"

# kit attributes that belong to the kit's own release; wire-load ones are left out too
LEFT_OUT = {"comment", "date", "revision"}

def kit_liberty(corner):
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"


@functools.lru_cache(maxsize=8)
def _kit_header(path, modified):
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: False)
    return parser.parse_liberty(Path(path).read_text())


def _number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def _row(values):
    return ", ".join(_number(value) for value in values)


def _value(value):
    if isinstance(value, list):
        return "(" + ", ".join(str(part) for part in value) + ")"
    return str(value)


class _Result:
    def __init__(self, result, corner):
        if not isinstance(result, dict):
            raise ValueError(f"result at {corner} is not a mapping")
        self.data = result
        self.corner = corner
        self.cell = result.get("cell", "unnamed cell")

    def fail(self, key, problem):
        raise ValueError(f"{self.cell} at {self.corner}: {key} {problem}")

    def get(self, mapping, key, label):
        if not isinstance(mapping, dict) or key not in mapping:
            self.fail(label, "is missing")
        return mapping[key]

    def number_at(self, mapping, key, label):
        return self.number(self.get(mapping, key, label), label)

    def table_at(self, mapping, key, shape, label):
        return self.table(self.get(mapping, key, label), shape, label)

    def text_at(self, mapping, key, label):
        value = self.get(mapping, key, label)
        if not isinstance(value, str) or not value:
            self.fail(label, f"is not a name ({value!r})")
        return value

    def number(self, value, label):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(label, f"is not a number ({value!r})")
        if not math.isfinite(value):
            self.fail(label, f"is not finite ({value!r})")
        return float(value)

    def table(self, value, shape, label):
        if len(shape) == 1:
            if not isinstance(value, list) or len(value) != shape[0]:
                self.fail(label, f"is not a list of {shape[0]}")
            return [self.number(entry, label) for entry in value]
        if not isinstance(value, list) or len(value) != shape[0] or any(
            not isinstance(row, list) or len(row) != shape[1] for row in value
        ):
            self.fail(label, f"is not a {shape[0]}x{shape[1]} table")
        return [[self.number(entry, label) for entry in row] for row in value]

    def axis(self, key):
        values = self.get(self.data, key, key)
        if not isinstance(values, list) or not values:
            self.fail(key, "is not a list of numbers")
        values = [self.number(value, key) for value in values]
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            self.fail(key, "does not rise")
        return values

    def find(self, group, match, label):
        entries = self.get(self.data, group, group)
        if not isinstance(entries, list):
            self.fail(group, "is not a list")
        found = [entry for entry in entries if isinstance(entry, dict) and match(entry)]
        if len(found) != 1:
            self.fail(label, "is missing" if not found else "is given more than once")
        return found[0]


def _literals(result, state, pins, label):
    """The literals of a state such as !CLK&RESET_B, as a set, after its pins are checked."""
    if not isinstance(state, str) or not state:
        result.fail(label, f"is not a state ({state!r})")
    literals = state.split("&")
    for literal in literals:
        name = literal.removeprefix("!")
        if not name.isidentifier():
            result.fail(label, f"is not a state ({state!r})")
        if name not in pins:
            result.fail(label, f"names {name}, which the cell does not have")
    return frozenset(literals)


def _input_power(result, pin, pins, states):
    """[(when, entry)] of an input pin: one entry for each of its states in that order, then its default (None)."""
    entries = result.get(result.data, "power", "power")
    if not isinstance(entries, list):
        result.fail("power", "is not a list")
    found = {}
    for number, entry in enumerate(entry for entry in entries if isinstance(entry, dict) and entry.get("pin") == pin):
        label = f"power[{pin} {number}].when"
        key = None if entry.get("when") is None else _literals(result, entry["when"], pins, label)
        if key in found:
            result.fail(f"power[{pin} {entry['when'] or 'default'}]", "is given more than once")
        found[key] = entry
    wanted = {_literals(result, state, pins, f"states of {pin}"): state for state in states}
    for key, entry in found.items():
        if key is not None and key not in wanted:
            result.fail(f"power[{pin} {entry['when']}]", f"is not one of {pin}'s states ({', '.join(states)})")
    for key, state in [*wanted.items(), (None, None)]:
        if key not in found:
            result.fail(f"power[{pin} {state or 'default'}]", "is missing")
    return [(state, found[key]) for key, state in [*wanted.items(), (None, None)]]


class _Axes:
    def __init__(self, slews, loads, constraint_slews):
        self.slews = slews
        self.loads = loads
        self.constraint_slews = constraint_slews

    @property
    def delay(self):
        return f"TIMING_DELAY_{len(self.slews)}x{len(self.loads)}"

    @property
    def power(self):
        return f"POWER_{len(self.slews)}x{len(self.loads)}"

    @property
    def passive(self):
        return f"passive_POWER_{len(self.slews)}"

    @property
    def constraint(self):
        size = len(self.constraint_slews)
        return f"CONSTRAINT_{size}x{size}"

    @property
    def pulse(self):
        return f"mpw_CONSTRAINT_{len(self.constraint_slews)}"

    def templates(self):
        rows = [
            ("lu_table_template", self.delay, ("input_net_transition", "total_output_net_capacitance"),
             (self.slews, self.loads)),
            ("power_lut_template", self.power, ("input_transition_time", "total_output_net_capacitance"),
             (self.slews, self.loads)),
            ("power_lut_template", self.passive, ("input_transition_time",), (self.slews,)),
            ("lu_table_template", self.constraint, ("constrained_pin_transition", "related_pin_transition"),
             (self.constraint_slews, self.constraint_slews)),
            ("lu_table_template", self.pulse, ("constrained_pin_transition",), (self.constraint_slews,)),
        ]
        lines = []
        for kind, name, variables, indices in rows:
            lines.append(f"  {kind} ({name}) {{")
            lines += [f"    variable_{number} : {variable};" for number, variable in enumerate(variables, 1)]
            lines += [f'    index_{number} ("{_row(index)}");' for number, index in enumerate(indices, 1)]
            lines.append("  }")
        return lines


def _table(name, template, indices, values, indent):
    lines = [f"{indent}{name} ({template}) {{"]
    lines += [f'{indent}  index_{number} ("{_row(index)}");' for number, index in enumerate(indices, 1)]
    rows = values if isinstance(values[0], list) else [values]
    lines.append(f"{indent}  values ( \\")
    for number, row in enumerate(rows, 1):
        lines.append(f'{indent}    "{_row(row)}"' + (", \\" if number < len(rows) else " \\"))
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def _scalar(name, indent):
    return [f"{indent}{name} (scalar) {{", f'{indent}  values ("0");', f"{indent}}}"]


def _header(kit_lib, corner, vdd, temp):
    path = Path(kit_lib)
    kit = _kit_header(str(path), path.stat().st_mtime_ns)
    voltage, temperature = kit["nom_voltage"], kit["nom_temperature"]
    if voltage is None or temperature is None or not (
        math.isclose(voltage, vdd, rel_tol=1e-6) and math.isclose(temperature, temp, abs_tol=1e-6)
    ):
        raise ValueError(
            f"{path.name} is for {voltage} V and {temperature} C, "
            f"not corner {corner} ({_number(vdd)} V, {_number(temp)} C)"
        )

    lines = []
    for attribute in kit.attributes:
        if attribute.name in LEFT_OUT or "wire_load" in attribute.name:
            continue
        if attribute.name == "default_operating_conditions":
            continue
        if isinstance(attribute.value, list):
            lines.append(f"  {attribute.name} {_value(attribute.value)};")
        else:
            lines.append(f"  {attribute.name} : {_value(attribute.value)};")

    conditions = kit.get_groups("operating_conditions")
    for group in conditions:
        lines.append(f"  operating_conditions ({', '.join(str(arg) for arg in group.args)}) {{")
        lines += [f"    {attribute.name} : {_value(attribute.value)};" for attribute in group.attributes]
        lines.append("  }")
    default = kit["default_operating_conditions"]
    if default is not None:
        lines.append(f"  default_operating_conditions : {_value(default)};")
    return lines


def _cell(result, axes):
    name = result.cell
    profile = profiles.of(name)
    pins = profile.roles
    flops, function = profile.flops()
    data = result.data
    two = (len(axes.slews), len(axes.loads))
    one = (len(axes.slews),)
    square = (len(axes.constraint_slews),) * 2
    single = (len(axes.constraint_slews),)

    lines = [
        f"  cell ({name}) {{",
        f"    area : {_number(result.number_at(data, 'area', 'area'))};",
        f"    cell_leakage_power : {_number(result.number_at(data, 'cell_leakage', 'cell_leakage'))};",
    ]
    states = result.get(data, "leakage", "leakage")
    if not isinstance(states, list):
        result.fail("leakage", "is not a list")
    for number, state in enumerate(states):
        value = result.number_at(state, "value", f"leakage[{number}].value")
        when = result.text_at(state, "when", f"leakage[{number}].when")
        lines += ["    leakage_power () {", f"      value : {_number(value)};", f'      when : "{when}";', "    }"]

    # output pins
    for pin, kind in pins.items():
        if kind != "output":
            continue
        lines += [
            f"    pin ({pin}) {{",
            '      direction : "output";',
            f'      function : "{function}";',
            f"      min_capacitance : {_number(axes.loads[0])};",
            f"      max_capacitance : {_number(axes.loads[-1])};",
        ]
        for related, kind, _, edges in profile.arcs:
            label = f"timing[{pin} from {related}]"
            arc = result.find("timing", lambda entry: (entry.get("pin"), entry.get("related")) == (pin, related), label)
            timing_type = result.text_at(arc, "type", f"{label}.type")
            sense = result.text_at(arc, "sense", f"{label}.sense")
            if timing_type != kind:
                result.fail(f"{label}.type", f"is {timing_type!r}, not {kind}")
            lines += [
                "      timing () {",
                f'        related_pin : "{related}";',
                f"        timing_sense : {sense};",
                f"        timing_type : {timing_type};",
            ]
            for edge in edges:
                for key in (f"cell_{edge}", f"{edge}_transition"):
                    values = result.table_at(arc, key, two, f"{label}.{key}")
                    lines += _table(key, axes.delay, (axes.slews, axes.loads), values, "        ")
            lines.append("      }")
        for related, _, _, edges in profile.arcs:
            label = f"power[{pin} from {related}]"
            arc = result.find("power", lambda entry: (entry.get("pin"), entry.get("related")) == (pin, related), label)
            lines += ["      internal_power () {", f'        related_pin : "{related}";']
            for edge in ("rise", "fall"):
                # an edge that the arc never makes, such as a clear's rise, is the kit's scalar 0
                key = f"{edge}_power"
                if edge not in edges:
                    lines += _scalar(key, "        ")
                    continue
                values = result.table_at(arc, key, two, f"{label}.{key}")
                lines += _table(key, axes.power, (axes.slews, axes.loads), values, "        ")
            lines.append("      }")
        lines.append("    }")

    # input pins
    capacitance = result.get(data, "capacitance", "capacitance")
    for pin, kind in pins.items():
        if kind == "output":
            continue
        entry = result.get(capacitance, pin, f"capacitance.{pin}")
        rise = result.number_at(entry, "rise", f"capacitance.{pin}.rise")
        fall = result.number_at(entry, "fall", f"capacitance.{pin}.fall")
        lines.append(f"    pin ({pin}) {{")
        if kind == "clock":
            lines.append("      clock : true;")
        lines.append('      direction : "input";')
        if kind == "data":
            lines.append('      nextstate_type : "data";')
        lines += [
            f"      max_transition : {_number(axes.slews[-1])};",
            f"      capacitance : {_number((rise + fall) / 2)};",
            f"      rise_capacitance : {_number(rise)};",
            f"      fall_capacitance : {_number(fall)};",
        ]
        for constrained, _, kind_of, keys in profile.constraints:
            if constrained != pin:
                continue
            label = f"constraints[{pin} {kind_of}]"
            arc = result.find(
                "constraints", lambda entry: (entry.get("pin"), entry.get("type")) == (pin, kind_of), label
            )
            related = result.get(arc, "related", f"{label}.related")
            if related not in pins or pins[related] == "output":
                result.fail(f"{label}.related", f"{related!r} is not an input of the cell")
            lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {kind_of};"]
            if kind_of == "min_pulse_width":
                for key in keys:
                    values = result.table_at(arc, key, single, f"{label}.{key}")
                    lines += _table(f"{key}_constraint", axes.pulse, (axes.constraint_slews,), values, "        ")
            else:
                for key in keys:
                    values = result.table_at(arc, key, square, f"{label}.{key}")
                    indices = (axes.constraint_slews, axes.constraint_slews)
                    lines += _table(f"{key}_constraint", axes.constraint, indices, values, "        ")
            lines.append("      }")
        states = tuple(map(profile.when, profile.power_states[pin]))
        for state, arc in _input_power(result, pin, pins, states):
            label = f"power[{pin} {state or 'default'}]"
            lines.append("      internal_power () {")
            if state is not None:
                lines.append(f'        when : "{state}";')
            for key in ("rise_power", "fall_power"):
                values = result.table_at(arc, key, one, f"{label}.{key}")
                lines += _table(key, axes.passive, (axes.slews,), values, "        ")
            lines.append("      }")
        lines.append("    }")

    # state, first stage first
    role = {value: pin for pin, value in pins.items()}
    for state, inverse, source in flops:
        lines += [
            f"    ff ({state},{inverse}) {{",
            f'      clear : "!{role["clear"]}";',
            f'      clocked_on : "{role["clock"]}";',
            f'      next_state : "{source}";',
            "    }",
        ]
    lines.append("  }")
    return lines


def liberty(results, corner, kit_lib=None):
    if not results:
        raise ValueError(f"no results for corner {corner}")
    readers = [_Result(result, corner) for result in results]

    # every result of this corner, at one supply and temperature, on one set of axes
    names = []
    for reader in readers:
        reader.text_at(reader.data, "cell", "cell")
        given = reader.get(reader.data, "corner", "corner")
        if given != corner:
            reader.fail("corner", f"is {given!r}, not {corner}")
        if reader.cell in names:
            reader.fail("cell", "is given more than once")
        names.append(reader.cell)
    first = readers[0]
    vdd = first.number_at(first.data, "vdd", "vdd")
    temp = first.number_at(first.data, "temp", "temp")
    axes = _Axes(first.axis("slews"), first.axis("loads"), first.axis("constraint_slews"))
    for reader in readers[1:]:
        if reader.number_at(reader.data, "vdd", "vdd") != vdd:
            reader.fail("vdd", f"differs from {first.cell}'s")
        if reader.number_at(reader.data, "temp", "temp") != temp:
            reader.fail("temp", f"differs from {first.cell}'s")
        for key in ("slews", "loads", "constraint_slews"):
            if reader.axis(key) != getattr(axes, key):
                reader.fail(key, f"differs from {first.cell}'s")

    lines = [FIRST_LINE, f"library (kiln_sync_{corner}) {{"]
    lines += _header(kit_liberty(corner) if kit_lib is None else kit_lib, corner, vdd, temp)
    lines += axes.templates()
    for reader in readers:
        lines += _cell(reader, axes)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(results, corner, kit_lib, path):
    text = liberty(results, corner, kit_lib)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
