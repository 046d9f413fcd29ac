import tomllib
from pathlib import Path

import pytest

from kiln_sync.views import lef_area

ROOT = Path(__file__).resolve().parent.parent

# signoff's spec row measures the bounding box, which counts the NWell and pSD
# that every row cell carries past its boundary; the limit is the boundary's


def area_limit(row):
    limits = tomllib.loads((ROOT / "signoff" / "kiln_sync.limits.toml").read_text())
    found = [spec for spec in limits["spec"] if spec["name"] == row]
    assert found, f"no spec row {row}"
    return found[0]["max"]


def lef_text(width, height=3.78, name="ks_sync2r_1"):
    return f"MACRO {name}\n  CLASS CORE ;\n  SIZE {width} BY {height} ;\nEND {name}\n"


def test_sync2r_boundary_within_limit():
    text = (ROOT / "cells" / "ks_sync2r_1" / "ks_sync2r_1.lef").read_text()
    assert lef_area(text, "ks_sync2r_1") <= area_limit("sync2r_area")


def test_limit_is_point_eight_of_two_kit_flip_flops():
    assert area_limit("sync2r_area") == pytest.approx(0.8 * 2 * 12.96 * 3.78, abs=0.05)


def test_just_past_limit_fails():
    limit = area_limit("sync2r_area")
    inside = lef_area(lef_text(20.64), "ks_sync2r_1")
    past = lef_area(lef_text(20.75), "ks_sync2r_1")
    assert inside <= limit < past


def test_area_is_width_times_height():
    assert lef_area(lef_text(1.44), "ks_sync2r_1") == pytest.approx(1.44 * 3.78)


def test_missing_macro_fails():
    with pytest.raises(ValueError, match="no MACRO ks_sync2r_1"):
        lef_area(lef_text(1.44, name="other"), "ks_sync2r_1")


def test_garbled_size_fails():
    with pytest.raises(ValueError, match="has no SIZE"):
        lef_area("MACRO ks_sync2r_1\n  SIZE wide BY 3.78 ;\nEND ks_sync2r_1\n", "ks_sync2r_1")
