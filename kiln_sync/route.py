import heapq
from dataclasses import dataclass, field

# layers of the routing grid; CO is a gate contact and V1 a via, each a node of its
# own so that their pads can be kept apart from other nets' pads
PO, M1, M2, CO, V1 = 0, 1, 2, 3, 4

# base costs a step: Metal1 carries what it can, poly bridges under Metal1,
# and Metal2 is dearest because every piece blocks a track of the block router
COST = {"m1": 1.0, "po": 2.5, "co": 3.0, "via": 6.0, "m2": 4.0}
# shared nodes few enough to try a strict reroute of their nets
REPAIR = 4
# cost of a Metal1 step beside a net that the net is kept apart from (two clocks of opposite phase)
APART = 2.0


class RoutingError(RuntimeError):
    pass


@dataclass
class Terminal:
    nodes: frozenset
    joined: bool  # all nodes are one piece already (a diffusion strap or a gate's poly)
    reserved: bool = True  # no other net may use its nodes


@dataclass
class Net:
    name: str
    terminals: list
    metal2: bool = True
    poly: bool = True  # may leave a gate's poly for anything else
    apart: frozenset = frozenset()  # nets whose Metal1 it should not run beside


@dataclass
class Route:
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)
    chosen: set = field(default_factory=set)


class Grid:
    def __init__(self, columns, tracks, blocked_m1=(), poly=None, contacts=None, metal2=None):
        self.columns = list(columns)
        self.tracks = list(range(tracks))
        self._colset = set(self.columns)
        self.blocked = {(M1, c, t) for c, t in blocked_m1}
        # where poly may run and where a gate contact may sit; Metal2 everywhere unless given
        self.poly = set(poly or ())
        self.contacts = set(contacts or ())
        self.metal2 = None if metal2 is None else set(metal2)
        # nodes that only one net may use
        self.reserved = {}

    def _m2_ok(self, c, t):
        return self.metal2 is None or (c, t) in self.metal2

    def neighbours(self, node):
        layer, c, t = node
        if layer == M1:
            for dt in (-1, 1):
                if 0 <= t + dt < len(self.tracks):
                    yield (M1, c, t + dt), COST["m1"]
            for dc in (-1, 1):
                if c + dc in self._colset:
                    yield (M1, c + dc, t), COST["m1"]
            if (c, t) in self.contacts:
                yield (CO, c, t), COST["co"]
            if self._m2_ok(c, t):
                yield (V1, c, t), COST["via"]
        elif layer == PO:
            for dt in (-1, 1):
                if (c, t + dt) in self.poly:
                    yield (PO, c, t + dt), COST["po"]
            for dc in (-1, 1):
                if (c + dc, t) in self.poly:
                    yield (PO, c + dc, t), COST["po"]
            if (c, t) in self.contacts:
                yield (CO, c, t), COST["co"]
        elif layer == CO:
            yield (PO, c, t), 0.0
            yield (M1, c, t), 0.0
        elif layer == V1:
            yield (M1, c, t), 0.0
            yield (M2, c, t), 0.0
        else:
            for dt in (-1, 1):
                if 0 <= t + dt < len(self.tracks) and self._m2_ok(c, t + dt):
                    yield (M2, c, t + dt), COST["m2"]
            yield (V1, c, t), COST["via"]

    @staticmethod
    def conflicts(node):
        # pads that reach past a track's clearance: poly under a gate contact,
        # Metal1 and Metal2 under a via
        layer, c, t = node
        up, down = t + 1, t - 1
        if layer == PO:
            return (node, (CO, c, up), (CO, c, down))
        if layer == CO:
            return (node, (CO, c, up), (CO, c, down), (PO, c, up), (PO, c, down))
        if layer == M1:
            return (node, (V1, c, up), (V1, c, down))
        if layer == V1:
            return (node, (V1, c, up), (V1, c, down), (M1, c, up), (M1, c, down))
        return (node, (M2, c, up), (M2, c, down))


def _path(net, grid, sources, targets, owner, occupancy, history, pressure, exits=(), strict=False):
    best = {s: 0.0 for s in sources}
    before = {}
    heap = [(0.0, s) for s in sources]
    heapq.heapify(heap)
    while heap:
        cost, node = heapq.heappop(heap)
        if cost > best.get(node, float("inf")):
            continue
        if node in targets:
            path = [node]
            while path[-1] in before:
                path.append(before[path[-1]])
            return path[::-1]
        for nxt, step in grid.neighbours(node):
            if nxt in grid.blocked:
                continue
            if not net.metal2 and nxt[0] in (M2, V1):
                continue
            if not net.poly and node[0] == PO and node not in exits:
                continue
            holder = owner.get(nxt)
            if holder is not None and holder != net.name:
                continue
            others = 0
            for near in grid.conflicts(nxt):
                others += sum(1 for n in occupancy.get(near, ()) if n != net.name)
            if strict and others:
                continue
            price = cost + step * (1.0 + history.get(nxt, 0.0)) * (1.0 + pressure * others)
            if net.apart and nxt[0] == M1:
                beside = ((M1, nxt[1], nxt[2] - 1), (M1, nxt[1], nxt[2] + 1))
                price += APART * sum(1 for near in beside for n in occupancy.get(near, ()) if n in net.apart)
            if price < best.get(nxt, float("inf")):
                best[nxt] = price
                before[nxt] = node
                heapq.heappush(heap, (price, nxt))
    return None


def _route_net(net, grid, owner, occupancy, history, pressure, strict=False):
    route = Route()
    terminals = sorted(net.terminals, key=lambda term: (not term.joined, len(term.nodes)))
    first, rest = terminals[0], list(terminals[1:])
    tree = set(first.nodes)
    tentative = not first.joined
    if not rest:
        if first.joined:
            route.nodes |= set(first.nodes)
        else:
            chosen = min(first.nodes)
            route.nodes.add(chosen)
            route.chosen.add(chosen)
        return route
    if first.joined:
        route.nodes |= set(first.nodes)

    while rest:
        targets = {}
        for index, term in enumerate(rest):
            for node in term.nodes:
                targets[node] = index
        # a net kept out of poly starts from a gate only while it has no Metal1 yet
        exits = tree if not net.poly and not any(node[0] == M1 for node in tree) else ()
        path = _path(net, grid, tree, targets, owner, occupancy, history, pressure, exits, strict)
        if path is None:
            raise RoutingError(f"net {net.name}: no path to its remaining {len(rest)} terminals")
        if tentative:
            tree = {path[0]}
            route.nodes.add(path[0])
            route.chosen.add(path[0])
            tentative = False
        for a, b in zip(path, path[1:]):
            route.edges.add(tuple(sorted((a, b))))
        route.nodes |= set(path)
        tree |= set(path)
        term = rest.pop(targets[path[-1]])
        if term.joined:
            route.nodes |= set(term.nodes)
            tree |= set(term.nodes)
        else:
            route.chosen.add(path[-1])
    return route


def _overused(routes, grid):
    occupancy = {}
    for name, route in routes.items():
        for node in route.nodes:
            occupancy.setdefault(node, set()).add(name)
    bad = set()
    for node in occupancy:
        near = set()
        for other in grid.conflicts(node):
            near |= occupancy.get(other, set())
        if len(near) > 1:
            bad.add(node)
    return bad, occupancy


def _occupy(occupancy, route, name, sign):
    for node in route.nodes:
        holders = occupancy.setdefault(node, {})
        holders[name] = holders.get(name, 0) + sign
        if holders[name] <= 0:
            del holders[name]


def _repair(routes, bad, order, grid, owner, history):
    # a few shared nodes left: the nets on them are routed again one by one, each
    # kept wholly off the others, in either order
    _, occupancy = _overused(routes, grid)
    involved = sorted({name for node in bad for near in grid.conflicts(node) for name in occupancy.get(near, ())})
    nets = {net.name: net for net in order}
    for names in (involved, involved[::-1]):
        trial = dict(routes)
        held = {}
        for name, rt in trial.items():
            if name not in names:
                _occupy(held, rt, name, +1)
        try:
            for name in names:
                trial[name] = _route_net(nets[name], grid, owner, held, history, 0.0, strict=True)
                _occupy(held, trial[name], name, +1)
        except RoutingError:
            continue
        if not _overused(trial, grid)[0]:
            return trial
    return None


def route_all(nets, grid, iterations=80):
    owner = dict(grid.reserved)
    for net in nets:
        for term in net.terminals:
            if term.reserved:
                for node in term.nodes:
                    owner[node] = net.name
    history = {}
    occupancy = {}
    pressure = 0.5
    routes = {}
    order = sorted(nets, key=lambda net: -len(net.terminals))
    bad = set()
    for _ in range(iterations):
        # rip up and reroute one net at a time against the others' latest routes
        for net in order:
            if net.name in routes:
                _occupy(occupancy, routes[net.name], net.name, -1)
            routes[net.name] = _route_net(net, grid, owner, occupancy, history, pressure)
            _occupy(occupancy, routes[net.name], net.name, +1)
        bad, _ = _overused(routes, grid)
        if not bad:
            return routes
        if len(bad) <= REPAIR:
            repaired = _repair(routes, bad, order, grid, owner, history)
            if repaired:
                return repaired
        for node in bad:
            history[node] = history.get(node, 0.0) + 1.0
        pressure *= 1.3
    raise RoutingError(f"routing did not converge in {iterations} passes; {len(bad)} nodes still shared")
