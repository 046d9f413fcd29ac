import re
import tomllib
from pathlib import Path

import pytest

from kiln_sync import tracks

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = tomllib.loads((ROOT / "signoff" / "kiln_sync.toml").read_text())["library"]["cells"]


def lef(*rects, width="4.8", name="ks_case"):
    lines = [f"MACRO {name}", f"  SIZE {width} BY 3.78 ;", "  OBS"]
    if rects:
        lines.append("    LAYER Metal2 ;")
        lines += [f"      RECT {x0} 0.5 {x1} 3.3 ;" for x0, x1 in rects]
    lines += ["    LAYER Metal1 ;", "      RECT 0.1 0.5 4.7 0.66 ;", "  END", f"END {name}", ""]
    return "\n".join(lines)


def test_reads_metal2_only():
    assert tracks.metal2_obstructions(lef(("1.0", "1.2")), "ks_case") == (4800, [(1000, 1200)])


# a piece at 1.00 to 1.20 um blocks a track whose wire comes within 0.21 um:
# at offset 0 the tracks at 0.84 and 1.26 um (0.84 + 0.1 + 0.21 = 1.15 > 1.0)
def test_hand_count():
    width, rects = tracks.metal2_obstructions(lef(("1.0", "1.2")), "ks_case")
    assert tracks.blocked(width, rects, 0, "R0") == {2, 3}


# the wire on the track at 0.84 um reaches 0.94 um, so a piece from 1.15 um keeps its space
@pytest.mark.parametrize("edge, found", [("1.15", {3}), ("1.149", {2, 3})])
def test_just_at_space(edge, found):
    width, rects = tracks.metal2_obstructions(lef((edge, "1.35")), "ks_case")
    assert tracks.blocked(width, rects, 0, "R0") == found


def test_mirror_moves_the_piece():
    width, rects = tracks.metal2_obstructions(lef(("0.2", "0.4")), "ks_case")
    assert tracks.blocked(width, rects, 0, "MY") == tracks.blocked(width, [(4400, 4600)], 0, "R0")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_placement(order):
    pieces = [("0.5", "0.7"), ("3.0", "3.2")][::order]
    width, rects = tracks.metal2_obstructions(lef(*pieces), "ks_case")
    count, place, counts = tracks.worst(width, rects)
    assert count == max(counts.values()) and counts[place] == count
    assert len(counts) == 14


def test_no_metal2():
    width, rects = tracks.metal2_obstructions(lef(), "ks_case")
    assert tracks.worst(width, rects)[0] == 0


@pytest.mark.parametrize(
    "text, message",
    [
        (lef(name="other"), "no MACRO ks_case"),
        ("MACRO ks_case\n  OBS\n  END\nEND ks_case\n", "has no SIZE"),
        (lef(("1.0", "1.2")).replace("RECT 1.0 0.5", "RECT wide 0.5"), "cannot read OBS line"),
        (lef(("1.0", "1.2")).replace("RECT 1.0 0.5 1.2 3.3", "RECT 1.0 0.5 1.2"), "cannot read OBS line"),
    ],
    ids=["no macro", "no size", "garbled number", "short rect"],
)
def test_garbled(text, message):
    with pytest.raises(ValueError, match=message):
        tracks.metal2_obstructions(text, "ks_case")


def test_cli_missing_file(tmp_path, capsys):
    assert tracks.main([str(tmp_path / "none.lef"), "ks_case"]) == 2
    assert "kiln_sync.tracks" in capsys.readouterr().err


@pytest.mark.parametrize("cell", LIBRARY)
def test_built_cell(cell, capsys):
    path = ROOT / "build" / "cells" / cell / f"{cell}.lef"
    assert path.is_file(), f"{path} is not built; make test builds it"
    assert tracks.main([str(path), cell]) == 0
    assert len(re.findall(r"^  offset \d (R0|MY): \d+ tracks blocked$", capsys.readouterr().out, re.M)) == 14
