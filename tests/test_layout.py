import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kiln_sync import circuits, family, functions, layout, route, row
from kiln_sync.circuits import Circuit, Device
from kiln_sync.layout import BREAK, Shape

from conftest import drawn

ROOT = Path(__file__).resolve().parent.parent
SYNC2R = family.by_name("ks_sync2r_1")
CELLS = tomllib.loads((ROOT / "signoff" / "kiln_sync.toml").read_text())["library"]["cells"]
PITCH = 480
HEIGHT = 3780
EDGE = 90
AREA = 90000
# a Via1 with its Metal1 pad (0.29 x 0.21 um) and Metal2 pad (0.29 x 0.20 um)
VIA = {"m1": (145, 105), "m2": (145, 100)}
M1_SPACE, M2_SPACE = 180, 210
TRACK = 420


def via_spots(pin, others, metal2):
    # centres where a via's pads sit on the pin, clear of other Metal1 and of Metal2
    if pin.is_empty():
        raise ValueError("pin has no shapes")
    (hx, hy), (mx, my) = VIA["m1"], VIA["m2"]
    spots = pin.merged().sized(-hx, -hy, 2)
    spots -= others.sized(M1_SPACE + hx - 1, M1_SPACE + hy - 1, 2)
    spots -= metal2.sized(M2_SPACE + mx - 1, M2_SPACE + my - 1, 2)
    return spots


def longest_run(spots):
    # the longest stretch along x over which a via can slide
    return max((poly.bbox().width() for poly in spots.merged().each()), default=-1)


def smallest_island(region):
    if region.is_empty():
        raise ValueError("layer has no shapes")
    return min(polygon.area() for polygon in region.merged().each())


def side_gap(region, width):
    if region.is_empty():
        raise ValueError("layer has no shapes")
    box = region.bbox()
    return min(box.left, width - box.right)


def wide(region, width=300):
    # parts of Metal1 wider than the width at which the wider space of M1.e applies
    return region.merged().sized(-(width // 2)).sized(width // 2)


def boxes(*coordinates):
    region = db.Region()
    for box in coordinates:
        region.insert(db.Box(*box))
    return region


# checks

BAR = (0, 0, 1000, 290)


@pytest.mark.parametrize(
    "others, metal2, run",
    [
        ((), (), 710),
        (((0, 390, 1000, 550),), (), 710),
        (((0, 389, 1000, 550),), (), -1),
        (((1180, 0, 1500, 290),), (), 710),
        (((1170, 0, 1500, 290),), (), 701),
        ((), ((1210, 0, 1410, 900),), 710),
        ((), ((1200, 0, 1400, 900),), 701),
    ],
    ids=["alone", "wire above at space", "wire above too near", "wire beside at space", "wire beside nearer",
         "metal2 at space", "metal2 nearer"],
)
# a spot exactly at the space is legal, so 10 nm nearer takes 9 nm off the run
def test_via_spots(others, metal2, run):
    assert longest_run(via_spots(boxes(BAR), boxes(*others), boxes(*metal2))) == run


@pytest.mark.parametrize("order", [1, -1])
def test_longest_run_takes_the_longest(order):
    pieces = [(0, 0, 1000, 290), (2000, 0, 2500, 290)][::order]
    assert longest_run(via_spots(boxes(*pieces), db.Region(), db.Region())) == 710


def test_narrow_pin_has_no_spot():
    assert longest_run(via_spots(boxes((0, 0, 1000, 209)), db.Region(), db.Region())) == -1


@pytest.mark.parametrize("height, found", [(300, False), (301, True), (290, False)])
def test_wide(height, found):
    assert (not wide(boxes((0, 0, 5000, height))).is_empty()) == found


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_island(order):
    islands = [(0, 0, 300, 300), (1000, 0, 1299, 301)][::order]
    assert smallest_island(boxes(*islands)) == AREA - 1


@pytest.mark.parametrize("order", [1, -1])
def test_side_gap(order):
    assert side_gap(boxes(*[(90, 0, 200, 10), (300, 0, 899, 10)][::order]), 1000) == 90
    assert side_gap(boxes(*[(91, 0, 200, 10), (300, 0, 910, 10)][::order]), 1000) == 90


@pytest.mark.parametrize("check", [smallest_island, lambda region: side_gap(region, 1000),
                                   lambda region: via_spots(region, db.Region(), db.Region())])
def test_checks_refuse_empty(check):
    with pytest.raises(ValueError, match="no shapes"):
        check(db.Region())


# placement

def test_every_device_on_one_gate():
    placement = layout.place(SYNC2R)
    gates = [item.device.name for items in placement.rows.values() for item in items.values() if item.kind == "gate"]
    devices = [device.name for device in functions.of(SYNC2R).circuit().devices]
    assert sorted(gates) == sorted(devices)


@pytest.mark.parametrize(
    "change, named",
    [
        (lambda columns: columns + [("MNX", None)], "unknown ['MNX']"),
        (lambda columns: columns[:-1] + [(None, "MPQ")], "unplaced ['MNQ']"),
        (lambda columns: columns + [("MNQ", None)], "twice ['MNQ']"),
    ],
    ids=["unknown", "left out", "twice"],
)
def test_column_list_checked(monkeypatch, change, named):
    columns = change(functions.of(SYNC2R).columns())
    monkeypatch.setattr(functions.Sync, "columns", lambda self: columns)
    with pytest.raises(ValueError, match="disagree") as caught:
        layout.place(SYNC2R)
    assert named in str(caught.value)


def chain(b_drain, extra=()):
    devices = (Device("MNA", "n", "Y", "A", "x", 0.42), Device("MNB", "n", b_drain, "B", "VSS", 0.42)) + extra
    return Circuit("chain", ("Y", "A", "B", "VDD", "VSS"), ("A", "B"), ("Y",), devices)


@pytest.mark.parametrize(
    "extra, contact",
    [
        ((), False),
        ((Device("MNC", "n", "x", "B", "VSS", 0.42),), True),
        ((Device("MNC", "n", "Y", "x", "VSS", 0.42),), True),
    ],
    ids=["two ends", "three ends", "gate"],
)
def test_contact_on_shared_net(extra, contact):
    circ = chain("x", extra)
    diffusion, gates = layout._terminal_counts(circ)
    assert layout._needs_contact("x", circ, diffusion, gates) == contact
    assert layout._needs_contact("Y", circ, diffusion, gates)


def test_orient_meets_on_shared_net():
    circ = chain("x")
    ends = layout._orient(list(circ.devices), circ, *layout._terminal_counts(circ))
    assert ends[0][1] == ends[1][0] == "x"


@pytest.mark.parametrize("b_drain, step", [("x", 1), ("z", 1 + BREAK)])
def test_break_between_gates(monkeypatch, b_drain, step):
    monkeypatch.setattr(functions.Sync, "columns", lambda self: [("MNA", None), ("MNB", None)])
    rows = layout.place(SYNC2R, chain(b_drain)).rows["n"]
    gates = sorted(column for column, item in rows.items() if item.kind == "gate")
    assert gates[1] - gates[0] == step


# compaction

def metal1(column, width, y0, y1, net=None):
    return Shape("Metal1", column, -width // 2, y0, width // 2, y1, "m1", net)


@pytest.mark.parametrize("widths", [(160, 300), (300, 160)])
@pytest.mark.parametrize("gap, spaced", [(-100, True), (179, True), (180, False), (181, False)])
def test_compact_m1_spacing(widths, gap, spaced):
    r = row.rules()
    shapes = [metal1(1, widths[0], 0, 1000, "a"), metal1(2, widths[1], 1000 + gap, 2000, "b")]
    xs, width = layout.compact([1, 2], shapes, r, PITCH)
    need = (widths[0] + widths[1]) // 2 + r.m1_space
    assert (xs[2] - xs[1] >= need) == spaced
    assert width % PITCH == 0 and width >= xs[2] + widths[1] // 2


# shapes of one net may come together; the notch they leave is filled later
@pytest.mark.parametrize("nets, spaced", [(("a", "a"), False), (("a", "b"), True), ((None, None), True)])
def test_compact_same_net(nets, spaced):
    r = row.rules()
    shapes = [metal1(1, 160, 0, 1000, nets[0]), metal1(2, 160, 0, 1000, nets[1])]
    xs, _ = layout.compact([1, 2], shapes, r, PITCH)
    assert (xs[2] - xs[1] >= 160 + r.m1_space) == spaced


# empty columns in between must not hide a shape further back
@pytest.mark.parametrize("empty", [0, 6, 12])
def test_compact_sees_past_empty_columns(empty):
    r = row.rules()
    last = empty + 2
    shapes = [metal1(1, 600, 0, 1000, "a"), metal1(last, 160, 0, 1000, "b")]
    xs, _ = layout.compact(list(range(1, last + 1)), shapes, r, PITCH)
    assert xs[last] - xs[1] >= 300 + 80 + r.m1_space


def test_compact_unknown_column():
    with pytest.raises(ValueError, match="column 3"):
        layout.compact([1, 2], [metal1(3, 160, 0, 1000)], row.rules(), PITCH)


# notch filling

def edge_pair(a, b):
    return db.EdgePair(db.Edge(*a), db.Edge(*b))


@pytest.mark.parametrize(
    "pair, box",
    [
        (((0, 100, 500, 100), (200, 200, 800, 200)), (200, 100, 500, 200)),
        (((200, 200, 800, 200), (0, 100, 500, 100)), (200, 100, 500, 200)),
        (((100, 0, 100, 500), (200, 300, 200, 900)), (100, 300, 200, 500)),
        (((0, 0, 100, 0), (200, 100, 300, 100)), (0, 0, 300, 100)),
    ],
    ids=["facing", "facing, other order", "side by side", "corners"],
)
def test_between(pair, box):
    assert layout._between(edge_pair(*pair)) == db.Box(*box)


@pytest.mark.parametrize("box, snapped", [((1, 2, 8, 9), (0, 0, 10, 10)), ((5, 5, 10, 10), (5, 5, 10, 10))])
def test_snapped(box, snapped):
    assert layout._snapped(db.Box(*box)) == db.Box(*snapped)


# the ring of ckb poly that left Gat.b in the first build with the wider first slave: its first fill leaves a
# notch of its own inside the ring, 0.095 by 0.125 um, which a second pass fills
RING = [(7045, 1655, 7175, 1785), (6735, 1995, 6865, 2125), (6960, 1910, 7260, 2210), (6735, 1655, 6865, 1785),
        (6650, 2250, 6950, 2550), (7045, 1995, 7175, 2125), (6735, 1655, 6865, 2125), (6735, 1995, 6865, 2465),
        (7045, 1315, 7175, 1785), (6800, 1995, 7110, 2125), (6800, 1655, 7110, 1785)]


def poly(box, net="ckb"):
    x0, y0, x1, y1 = box
    return Shape("GatPoly", 1, x0, y0, x1, y1, "poly", net)


def filled(shapes):
    canvas = row.Canvas("ring")
    for shape in shapes:
        canvas.box("GatPoly", shape.dx0, shape.y0, shape.dx1, shape.y1)
    layout._fill_notches(canvas, family.by_name("ks_sync2r_1"), shapes, [], {1: 0}, row.rules())
    return db.Region(canvas.cell.shapes(canvas.layer("GatPoly"))).merged()


def test_notch_inside_a_ring_filled():
    region = filled([poly(box) for box in RING])
    r = row.rules()
    assert region.space_check(r.poly_space).is_empty()
    assert region.notch_check(r.poly_space).is_empty()
    assert region.holes().is_empty()


def test_notch_beside_another_net_refused():
    with pytest.raises(ValueError, match="cannot be filled clear of other nets"):
        filled([poly(box) for box in RING] + [poly((6890, 1830, 6930, 1870), "ck")])


# built cells

def signals(cell):
    circuit = functions.of(family.by_name(cell)).circuit()
    return circuit.outputs + circuit.inputs


PORTS = [(cell, port) for cell in CELLS for port in signals(cell)]


# the layout that the build stage wrote, so that each cell is routed once a run
@pytest.fixture(scope="module", params=CELLS)
def drawing(request):
    return drawn(request.param, signals(request.param) + ("VDD", "VSS"))


def region(drawing, name):
    return drawing.region(name)


def test_width_whole_sites(drawing):
    assert drawing.width > 0 and drawing.width % PITCH == 0


def test_every_pin_piece_labelled(drawing):
    assert drawing.pin_shapes[None].is_empty()


@pytest.mark.parametrize("drawing, port", PORTS, indirect=["drawing"])
def test_pin_in_one_piece(drawing, port):
    pin = drawing.pin_shapes[port]
    assert pin.merged().count() == 1
    assert (pin - region(drawing, "Metal1")).is_empty()


# a via slides along every pin for at least one Metal2 track pitch, so one lands
# on a track at every offset
@pytest.mark.parametrize("drawing, port", PORTS, indirect=["drawing"])
def test_pin_holds_via_run(drawing, port):
    pin = drawing.pin_shapes[port]
    others = region(drawing, "Metal1") - pin
    assert longest_run(via_spots(pin, others, region(drawing, "Metal2"))) >= TRACK


def test_metal2_vertical_only(drawing):
    metal2 = region(drawing, "Metal2")
    assert not metal2.is_empty()
    for poly in metal2.each():
        assert poly.is_box() and poly.bbox().height() > poly.bbox().width(), poly


def test_no_metal2_on_pins(drawing):
    vias = region(drawing, "Via1")
    for port in signals(drawing.cell.name):
        assert vias.interacting(drawing.pin_shapes[port]).is_empty(), port
        assert not any(node[0] in (route.M2, route.V1) for node in drawing.routes[port].nodes), port


def test_no_wide_metal1(drawing):
    rails = boxes((-1000, -220, drawing.width + 1000, 220), (-1000, HEIGHT - 220, drawing.width + 1000, HEIGHT + 220))
    assert wide(region(drawing, "Metal1") - rails).is_empty()


def test_no_small_m1_island(drawing):
    assert smallest_island(region(drawing, "Metal1")) >= AREA


@pytest.mark.parametrize("name", ["Metal1", "Metal2"])
def test_clear_of_sides(drawing, name):
    rails = boxes((-1000, -220, drawing.width + 1000, 220), (-1000, HEIGHT - 220, drawing.width + 1000, HEIGHT + 220))
    assert side_gap(region(drawing, name) - rails, drawing.width) >= EDGE


def test_boundary(drawing):
    boundary = region(drawing, "prBoundary")
    assert boundary.is_box() and boundary.bbox() == db.Box(0, 0, drawing.width, HEIGHT)


# kit site

def test_read_site():
    assert row.read_site() == row.Site("CoreSite", 480, 3780, 440)


def test_read_site_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match="kit cell LEF not found"):
        row.read_site(tmp_path / "none.lef")


@pytest.mark.parametrize(
    "text, message",
    [
        ("SITE OtherSite\n  SIZE 0.48 BY 3.78 ;\nEND OtherSite\n", "no SITE CoreSite section"),
        ("SITE CoreSite\n  CLASS CORE ;\nEND CoreSite\n", "SITE CoreSite has no SIZE"),
        ("SITE CoreSite\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite\n", "no VSS rail on Metal1"),
        ("", "no SITE CoreSite section"),
    ],
    ids=["other site", "no size", "no rail", "empty"],
)
def test_read_site_garbled(tmp_path, text, message):
    path = tmp_path / "garbled.lef"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        row.read_site(path)


# command line

def test_cli_gds_unknown_cell(run_cli, tmp_path):
    result = run_cli("gds", "nokit_cell", "OUT")
    assert result.returncode == 2
    assert "cell name 'nokit_cell' is not one of the family's names" in result.stderr
    assert "Traceback" not in result.stderr
    assert list(tmp_path.iterdir()) == []


# a Metal2 piece between the two nearest tracks, pads included, still has the minimum area
def test_shortest_metal2_piece():
    r = row.rules()
    geometry = layout.Geometry(r)
    pitch = min(b - a for a, b in zip(layout.TRACKS, layout.TRACKS[1:]))
    assert (pitch + 2 * geometry.via_m2[1]) * r.m2_width >= r.m2_area
    assert (pitch + 2 * (geometry.via_m2[1] - 10)) * r.m2_width < r.m2_area


# bars a column or more apart, or three tracks apart, keep clear of each other;
# the clash between the first and the last is found with a bar between them
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize(
    "bars, apart",
    [
        ({"A": (3, [1, 2, 3, 4]), "B": (3, [6, 7, 8, 9])}, True),
        ({"A": (3, [1, 2, 3, 4]), "B": (3, [5, 6, 7, 8])}, False),
        ({"A": (1, [1, 2, 3, 4]), "B": (4, [2, 3, 4, 5])}, True),
        ({"A": (1, [1, 2, 3, 4]), "B": (5, [2, 3, 4, 5]), "C": (2, [3, 4, 5, 6])}, False),
    ],
    ids=["gap of a column", "touching", "three tracks apart", "clash across a third bar"],
)
def test_bars_apart(bars, apart, order):
    assert layout._apart(dict(list(bars.items())[::order])) == apart


# ck and ckb switch against each other, so their coupling counts twice
CLOCKS_SIDE_BY_SIDE = 8


def side_by_side(routes, first, second):
    def metal1(net):
        return {(c, t) for layer, c, t in routes[net].nodes if layer == route.M1}

    other = metal1(second)
    return sorted({c for c, t in metal1(first) if (c, t - 1) in other or (c, t + 1) in other})


@pytest.mark.parametrize("order", [("ck", "ckb"), ("ckb", "ck")])
def test_side_by_side_counts_columns(order):
    routes = {
        order[0]: route.Route({(route.M1, c, 2) for c in range(5)} | {(route.M2, 7, 3)}),
        order[1]: route.Route({(route.M1, c, 3) for c in range(2, 9)} | {(route.M1, 7, 4)}),
    }
    assert side_by_side(routes, "ck", "ckb") == [2, 3, 4]


def test_clocks_not_side_by_side(drawing):
    assert len(side_by_side(drawing.routes, "ck", "ckb")) <= CLOCKS_SIDE_BY_SIDE


# the router's nodes beside the GDS

def test_routes_read_back(tmp_path):
    gds = tmp_path / "ks_sync2r_1.gds"
    nodes = [(route.M1, 3, 2), (route.PO, 4, 5)]
    layout.routes_path(gds).write_text(
        '{"cell": "ks_sync2r_1", "width": 960, "routes": {"ck": [[1, 3, 2], [0, 4, 5]]}}\n')
    width, routes = layout.read_routes(gds, "ks_sync2r_1")
    assert width == 960 and routes["ck"].nodes == set(nodes)


def test_routes_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match="no routes"):
        layout.read_routes(tmp_path / "ks_sync2r_1.gds", "ks_sync2r_1")


@pytest.mark.parametrize("text", ['{"cell": "ks_sync3r_1", "width": 960, "routes": {}}', '{"cell": "ks_sync2r_1"}',
                                  '{"cell": "ks_sync2r_1", "routes": {}}', '{"cell": "ks_sync2r_1", "width'])
def test_routes_of_another_cell_or_garbled(tmp_path, text):
    gds = tmp_path / "ks_sync2r_1.gds"
    layout.routes_path(gds).write_text(text)
    with pytest.raises(ValueError):
        layout.read_routes(gds, "ks_sync2r_1")
