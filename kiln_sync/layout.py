from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from kiln_sync import circuits, route
from kiln_sync.family import Cell
from kiln_sync.row import Canvas, draw_band, nm, read_site, rules

PITCH = 480
N_BOTTOM = 500
P_TOP = 3300
# Metal2 tracks of the block router (0.42 um pitch from the row's bottom edge);
# the outer two are left to the router because a via there would crowd the rails
TRACKS = [840, 1260, 1680, 2100, 2520, 2940]
SUPPLY = {"n": "VSS", "p": "VDD"}
BREAK, CONTACT, SHARED = 3, 1, 0


# gate columns of each cell, in order; a pair is (nmos, pmos) sharing one x
def _sync_columns(cell: Cell):
    columns = [("MNCKB", "MPCKB"), ("MNCK", "MPCK")]
    for k in range(1, cell.stages + 1):
        s = str(k)
        columns += [
            (f"MN{s}TM", f"MP{s}TM"),
            (f"MN{s}FA", f"MP{s}FA"),
            (f"MN{s}FB", f"MP{s}FB"),
            (f"MN{s}MB", f"MP{s}MB"),
            (f"MN{s}MA", f"MP{s}MA"),
            (f"MN{s}TS", f"MP{s}TS"),
            (f"MN{s}SA", f"MP{s}SA"),
            (f"MN{s}SB", f"MP{s}SB"),
            (f"MN{s}SC", f"MP{s}SC"),
            (f"MN{s}SI", f"MP{s}SI"),
        ]
    columns.append(("MNQ", "MPQ"))
    return columns


def columns_of(cell: Cell):
    if cell.function == "sync":
        return _sync_columns(cell)
    raise ValueError(f"{cell.name}: no layout for function {cell.function!r} yet")


@dataclass
class Item:
    kind: str  # gate, contact, diff
    net: str = None
    device: object = None
    height: int = 0


@dataclass
class Placement:
    columns: int
    rows: dict = field(default_factory=dict)  # row -> {column: Item}


def _terminal_counts(circ):
    diffusion, gates = {}, {}
    for dev in circ.devices:
        for net in (dev.drain, dev.source):
            diffusion[net] = diffusion.get(net, 0) + 1
        gates[dev.gate] = gates.get(dev.gate, 0) + 1
    return diffusion, gates


def _needs_contact(net, circ, diffusion, gates):
    if net in circ.ports or net in ("VDD", "VSS"):
        return True
    return diffusion.get(net, 0) > 2 or gates.get(net, 0) > 0


def _orient(devices, circ, diffusion, gates):
    # dynamic programme over the two orientations of each device in a row
    def ends(dev, flip):
        return (dev.drain, dev.source) if flip else (dev.source, dev.drain)

    def gap(left, right):
        if left != right:
            return BREAK
        return CONTACT if _needs_contact(left, circ, diffusion, gates) else SHARED

    cost = [{0: 0, 1: 0}]
    back = [{}]
    for i in range(1, len(devices)):
        cost.append({})
        back.append({})
        for flip in (0, 1):
            options = []
            for prev in (0, 1):
                left = ends(devices[i - 1], prev)[1]
                right = ends(devices[i], flip)[0]
                options.append((cost[i - 1][prev] + gap(left, right), prev))
            cost[i][flip], back[i][flip] = min(options)
    flip = min((0, 1), key=lambda f: cost[-1][f])
    flips = [flip]
    for i in range(len(devices) - 1, 0, -1):
        flip = back[i][flip]
        flips.append(flip)
    flips.reverse()
    return [ends(dev, f) for dev, f in zip(devices, flips)]


def place(cell: Cell, circ=None):
    circ = circ or circuits.circuit(cell)
    devices = {dev.name: dev for dev in circ.devices}
    order = columns_of(cell)
    named = [name for pair in order for name in pair if name]
    if sorted(named) != sorted(devices):
        missing = sorted(set(devices) - set(named))
        extra = sorted(set(named) - set(devices))
        twice = sorted({name for name in named if named.count(name) > 1})
        raise ValueError(
            f"{cell.name}: column list and circuit disagree (unplaced {missing}, unknown {extra}, twice {twice})"
        )
    diffusion, gates = _terminal_counts(circ)

    ends = {}
    for index, row in enumerate("np"):
        chain = [devices[pair[index]] for pair in order if pair[index]]
        for dev, pair in zip(chain, _orient(chain, circ, diffusion, gates)):
            ends[dev.name] = pair

    rows = {"n": {}, "p": {}}
    last = {"n": None, "p": None}
    column = 0
    for pair in order:
        need = column + 1
        for index, row in enumerate("np"):
            name = pair[index]
            if not name:
                continue
            left = ends[name][0]
            if last[row] is None:
                need = max(need, 2)
            else:
                prev_col, prev_right = last[row]
                if prev_right != left:
                    step = BREAK
                elif _needs_contact(left, circ, diffusion, gates):
                    step = CONTACT
                else:
                    step = SHARED
                need = max(need, prev_col + 1 + step)
        column = need
        for index, row in enumerate("np"):
            name = pair[index]
            if not name:
                continue
            dev = devices[name]
            left, right = ends[name]
            if last[row] is None:
                rows[row][column - 1] = Item("contact", left)
            else:
                prev_col, prev_right = last[row]
                between = list(range(prev_col + 1, column))
                if prev_right != left:
                    rows[row][prev_col + 1] = Item("contact", prev_right)
                    rows[row][column - 1] = Item("contact", left)
                elif _needs_contact(left, circ, diffusion, gates):
                    middle = between[len(between) // 2]
                    for c in between:
                        rows[row][c] = Item("contact" if c == middle else "diff", left)
                else:
                    for c in between:
                        rows[row][c] = Item("diff", left)
            rows[row][column] = Item("gate", dev.gate, dev, nm(dev.width))
            last[row] = (column, right)
    width_columns = column
    for row in "np":
        if last[row] is not None:
            prev_col, prev_right = last[row]
            rows[row][prev_col + 1] = Item("contact", prev_right)
            width_columns = max(width_columns, prev_col + 1)
    placement = Placement(width_columns + 1, rows)
    _heights(placement)
    return placement


def _heights(placement):
    for row, items in placement.rows.items():
        for c, item in items.items():
            if item.kind == "gate":
                continue
            found = []
            for step in (-1, 1):
                k = c + step
                while k in items and items[k].kind != "gate":
                    k += step
                if k in items:
                    found.append(items[k].height)
            if not found:
                raise ValueError(f"row {row} column {c}: diffusion with no transistor")
            item.height = max(found)


def band(row, height):
    return (N_BOTTOM, N_BOTTOM + height) if row == "n" else (P_TOP - height, P_TOP)


def _contacts(row, height, r):
    lo, hi = band(row, height)
    count = (hi - lo - 2 * r.cont_activ_enc + r.cont_space) // (r.cont + r.cont_space)
    if count < 1:
        raise ValueError(f"diffusion {height} nm is too narrow for a contact")
    stack = count * r.cont + (count - 1) * r.cont_space
    y = (lo + hi - stack) // 2
    y -= y % 5
    return [(y + i * (r.cont + r.cont_space)) for i in range(count)]


def _gate_candidates(placement, column, r):
    items = {row: placement.rows[row].get(column) for row in "np"}
    half = r.cont // 2 + r.polycont_activ_space
    n_top = band("n", items["n"].height)[1] if items["n"] else None
    p_bottom = band("p", items["p"].height)[0] if items["p"] else None

    def fits(y):
        if n_top is not None and y - half < n_top:
            return False
        if p_bottom is not None and y + half > p_bottom:
            return False
        return True

    ok = [t for t, y in enumerate(TRACKS) if fits(y)]
    gate_n = items["n"].net if items["n"] and items["n"].kind == "gate" else None
    gate_p = items["p"].net if items["p"] and items["p"].kind == "gate" else None
    pad = r.cont + 2 * r.cont_poly_enc
    apart = pad + r.poly_space
    if gate_n and gate_p and gate_n != gate_p:
        # split gate: the nmos contact takes the lowest track and the pmos one the highest;
        # every candidate track is kept for its net, so one each leaves the most room
        if not ok or TRACKS[ok[-1]] - TRACKS[ok[0]] < apart:
            raise ValueError(f"column {column}: no room for two gate contacts")
        return {("n", gate_n): ok[:1], ("p", gate_p): ok[-1:]}
    net = gate_n or gate_p
    if not ok:
        raise ValueError(f"column {column}: no room for a gate contact")
    return {("np" if gate_n and gate_p else ("n" if gate_n else "p"), net): ok}


@dataclass
class Drawing:
    canvas: Canvas
    width: int
    height: int
    ports: tuple
    pin_shapes: dict


def _strap(row, item, r):
    ys = _contacts(row, item.height, r)
    return ys[0] - r.m1_cont_end, ys[-1] + r.cont + r.m1_cont_end


@dataclass
class Shape:
    layer: str
    column: int
    dx0: int
    y0: int
    dx1: int
    y1: int
    kind: str
    net: str = None
    run: tuple = None


# spacing between shapes of two columns, by kind; the pitch of two columns is the
# largest of these over every pair of their shapes that overlap in y within the space
def _spacings(r):
    return {
        ("activ", "activ"): r.activ_space,
        ("poly", "poly"): r.poly_space,
        ("field", "activ"): r.poly_activ_space,
        ("dcont", "poly"): r.cont_gate_space,
        ("pcont", "activ"): r.polycont_activ_space,
        ("dcont", "dcont"): r.cont_space,
        ("dcont", "pcont"): r.cont_space,
        ("pcont", "pcont"): r.cont_space,
        ("m1", "m1"): r.m1_space,
        ("via1", "via1"): r.via1_space,
        ("m2", "m2"): r.m2_space,
    }


# clearance of each kind from the cell's side, half the spacing to a neighbour's
EDGE = {"activ": 120, "poly": 90, "field": 90, "dcont": 90, "pcont": 90, "m1": 90, "via1": 110, "m2": 105}


def _needed(a, b, spacings):
    need = 0
    for sa in a:
        for sb in b:
            space = spacings.get((sa.kind, sb.kind)) or spacings.get((sb.kind, sa.kind))
            if space is None:
                continue
            if sa.kind == sb.kind == "activ" and sa.run == sb.run:
                continue
            if sa.kind == sb.kind == "m2" and sa.net == sb.net:
                continue
            if max(sa.y0, sb.y0) - min(sa.y1, sb.y1) >= space:
                continue
            need = max(need, sa.dx1 - sb.dx0 + space)
    return need


def compact(columns, shapes, pins, r, site_width):
    by_column = {c: [] for c in columns}
    for shape in shapes:
        if shape.column not in by_column:
            raise ValueError(f"a {shape.kind} shape sits in column {shape.column}, which is not placed")
        by_column[shape.column].append(shape)
    spacings = _spacings(r)
    widest = max([s.dx1 for s in shapes] + [0])
    space = max(spacings.values())
    xs = {}
    order = sorted(columns)
    for index, c in enumerate(order):
        reach = widest + space + max([-s.dx0 for s in by_column[c]] + [0])
        x = max([EDGE[s.kind] - s.dx0 for s in by_column[c]] + [0])
        # every earlier column that could still be within a spacing of this one
        for before in reversed(order[:index]):
            if xs[before] + reach <= x:
                break
            x = max(x, xs[before] + max(_needed(by_column[before], by_column[c], spacings), 5))
        if c in pins:
            x = -(-x // site_width) * site_width
        xs[c] = -(-x // 5) * 5
    right = max(xs[c] + max([s.dx1 + EDGE[s.kind] for s in by_column[c]] + [0]) for c in order)
    width = -(-right // site_width) * site_width
    return xs, width


def _pad(r, vertical):
    long = r.via1 // 2 + r.via1_m1_end
    short = r.via1 // 2 + r.via1_m1_side
    return (short, long) if vertical else (long, short)


def build(cell: Cell):
    r = rules()
    site = read_site()
    circ = circuits.circuit(cell)
    placement = place(cell, circ)
    pad_y = _pad(r, vertical=False)[1]

    # runs of diffusion
    runs = {}
    for row, items in placement.rows.items():
        run = None
        for c in range(0, placement.columns + 1):
            if c in items:
                if run is None:
                    run = (row, c)
                runs[(row, c)] = run
            else:
                run = None

    # diffusion contacts and their straps
    straps = {}
    for row, items in placement.rows.items():
        for c, item in items.items():
            if item.kind == "contact":
                a, b = _strap(row, item, r)
                if item.net == SUPPLY[row]:
                    a, b = (0, b) if row == "n" else (a, site.height)
                straps[(row, c)] = (item.net, a, b)

    # blocked Metal1 nodes and terminals
    space = r.m1_space
    terminals = {}
    blocked = set()
    for (row, c), (net, a, b) in straps.items():
        near = [t for t, y in enumerate(TRACKS) if max(a - (y + pad_y), (y - pad_y) - b) < space]
        if not near:
            continue
        if net in ("VDD", "VSS"):
            blocked |= {(c, t) for t in near}
        else:
            terminals.setdefault(net, []).append(("strap", frozenset((route.M1, c, t) for t in near)))

    gate_choices = {}
    gate_columns = sorted({c for items in placement.rows.values() for c, it in items.items() if it.kind == "gate"})
    for c in gate_columns:
        for (rows, net), tracks in _gate_candidates(placement, c, r).items():
            gate_choices[(rows, c, net)] = tracks
            terminals.setdefault(net, []).append(("gate", frozenset((route.M1, c, t) for t in tracks)))

    nets = []
    for net, terms in sorted(terminals.items()):
        unique = []
        for kind, nodes in terms:
            if all(nodes != u.nodes for u in unique):
                unique.append(route.Terminal(nodes, kind == "strap"))
        if len(unique) < 2 and net not in circ.ports:
            continue
        nets.append(route.Net(net, unique))

    grid = route.Grid(range(1, placement.columns), len(TRACKS), blocked_m1=blocked)
    routes = route.route_all(nets, grid)

    m1_nodes = {}
    for net, rt in routes.items():
        for node in rt.nodes:
            if node[0] == route.M1:
                m1_nodes[(node[1], node[2])] = net

    shapes = []
    spans = []

    # diffusion
    gate_half = r.poly_width // 2 + r.cont_gate_space // 2 + 5
    cont_half = r.cont // 2 + r.cont_activ_enc
    for row, items in placement.rows.items():
        for c, item in items.items():
            lo, hi = band(row, item.height)
            run = runs[(row, c)]
            if item.kind == "contact":
                shapes.append(Shape("Activ", c, -cont_half, lo, cont_half, hi, "activ", run=run))
                for y in _contacts(row, item.height, r):
                    shapes.append(Shape("Cont", c, -r.cont // 2, y, r.cont // 2, y + r.cont, "dcont"))
            elif item.kind == "gate":
                shapes.append(Shape("Activ", c, -gate_half, lo, gate_half, hi, "activ", run=run))
            if (c + 1) in items:
                low = min(item.height, items[c + 1].height)
                spans.append(("Activ",) + (c, c + 1) + band(row, low))

    # gate poly and contacts
    chosen = {}
    for net, rt in routes.items():
        for node in rt.chosen:
            chosen[(node[1], net)] = node[2]
    half = r.poly_width // 2
    padh = r.cont // 2 + r.cont_poly_enc
    contacts_at = {}
    for (rows, c, net), tracks in gate_choices.items():
        t = chosen.get((c, net), tracks[0])
        if m1_nodes.get((c, t)) != net:
            raise ValueError(f"{cell.name}: gate contact of {net} at column {c} is not on its route")
        y = TRACKS[t]
        n_item = placement.rows["n"].get(c)
        p_item = placement.rows["p"].get(c)
        n_band = band("n", n_item.height) if n_item and n_item.kind == "gate" and "n" in rows else None
        p_band = band("p", p_item.height) if p_item and p_item.kind == "gate" and "p" in rows else None
        y0 = n_band[0] - r.poly_endcap if n_band else y - padh
        y1 = p_band[1] + r.poly_endcap if p_band else y + padh
        shapes.append(Shape("GatPoly", c, -half, y0, half, y1, "poly"))
        shapes.append(Shape("GatPoly", c, -padh, y - padh, padh, y + padh, "poly"))
        # poly off the gate's own diffusion, which must clear other diffusion; used for spacing only
        field_lo = n_band[1] if n_band else y - padh
        field_hi = p_band[0] if p_band else y + padh
        shapes.append(Shape(None, c, -half, field_lo, half, field_hi, "field"))
        shapes.append(Shape(None, c, -padh, y - padh, padh, y + padh, "field"))
        if n_band:
            shapes.append(Shape(None, c, -half, y0, half, n_band[0], "field"))
        if p_band:
            shapes.append(Shape(None, c, -half, p_band[1], half, y1, "field"))
        shapes.append(Shape("Cont", c, -r.cont // 2, y - r.cont // 2, r.cont // 2, y + r.cont // 2, "pcont"))
        contacts_at[(c, t)] = net

    # Metal1: straps, wires, pads
    m1 = []
    for (row, c), (net, a, b) in straps.items():
        used = [TRACKS[t] for (cc, t), n in m1_nodes.items() if cc == c and n == net]
        lo = min([a] + [y for y in used if y < a])
        hi = max([b] + [y for y in used if y > b])
        m1.append((net, c, -r.m1_width // 2, lo, r.m1_width // 2, hi))
    vias = set()
    pads = {}
    for net, rt in routes.items():
        for a, b in rt.edges:
            if a[0] == b[0] == route.M1:
                y0, y1 = sorted((TRACKS[a[2]], TRACKS[b[2]]))
                m1.append((net, a[1], -r.m1_width // 2, y0 - r.m1_width // 2, r.m1_width // 2, y1 + r.m1_width // 2))
            elif a[0] == b[0] == route.M2:
                y = TRACKS[a[2]]
                spans.append(("Metal2", min(a[1], b[1]), max(a[1], b[1]), y - r.m2_width // 2, y + r.m2_width // 2))
            else:
                vias.add((net, a[1], a[2]))
    for (c, t), net in contacts_at.items():
        y = TRACKS[t]
        end = r.cont // 2 + r.m1_cont_end
        m1.append((net, c, -r.cont // 2, y - end, r.cont // 2, y + end))
    for net, c, t in vias:
        y = TRACKS[t]
        long = r.via1 // 2 + r.via1_m1_end
        # a narrow pad unless another net's Metal1 shares its column within a track
        crowded = any(m1_nodes.get((c, t + d)) not in (None, net) for d in (-1, 1))
        crowded = crowded or any(
            other != net and cc == c and a - space < y + long and b + space > y - long
            for (row, cc), (other, a, b) in straps.items()
        )
        px, py = _pad(r, vertical=not crowded)
        m1.append((net, c, -px, y - py, px, y + py))
        pads[(net, c, t)] = px
        shapes.append(Shape("Via1", c, -r.via1 // 2, y - r.via1 // 2, r.via1 // 2, y + r.via1 // 2, "via1"))
        m2x = r.via1 // 2 + r.via1_m2_end
        m2y = r.via1 // 2 + r.via1_m2_side
        shapes.append(Shape("Metal2", c, -m2x, y - m2y, m2x, y + m2y, "m2", net=net))
    # two pads of one net a track apart would leave a notch between them
    for (net, c, t), px in pads.items():
        above = pads.get((net, c, t + 1))
        if above is not None and m1_nodes.get((c, t + 1)) == net:
            fill = min(px, above)
            m1.append((net, c, -fill, TRACKS[t], fill, TRACKS[t + 1]))
    for net, c, dx0, y0, dx1, y1 in m1:
        shapes.append(Shape("Metal1", c, dx0, y0, dx1, y1, "m1", net=net))

    # placement along x
    columns = range(1, placement.columns)
    pins = {}
    for port in circ.ports:
        if port in ("VDD", "VSS"):
            continue
        extent = {}
        for net, c, dx0, y0, dx1, y1 in m1:
            if net == port:
                extent[c] = extent.get(c, 0) + (y1 - y0)
        if not extent:
            raise ValueError(f"{cell.name}: port {port} has no Metal1")
        pins[port] = max(sorted(extent), key=lambda c: extent[c])
    snapped = set()
    while True:
        xs, width = compact(columns, shapes, snapped, r, site.width)
        try:
            return _draw(cell, circ, site, r, shapes, spans, m1, xs, width, pins)
        except _NoTab as missing:
            column = pins[missing.port]
            if column in snapped:
                raise ValueError(f"{cell.name}: pin {missing.port} reaches no line of the site grid") from None
            snapped.add(column)


class _NoTab(Exception):
    def __init__(self, port):
        super().__init__(port)
        self.port = port


def _draw(cell, circ, site, r, shapes, spans, m1, xs, width, pins):
    canvas = Canvas(cell.name)
    draw_band(canvas, width, site)
    for shape in shapes:
        if shape.layer is None:
            continue
        x = xs[shape.column]
        canvas.box(shape.layer, x + shape.dx0, shape.y0, x + shape.dx1, shape.y1)
    for layer, a, b, y0, y1 in spans:
        canvas.box(layer, xs[a], y0, xs[b], y1)

    _fix_min_area(canvas, cell, r)

    pin_shapes = {}
    for port in circ.ports:
        if port in ("VDD", "VSS"):
            continue
        seed = db.Region()
        for net, c, dx0, y0, dx1, y1 in m1:
            if net == port:
                seed.insert(db.Box(xs[c] + dx0, y0, xs[c] + dx1, y1))
        anchor = _grid_tab(canvas, cell, port, seed, width, r, site.width)
        metal1 = db.Region(canvas.cell.shapes(canvas.layer("Metal1"))).merged()
        region = metal1.interacting(seed)
        pin_shapes[port] = region
        for poly in region.each():
            canvas.cell.shapes(canvas.layer("Metal1.pin")).insert(poly)
        canvas.text("Metal1.text", port, *anchor)
    return Drawing(canvas, width, site.height, circ.ports, pin_shapes)


def _grid_tab(canvas, cell, port, seed, width, r, pitch):
    # every signal pin holds a Via1 landing centred on a vertical line of the 0.48 um
    # site grid; a pin that does not gets a short horizontal tab of Metal1 out to one
    index = canvas.layer("Metal1")
    metal1 = db.Region(canvas.cell.shapes(index)).merged()
    pin = metal1.interacting(seed)
    others = metal1 - pin
    wide, narrow = _pad(r, vertical=False)
    landings = ((narrow, wide), (wide, narrow))
    box = pin.bbox()
    for k in range(box.left // pitch, box.right // pitch + 2):
        x = k * pitch
        for half_x, half_y in landings:
            for y in range(box.bottom + half_y, box.top - half_y + 1, 5):
                landing = db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))
                if (landing - pin).is_empty():
                    return x, y
    notches = pin.space_check(r.m1_space).count()
    candidates = []
    for poly in pin.each():
        b = poly.bbox()
        centre = b.center().x
        for x in {(centre // pitch) * pitch, (centre // pitch + 1) * pitch}:
            if x - wide < 0 or x + wide > width:
                continue
            for y in range(b.bottom + narrow, b.top - narrow + 1, 5):
                tab = db.Box(min(x - wide, centre - r.m1_width // 2), y - narrow,
                             max(x + wide, centre + r.m1_width // 2), y + narrow)
                candidates.append((abs(x - centre), abs(y - b.center().y), tab, x, y))
    for _, _, tab, x, y in sorted(candidates, key=lambda item: (item[0], item[1])):
        grown = (pin + db.Region(tab)).merged()
        if not (grown & others).is_empty():
            continue
        if not grown.separation_check(others, r.m1_space).is_empty():
            continue
        if grown.space_check(r.m1_space).count() > notches:
            continue
        canvas.cell.shapes(index).insert(tab)
        return x, y
    raise _NoTab(port)


def _up(value, step):
    return -(-value // step) * step


def _fix_min_area(canvas, cell, r):
    # a gate contact that drops straight to Metal2 leaves a pad under Metal1's
    # minimum area; it grows into whichever neighbourhood is free
    index = canvas.layer("Metal1")
    metal1 = db.Region(canvas.cell.shapes(index)).merged()
    for poly in list(metal1.each()):
        if poly.area() >= r.m1_area:
            continue
        box = poly.bbox()
        island = db.Region(poly)
        others = metal1 - island
        others.merge()
        cx = box.center().x
        half = r.m1_width // 2
        reach = _up(-(-(r.m1_area - poly.area()) // r.m1_width) + 10, 5)
        wide = -(-r.m1_area // box.height()) + 10
        grow = _up(wide - box.width(), 10)
        tries = [
            db.Box(cx - half, box.top - 5, cx + half, box.top + reach),
            db.Box(cx - half, box.bottom - reach, cx + half, box.bottom + 5),
            db.Box(box.left - grow // 2, box.bottom, box.right + grow // 2, box.top),
            db.Box(box.left - grow, box.bottom, box.right, box.top),
            db.Box(box.left, box.bottom, box.right + grow, box.top),
        ]
        for extra in tries:
            grown = (island + db.Region(extra)).merged()
            if grown.area() < r.m1_area:
                continue
            if (grown & others).is_empty() and grown.separation_check(others, r.m1_space).is_empty():
                canvas.cell.shapes(index).insert(extra)
                metal1 = (others + grown).merged()
                break
        else:
            raise ValueError(
                f"{cell.name}: Metal1 island at {box.left / 1000:.3f},{box.bottom / 1000:.3f} "
                f"is {poly.area() / 1e6:.4f} um2, under the {r.m1_area / 1e6:.3f} um2 minimum, "
                f"and has no room to grow"
            )


def write_gds(cell: Cell, path):
    drawing = build(cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.canvas.layout.write(str(path))
    return drawing
