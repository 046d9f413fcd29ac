import pytest

from kiln_sync.route import CO, M1, M2, PO, V1, Grid, Net, RoutingError, Terminal, route_all


def strap(*nodes):
    return Terminal(frozenset(nodes), True)


def choice(*nodes):
    return Terminal(frozenset(nodes), False)


def reached(route, start):
    found = {start}
    while True:
        more = {node for edge in route.edges if found & set(edge) for node in edge} - found
        if not more:
            return found
        found |= more


def layers(route):
    return {node[0] for node in route.nodes}


def test_two_terminals_joined():
    net = Net("n", [strap((M1, 0, 0)), strap((M1, 2, 2))])
    route = route_all([net], Grid(range(3), 3))["n"]
    assert (M1, 2, 2) in reached(route, (M1, 0, 0))
    assert layers(route) == {M1}


# Metal2 runs only along a column
def test_metal2_vertical_only():
    grid = Grid(range(3), 3)
    assert {node for node, _ in grid.neighbours((M2, 1, 1))} == {(M2, 1, 0), (M2, 1, 2), (V1, 1, 1)}


def test_poly_and_contacts_where_given():
    grid = Grid(range(3), 3, poly={(0, 1), (1, 1)}, contacts={(1, 1)})
    assert {node for node, _ in grid.neighbours((PO, 0, 1))} == {(PO, 1, 1)}
    assert {node for node, _ in grid.neighbours((PO, 1, 1))} == {(PO, 0, 1), (CO, 1, 1)}
    assert (CO, 0, 1) not in {node for node, _ in grid.neighbours((M1, 0, 1))}


# a wall of another net: n crosses a column under it in poly, a track over it in
# Metal2, and fails when it may use neither
def across_column(metal2, poly):
    wall = Net("w", [strap(*[(M1, 1, t) for t in range(3)])])
    net = Net("n", [strap((M1, 0, 1)), strap((M1, 2, 1))], metal2=metal2, poly=poly)
    grid = Grid(range(3), 3, poly={(0, 1), (1, 1), (2, 1)}, contacts={(0, 1), (2, 1)})
    return route_all([wall, net], grid, iterations=5)["n"]


def across_track(metal2, poly):
    # the vias sit a track away from the wall, whose wire would crowd their pads
    wall = Net("w", [strap(*[(M1, c, 2) for c in range(3)])])
    net = Net("n", [strap((M1, 1, 0)), strap((M1, 1, 4))], metal2=metal2, poly=poly)
    return route_all([wall, net], Grid(range(3), 5), iterations=5)["n"]


def test_cross_in_poly():
    assert layers(across_column(metal2=True, poly=True)) == {M1, CO, PO}


def test_cross_in_metal2():
    route = across_track(metal2=True, poly=False)
    assert layers(route) == {M1, V1, M2}


@pytest.mark.parametrize("across", [across_column, across_track])
def test_no_crossing(across):
    with pytest.raises(RoutingError, match="net n: no path"):
        across(metal2=False, poly=False)


# Metal2 never carries a net along a track
def test_no_metal2_along_track():
    with pytest.raises(RoutingError, match="net n: no path"):
        across_column(metal2=True, poly=False)


# a net kept out of poly enters its gates from Metal1 and never leaves through them
def test_gate_is_an_end():
    gate_a = choice((PO, 0, 1))
    gate_b = choice((PO, 2, 1))
    wall = Net("w", [strap((M1, 1, 0), (M1, 1, 1), (M1, 1, 2))])
    net = Net("n", [gate_a, gate_b, strap((M1, 0, 0))], metal2=False, poly=False)
    grid = Grid(range(3), 3, poly={(0, 1), (1, 1), (2, 1)}, contacts={(0, 1), (2, 1)})
    with pytest.raises(RoutingError):
        route_all([wall, net], grid, iterations=5)
    free = route_all([net], grid, iterations=5)["n"]
    assert (PO, 1, 1) not in free.nodes


def test_reserved_node():
    grid = Grid(range(3), 1)
    grid.reserved = {(M1, 1, 0): "other"}
    net = Net("n", [strap((M1, 0, 0)), strap((M1, 2, 0))], metal2=False)
    with pytest.raises(RoutingError, match="net n: no path"):
        route_all([net], grid)


@pytest.mark.parametrize("blocked, routed", [([(1, 0)], False), ([(1, 1)], True)])
def test_blocked_node(blocked, routed):
    net = Net("n", [strap((M1, 0, 0)), strap((M1, 2, 0))], metal2=False)
    grid = Grid(range(3), 1, blocked_m1=blocked)
    if routed:
        assert (M1, 2, 0) in reached(route_all([net], grid)["n"], (M1, 0, 0))
    else:
        with pytest.raises(RoutingError, match="net n: no path"):
            route_all([net], grid)


@pytest.mark.parametrize("node", [(layer, 4, 2) for layer in (PO, M1, M2, CO, V1)])
def test_conflicts_both_ways(node):
    for other in Grid.conflicts(node):
        assert node in Grid.conflicts(other), other


def test_pads_on_neighbouring_tracks_conflict():
    assert (CO, 4, 3) in Grid.conflicts((CO, 4, 2))
    assert (V1, 4, 1) in Grid.conflicts((M1, 4, 2))
    assert (M2, 4, 3) in Grid.conflicts((M2, 4, 2))
    assert (M1, 4, 3) not in Grid.conflicts((M1, 4, 2))
    assert (PO, 4, 3) not in Grid.conflicts((PO, 4, 2))


# two nets that both need the centre of a cross: no count of passes settles it
def test_gives_up_after_count():
    corners = [(0, 0), (0, 2), (2, 0), (2, 2)]
    a = Net("a", [strap((M1, 0, 1)), strap((M1, 2, 1))], metal2=False)
    b = Net("b", [strap((M1, 1, 0)), strap((M1, 1, 2))], metal2=False)
    with pytest.raises(RoutingError, match="did not converge in 5 passes"):
        route_all([a, b], Grid(range(3), 3, blocked_m1=corners), iterations=5)
    assert route_all([a], Grid(range(3), 3, blocked_m1=corners), iterations=5)


@pytest.mark.parametrize(
    "terminals",
    [
        [choice((M1, 0, 0), (M1, 0, 2))],
        [strap((M1, 0, 1)), choice((M1, 2, 0), (M1, 2, 1), (M1, 2, 2))],
        [choice((M1, 0, 0), (M1, 0, 2)), choice((M1, 2, 0), (M1, 2, 1), (M1, 2, 2))],
    ],
    ids=["alone", "with strap", "two choices"],
)
def test_one_chosen_per_choice(terminals):
    route = route_all([Net("n", terminals)], Grid(range(3), 3))["n"]
    picks = [route.chosen & term.nodes for term in terminals if not term.joined]
    assert [len(pick) for pick in picks] == [1] * len(picks)
    assert set().union(*picks) == route.chosen


# two clocks of opposite phase: the second, routed after the first, runs a track further off it when it is kept
# apart, since the detour costs less than the steps beside it, and beside it otherwise
def clocks(apart):
    first = Net("ck", [strap((M1, 0, 1)), strap((M1, 3, 1)), strap((M1, 5, 1))])
    second = Net("ckb", [strap((M1, 0, 2)), strap((M1, 5, 2))], apart=frozenset({"ck"}) if apart else frozenset())
    return route_all([first, second], Grid(range(6), 4), iterations=5)["ckb"]


def beside(route):
    return {c for layer, c, t in route.nodes if layer == M1 and t == 2}


@pytest.mark.parametrize("apart, count", [(False, 6), (True, 2)], ids=["free", "apart"])
def test_clocks_kept_apart(apart, count):
    route = clocks(apart)
    assert (M1, 5, 2) in reached(route, (M1, 0, 2))
    assert len(beside(route)) == count
