import klayout.db as db
import pytest

from kiln_sync import circuits, family, layout, row
from kiln_sync.circuits import Circuit, Device
from kiln_sync.layout import BREAK, Shape

SYNC2R = family.by_name("ks_sync2r_1")
PITCH = 480
HEIGHT = 3780
STRIP = 160
EDGE = 90
AREA = 90000


def grid_strip(pin, pitch=PITCH, width=STRIP, height=None):
    height = height or width
    if pin.is_empty():
        raise ValueError("pin has no shapes")
    box = pin.bbox()
    bottoms = sorted({edge.p1.y for edge in pin.edges()})
    for k in range(box.left // pitch, box.right // pitch + 1):
        x = k * pitch
        for y in bottoms:
            probe = db.Region(db.Box(x - width // 2, y, x + width // 2, y + height))
            if (probe - pin).is_empty():
                return x
    return None


def smallest_island(region):
    if region.is_empty():
        raise ValueError("layer has no shapes")
    return min(polygon.area() for polygon in region.merged().each())


def side_gap(region, width):
    if region.is_empty():
        raise ValueError("layer has no shapes")
    box = region.bbox()
    return min(box.left, width - box.right)


def boxes(*coordinates):
    region = db.Region()
    for box in coordinates:
        region.insert(db.Box(*box))
    return region


# checks

@pytest.mark.parametrize(
    "box, found",
    [
        ((400, 0, 560, 160), 480),
        ((401, 0, 561, 160), None),
        ((400, 0, 559, 160), None),
        ((400, 0, 560, 159), None),
        ((300, 500, 960, 700), 480),
    ],
)
def test_grid_strip(box, found):
    assert grid_strip(boxes(box)) == found


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_island(order):
    islands = [(0, 0, 300, 300), (1000, 0, 1299, 301)][::order]
    assert smallest_island(boxes(*islands)) == AREA - 1


@pytest.mark.parametrize("order", [1, -1])
def test_side_gap(order):
    assert side_gap(boxes(*[(90, 0, 200, 10), (300, 0, 899, 10)][::order]), 1000) == 90
    assert side_gap(boxes(*[(91, 0, 200, 10), (300, 0, 910, 10)][::order]), 1000) == 90


@pytest.mark.parametrize("check", [grid_strip, smallest_island, lambda region: side_gap(region, 1000)])
def test_checks_refuse_empty(check):
    with pytest.raises(ValueError, match="no shapes"):
        check(db.Region())


# placement

def test_every_device_on_one_gate():
    placement = layout.place(SYNC2R)
    gates = [item.device.name for items in placement.rows.values() for item in items.values() if item.kind == "gate"]
    devices = [device.name for device in circuits.circuit(SYNC2R).devices]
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
    columns = change(layout.columns_of(SYNC2R))
    monkeypatch.setattr(layout, "columns_of", lambda cell: columns)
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
    monkeypatch.setattr(layout, "columns_of", lambda cell: [("MNA", None), ("MNB", None)])
    rows = layout.place(SYNC2R, chain(b_drain)).rows["n"]
    gates = sorted(column for column, item in rows.items() if item.kind == "gate")
    assert gates[1] - gates[0] == step


# compaction

def metal1(column, width, y0, y1):
    return Shape("Metal1", column, -width // 2, y0, width // 2, y1, "m1")


@pytest.mark.parametrize("widths", [(160, 300), (300, 160)])
@pytest.mark.parametrize("gap, spaced", [(-100, True), (179, True), (180, False), (181, False)])
def test_compact_m1_spacing(widths, gap, spaced):
    r = row.rules()
    shapes = [metal1(1, widths[0], 0, 1000), metal1(2, widths[1], 1000 + gap, 2000)]
    xs, width = layout.compact([1, 2], shapes, set(), r, PITCH)
    need = (widths[0] + widths[1]) // 2 + r.m1_space
    assert (xs[2] - xs[1] >= need) == spaced
    assert width % PITCH == 0 and width >= xs[2] + widths[1] // 2


# empty columns in between must not hide a shape further back
@pytest.mark.parametrize("empty", [0, 6, 12])
def test_compact_sees_past_empty_columns(empty):
    r = row.rules()
    last = empty + 2
    shapes = [metal1(1, 600, 0, 1000), metal1(last, 160, 0, 1000)]
    xs, _ = layout.compact(list(range(1, last + 1)), shapes, set(), r, PITCH)
    assert xs[last] - xs[1] >= 300 + 80 + r.m1_space


def test_compact_unknown_column():
    with pytest.raises(ValueError, match="column 3"):
        layout.compact([1, 2], [metal1(3, 160, 0, 1000)], set(), row.rules(), PITCH)


# built cell

@pytest.fixture(scope="module")
def drawing():
    return layout.build(SYNC2R)


def region(drawing, name):
    canvas = drawing.canvas
    return db.Region(canvas.cell.shapes(canvas.layer(name))).merged()


def test_width_whole_sites(drawing):
    assert drawing.width > 0 and drawing.width % PITCH == 0


@pytest.mark.parametrize("port", ["Q", "CLK", "D", "RESET_B"])
def test_pin_reaches_grid(drawing, port):
    pin = drawing.pin_shapes[port]
    assert (pin - region(drawing, "Metal1")).is_empty()
    assert grid_strip(pin) is not None


# a Via1 landing of 0.21 by 0.29 um, either way round
@pytest.mark.parametrize("port", ["Q", "CLK", "D", "RESET_B"])
def test_pin_holds_via_landing_on_grid(drawing, port):
    pin = drawing.pin_shapes[port]
    assert grid_strip(pin, width=210, height=290) is not None or grid_strip(pin, width=290, height=210) is not None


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
