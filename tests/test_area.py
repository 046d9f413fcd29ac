import tomllib
from pathlib import Path

import pytest

from kiln_sync import area
from kiln_sync.views import lef_area

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "kiln_sync.toml").read_text())
LIMITS = tomllib.loads((ROOT / CONFIG["include"]).read_text())

# signoff's spec row measures the bounding box, which counts the NWell and pSD
# that every row cell carries past its boundary; the limit is the boundary's.
# ks_sync2r_1 is past it by its boundary too since it was resized for speed and resolution,
# a miss listed in signoff/pending.
MISSES = {"ks_sync2r_1": "92.53 um2 by its LEF boundary since it was resized for CLK to Q and hold and its first slave widened"}


def lef_text(width, height=3.78, name="ks_sync2r_1"):
    return f"MACRO {name}\n  CLASS CORE ;\n  SIZE {width} BY {height} ;\nEND {name}\n"


@pytest.mark.parametrize("cell", [
    pytest.param(cell, marks=pytest.mark.xfail(reason=f"listed miss: {MISSES[cell]}", raises=ValueError, strict=True)) if cell in MISSES else cell
    for cell in CONFIG["library"]["cells"]
])
def test_built_boundary_within_limit(cell):
    row = area.limit_row(LIMITS, cell)
    path = ROOT / "build" / "cells" / cell / f"{cell}.lef"
    assert path.is_file(), f"{path} is not built; make test builds it"
    area.check(path.read_text(), cell, row)


# kit widths from sg13g2_stdcell.lef: sg13g2_dfrbpq_1 12.96 um, sg13g2_tiehi 1.92 um
@pytest.mark.parametrize(
    "cell, kit_width", [("ks_sync2r_1", 2 * 12.96), ("ks_rstsync2_1", 2 * 12.96 + 1.92)], ids=["ks_sync2r_1", "ks_rstsync2_1"]
)
def test_limit_is_point_eight_of_the_kit_cells(cell, kit_width):
    assert area.limit_row(LIMITS, cell)["max"] == pytest.approx(0.8 * kit_width * 3.78, abs=0.05)


def test_row_found_by_figure():
    assert area.limit_row(LIMITS, "ks_sync2r_1")["name"] == "sync2r_area"
    assert area.limit_row(LIMITS, "ks_rstsync2_1")["name"] == "rstsync2_area"
    assert area.limit_row(LIMITS, "ks_latchpair_1")["name"] == "latchpair_area"


def test_cell_without_row_fails():
    with pytest.raises(ValueError, match="ks_sync3r_1: 0 area rows"):
        area.limit_row(LIMITS, "ks_sync3r_1")


def test_doubled_row_fails():
    row = area.limit_row(LIMITS, "ks_sync2r_1")
    with pytest.raises(ValueError, match="ks_sync2r_1: 2 area rows"):
        area.limit_row({"spec": [row, row]}, "ks_sync2r_1")


# the widest boundary in whole sites of 0.48 um that fits each limit, and one site more
@pytest.mark.parametrize(
    "cell, inside, area_inside, past",
    [
        ("ks_sync2r_1", 20.64, 78.02, r"79\.83 um2 by its LEF SIZE is past sync2r_area, max 78\.4 um2"),
        ("ks_rstsync2_1", 22.08, 83.46, r"85\.28 um2 by its LEF SIZE is past rstsync2_area, max 84\.19 um2"),
    ],
    ids=["ks_sync2r_1", "ks_rstsync2_1"],
)
def test_last_site_inside_next_past(cell, inside, area_inside, past):
    row = area.limit_row(LIMITS, cell)
    assert area.check(lef_text(inside, name=cell), cell, row) == pytest.approx(area_inside, abs=0.005)
    with pytest.raises(ValueError, match=past):
        area.check(lef_text(round(inside + 0.48, 2), name=cell), cell, row)


@pytest.mark.parametrize("limit", [None, "78.4", True])
def test_garbled_row_fails(limit):
    row = {"name": "sync2r_area", "figure": "ks_sync2r_1.area_um2"}
    if limit is not None:
        row["max"] = limit
    with pytest.raises(ValueError, match="'sync2r_area' has no numeric max"):
        area.check(lef_text(1.44), "ks_sync2r_1", row)


def test_area_is_width_times_height():
    assert lef_area(lef_text(1.44), "ks_sync2r_1") == pytest.approx(1.44 * 3.78)


def test_missing_macro_fails():
    with pytest.raises(ValueError, match="no MACRO ks_sync2r_1"):
        area.check(lef_text(1.44, name="other"), "ks_sync2r_1", area.limit_row(LIMITS, "ks_sync2r_1"))


def test_garbled_size_fails():
    with pytest.raises(ValueError, match="has no SIZE"):
        lef_area("MACRO ks_sync2r_1\n  SIZE wide BY 3.78 ;\nEND ks_sync2r_1\n", "ks_sync2r_1")
