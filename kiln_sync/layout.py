import json
import multiprocessing
import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from kiln_sync import functions, route
from kiln_sync.family import Cell
from kiln_sync.row import Canvas, draw_band, nm, read_site, rules

N_BOTTOM = 480
P_TOP = 3300
# wiring tracks of the cell: the outer two run through the diffusion contacts,
# which sit at the outer edge of each diffusion, and the six between them are
# one Metal1 pitch apart
TRACKS = [630, 1040, 1380, 1720, 2060, 2400, 2740, 3150]
MIDDLE = range(1, len(TRACKS) - 1)
# every signal pin holds a bar of Metal1 two tracks high and this many columns long,
# which takes a via anywhere along its middle, with the Metal2 above it left free
PIN_COLUMNS = 4
PIN_TRACKS = (3, 2, 4, 1, 5)
BAR = "(pin bar)"
BAR_HEIGHT = 290
BAR_CHOICES = 8
SUPPLY = {"n": "VSS", "p": "VDD"}
# the two inner clocks slow each other's edges where they run on neighbouring tracks
APART = {"ck": frozenset({"ckb"}), "ckb": frozenset({"ck"})}
BREAK, CONTACT, SHARED = 3, 1, 0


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
    function = functions.of(cell)
    circ = circ or function.circuit()
    devices = {dev.name: dev for dev in circ.devices}
    order = function.columns()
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
    if hi - lo < r.cont + 2 * r.cont_activ_enc:
        raise ValueError(f"diffusion {height} nm is too narrow for a contact")
    # one contact at the outer edge keeps the middle tracks free
    return [lo + r.cont_activ_enc] if row == "n" else [hi - r.cont_activ_enc - r.cont]


def _strap(row, item, r):
    ys = _contacts(row, item.height, r)
    return ys[0] - r.m1_cont_end, ys[-1] + r.cont + r.m1_cont_end


@dataclass
class Drawing:
    canvas: object
    width: int
    height: int
    ports: tuple
    pin_shapes: dict
    routes: dict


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
# kinds whose shapes of one net may come closer than the spacing; the notches
# that this leaves are filled after drawing
JOINED = {"m1", "poly", "m2"}
NOTCH_PASSES = 4


def _needed(a, b, spacings):
    need = 0
    for sa in a:
        for sb in b:
            space = spacings.get((sa.kind, sb.kind)) or spacings.get((sb.kind, sa.kind))
            if space is None:
                continue
            if sa.kind == sb.kind == "activ" and sa.run == sb.run:
                continue
            if sa.kind == sb.kind and sa.kind in JOINED and sa.net is not None and sa.net == sb.net:
                continue
            if max(sa.y0, sb.y0) - min(sa.y1, sb.y1) >= space:
                continue
            need = max(need, sa.dx1 - sb.dx0 + space)
    return need


def compact(columns, shapes, r, site_width):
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
        xs[c] = -(-x // 5) * 5
    right = max(xs[c] + max([s.dx1 + EDGE[s.kind] for s in by_column[c]] + [0]) for c in order)
    width = -(-right // site_width) * site_width
    return xs, width


def _extent(placement, column):
    n_item = placement.rows["n"].get(column)
    p_item = placement.rows["p"].get(column)
    n_top = band("n", n_item.height)[1] if n_item else None
    p_bottom = band("p", p_item.height)[0] if p_item else None
    return n_top, p_bottom


def _clear(placement, column, t, distance):
    n_top, p_bottom = _extent(placement, column)
    y = TRACKS[t]
    return (n_top is None or y - n_top >= distance) and (p_bottom is None or p_bottom - y >= distance)


def _gate_nets(placement, column):
    found = {}
    for row in "np":
        item = placement.rows[row].get(column)
        if item is not None and item.kind == "gate":
            found[row] = item.net
    return found


class Geometry:
    def __init__(self, r):
        self.r = r
        self.poly_clear = r.poly_width // 2 + r.poly_activ_space
        self.poly_pad = r.cont // 2 + r.cont_poly_enc
        self.contact_clear = max(r.cont // 2 + r.polycont_activ_space, self.poly_pad + r.poly_activ_space)
        self.m1_half = r.m1_width // 2
        self.poly_half = r.poly_width // 2
        self.m2_half = r.m2_width // 2
        # Metal1 pads lie along the track, so pads on neighbouring tracks keep their space
        self.contact_m1 = (r.cont // 2 + r.m1_cont_end, r.cont // 2)
        self.via_m1 = (r.via1 // 2 + r.via1_m1_end, r.via1 // 2 + r.via1_m1_side)
        # a Metal2 piece between two neighbouring tracks must still reach the minimum area
        pitch = min(b - a for a, b in zip(TRACKS, TRACKS[1:]))
        end = max(r.via1 // 2 + r.via1_m2_end, -(-(r.m2_area // r.m2_width - pitch) // 2) + 5)
        self.via_m2 = (r.via1 // 2 + r.via1_m2_side, end)
        # a pin bar reaches up from its track to hold a via pad with room to spare, and
        # stays under the 0.3 um at which Metal1 needs a wider space (M1.e)
        self.bar_top = BAR_HEIGHT - self.m1_half


def _grid_nodes(placement, geometry):
    columns = range(1, placement.columns)
    poly, contacts = set(), set()
    for c in columns:
        for t in MIDDLE:
            if _clear(placement, c, t, geometry.poly_clear):
                poly.add((c, t))
            if _clear(placement, c, t, geometry.contact_clear):
                contacts.add((c, t))
    return columns, poly, contacts


def _gate_terminals(placement, poly, contacts, ports):
    terminals = []
    ends = {}
    for c in sorted({c for items in placement.rows.values() for c, it in items.items() if it.kind == "gate"}):
        nets = _gate_nets(placement, c)
        valid = [t for t in MIDDLE if (c, t) in poly]
        if not valid:
            raise ValueError(f"column {c}: no room for gate poly between the diffusions")
        if len(nets) == 2 and nets["n"] == nets["p"]:
            terminals.append((nets["n"], frozenset((route.PO, c, t) for t in valid)))
            ends[(c, "np")] = (nets["n"], valid[0], valid[-1])
            continue
        # a pin's half gate takes its contact where it ends, since a pin runs in no poly
        low, high = valid[0], valid[-1]
        if nets.get("n") in ports:
            low = next((t for t in valid if (c, t) in contacts), low)
        if nets.get("p") in ports:
            high = next((t for t in reversed(valid) if (c, t) in contacts), high)
        if "n" in nets:
            terminals.append((nets["n"], frozenset({(route.PO, c, low)})))
            ends[(c, "n")] = (nets["n"], low, low)
        if "p" in nets:
            terminals.append((nets["p"], frozenset({(route.PO, c, high)})))
            ends[(c, "p")] = (nets["p"], high, high)
        if len(nets) == 2 and low >= high:
            raise ValueError(f"column {c}: no room for two gate ends")
    return terminals, ends


def _strap_nodes(straps, r, geometry):
    wire, pad_y, space = geometry.m1_half, geometry.via_m1[1], r.m1_space
    near_nodes, blocked, crowded = {}, set(), set()
    for (row, c), (net, a, b) in straps.items():
        near = [t for t, y in enumerate(TRACKS) if max(a - (y + wire), (y - wire) - b) < space]
        near_nodes[(row, c)] = near
        # a via pad is wider than a wire, so it keeps off the tracks next to another net's strap
        crowded |= {(c, t) for t, y in enumerate(TRACKS) if t not in near and max(a - (y + pad_y), (y - pad_y) - b) < space}
        if net in ("VDD", "VSS"):
            blocked |= {(c, t) for t in near}
    return near_nodes, blocked, crowded


def _route(circ, placement, straps, near_nodes, blocked, crowded, columns, poly, contacts, bars):
    reserved = _reservations(bars)
    keep_out = {node[1] for node in reserved if node[0] == route.M2}
    terminals = {}

    # an inner net with diffusion in both rows of one column crosses the middle in
    # Metal2, which leaves the middle tracks free for the nets that run along the cell
    walls = {}
    for (row, c), (net, a, b) in sorted(straps.items()):
        if row != "n" or net in circ.ports or net in ("VDD", "VSS") or net in walls:
            continue
        if straps.get(("p", c), (None,))[0] != net or c in keep_out:
            continue
        low, high = max(near_nodes[("n", c)]), min(near_nodes[("p", c)])
        nodes = {(route.V1, c, low), (route.V1, c, high)} | {(route.M2, c, t) for t in range(low, high + 1)}
        edges = {((route.M2, c, t), (route.M2, c, t + 1)) for t in range(low, high)}
        walls[net] = (c, nodes, edges)

    for (row, c), (net, a, b) in straps.items():
        near = near_nodes[(row, c)]
        if not near or net in ("VDD", "VSS"):
            continue
        nodes = {(route.M1, c, t) for t in near}
        if net in walls and walls[net][0] == c:
            if row == "p":
                continue
            nodes |= {(route.M1, c, t) for t in near_nodes[("p", c)]} | walls[net][1]
        terminals.setdefault(net, []).append(route.Terminal(frozenset(nodes), True))

    # a pin's gates are each reached from its Metal1, never through one another
    gate_terms, gate_ends = _gate_terminals(placement, poly, contacts, circ.ports)
    for net, nodes in gate_terms:
        terminals.setdefault(net, []).append(route.Terminal(nodes, net not in circ.ports))
    for port, (t, window) in bars.items():
        nodes = frozenset((route.M1, c, t) for c in window)
        terminals.setdefault(port, []).append(route.Terminal(nodes, True))

    # a port that drives a single gate still needs Metal1 for its pin
    for port in circ.ports:
        if port in ("VDD", "VSS") or len(terminals.get(port, ())) != 1:
            continue
        (gate,) = terminals[port]
        landing = frozenset((route.M1, c, t) for _, c, t in gate.nodes if (c, t) in contacts)
        terminals[port].append(route.Terminal(landing, False, reserved=False))

    nets = []
    for net, terms in sorted(terminals.items()):
        if len(terms) < 2 and net not in circ.ports and net not in walls:
            continue
        # a pin's Metal1 stays in one piece, so its net runs in neither poly nor Metal2
        inner = net not in circ.ports
        nets.append(route.Net(net, terms, metal2=inner, poly=inner, apart=APART.get(net, frozenset())))

    metal2 = {(c, t) for c in columns for t in range(len(TRACKS))} - crowded
    grid = route.Grid(columns, len(TRACKS), blocked_m1=blocked, poly=poly, contacts=contacts, metal2=metal2)
    grid.reserved = reserved
    routes = route.route_all(nets, grid)
    for net, (c, nodes, edges) in walls.items():
        routes[net].edges |= edges
    return routes, walls, gate_ends


def _reservations(bars):
    # no Metal2 over a bar or beside it, so that a via anywhere along it keeps its space,
    # and no Metal1 on the track that the bar widens into
    reserved = {}
    for port, (t, window) in bars.items():
        for c in window:
            reserved[(route.M1, c, t + 1)] = BAR
        for c in range(window[0] - 1, window[-1] + 2):
            for u in range(len(TRACKS)):
                reserved[(route.M2, c, u)] = port
                reserved[(route.V1, c, u)] = port
    return reserved


def _bar_choices(circ, placement, straps, near_nodes, columns, routes):
    # windows scored by the other nets' nodes they would take and the Metal2 they would
    # move, nearest the pin's own route first; the best few of each pin are tried in turn
    columns = list(columns)
    owned = {(c, t): net for (row, c), (net, a, b) in straps.items() for t in near_nodes[(row, c)]}
    used = {}
    for net, rt in routes.items():
        for layer, c, t in rt.nodes:
            used.setdefault((layer, c, t), set()).add(net)
    ranked = {}
    for port in (p for p in circ.ports if p not in ("VDD", "VSS")):
        own = {(c, t) for layer, c, t in routes[port].nodes if layer == route.M1}
        options = []
        for t in PIN_TRACKS:
            for start in range(columns[0], columns[-1] - PIN_COLUMNS + 2):
                window = list(range(start, start + PIN_COLUMNS))
                nodes = [(c, u) for c in window for u in (t, t + 1)]
                if any(owned.get(node, port) != port for node in nodes):
                    continue
                taken = sum(len(used.get((route.M1, c, u), set()) - {port}) for c, u in nodes)
                moved = sum(
                    1 for c in range(start - 1, start + PIN_COLUMNS + 1)
                    if any((route.M2, c, u) in used for u in range(len(TRACKS)))
                )
                distance = min(abs(c - oc) + abs(u - ou) for c, u in nodes for oc, ou in own) if own else 0
                options.append((taken + 2 * moved + distance, t, window))
        if not options:
            raise ValueError(f"{circ.name}: no room for the pin bar of {port}")
        ranked[port] = [(t, window) for _, t, window in sorted(options)]
    ports = sorted(ranked)

    def greedy(forced):
        choice = dict(forced)
        for port in ports:
            if port in choice:
                continue
            for option in ranked[port]:
                if _apart({**choice, port: option}):
                    choice[port] = option
                    break
            else:
                return None
        return choice

    tries = []
    for port, rank in [(None, 0)] + [(p, k) for k in range(1, BAR_CHOICES) for p in ports]:
        forced = {} if port is None else {port: ranked[port][rank]} if rank < len(ranked[port]) else None
        choice = None if forced is None else greedy(forced)
        if choice is not None and choice not in tries:
            tries.append(choice)
    return tries


def _apart(bars):
    # two bars must not share a column's Metal1 nor crowd each other's via space
    spans = [(window[0], window[-1], t) for t, window in bars.values()]
    for index, (a0, a1, at) in enumerate(spans):
        for b0, b1, bt in spans[index + 1:]:
            if b0 <= a1 + 1 and a0 <= b1 + 1 and abs(at - bt) < 3:
                return False
    return True


# the choices are routed side by side, one process a core, and the first in order
# that routes is taken, so the result does not depend on the count of cores
_SETUP = None


def _try_bars(bars):
    try:
        return _route(*_SETUP, bars)
    except route.RoutingError as error:
        return error


def _first_that_routes(setup, tries):
    global _SETUP
    _SETUP = setup
    failure = None
    workers = min(len(os.sched_getaffinity(0)), len(tries))
    with multiprocessing.get_context("fork").Pool(max(workers, 1)) as pool:
        for bars, found in zip(tries, pool.imap(_try_bars, tries)):
            if not isinstance(found, route.RoutingError):
                return bars, found
            failure = found
    return None, failure


def build(cell: Cell):
    r = rules()
    site = read_site()
    geometry = Geometry(r)
    circ = functions.of(cell).circuit()
    placement = place(cell, circ)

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

    columns, poly, contacts = _grid_nodes(placement, geometry)
    near_nodes, blocked, crowded = _strap_nodes(straps, r, geometry)
    setup = (circ, placement, straps, near_nodes, blocked, crowded, columns, poly, contacts)

    # route once with the pins left as they fall, then give each pin a bar where
    # that route is thinnest and route again around the bars
    routes, _, gate_ends = _route(*setup, {})
    tries = _bar_choices(circ, placement, straps, near_nodes, columns, routes)
    bars, found = _first_that_routes(setup, tries)
    if bars is None:
        raise route.RoutingError(f"{cell.name}: no choice of pin bars routes; last: {found}")
    routes, walls, gate_ends = found

    shapes, spans = _shapes(placement, runs, straps, near_nodes, gate_ends, routes, geometry)
    half = geometry.m1_half
    for port, (t, window) in bars.items():
        low, high = TRACKS[t] - half, TRACKS[t] + geometry.bar_top
        spans.append(("Metal1", port, window[0], window[-1], low, high))
        shapes += [Shape("Metal1", c, -half, low, half, high, "m1", port) for c in window]
    xs, width = compact(columns, shapes, r, site.width)
    canvas = _draw(cell, site, shapes, spans, xs, width)
    _fill_notches(canvas, cell, shapes, spans, xs, r)
    _fix_min_area(canvas, cell, r)
    pins = _pins(canvas, circ, shapes, spans, xs)
    return Drawing(canvas, width, site.height, circ.ports, pins, routes)


def _shapes(placement, runs, straps, near_nodes, gate_ends, routes, geometry):
    r = geometry.r
    shapes = []
    spans = []

    def add(layer, column, dx0, y0, dx1, y1, kind, net=None, run=None):
        shapes.append(Shape(layer, column, dx0, y0, dx1, y1, kind, net, run))

    # diffusion
    gate_half = r.poly_width // 2 + r.cont_gate_space // 2 + 5
    cont_half = r.cont // 2 + r.cont_activ_enc
    for row, items in placement.rows.items():
        for c, item in items.items():
            lo, hi = band(row, item.height)
            run = runs[(row, c)]
            if item.kind == "contact":
                add("Activ", c, -cont_half, lo, cont_half, hi, "activ", run=run)
                for y in _contacts(row, item.height, r):
                    add("Cont", c, -r.cont // 2, y, r.cont // 2, y + r.cont, "dcont")
            elif item.kind == "gate":
                add("Activ", c, -gate_half, lo, gate_half, hi, "activ", run=run)
            if (c + 1) in items:
                low = min(item.height, items[c + 1].height)
                spans.append(("Activ", None, c, c + 1) + band(row, low))

    # gate poly from each diffusion to its routing node
    half = geometry.poly_half
    bottom, top = N_BOTTOM - r.poly_endcap, P_TOP + r.poly_endcap
    for (c, rows), (net, low, high) in gate_ends.items():
        n_top, p_bottom = _extent(placement, c)
        y0 = bottom if "n" in rows else TRACKS[high]
        y1 = top if "p" in rows else TRACKS[low]
        add("GatPoly", c, -half, y0, half, y1, "poly", net)
        # poly off its own diffusion must keep clear of other diffusion
        add(None, c, -half, n_top if "n" in rows else y0, half, p_bottom if "p" in rows else y1, "field")
        if "n" in rows:
            add(None, c, -half, y0, half, N_BOTTOM, "field")
        if "p" in rows:
            add(None, c, -half, P_TOP, half, y1, "field")

    # routed wiring
    m1h, m2h = geometry.m1_half, geometry.m2_half
    for net, rt in routes.items():
        for layer, c, t in rt.nodes:
            y = TRACKS[t]
            if layer == route.M1:
                add("Metal1", c, -m1h, y - m1h, m1h, y + m1h, "m1", net)
            elif layer == route.PO:
                add("GatPoly", c, -half, y - half, half, y + half, "poly", net)
                add(None, c, -half, y - half, half, y + half, "field")
            elif layer == route.M2:
                add("Metal2", c, -m2h, y - m2h, m2h, y + m2h, "m2", net)
            elif layer == route.CO:
                pad = geometry.poly_pad
                add("GatPoly", c, -pad, y - pad, pad, y + pad, "poly", net)
                add(None, c, -pad, y - pad, pad, y + pad, "field")
                add("Cont", c, -r.cont // 2, y - r.cont // 2, r.cont // 2, y + r.cont // 2, "pcont")
                px, py = geometry.contact_m1
                add("Metal1", c, -px, y - py, px, y + py, "m1", net)
            elif layer == route.V1:
                add("Via1", c, -r.via1 // 2, y - r.via1 // 2, r.via1 // 2, y + r.via1 // 2, "via1")
                px, py = geometry.via_m1
                add("Metal1", c, -px, y - py, px, y + py, "m1", net)
                px, py = geometry.via_m2
                add("Metal2", c, -px, y - py, px, y + py, "m2", net)
        for a, b in rt.edges:
            if a[0] != b[0] or a[0] in (route.CO, route.V1):
                continue
            layer, kind, h = {route.M1: ("Metal1", "m1", m1h), route.PO: ("GatPoly", "poly", half), route.M2: ("Metal2", "m2", m2h)}[a[0]]
            if a[1] == b[1]:
                y0, y1 = sorted((TRACKS[a[2]], TRACKS[b[2]]))
                add(layer, a[1], -h, y0 - h, h, y1 + h, kind, net)
                if layer == "GatPoly":
                    add(None, a[1], -h, y0 - h, h, y1 + h, "field")
            else:
                y = TRACKS[a[2]]
                spans.append((layer, net, min(a[1], b[1]), max(a[1], b[1]), y - h, y + h))

    # diffusion straps, reaching every track node of theirs that the route uses
    used = {(node[1], node[2]): net for net, rt in routes.items() for node in rt.nodes if node[0] == route.M1}
    for (row, c), (net, a, b) in straps.items():
        reach = [TRACKS[t] for t in near_nodes[(row, c)] if used.get((c, t)) == net]
        lo, hi = min([a] + reach), max([b] + reach)
        add("Metal1", c, -m1h, lo, m1h, hi, "m1", net)
    return shapes, spans


def _draw(cell, site, shapes, spans, xs, width):
    canvas = Canvas(cell.name)
    draw_band(canvas, width, site)
    for shape in shapes:
        if shape.layer is None:
            continue
        x = xs[shape.column]
        canvas.box(shape.layer, x + shape.dx0, shape.y0, x + shape.dx1, shape.y1)
    for layer, net, a, b, y0, y1 in spans:
        canvas.box(layer, xs[a], y0, xs[b], y1)
    return canvas


def _net_regions(shapes, spans, xs, layer):
    found = {}
    for shape in shapes:
        if shape.layer == layer and shape.net is not None:
            x = xs[shape.column]
            found.setdefault(shape.net, db.Region()).insert(db.Box(x + shape.dx0, shape.y0, x + shape.dx1, shape.y1))
    for name, net, a, b, y0, y1 in spans:
        if name == layer and net is not None:
            found.setdefault(net, db.Region()).insert(db.Box(xs[a], y0, xs[b], y1))
    return {net: region.merged() for net, region in found.items()}


def _fill_notches(canvas, cell, shapes, spans, xs, r):
    # shapes of one net closer than the spacing leave a notch; it is filled with
    # the same net's metal or poly, which must then keep its space from every other net
    for layer, space, avoid in (("Metal1", r.m1_space, None), ("GatPoly", r.poly_space, "Activ"), ("Metal2", r.m2_space, None)):
        index = canvas.layer(layer)
        nets = _net_regions(shapes, spans, xs, layer)
        for net, region in nets.items():
            # a fill can leave a smaller notch of its own, inside a ring of the net, so it is repeated
            fill = db.Region()
            for _ in range(NOTCH_PASSES):
                gaps = (region + fill).merged().space_check(space, False, db.Metrics.Projection, None, None, None)
                if gaps.is_empty():
                    break
                for pair in gaps.each():
                    fill.insert(_snapped(_between(pair)))
                fill = (fill - region).merged()
            else:
                raise ValueError(f"{cell.name}: the notches of {net} on {layer} are not filled after {NOTCH_PASSES} passes")
            if fill.is_empty():
                continue
            others = db.Region()
            for other, shape in nets.items():
                if other != net:
                    others += shape
            if not fill.separation_check(others, space).is_empty() or not (fill & others).is_empty():
                where = fill.bbox()
                raise ValueError(
                    f"{cell.name}: a notch of {net} on {layer} at {where.left / 1000:.3f},{where.bottom / 1000:.3f} "
                    f"cannot be filled clear of other nets"
                )
            if avoid is not None:
                activ = db.Region(canvas.cell.shapes(canvas.layer(avoid)))
                if not (fill & activ).is_empty() or not fill.separation_check(activ, r.poly_activ_space).is_empty():
                    raise ValueError(f"{cell.name}: a notch of {net} on {layer} lies too near diffusion")
            for poly in fill.each():
                canvas.cell.shapes(index).insert(poly)


def _between(pair):
    # the band between two facing edges, or the box between two corners
    a, b = pair.first.bbox(), pair.second.bbox()
    if a.height() == 0 and b.height() == 0 and min(a.right, b.right) > max(a.left, b.left):
        return db.Box(max(a.left, b.left), min(a.top, b.top), min(a.right, b.right), max(a.bottom, b.bottom))
    if a.width() == 0 and b.width() == 0 and min(a.top, b.top) > max(a.bottom, b.bottom):
        return db.Box(min(a.right, b.right), max(a.bottom, b.bottom), max(a.left, b.left), min(a.top, b.top))
    return pair.bbox()


def _snapped(box, grid=5):
    return db.Box(box.left // grid * grid, box.bottom // grid * grid, -(-box.right // grid) * grid, -(-box.top // grid) * grid)


def _pins(canvas, circ, shapes, spans, xs):
    metal1 = db.Region(canvas.cell.shapes(canvas.layer("Metal1"))).merged()
    nets = _net_regions(shapes, spans, xs, "Metal1")
    found = {}
    for port in circ.ports:
        if port in ("VDD", "VSS"):
            continue
        if port not in nets:
            raise ValueError(f"{circ.name}: port {port} has no Metal1")
        region = metal1.interacting(nets[port])
        found[port] = region
        for poly in region.each():
            canvas.cell.shapes(canvas.layer("Metal1.pin")).insert(poly)
        box = max(region.decompose_trapezoids_to_region().each(), key=lambda p: p.area()).bbox()
        canvas.text("Metal1.text", port, box.center().x, box.center().y)
    return found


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


def routes_path(gds_path):
    return Path(gds_path).with_suffix(".routes.json")


# the router's nodes go beside the GDS, so that tests read the routed cell without routing it again
def write_gds(cell: Cell, path):
    drawing = build(cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.canvas.layout.write(str(path))
    routes = {net: sorted(found.nodes) for net, found in sorted(drawing.routes.items())}
    routes_path(path).write_text(json.dumps({"cell": cell.name, "width": drawing.width, "routes": routes}) + "\n")
    return drawing


def read_routes(gds_path, cell_name):
    path = routes_path(gds_path)
    if not path.is_file():
        raise FileNotFoundError(f"no routes at {path}; `make` writes them with the GDS")
    found = json.loads(path.read_text())
    shaped = isinstance(found.get("width"), int) and isinstance(found.get("routes"), dict)
    if found.get("cell") != cell_name or not shaped:
        raise ValueError(f"{path}: not the routes of {cell_name}")
    return found["width"], {net: route.Route({tuple(node) for node in nodes}) for net, nodes in found["routes"].items()}
