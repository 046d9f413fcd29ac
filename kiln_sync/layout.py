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
        raise ValueError(f"{cell.name}: column list and circuit disagree (unplaced {missing}, unknown {extra})")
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


@dataclass
class Pad:
    net: str
    column: int
    track: int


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
        for tn in ok:
            for tp in sorted(ok, reverse=True):
                if TRACKS[tp] - TRACKS[tn] >= apart:
                    # split gate: the nmos contact goes low, the pmos one high
                    low = [t for t in ok if t <= tn]
                    high = [t for t in ok if t >= tp]
                    return {("n", gate_n): [tn], ("p", gate_p): high if tn == low[-1] else [tp]}
        raise ValueError(f"column {column}: no room for two gate contacts")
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


def _strap(row, item, r, placement):
    ys = _contacts(row, item.height, r)
    return ys[0] - r.m1_cont_end, ys[-1] + r.cont + r.m1_cont_end


def _node_pad(r):
    half_x = r.via1 // 2 + r.via1_m1_end
    half_y = r.via1 // 2 + r.via1_m1_side
    return half_x, half_y


def build(cell: Cell):
    r = rules()
    site = read_site()
    circ = circuits.circuit(cell)
    placement = place(cell, circ)
    width = placement.columns * PITCH
    if width % site.width:
        raise ValueError(f"{cell.name}: width {width} is not whole sites")
    canvas = Canvas(cell.name)
    draw_band(canvas, width, site)

    pad_x, pad_y = _node_pad(r)

    # diffusion and contacts
    straps = {}
    for row, items in placement.rows.items():
        columns = sorted(items)
        for c in columns:
            item = items[c]
            x = c * PITCH
            lo, hi = band(row, item.height)
            left = x - PITCH // 2 if (c - 1) in items else x - r.cont // 2 - r.cont_activ_enc
            right = x + PITCH // 2 if (c + 1) in items else x + r.cont // 2 + r.cont_activ_enc
            canvas.box("Activ", left, lo, right, hi)
            if item.kind == "contact":
                for y in _contacts(row, item.height, r):
                    canvas.box("Cont", x - r.cont // 2, y, x + r.cont // 2, y + r.cont)
                a, b = _strap(row, item, r, placement)
                if item.net == SUPPLY[row]:
                    a, b = (0, b) if row == "n" else (a, site.height)
                straps[(row, c)] = (item.net, a, b)

    # blocked Metal1 nodes and terminals
    space = r.m1_space
    terminals = {}
    blocked = set()
    for (row, c), (net, a, b) in straps.items():
        for t, y in enumerate(TRACKS):
            gap = max(a - (y + pad_y), (y - pad_y) - b)
            if gap < space:
                if net in ("VDD", "VSS"):
                    blocked.add((c, t))
                else:
                    terminals.setdefault(net, []).append(
                        ("strap", (row, c), frozenset((route.M1, c, t2) for t2, y2 in enumerate(TRACKS)
                                                      if max(a - (y2 + pad_y), (y2 - pad_y) - b) < space))
                    )
                    break

    gate_choices = {}
    gate_columns = sorted({c for items in placement.rows.values() for c, it in items.items() if it.kind == "gate"})
    for c in gate_columns:
        for (rows, net), tracks in _gate_candidates(placement, c, r).items():
            gate_choices[(rows, c, net)] = tracks
            terminals.setdefault(net, []).append(
                ("gate", (rows, c), frozenset((route.M1, c, t) for t in tracks))
            )

    nets = []
    for net, terms in sorted(terminals.items()):
        seen = set()
        unique = []
        for kind, key, nodes in terms:
            if nodes in seen:
                continue
            seen.add(nodes)
            unique.append(route.Terminal(nodes, kind == "strap"))
        if len(unique) < 2 and net not in circ.ports:
            continue
        nets.append(route.Net(net, unique))

    grid = route.Grid(range(1, placement.columns), len(TRACKS), blocked_m1=blocked)
    routes = route.route_all(nets, grid)

    # gate poly and contacts
    m1_by_net = {}
    chosen = {}
    for net, rt in routes.items():
        for node in rt.chosen:
            chosen[(node[1], net)] = node[2]
    for c in gate_columns:
        x = c * PITCH
        half = r.poly_width // 2
        for (rows, col, net), tracks in gate_choices.items():
            if col != c:
                continue
            t = chosen.get((c, net))
            if t is None:
                t = tracks[0]
            y = TRACKS[t]
            n_item = placement.rows["n"].get(c)
            p_item = placement.rows["p"].get(c)
            padh = r.cont // 2 + r.cont_poly_enc
            if rows == "np":
                y0 = band("n", n_item.height)[0] - r.poly_endcap
                y1 = band("p", p_item.height)[1] + r.poly_endcap
            elif rows == "n":
                y0 = band("n", n_item.height)[0] - r.poly_endcap
                y1 = y + padh
            else:
                y0 = y - padh
                y1 = band("p", p_item.height)[1] + r.poly_endcap
            canvas.box("GatPoly", x - half, y0, x + half, y1)
            canvas.box("GatPoly", x - padh, y - padh, x + padh, y + padh)
            canvas.box("Cont", x - r.cont // 2, y - r.cont // 2, x + r.cont // 2, y + r.cont // 2)
            m1_by_net.setdefault(net, []).append((x - pad_x, y - pad_y, x + pad_x, y + pad_y))
            if t not in [n[2] for n in routes.get(net, route.Route()).nodes if n[1] == c and n[0] == route.M1]:
                raise ValueError(f"{cell.name}: gate contact of {net} at column {c} is not on its route")

    # diffusion straps, extended to the nodes their net uses
    for (row, c), (net, a, b) in straps.items():
        used = [TRACKS[n[2]] for n in routes.get(net, route.Route()).nodes if n[0] == route.M1 and n[1] == c]
        lo = min([a] + [y for y in used if y < a])
        hi = max([b] + [y for y in used if y > b])
        m1_by_net.setdefault(net, []).append((c * PITCH - r.m1_width // 2, lo, c * PITCH + r.m1_width // 2, hi))

    # routed wires
    for net, rt in routes.items():
        vias = {(n[1], n[2]) for n in rt.nodes if n[0] == route.M1 and (route.M2, n[1], n[2]) in rt.nodes
                and tuple(sorted(((route.M1, n[1], n[2]), (route.M2, n[1], n[2])))) in rt.edges}
        for a, b in rt.edges:
            if a[0] == b[0] == route.M1:
                x = a[1] * PITCH
                y0, y1 = sorted((TRACKS[a[2]], TRACKS[b[2]]))
                m1_by_net.setdefault(net, []).append((x - r.m1_width // 2, y0 - r.m1_width // 2,
                                                      x + r.m1_width // 2, y1 + r.m1_width // 2))
            elif a[0] == b[0] == route.M2:
                y = TRACKS[a[2]]
                x0, x1 = sorted((a[1] * PITCH, b[1] * PITCH))
                canvas.box("Metal2", x0, y - r.m2_width // 2, x1, y + r.m2_width // 2)
        for c, t in vias:
            x, y = c * PITCH, TRACKS[t]
            canvas.box("Via1", x - r.via1 // 2, y - r.via1 // 2, x + r.via1 // 2, y + r.via1 // 2)
            m1_by_net.setdefault(net, []).append((x - pad_x, y - pad_y, x + pad_x, y + pad_y))
            m2x = r.via1 // 2 + r.via1_m2_end
            m2y = r.via1 // 2 + r.via1_m2_side
            canvas.box("Metal2", x - m2x, y - m2y, x + m2x, y + m2y)

    for net, boxes in m1_by_net.items():
        for box in boxes:
            canvas.box("Metal1", *box)

    _fix_min_area(canvas, cell, r)

    pin_shapes = {}
    for net in circ.ports:
        if net in ("VDD", "VSS"):
            continue
        if net not in m1_by_net:
            raise ValueError(f"{cell.name}: port {net} has no Metal1")
        seed = db.Region()
        for box in m1_by_net[net]:
            seed.insert(db.Box(*box))
        metal1 = db.Region(canvas.cell.shapes(canvas.layer("Metal1"))).merged()
        region = metal1.interacting(seed)
        pin_shapes[net] = region
        for poly in region.each():
            canvas.cell.shapes(canvas.layer("Metal1.pin")).insert(poly)
        anchor = _label_point(routes, net, straps)
        canvas.text("Metal1.text", net, *anchor)
    return Drawing(canvas, width, site.height, circ.ports, pin_shapes)


def _label_point(routes, net, straps):
    rt = routes.get(net)
    if rt:
        m1 = sorted(n for n in rt.nodes if n[0] == route.M1)
        if m1:
            return m1[0][1] * PITCH, TRACKS[m1[0][2]]
    for (row, c), (name, a, b) in straps.items():
        if name == net:
            return c * PITCH, (a + b) // 2
    raise ValueError(f"port {net} has nowhere to put its label")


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
