import pytest

from kiln_sync.route import M1, M2, Grid, Net, RoutingError, Terminal, route_all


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


def test_two_terminals_joined():
    net = Net("n", [strap((M1, 0, 0)), strap((M1, 2, 2))])
    route = route_all([net], Grid(range(3), 3))["n"]
    assert (M1, 2, 2) in reached(route, (M1, 0, 0))


def test_crossing_fails():
    # a comes in on Metal2 and must drop to Metal1, b the other way round
    a = Net("a", [strap((M2, -1, 0)), strap((M1, 0, 0))])
    b = Net("b", [strap((M1, 0, -1)), strap((M2, 0, 0))])
    grid = Grid([0], 1)
    assert route_all([a], grid, iterations=5) and route_all([b], grid, iterations=5)
    with pytest.raises(RoutingError, match="no path"):
        route_all([a, b], grid, iterations=5)


def test_line_ends_give_up_after_count():
    a = Net("a", [strap((M2, -1, 0)), strap((M1, 0, 0))])
    b = Net("b", [strap((M2, 1, 0)), strap((M1, 1, 0))])
    with pytest.raises(RoutingError, match="did not converge in 5 passes"):
        route_all([a, b], Grid([0], 1), iterations=5)


@pytest.mark.parametrize("blocked, routed", [([(1, 0)], False), ([(1, 1)], True)])
def test_blocked_node(blocked, routed):
    net = Net("n", [strap((M1, 0, 0)), strap((M1, 2, 0))])
    grid = Grid(range(3), 1, blocked_m2=blocked)
    if routed:
        assert (M1, 2, 0) in reached(route_all([net], grid)["n"], (M1, 0, 0))
    else:
        with pytest.raises(RoutingError, match="net n: no path"):
            route_all([net], grid)


def test_conflicts():
    assert set(Grid.conflicts((M2, 4, 1))) == {(M2, 3, 1), (M2, 4, 1), (M2, 5, 1)}
    assert Grid.conflicts((M1, 4, 1)) == ((M1, 4, 1),)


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
