import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from kiln_sync import access
from kiln_sync.access import KIT_CELL, AccessError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pin_access"
LIBRARY = tomllib.loads((ROOT / "signoff" / "kiln_sync.toml").read_text())["library"]["cells"]
EVERYWHERE = {(offset, flip) for offset in access.OFFSETS for flip in access.FLIPS}


def failing(result, cell):
    return {(row.offset, row.flip, row.pin) for row in result.failures if row.cell == cell}


def report(cells):
    lines = [access.HEADER, "tracks Metal2 420 420"]
    for cell, pins in cells.items():
        lines.append(f"cell {'kit' if cell == KIT_CELL else 'test'} {cell} {' '.join(pins)}")
        for flip in access.FLIPS:
            for offset in access.OFFSETS:
                lines.append(f"inst u{len(lines)} {cell} {offset} {flip} {offset * access.SITE % access.TRACK}")
                lines += [f"point {cell} {offset} {flip} {pin} {points}" for pin, points in pins.items()]
    lines.append(f"end {len(lines) + 1}")
    return "\n".join(lines) + "\n"


def fake_openroad(folder, body):
    program = folder / "openroad"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return program


# library cells, as `make` writes them, in one run beside the kit flop

@pytest.fixture(scope="module")
def library():
    return access.check([ROOT / "build" / "cells" / cell / f"{cell}.lef" for cell in LIBRARY])


@pytest.mark.parametrize("cell", LIBRARY)
def test_library_cell(library, cell):
    rows = [row for row in library.rows if row.cell == cell]
    assert {(row.offset, row.flip) for row in rows} == EVERYWHERE
    failures = [row for row in rows if not row.passed]
    assert not failures, "\n" + library.table(failures)


def test_library_is_what_make_builds():
    cells = re.search(r"^CELLS \?= (.+)$", (ROOT / "Makefile").read_text(), re.M)
    assert cells and cells.group(1).split() == LIBRARY


# crafted and earlier layouts that must fail

# The first layout takes three rounds of pin_access, about 100 s on two cores, so its report and log are
# read as `python -m kiln_sync.access tests/cases/pin_access/ks_sync2r_1_first.lef --keep DIR` wrote them
# on 2026-12-20. The crafted LEFs below take the same round of DRT-0073 errors live.
def test_first_layout_fails_on_clk():
    pins, counts, unreached = access.parse((CASES / "first" / "report.txt").read_text(), ["ks_sync2r_1"])
    access.check_log((CASES / "first" / "openroad.out").read_text(), unreached)
    result = access.judge(pins, counts, ["ks_sync2r_1"])
    assert not result.passed
    assert {(offset, flip, "CLK") for offset, flip in EVERYWHERE} <= failing(result, "ks_sync2r_1")
    assert {("u" + str(14 + index), "CLK") for index in range(14)} <= unreached


@pytest.fixture(scope="module")
def crafted():
    return access.check([CASES / "ks_case_r0only.lef", CASES / "ks_case_sixoffsets.lef"])


def test_reached_in_r0_only(crafted):
    # The seven MY placements meet the same seven track phases as the seven R0
    # ones, so geometry alone cannot tell the flips apart. Pin A only takes a
    # Via1 at x = 1.105, where drt puts the centre of its 0.615 wide span after
    # rounding down to the 5 nm grid in R0. Mirrored, the rounding lands on
    # 1.110, 5 nm too close to the Metal2 obstruction.
    assert not crafted.passed
    assert failing(crafted, "ks_case_r0only") == {(offset, "MY", "A") for offset in access.OFFSETS}


def test_reached_at_six_offsets(crafted):
    # the Metal2 slot over pin A holds a track or half track at offsets 1 to 6 only
    assert failing(crafted, "ks_case_sixoffsets") == {(0, "R0", "A"), (0, "MY", "A")}


def test_wide_cell_passes_from_the_command_line():
    done = subprocess.run(
        [sys.executable, "-m", "kiln_sync.access", str(CASES / "ks_case_wide.lef")],
        cwd=ROOT, capture_output=True, text=True, timeout=access.TIMEOUT,
    )
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.count("ks_case_wide ") == 2 * len(EVERYWHERE)
    assert "pin access: pass, 28 pin placements" in done.stdout


# a run that cannot be judged fails

def test_missing_openroad_on_path(tmp_path):
    done = subprocess.run(
        [sys.executable, "-m", "kiln_sync.access", str(CASES / "ks_case_wide.lef")],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
        env=dict(os.environ, PATH=str(tmp_path)),
    )
    assert done.returncode == 2
    assert "openroad not found: no executable 'openroad' on PATH" in done.stderr


@pytest.mark.parametrize(
    "body, message",
    [
        ("echo '[ERROR DRT-0000] broken'; exit 3", "exited with 3"),
        ("exit 0", "wrote no report"),
        ("exec sleep 30", "did not finish within 1 s"),
    ],
)
def test_failed_run(tmp_path, body, message):
    with pytest.raises(AccessError, match=message):
        access.check([CASES / "ks_case_wide.lef"], openroad=fake_openroad(tmp_path, body), timeout=1)


def test_missing_script(tmp_path, monkeypatch):
    monkeypatch.setattr(access, "SCRIPT", tmp_path / "pin_access.tcl")
    with pytest.raises(AccessError, match="no pin access script at"):
        access.check([CASES / "ks_case_wide.lef"])


@pytest.mark.parametrize("value", ["/opt/pdk/sg13g2_stdcell.lef", 'a b/c $d [e] {f} "g" \\h;', "caf\u00e9", ["x y", 3, "{"]])
def test_config_survives_tcl(tmp_path, value):
    script = tmp_path / "read.tcl"
    shown = "[join $config(key) \\x1f]" if isinstance(value, list) else "$config(key)"
    script.write_text(f"set config(key) {access.tcl(value)}\nputs -nonewline {shown}\n")
    done = subprocess.run(["tclsh", str(script)], capture_output=True, timeout=30)
    assert done.returncode == 0, done.stderr
    expected = "\x1f".join(map(str, value)) if isinstance(value, list) else value
    assert done.stdout.decode() == expected


def test_bad_executable_path(tmp_path):
    with pytest.raises(AccessError, match="no executable .* at that path"):
        access.check([CASES / "ks_case_wide.lef"], openroad=str(tmp_path / "openroad"))


def test_log_must_close_pin_access(tmp_path):
    text = report({KIT_CELL: {"D": 3}, "ks_case_wide": {"A": 5, "Y": 5}})
    (tmp_path / "report.txt").write_text(text)
    copy = f"cp {tmp_path / 'report.txt'} report.txt"
    result = access.check([CASES / "ks_case_wide.lef"], openroad=fake_openroad(tmp_path, f"{copy}; echo '{access.DONE}'"))
    assert result.passed
    with pytest.raises(AccessError, match="lacks the end of pin access"):
        access.check([CASES / "ks_case_wide.lef"], openroad=fake_openroad(tmp_path, f"{copy}; echo done"))


# report and log parsing

def test_whole_report():
    pins, counts, unreached = access.parse(report({KIT_CELL: {"D": 3, "CLK": 0}, "ks_x": {"A": 4}}), ["ks_x"])
    assert pins == {KIT_CELL: ["D", "CLK"], "ks_x": ["A"]}
    assert len(counts) == 3 * len(EVERYWHERE)
    assert len(unreached) == len(EVERYWHERE)


@pytest.mark.parametrize(
    "damage",
    [
        lambda text: text[: len(text) // 2],
        lambda text: text.rsplit("\n", 2)[0] + "\n",
        lambda text: text.replace("point ks_x 3 MY A 4", "point ks_x 3 MY A four"),
        lambda text: text.replace("point ks_x 3 MY A 4\n", ""),
        lambda text: text.replace("point ks_x 3 MY A 4\n", "point ks_x 3 MY A 4\npoint ks_x 3 MY A 4\n"),
        lambda text: text.replace("tracks Metal2 420 420", "tracks Metal2 420 480"),
        lambda text: text.replace(" ks_x 0 R0 0\n", " ks_x 0 R0 60\n"),
        lambda text: text.replace("cell test ks_x A", "warning: ks_x A"),
        lambda text: text.rstrip("\n"),
    ],
)
def test_damaged_report(damage):
    text = report({KIT_CELL: {"D": 3}, "ks_x": {"A": 4}})
    access.parse(text, ["ks_x"])
    assert damage(text) != text
    with pytest.raises(AccessError):
        access.parse(damage(text), ["ks_x"])


def test_report_of_other_cells():
    with pytest.raises(AccessError, match="covers cells"):
        access.parse(report({KIT_CELL: {"D": 3}, "ks_x": {"A": 4}}), ["ks_y"])


def test_log_errors():
    missing = "[ERROR DRT-0073] No access point for u7/CLK (ks_x)."
    access.check_log(f"{missing}\n{access.DONE}\n", {("u7", "CLK")})
    for text in (f"{missing}\n{access.DONE}\n", "[ERROR DRT-0001] other\n" + access.DONE, "[INFO DRT-0165] Start pin access."):
        with pytest.raises(AccessError):
            access.check_log(text, set())


# the kit minimum

@pytest.mark.parametrize(
    "points, kit_minimum, passed",
    [(4, 3, True), (3, 4, False), (3, 3, True), (2, 3, False), (1, 0, True), (0, 0, False)],
)
def test_enough(points, kit_minimum, passed):
    assert access.enough(points, kit_minimum) is passed


@pytest.mark.parametrize("kit, cell, passed", [(5, 4, False), (4, 5, True), (4, 4, True), (4, 3, False)])
def test_kit_minimum_per_placement(kit, cell, passed):
    counts = {(KIT_CELL, offset, flip, "D"): kit for offset, flip in EVERYWHERE}
    counts |= {(KIT_CELL, offset, flip, "CLK"): kit + 7 for offset, flip in EVERYWHERE}
    counts |= {("ks_x", offset, flip, "A"): cell for offset, flip in EVERYWHERE}
    counts[(KIT_CELL, 2, "MY", "D")] = cell - 1
    result = access.judge({KIT_CELL: ["D", "CLK"], "ks_x": ["A"]}, counts, ["ks_x"])
    assert {row.kit_minimum for row in result.rows if (row.offset, row.flip) != (2, "MY")} == {kit}
    assert [row.passed for row in result.rows if (row.offset, row.flip) == (2, "MY")] == [True]
    assert result.passed is passed
    assert len(result.failures) == (0 if passed else len(EVERYWHERE) - 1)
