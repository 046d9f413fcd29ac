import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from kiln_sync import family, functions, views
from kiln_sync.characterise import liberty

CASES = Path(__file__).resolve().parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
KIT_FILES = [KIT / "sg13g2_stdcell.v", KIT / "sg13g2_udp.v"]
TYPICAL = "typ_1p20V_25C"

# Q of the two sg13g2_dfrbpq_1 that ks_sync2r_1 replaces, and of ks_sync2r_1, after each case of
# tests/cases/tb_x_ks_sync2r_1.v; the last two need the notifier of the timed model
EXPECTED = {
    "held_in_reset": ("0", "0"),
    "first_two_edges": ("1", "1"),
    "one_edge": ("0", "0"),
    "two_edges": ("1", "1"),
    "reset_clk_low": ("0", "0"),
    "reset_clk_high": ("0", "0"),
    "reset_x_holding_ones": ("x", "x"),
    "reset_z_holding_ones": ("x", "x"),
    "reset_x_holding_zeros": ("0", "0"),
    "reset_x_then_one_edge": ("0", "0"),
    "reset_x_two_edges_d1": ("x", "x"),
    "reset_x_two_edges_d0": ("0", "0"),
    "clk_x_from_low": ("x", "x"),
    "clk_x_then_edge": ("x", "x"),
    "clk_z_then_edge": ("x", "x"),
    "clk_x_same_data": ("1", "1"),
    "clk_x_while_high": ("x", "x"),
    "notifier_at_edge": ("x", "x"),
    "reset_after_notifier": ("0", "0"),
    "notifier_in_reset": ("0", "0"),
}
NOTIFIED = ("notifier_at_edge", "reset_after_notifier", "notifier_in_reset")


def model(folder, timed):
    circ = functions.of(family.by_name("ks_sync2r_1")).circuit()
    timing = None
    if timed:
        result = json.loads((CASES / "characterise" / f"ks_sync2r_1_{TYPICAL}.json").read_text())
        timing = liberty.write([result], TYPICAL, None, Path(folder) / "lib" / f"kiln_sync_{TYPICAL}.lib")
    return views.write_verilog(circ, Path(folder) / "ks_sync2r_1.v", timing)


def simulate(folder, path, timed, specify, generation, bench="tb_x_ks_sync2r_1.v"):
    for kit_file in KIT_FILES:
        assert kit_file.is_file(), f"no kit model at {kit_file}"
    simulation = Path(folder) / "tb.vvp"
    command = ["iverilog", "-Wall", f"-g{generation}", "-o", str(simulation)]
    command += ["-gspecify"] if specify else []
    command += ["-DNOTIFIER"] if timed else []
    command += [str(CASES / bench), str(path), *map(str, KIT_FILES)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr

    # the kit's file draws Icarus's own warnings; ours may only say that it runs no timing checks
    for line in compiled.stderr.splitlines():
        if str(KIT) not in line:
            assert "warning: Timing checks are not supported" in line, line

    result = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout


def cases(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("case "):
            match = re.fullmatch(r"case (\w+) kit=([01xz]) ours=([01xz])", line)
            if not match:
                raise ValueError(f"unread line: {line}")
            found[match.group(1)] = match.group(2, 3)
    if "done" not in text.splitlines():
        raise ValueError("the testbench did not finish")
    return found


# Verilog-2005 gives a declared initial value a change event at time 0 and SystemVerilog does not
@pytest.mark.parametrize("generation", ["2005", "2012"])
@pytest.mark.parametrize("specify", [False, True], ids=["plain", "gspecify"])
@pytest.mark.parametrize("timed", [False, True], ids=["untimed_model", "timed_model"])
def test_beside_kit(tmp_path, timed, specify, generation):
    found = cases(simulate(tmp_path, model(tmp_path, timed), timed, specify, generation))
    expected = {name: pair for name, pair in EXPECTED.items() if timed or name not in NOTIFIED}
    assert found == expected


def test_never_hides_kit_unknown():
    for name, (kit, ours) in EXPECTED.items():
        assert ours == "x" if kit == "x" else ours == kit, name


def test_cases_read():
    assert cases("case a kit=1 ours=x\ndone\n") == {"a": ("1", "x")}


@pytest.mark.parametrize("text", ["case a kit=1 ours=\ndone\n", "case a kit=1 ours=1\n", "case a kit=2 ours=1\ndone\n"])
def test_cases_garbled(text):
    with pytest.raises(ValueError):
        cases(text)


def timing_checks(text):
    found = {}
    for check, arguments in re.findall(r"^\s*\$(\w+) \((.*)\);", text, re.M):
        fields = [field.strip() for field in arguments.split(",")]
        found.setdefault(check, []).append(fields)
    return found


# The two models differ by design in D's checks: the kit's $setuphold drives its notifier, so a
# simulator that runs timing checks makes the kit flop's Q unknown on a violated setup or hold.
# D is asynchronous by design in a synchroniser, so ours drives none and keeps a known value.
def test_d_checks_drive_no_notifier(tmp_path):
    ours = timing_checks(model(tmp_path, True).read_text())
    kit = KIT_FILES[0].read_text()
    kit = timing_checks(re.search(r"module sg13g2_dfrbpq_1 .*?endmodule", kit, re.S).group(0))

    assert [fields[4] for fields in kit["setuphold"]] == ["notifier", "notifier"]
    assert [fields[4] for fields in ours["setuphold"]] == ["", ""]
    assert [fields[-2:] for fields in ours["setuphold"]] == [["delayed_CLK", "delayed_D"]] * 2
    assert [fields[4] for fields in ours["recrem"]] == ["notifier"]
    assert [fields[3] for fields in ours["width"]] == ["notifier"] * 3


def test_clk_to_q_path_names_first_stage(tmp_path):
    text = model(tmp_path, True).read_text()
    assert re.search(r"\(posedge CLK => \(Q : s1\)\)", text)
    assert "(Q : D)" not in text


def test_kit_timescale_and_celldefine(tmp_path):
    kit = KIT_FILES[0].read_text()
    kit_timescale = re.search(r"^`timescale .*$", kit, re.M).group(0)
    for write in (model, rstsync_model):
        for timed in (False, True):
            lines = write(tmp_path, timed).read_text().splitlines()
            assert lines[1:3] == [kit_timescale, "`celldefine"]
            assert lines[-1] == "`endcelldefine"


# ks_rstsync2_1 beside two sg13g2_dfrbpq_1 whose first D is a sg13g2_tiehi, after each case of
# tests/cases/tb_x_ks_rstsync2_1.v; the cases after the first notifier need the timed model
RSTSYNC_EXPECTED = {
    "first_edge": ("0", "0"),
    "first_two_edges": ("1", "1"),
    "release_low": ("0", "0"),
    "release_low_one_edge": ("0", "0"),
    "release_low_two_edges": ("1", "1"),
    "reset_clk_high": ("0", "0"),
    "release_high": ("0", "0"),
    "release_high_one_edge": ("0", "0"),
    "release_high_two_edges": ("1", "1"),
    "reset_clk_low": ("0", "0"),
    "reset_through_edges": ("0", "0"),
    "reset_x_holding_ones": ("x", "x"),
    "reset_z_holding_ones": ("x", "x"),
    "reset_x_holding_zeros": ("0", "0"),
    "reset_x_then_one_edge": ("0", "0"),
    "reset_x_then_two_edges": ("1", "1"),
    "reset_x_one_edge": ("0", "0"),
    "reset_x_two_edges": ("x", "x"),
    "reset_after_reset_x": ("0", "0"),
    "reset_z_two_edges": ("x", "x"),
    "reset_x_edge_then_edge": ("x", "x"),
    "reset_x_edge_then_two_edges": ("1", "1"),
    "clk_x_from_low": ("x", "x"),
    "clk_x_then_edge": ("x", "x"),
    "clk_x_then_two_edges": ("1", "1"),
    "clk_z_then_edge": ("x", "x"),
    "clk_x_holding_ones": ("1", "1"),
    "reset_while_clk_x": ("0", "0"),
    "release_while_clk_x": ("1", "1"),
    "clk_x_while_high_then_edge": ("1", "1"),
    "notifier_at_edge": ("x", "x"),
    "notifier_then_one_edge": ("x", "x"),
    "notifier_then_two_edges": ("1", "1"),
    "reset_after_notifier": ("0", "0"),
    "notifier_in_reset": ("0", "0"),
    "notifier_in_reset_two_edges": ("1", "1"),
    "notifier_at_release": ("x", "x"),
    "notifier_at_release_one_edge": ("x", "x"),
    "notifier_at_release_two_edges": ("1", "1"),
}
RSTSYNC_NOTIFIED = (
    "notifier_at_edge",
    "notifier_then_one_edge",
    "notifier_then_two_edges",
    "reset_after_notifier",
    "notifier_in_reset",
    "notifier_in_reset_two_edges",
    "notifier_at_release",
    "notifier_at_release_one_edge",
    "notifier_at_release_two_edges",
)

# The kit's $recrem drives its notifier, so the kit pair goes unknown when RESET_B is released
# one step before or after a CLK edge. Ours drives none: s1 takes 1 before the edge and keeps 0
# after it, and Q rises on the second or third edge.
RELEASE_VIOLATED = {
    "recovery_violated": ("x", "0"),
    "recovery_violated_one_edge": ("x", "1"),
    "recovery_violated_two_edges": ("1", "1"),
    "removal_violated": ("x", "0"),
    "removal_violated_one_edge": ("x", "0"),
    "removal_violated_two_edges": ("1", "1"),
}

# The kit's UDP takes D when CLK steps from x to 1, even when CLK was last high. Ours takes no
# edge there, so the second stage, unknown since CLK left 1, stays unknown until a known edge.
CLOCK_RETURNED = {"clk_x_while_high": ("1", "x")}


def rstsync_model(folder, timed, liberty=CASES / "ks_rstsync2_1_timing.lib"):
    circ = functions.of(family.by_name("ks_rstsync2_1")).circuit()
    return views.write_verilog(circ, Path(folder) / "ks_rstsync2_1.v", liberty if timed else None)


def rstsync_cases(folder, timed, specify, generation):
    text = simulate(folder, rstsync_model(folder, timed), timed, specify, generation, "tb_x_ks_rstsync2_1.v")
    return cases(text)


@pytest.mark.parametrize("generation", ["2005", "2012"])
@pytest.mark.parametrize("specify", [False, True], ids=["plain", "gspecify"])
@pytest.mark.parametrize("timed", [False, True], ids=["untimed_model", "timed_model"])
def test_rstsync_beside_kit(tmp_path, timed, specify, generation):
    found = rstsync_cases(tmp_path, timed, specify, generation)
    differing = {**CLOCK_RETURNED, **(RELEASE_VIOLATED if timed else {})}
    assert set(found) - set(RSTSYNC_EXPECTED) == set(differing)
    expected = {name: pair for name, pair in RSTSYNC_EXPECTED.items() if timed or name not in RSTSYNC_NOTIFIED}
    assert {name: pair for name, pair in found.items() if name not in differing} == expected


def test_rstsync_never_hides_kit_unknown():
    for name, (kit, ours) in RSTSYNC_EXPECTED.items():
        assert ours == "x" if kit == "x" else ours == kit, name


def test_rstsync_release_checks_drive_no_notifier(tmp_path):
    ours = timing_checks(rstsync_model(tmp_path, True).read_text())
    kit = KIT_FILES[0].read_text()
    kit = timing_checks(re.search(r"module sg13g2_dfrbpq_1 .*?endmodule", kit, re.S).group(0))

    assert [fields[4] for fields in kit["recrem"]] == ["notifier"]
    assert [fields[4] for fields in ours["recrem"]] == [""]
    assert [fields[-2:] for fields in ours["recrem"]] == [["delayed_RESET_B", "delayed_CLK"]]
    assert [fields[3] for fields in ours["width"]] == ["notifier"] * 3
    assert "setuphold" not in ours


@pytest.mark.parametrize("generation", ["2005", "2012"])
@pytest.mark.parametrize("specify", [False, True], ids=["plain", "gspecify"])
def test_rstsync_release_violation_makes_no_unknown(tmp_path, specify, generation):
    found = rstsync_cases(tmp_path, True, specify, generation)
    assert {name: found.get(name) for name in RELEASE_VIOLATED} == RELEASE_VIOLATED


@pytest.mark.parametrize("timed", [False, True], ids=["untimed_model", "timed_model"])
def test_rstsync_clock_back_at_one_takes_no_edge(tmp_path, timed):
    found = rstsync_cases(tmp_path, timed, True, "2012")
    assert {name: found.get(name) for name in CLOCK_RETURNED} == CLOCK_RETURNED

