import heapq
from dataclasses import dataclass, field

M1, M2 = 1, 2

# base costs a step: Metal2 costs more so that Metal1 carries what it can
COST = {"m1": 1.0, "m2": 1.6, "via": 4.0}


class RoutingError(RuntimeError):
    pass


@dataclass
class Terminal:
    nodes: frozenset
    joined: bool  # all nodes are one piece of metal already (a diffusion strap)


@dataclass
class Net:
    name: str
    terminals: list


@dataclass
class Route:
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)
    chosen: set = field(default_factory=set)


class Grid:
    def __init__(self, columns, tracks, blocked_m1=(), blocked_m2=()):
        self.columns = list(columns)
        self.tracks = list(range(tracks))
        self.blocked = {(M1, c, t) for c, t in blocked_m1} | {(M2, c, t) for c, t in blocked_m2}
        self._colset = set(self.columns)

    def neighbours(self, node):
        layer, c, t = node
        if layer == M1:
            for dt in (-1, 1):
                if 0 <= t + dt < len(self.tracks):
                    yield (M1, c, t + dt), COST["m1"]
            yield (M2, c, t), COST["via"]
        else:
            for dc in (-1, 1):
                if c + dc in self._colset:
                    yield (M2, c + dc, t), COST["m2"]
            yield (M1, c, t), COST["via"]

    @staticmethod
    def conflicts(node):
        layer, c, t = node
        if layer == M2:
            # Metal2 line ends on one track at adjacent columns are closer than the spacing rule
            return ((M2, c - 1, t), node, (M2, c + 1, t))
        return (node,)


def _path(net, grid, sources, targets, owner, occupancy, history, pressure):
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
            holder = owner.get(nxt)
            if holder is not None and holder != net.name:
                continue
            others = 0
            for near in grid.conflicts(nxt):
                others += sum(1 for n in occupancy.get(near, ()) if n != net.name)
            price = cost + step * (1.0 + history.get(nxt, 0.0)) * (1.0 + pressure * others)
            if price < best.get(nxt, float("inf")):
                best[nxt] = price
                before[nxt] = node
                heapq.heappush(heap, (price, nxt))
    return None


def _route_net(net, grid, owner, occupancy, history, pressure):
    route = Route()
    terminals = sorted(net.terminals, key=lambda term: (not term.joined, len(term.nodes)))
    first, rest = terminals[0], list(terminals[1:])
    tree = set(first.nodes)
    tentative = not first.joined
    if not rest:
        chosen = min(first.nodes)
        route.nodes.add(chosen)
        if not first.joined:
            route.chosen.add(chosen)
        return route
    if first.joined:
        route.nodes |= set(first.nodes)

    while rest:
        targets = {}
        for index, term in enumerate(rest):
            for node in term.nodes:
                targets[node] = index
        path = _path(net, grid, tree, targets, owner, occupancy, history, pressure)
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


def route_all(nets, grid, iterations=80):
    owner = {}
    for net in nets:
        for term in net.terminals:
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
        for node in bad:
            history[node] = history.get(node, 0.0) + 1.0
        pressure *= 1.4
    raise RoutingError(f"routing did not converge in {iterations} passes; {len(bad)} nodes still shared")
