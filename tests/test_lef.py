import dataclasses
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kiln_sync import circuits, family, functions, views
from kiln_sync.circuits import Circuit, Device
from kiln_sync.row import layers

from conftest import built

ROOT = Path(__file__).resolve().parent.parent
SYNC2R = family.by_name("ks_sync2r_1")
CELLS = tomllib.loads((ROOT / "signoff" / "kiln_sync.toml").read_text())["library"]["cells"]
SUPPLIES = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
PINS = {
    "ks_sync2r_1": {
        "Q": ("OUTPUT", "SIGNAL"),
        "CLK": ("INPUT", "SIGNAL"),
        "D": ("INPUT", "SIGNAL"),
        "RESET_B": ("INPUT", "SIGNAL"),
    } | SUPPLIES,
    "ks_rstsync2_1": {
        "Q": ("OUTPUT", "SIGNAL"),
        "CLK": ("INPUT", "SIGNAL"),
        "RESET_B": ("INPUT", "SIGNAL"),
    } | SUPPLIES,
}


# the layout and LEF that the build stage wrote, each no older than the generator
def current(path):
    built(path)
    newest = max(source.stat().st_mtime for source in (ROOT / "kiln_sync").glob("*.py"))
    if path.stat().st_mtime < newest:
        raise RuntimeError(f"{path} is older than the generator; `make test` builds it again")
    return path


def gds_of(cell):
    return current(ROOT / "build" / "gds" / f"{cell}.gds")


def lef_of(cell):
    return current(ROOT / "build" / "cells" / cell / f"{cell}.lef").read_text()


@pytest.fixture(scope="module", params=CELLS)
def cell(request):
    return request.param


@pytest.fixture(scope="module")
def gds(cell):
    return gds_of(cell)


@pytest.fixture(scope="module")
def text(cell):
    return lef_of(cell)


def pins(text):
    return dict(re.findall(r"^  PIN (\w+)\n(.*?)^  END \1\n", text, re.S | re.M))


def obs(text):
    return re.search(r"^  OBS\n(.*?)^  END\n", text, re.S | re.M).group(1)


def test_size_is_boundary(cell, gds, text):
    found = db.Layout()
    found.read(str(gds))
    index = found.find_layer(*layers()["prBoundary"])
    box = db.Region(found.cell(cell).shapes(index)).bbox()
    size = re.search(r"^  SIZE ([\d.]+) BY ([\d.]+) ;", text, re.M).groups()
    assert (box.left, box.bottom) == (0, 0)
    assert [round(float(value) * 1000) for value in size] == [box.width(), box.height()]
    assert re.search(r"^  SITE CoreSite ;", text, re.M)


def test_pins(cell, text):
    found = pins(text)
    assert sorted(found) == sorted(PINS[cell])
    for pin, (direction, use) in PINS[cell].items():
        assert f"DIRECTION {direction} ;" in found[pin] and f"USE {use} ;" in found[pin], pin
        assert ("SHAPE ABUTMENT ;" in found[pin]) == (use != "SIGNAL"), pin
        assert "LAYER Metal1 ;" in found[pin], pin


def rects(block):
    found, layer = {}, None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.setdefault(layer, []).append([round(float(value) * 1000) for value in words[1:5]])
    return found


def touching(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


@pytest.mark.parametrize(
    "b, touches",
    [
        ((1000, 0, 2000, 1000), True),
        ((1000, 1000, 2000, 2000), True),
        ((1001, 0, 2000, 1000), False),
        ((0, 1001, 1000, 2000), False),
        ((200, 200, 300, 300), True),
    ],
    ids=["edge", "corner", "apart", "above", "inside"],
)
def test_touching(b, touches):
    a = (0, 0, 1000, 1000)
    assert touching(a, b) == touches
    assert touching(b, a) == touches


def test_no_pin_net_in_obstruction(text):
    blocked = rects(obs(text))
    assert blocked.get("Metal1")
    for pin, block in pins(text).items():
        port = re.search(r"^    PORT\n(.*?)^    END\n", block, re.S | re.M).group(1)
        for layer, boxes in rects(port).items():
            for box in boxes:
                crossing = [other for other in blocked.get(layer, []) if touching(box, other)]
                assert not crossing, f"{pin} {layer} {box} touches OBS {crossing}"


# RESET_B gates in each cell's CDL, w and l in um, and their area by hand in um2
RESET_B_GATES = {
    # 0.13 x (0.54 + 0.64 + 0.9 + 5 x 0.42) = 0.13 x 4.18
    "ks_sync2r_1": ({
        "MN1MB": (0.54, 0.13),
        "MP1MB": (0.42, 0.13),
        "MN1SC": (0.64, 0.13),
        "MP1SC": (0.42, 0.13),
        "MN2MB": (0.9, 0.13),
        "MP2MB": (0.42, 0.13),
        "MN2SC": (0.42, 0.13),
        "MP2SC": (0.42, 0.13),
    }, 0.5434),
    # the same eight gates: the first master's input gate, which the reset synchroniser
    # loses, never took RESET_B. 0.13 x (0.54 + 0.64 + 0.9 + 5 x 0.42) = 0.13 x 4.18
    "ks_rstsync2_1": ({
        "MN1MB": (0.54, 0.13),
        "MP1MB": (0.42, 0.13),
        "MN1SC": (0.64, 0.13),
        "MP1SC": (0.42, 0.13),
        "MN2MB": (0.9, 0.13),
        "MP2MB": (0.42, 0.13),
        "MN2SC": (0.42, 0.13),
        "MP2SC": (0.42, 0.13),
    }, 0.5434),
}


def antenna(block):
    return dict(re.findall(r"^ +(ANTENNA\w+) (\S+)", block, re.M))


def test_reset_b_gate_area(cell, text):
    gates, area = RESET_B_GATES[cell]
    listed = {}
    for line in (ROOT / "cells" / cell / f"{cell}.cdl").read_text().splitlines():
        fields = line.split()
        if line.startswith("M") and fields[2] == "RESET_B":
            sizes = dict(size.split("=") for size in fields[6:])
            listed[fields[0]] = (float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u")))
    assert listed == gates
    assert sum(w * l for w, l in gates.values()) == pytest.approx(area)
    assert antenna(pins(text)["RESET_B"]) == {"ANTENNAMODEL": "OXIDE1", "ANTENNAGATEAREA": f"{area:g}"}


def test_antenna_before_port(cell, text):
    found = pins(text)
    for pin, (direction, use) in PINS[cell].items():
        head = found[pin].split("    PORT\n")[0]
        figures = antenna(head)
        assert antenna(found[pin]) == figures, pin
        if use != "SIGNAL":
            assert figures == {}, pin
        elif direction == "OUTPUT":
            assert float(figures["ANTENNADIFFAREA"]) > 0, pin
        else:
            assert figures.get("ANTENNAGATEAREA") or figures.get("ANTENNADIFFAREA"), pin


def test_d_reaches_only_the_input_inverter():
    # two gates of 0.3 x 0.13 um
    assert antenna(pins(lef_of("ks_sync2r_1"))["D"]) == {"ANTENNAMODEL": "OXIDE1", "ANTENNAGATEAREA": "0.078"}


def tiny_gds(path):
    found = db.Layout()
    found.dbu = 0.001
    top = found.create_cell("tiny")

    def draw(name, *box):
        top.shapes(found.layer(*layers()[name])).insert(db.Box(*box))

    draw("prBoundary", 0, 0, 3000, 3780)
    # 0.9 x 0.5 um contacted by Y, 0.97 x 0.5 um contacted by another net,
    # and 0.36 x 0.3 um under Y's Metal1 with no contact
    draw("Activ", 500, 500, 2500, 1000)
    draw("GatPoly", 1400, 300, 1530, 1200)
    draw("Cont", 700, 670, 860, 830)
    draw("Cont", 2000, 670, 2160, 830)
    draw("Activ", 600, 1300, 960, 1600)
    draw("Metal1", 600, 550, 960, 1700)
    draw("Metal1", 1900, 550, 2260, 950)
    draw("Metal1", 2000, 2000, 2400, 2400)
    text = found.layer(*layers()["Metal1.text"])
    top.shapes(text).insert(db.Text("Y", db.Trans(780, 1200)))
    top.shapes(text).insert(db.Text("A", db.Trans(2200, 2200)))
    found.write(str(path))
    return path


TINY = Circuit("tiny", ("Y", "A", "VSS"), ("A",), ("Y",), (Device("MN", "n", "Y", "A", "VSS", 0.5),))


def test_diffusion_area_of_made_up_cell(tmp_path):
    found = pins(views.lef("tiny", tiny_gds(tmp_path / "tiny.gds"), {"Y": "OUTPUT", "A": "INPUT"}, circuit=TINY))
    assert antenna(found["Y"]) == {"ANTENNADIFFAREA": "0.45"}
    assert antenna(found["A"]) == {"ANTENNAMODEL": "OXIDE1", "ANTENNAGATEAREA": "0.065"}


def without(circ, test):
    return dataclasses.replace(circ, devices=tuple(device for device in circ.devices if not test(device)))


def diffused_d(circ):
    return dataclasses.replace(circ, devices=(*circ.devices, Device("MN0", "n", "n0", "VSS", "D", 0.42)))


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda circ: without(circ, lambda device: device.gate == "RESET_B"), "RESET_B drives no gate and is on no source or drain"),
        (lambda circ: without(circ, lambda device: device.drain == "Q"), "output Q is on no source or drain"),
        (diffused_d, "D contacts no diffusion, though the circuit puts it on a source or drain"),
    ],
    ids=["input without gate", "output without drain", "input on diffusion"],
)
def test_garbled_circuit(change, message):
    circ = change(functions.of(SYNC2R).circuit())
    directions = {"Q": "OUTPUT", "CLK": "INPUT", "D": "INPUT", "RESET_B": "INPUT"}
    with pytest.raises(ValueError, match=message):
        views.lef("ks_sync2r_1", gds_of("ks_sync2r_1"), directions, circuit=circ)


def test_missing_gds(tmp_path):
    with pytest.raises(FileNotFoundError, match="layout not found"):
        views.lef("ks_sync2r_1", tmp_path / "none.gds", {"D": "INPUT"})


def edited(gds, path, change):
    found = db.Layout()
    found.read(str(gds))
    change(found, found.cell("ks_sync2r_1"))
    found.write(str(path))
    return path


def label(found, top, move):
    index = found.find_layer(*layers()["Metal1.text"])
    for shape in list(top.shapes(index).each()):
        if shape.is_text() and shape.text_string == "D":
            if move:
                shape.text = db.Text("D", db.Trans(600, 2000))
            else:
                top.shapes(index).erase(shape)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda found, top: setattr(top, "name", "other"), "no cell ks_sync2r_1"),
        (lambda found, top: label(found, top, False), "no Metal1 label for D"),
        (lambda found, top: label(found, top, True), "label D is not on Metal1"),
        (lambda found, top: found.clear_layer(found.find_layer(*layers()["prBoundary"])), "has no prBoundary"),
        (lambda found, top: found.clear_layer(found.find_layer(*layers()["Cont"])), "Q contacts no diffusion"),
    ],
    ids=["no cell", "no label", "label off metal", "no boundary", "no contacts"],
)
def test_garbled_gds(tmp_path, change, message):
    path = edited(gds_of("ks_sync2r_1"), tmp_path / "garbled.gds", change)
    with pytest.raises(ValueError, match=message):
        views.write_lef(SYNC2R, path, tmp_path / "out.lef")
    assert not (tmp_path / "out.lef").exists()
