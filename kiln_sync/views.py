import re
from pathlib import Path

import klayout.db as db

from kiln_sync import family, functions
from kiln_sync.circuits import Circuit

SUPPLIES = ("VDD", "VSS")

# points of the Liberty tables that the specify block takes, ns and pF
DELAY_SLEW = 0.174
DELAY_LOAD = 0.039
CHECK_SLEW = 0.0186

TYPICAL = Path("lib") / "kiln_sync_typ_1p20V_25C.lib"

TIME_UNITS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}
LOAD_UNITS = {"pf": 1.0, "ff": 0.001}


def _units(library):
    name = library.args[0]
    time = library["time_unit"]
    time = "1ns" if time is None else str(getattr(time, "value", time))
    if time not in TIME_UNITS:
        raise ValueError(f"{name}: time_unit {time} is not one of {', '.join(TIME_UNITS)}")
    load = library["capacitive_load_unit"] or [1, "pf"]
    if not isinstance(load, list) or len(load) != 2 or str(load[1]).lower() not in LOAD_UNITS:
        raise ValueError(f"{name}: capacitive_load_unit {load} is not in pF or fF")
    return TIME_UNITS[time], float(load[0]) * LOAD_UNITS[str(load[1]).lower()]


def _arc(cell, pin, related, timing_type):
    found = [
        group
        for owner in cell.get_groups("pin", pin)
        for group in owner.get_groups("timing")
        if group["related_pin"] == related and group["timing_type"] == timing_type
    ]
    if len(found) != 1:
        raise ValueError(f"{cell.args[0]}: {len(found)} {timing_type} arcs of {pin} from {related}, not one")
    return found[0]


def _entry(library, arc, name, points):
    tables = arc.get_groups(name)
    if len(tables) != 1:
        raise ValueError(f"{library.args[0]}: {arc['timing_type']} arc without a single {name} table")
    table = tables[0]
    templates = library.get_groups("lu_table_template", table.args[0]) if table.args else []
    position = []
    for number, (point, scale) in enumerate(points, 1):
        key = f"index_{number}"
        source = table if key in table else templates[0] if templates and key in templates[0] else None
        if source is None:
            raise ValueError(f"{library.args[0]}: {name} table has no {key}")
        index = [value * scale for value in source.get_array(key).reshape(-1)]
        near = [k for k, value in enumerate(index) if abs(value - point) <= 1e-6 * point]
        if not near:
            raise ValueError(f"{library.args[0]}: {name} table has no entry at {point} on {key}")
        position.append(near[0])
    values = table.get_array("values")
    if len(position) == 1:
        values = values.reshape(-1)
    return float(values[tuple(position)])


def _ns(number):
    text = f"{number:.6g}"
    return "0" if text == "-0" else text


def _reader(library, cell):
    ns, pf = _units(library)
    points = {
        "delay": ((DELAY_SLEW, ns), (DELAY_LOAD, pf)),
        "check": ((CHECK_SLEW, ns), (CHECK_SLEW, ns)),
        "pulse": ((CHECK_SLEW, ns),),
    }

    def value(pin, related, timing_type, table, kind):
        return _ns(_entry(library, _arc(cell, pin, related, timing_type), table, points[kind]) * ns)

    return value


def _model(circ: Circuit):
    function = functions.of(family.by_name(circ.name))
    inputs, outputs = set(function.inputs), set(function.outputs)
    pins = tuple(port for port in circ.ports if port not in SUPPLIES)
    if (
        len(set(pins)) != len(pins)
        or set(circ.inputs) != inputs
        or set(circ.outputs) != outputs
        or set(pins) != inputs | outputs
    ):
        wanted = " ".join(sorted(outputs) + sorted(inputs) + list(SUPPLIES))
        raise ValueError(f"{circ.name}: ports {' '.join(circ.ports)} do not match the model's pins {wanted}")
    return function, pins


def _liberty_cell(path, name):
    from liberty.parser import LibertyParser, LibertyParserError

    text = Path(path).read_text()
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda cell: cell == name)
    try:
        library = parser.parse_liberty(text)
    except LibertyParserError as error:
        raise ValueError(f"{path}: {error}") from error
    cells = library.get_groups("cell", name)
    return library, cells[0] if cells else None


def verilog(circ: Circuit, liberty=None) -> str:
    function, pins = _model(circ)
    library = found = None
    if liberty is not None:
        library, found = _liberty_cell(liberty, circ.name)
    timing = function.specify(_reader(library, found)) if found is not None else []

    source = "the circuit description"
    if timing:
        source += f" and {library.args[0]}"
    lines = [
        f"// {circ.name}: written by kiln_sync.views from {source}",
        "`timescale 1ns/10ps",
        "`celldefine",
        "",
        f"module {circ.name} ({', '.join(pins)});",
    ]
    for pin in pins:
        direction = "output" if pin in circ.outputs else "input"
        lines.append(f"  {direction} {pin};")
    lines.append("")
    lines += function.model(timed=bool(timing))
    lines += timing
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_verilog(circ: Circuit, path: Path, liberty=None) -> Path:
    text = verilog(circ, liberty)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def _um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return text if text != "-0" else "0"


def _rects(region):
    boxes = []
    for poly in region.merged().decompose_trapezoids_to_region().each():
        box = poly.bbox()
        if poly.area() != box.area():
            raise ValueError(f"shape at {box} is not rectangular; the cell must be drawn on a Manhattan grid")
        boxes.append(box)
    return sorted(boxes, key=lambda b: (b.bottom, b.left))


def _connected(start, metal1, via1, metal2):
    found_m1 = metal1.interacting(start)
    found_m2 = db.Region()
    while True:
        m2 = metal2.interacting(via1.interacting(found_m1))
        m1 = metal1.interacting(via1.interacting(m2)) + found_m1
        m1.merge()
        if m1.count() == found_m1.count() and m2.count() == found_m2.count():
            return found_m1, found_m2
        found_m1, found_m2 = m1, m2


def _area(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def _terminals(circ: Circuit):
    gates, diffused = {}, set()
    for device in circ.devices:
        gates[device.gate] = gates.get(device.gate, 0.0) + device.width * device.length
        diffused.update((device.drain, device.source))
    return gates, diffused


def lef(cell_name, gds_path, directions, site_name="CoreSite", circuit=None):
    from kiln_sync.row import layers

    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise FileNotFoundError(f"layout not found: {gds_path}")
    if circuit is None:
        circuit = functions.of(family.by_name(cell_name)).circuit()
    gates, diffused = _terminals(circuit)
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell_name)
    if top is None:
        raise ValueError(f"{gds_path}: no cell {cell_name}")

    def region(name):
        index = layout.find_layer(*layers()[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    boundary = region("prBoundary").bbox()
    if boundary.empty():
        raise ValueError(f"{gds_path}: {cell_name} has no prBoundary")
    metal1, via1, metal2 = region("Metal1"), region("Via1"), region("Metal2")
    diffusion = region("Activ") - region("GatPoly")
    contacts = region("Cont")
    labels = {}
    text_index = layout.find_layer(*layers()["Metal1.text"])
    if text_index is not None:
        for shape in top.shapes(text_index).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, []).append(shape.text.trans.disp)
    missing = [pin for pin in directions if pin not in labels]
    if missing:
        raise ValueError(f"{gds_path}: no Metal1 label for {', '.join(missing)}")

    lines = [
        f"# {cell_name}: written by kiln_sync.views from the layout",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {_um(boundary.width())} BY {_um(boundary.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site_name} ;",
    ]
    pinned_m1, pinned_m2 = db.Region(), db.Region()
    for pin, direction in directions.items():
        points = db.Region()
        for point in labels[pin]:
            points.insert(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        shapes_m1, shapes_m2 = _connected(points, metal1, via1, metal2)
        if shapes_m1.is_empty():
            raise ValueError(f"{gds_path}: label {pin} is not on Metal1")
        pinned_m1 += shapes_m1
        pinned_m2 += shapes_m2
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(pin, "SIGNAL")
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        else:
            # source and drain regions that the pin's own contacts land on
            drained = diffusion.overlapping(contacts.overlapping(shapes_m1)).area() * layout.dbu**2
            lines += _antenna(circuit.name, gds_path, pin, direction, gates.get(pin, 0.0), pin in diffused, drained)

        # the pin's own Metal2 goes in its PORT, never in OBS, so that the
        # router neither counts it as a blockage nor routes another net over it
        lines.append("    PORT")
        for name, shapes in (("Metal1", shapes_m1), ("Metal2", shapes_m2)):
            boxes = _rects(shapes)
            if boxes:
                lines.append(f"      LAYER {name} ;")
                lines += [f"        RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in boxes]
        lines += ["    END", f"  END {pin}"]

    lines.append("  OBS")
    for name, shapes in (("Metal1", metal1 - pinned_m1), ("Metal2", metal2 - pinned_m2)):
        boxes = _rects(shapes)
        if boxes:
            lines.append(f"    LAYER {name} ;")
            lines += [f"      RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in boxes]
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def _antenna(circuit_name, gds_path, pin, direction, gate, diffused, drained):
    if direction == "OUTPUT" and not diffused:
        raise ValueError(f"{circuit_name}: output {pin} is on no source or drain in the circuit")
    if not gate and not diffused:
        raise ValueError(f"{circuit_name}: {pin} drives no gate and is on no source or drain in the circuit")
    if diffused and not drained:
        raise ValueError(f"{gds_path}: {pin} contacts no diffusion, though the circuit puts it on a source or drain")
    if drained and not diffused:
        raise ValueError(f"{gds_path}: {pin} contacts diffusion, though the circuit puts it on no source or drain")

    lines = []
    if drained:
        lines.append(f"    ANTENNADIFFAREA {_area(drained)} LAYER Metal1 ;")
    if gate:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_area(gate)} LAYER Metal1 ;"]
    return lines


def write_lef(cell, gds_path, path):
    circ = functions.of(cell).circuit()
    directions = {}
    for port in circ.ports:
        if port in circ.inputs:
            directions[port] = "INPUT"
        elif port in circ.outputs:
            directions[port] = "OUTPUT"
        else:
            directions[port] = "INOUT"
    text = lef(cell.name, gds_path, directions, circuit=circ)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def lef_area(text, cell_name):
    macro = re.search(rf"^MACRO\s+{re.escape(cell_name)}\s*$(.*?)^END\s+{re.escape(cell_name)}\s*$", text, re.S | re.M)
    if not macro:
        raise ValueError(f"no MACRO {cell_name} in the LEF")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise ValueError(f"MACRO {cell_name} has no SIZE")
    return float(size.group(1)) * float(size.group(2))
