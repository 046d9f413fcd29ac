import re

import klayout.db as db
import pytest

from kiln_sync import family, layout, views
from kiln_sync.row import layers

SYNC2R = family.by_name("ks_sync2r_1")
PINS = {
    "Q": ("OUTPUT", "SIGNAL"),
    "CLK": ("INPUT", "SIGNAL"),
    "D": ("INPUT", "SIGNAL"),
    "RESET_B": ("INPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "ks_sync2r_1.gds"
    layout.write_gds(SYNC2R, path)
    return path


@pytest.fixture(scope="module")
def text(gds, tmp_path_factory):
    return views.write_lef(SYNC2R, gds, tmp_path_factory.mktemp("lef") / "ks_sync2r_1.lef").read_text()


def pins(text):
    return dict(re.findall(r"^  PIN (\w+)\n(.*?)^  END \1\n", text, re.S | re.M))


def obs(text):
    return re.search(r"^  OBS\n(.*?)^  END\n", text, re.S | re.M).group(1)


def test_size_is_boundary(gds, text):
    found = db.Layout()
    found.read(str(gds))
    index = found.find_layer(*layers()["prBoundary"])
    box = db.Region(found.cell("ks_sync2r_1").shapes(index)).bbox()
    size = re.search(r"^  SIZE ([\d.]+) BY ([\d.]+) ;", text, re.M).groups()
    assert (box.left, box.bottom) == (0, 0)
    assert [round(float(value) * 1000) for value in size] == [box.width(), box.height()]
    assert re.search(r"^  SITE CoreSite ;", text, re.M)


def test_pins(text):
    found = pins(text)
    assert sorted(found) == sorted(PINS)
    for pin, (direction, use) in PINS.items():
        assert f"DIRECTION {direction} ;" in found[pin] and f"USE {use} ;" in found[pin], pin
        assert ("SHAPE ABUTMENT ;" in found[pin]) == (use != "SIGNAL"), pin
        assert "LAYER Metal1 ;" in found[pin], pin


def test_metal2_only_obstruction(text):
    assert not any("Metal2" in block for block in pins(text).values())
    assert "LAYER Metal2 ;" in obs(text)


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
    ],
    ids=["no cell", "no label", "label off metal", "no boundary"],
)
def test_garbled_gds(gds, tmp_path, change, message):
    path = edited(gds, tmp_path / "garbled.gds", change)
    with pytest.raises(ValueError, match=message):
        views.write_lef(SYNC2R, path, tmp_path / "out.lef")
    assert not (tmp_path / "out.lef").exists()
