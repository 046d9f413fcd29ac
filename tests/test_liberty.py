import json
import math
import subprocess
from pathlib import Path

import pytest
from liberty.parser import LibertyParser, parse_liberty

from kiln_sync.characterise import liberty

# results of `python -m kiln_sync.characterise run` on the extracted ks_sync2r_1 at each corner
CASES = Path(__file__).resolve().parent / "cases" / "characterise"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


def result(corner, cell="ks_sync2r_1"):
    data = json.loads((CASES / f"ks_sync2r_1_{corner}.json").read_text())
    data["cell"] = cell
    return data


def read(text):
    return parse_liberty(text)


def cell_group(library, name="ks_sync2r_1"):
    return library.get_group("cell", name)


def timing(cell, pin, related, timing_type):
    (found,) = [
        group
        for group in cell.get_group("pin", pin).get_groups("timing")
        if group["related_pin"] == related and group["timing_type"] == timing_type
    ]
    return found


def kit_header(corner):
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: False)
    return parser.parse_liberty(liberty.kit_liberty(corner).read_text())


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_without_warning(tmp_path, corner):
    path = liberty.write([result(corner)], corner, None, tmp_path / f"kiln_sync_{corner}.lib")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell kiln_sync_{corner}/ks_sync2r_1\n")
    run = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120
    )
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    for arc in ("Reg Clk to Q", "Reg Set/Clr", "setup", "hold", "recovery", "removal", "width"):
        assert arc in run.stdout


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads(tmp_path, corner):
    path = liberty.write([result(corner)], corner, None, tmp_path / f"kiln_sync_{corner}.lib")
    blackbox = tmp_path / "cells.v"
    run = subprocess.run(
        ["yosys", "-p", f"read_liberty -lib {path}; write_verilog -blackboxes -noattr {blackbox}"],
        capture_output=True, text=True, timeout=120,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    assert "Imported 1 cell types" in run.stdout
    assert "warning" not in run.stdout.lower() and "error" not in run.stdout.lower()
    assert "module ks_sync2r_1(CLK, D, Q, RESET_B);" in blackbox.read_text()


@pytest.mark.parametrize("corner", CORNERS)
def test_header_as_kit(corner):
    text = liberty.liberty([result(corner)], corner, liberty.kit_liberty(corner))
    ours, kit = read(text), kit_header(corner)
    assert text.startswith("/*") and "kiln_sync.characterise" in text.splitlines()[0]
    assert ours.args == [f"kiln_sync_{corner}"]

    kept = [
        (attribute.name, attribute.value)
        for attribute in kit.attributes
        if attribute.name not in ("comment", "date", "revision") and "wire_load" not in attribute.name
    ]
    assert [(attribute.name, attribute.value) for attribute in ours.attributes] == kept
    assert not ours.get_groups("wire_load") and not ours.get_groups("wire_load_selection")

    (conditions,) = ours.get_groups("operating_conditions")
    (expected,) = kit.get_groups("operating_conditions")
    assert conditions.args == expected.args
    assert [(a.name, a.value) for a in conditions.attributes] == [(a.name, a.value) for a in expected.attributes]


def test_templates_and_pins():
    data = result("typ_1p20V_25C")
    library = read(liberty.liberty([data], "typ_1p20V_25C"))
    names = [group.args[0] for group in library.groups if group.group_name.endswith("template")]
    size = len(data["constraint_slews"])
    assert names == ["TIMING_DELAY_5x5", "POWER_5x5", "passive_POWER_5", f"CONSTRAINT_{size}x{size}",
                     f"mpw_CONSTRAINT_{size}"]

    cell = cell_group(library)
    assert cell["area"] == data["area"]
    assert len(cell.get_groups("leakage_power")) == len(data["leakage"])
    output = cell.get_group("pin", "Q")
    assert output["function"] == "IQ"
    assert (output["min_capacitance"], output["max_capacitance"]) == (data["loads"][0], data["loads"][-1])
    assert cell.get_group("pin", "CLK")["clock"] == "true"
    assert cell.get_group("pin", "D")["nextstate_type"] == "data"
    for pin in ("CLK", "D", "RESET_B"):
        group = cell.get_group("pin", pin)
        rise, fall = data["capacitance"][pin]["rise"], data["capacitance"][pin]["fall"]
        assert group["capacitance"] == pytest.approx((rise + fall) / 2, rel=1e-5)
        assert group["max_transition"] == data["slews"][-1]


@pytest.mark.parametrize(
    "name, states",
    [
        ("ks_sync2r_1", [("IQ1", "IQN1", "D"), ("IQ", "IQN", "IQ1")]),
        ("ks_sync3r_1", [("IQ1", "IQN1", "D"), ("IQ2", "IQN2", "IQ1"), ("IQ", "IQN", "IQ2")]),
    ],
)
def test_states_in_stage_order(name, states):
    library = read(liberty.liberty([result("typ_1p20V_25C", name)], "typ_1p20V_25C"))
    flops = cell_group(library, name).get_groups("ff")
    assert [(*group.args, group["next_state"].value) for group in flops] == [
        (state, inverse, source) for state, inverse, source in states
    ]
    for group in flops:
        assert (group["clocked_on"].value, group["clear"].value) == ("CLK", "!RESET_B")


def _missing(data):
    del data["timing"][0]["cell_rise"]


def _short(data):
    data["timing"][1]["fall_transition"] = data["timing"][1]["fall_transition"][:4]


def _nan(data):
    data["constraints"][1]["fall"][1][0] = math.nan


@pytest.mark.parametrize(
    "spoil, key",
    [(_missing, r"timing\[Q from CLK\]\.cell_rise is missing"),
     (_short, r"timing\[Q from RESET_B\]\.fall_transition is not a 5x5 table"),
     (_nan, r"constraints\[D hold_rising\]\.fall is not finite")],
)
def test_broken_result_refused(tmp_path, spoil, key):
    data = result("typ_1p20V_25C")
    spoil(data)
    with pytest.raises(ValueError, match=rf"ks_sync2r_1 at typ_1p20V_25C: {key}"):
        liberty.write([data], "typ_1p20V_25C", None, tmp_path / "lib" / "kiln_sync_typ_1p20V_25C.lib")
    assert list(tmp_path.iterdir()) == []


def _entry(data, pin, when):
    (found,) = [entry for entry in data["power"] if entry["pin"] == pin and entry.get("when") == when]
    return found


def _state_missing(data):
    data["power"].remove(_entry(data, "D", "CLK"))


def _default_missing(data):
    data["power"].remove(_entry(data, "CLK", None))


def _state_twice(data):
    data["power"].append(dict(_entry(data, "RESET_B", "CLK&D&!Q"), when="D&!Q&CLK"))


def _foreign_pin(data):
    _entry(data, "CLK", "D&RESET_B&Q")["when"] = "D&SET_B&Q"


def _garbled_state(data):
    _entry(data, "D", "!CLK&RESET_B")["when"] = "!CLK&&RESET_B"


def _other_state(data):
    _entry(data, "RESET_B", "!CLK&!D&!Q")["when"] = "!CLK&!D"


def _short_state(data):
    _entry(data, "CLK", "!D&RESET_B&!Q")["fall_power"].pop()


@pytest.mark.parametrize(
    "spoil, key",
    [(_state_missing, r"power\[D CLK\] is missing"),
     (_default_missing, r"power\[CLK default\] is missing"),
     (_state_twice, r"power\[RESET_B D&!Q&CLK\] is given more than once"),
     (_foreign_pin, r"power\[CLK 0\]\.when names SET_B, which the cell does not have"),
     (_garbled_state, r"power\[D 1\]\.when is not a state \('!CLK&&RESET_B'\)"),
     (_other_state, r"power\[RESET_B !CLK&!D\] is not one of RESET_B's states"),
     (_short_state, r"power\[CLK !D&RESET_B&!Q\]\.fall_power is not a list of 5")],
)
def test_broken_input_power_refused(spoil, key):
    data = result("typ_1p20V_25C")
    spoil(data)
    with pytest.raises(ValueError, match=rf"ks_sync2r_1 at typ_1p20V_25C: {key}"):
        liberty.liberty([data], "typ_1p20V_25C")


def _states(pin_group):
    """The when of each internal_power group, in the form !CLK&RESET_B."""
    found = []
    for group in pin_group.get_groups("internal_power"):
        when = group["when"]
        found.append(None if when is None else "".join(c for c in when.value if c not in " ()").replace("*", "&"))
    return found


@pytest.fixture(scope="module")
def kit_flop():
    return cell_group(read(liberty.kit_liberty("typ_1p20V_25C").read_text()), "sg13g2_dfrbpq_1")


@pytest.mark.parametrize("pin", ["CLK", "D", "RESET_B"])
def test_input_power_in_the_kits_order(kit_flop, pin):
    """However the result orders them, a pin's states come out as the kit's sg13g2_dfrbpq_1 has them, default last."""
    data = result("typ_1p20V_25C")
    data["power"].reverse()
    ours = cell_group(read(liberty.liberty([data], "typ_1p20V_25C"))).get_group("pin", pin)
    written = _states(ours)
    assert written == _states(kit_flop.get_group("pin", pin))
    for group, when in zip(ours.get_groups("internal_power"), written):
        entry = _entry(data, pin, when)
        assert group.get_group("rise_power").get_array("values")[0] == pytest.approx(entry["rise_power"], rel=1e-5)


def test_kit_of_other_corner_refused(tmp_path):
    kit = liberty.kit_liberty("slow_1p08V_125C")
    with pytest.raises(ValueError, match="not corner typ_1p20V_25C"):
        liberty.write([result("typ_1p20V_25C")], "typ_1p20V_25C", kit, tmp_path / "kiln_sync.lib")
    assert list(tmp_path.iterdir()) == []


def test_result_of_other_corner_refused():
    with pytest.raises(ValueError, match="ks_sync2r_1 at typ_1p20V_25C: corner is 'slow_1p08V_125C'"):
        liberty.liberty([result("slow_1p08V_125C")], "typ_1p20V_25C")


def test_unequal_axes_refused():
    other = result("typ_1p20V_25C", "ks_sync3r_1")
    other["loads"][-1] = 0.25
    with pytest.raises(ValueError, match="ks_sync3r_1 at typ_1p20V_25C: loads differs"):
        liberty.liberty([result("typ_1p20V_25C"), other], "typ_1p20V_25C")


@pytest.mark.parametrize("name, function", [("ks_latchpair_1", "latchpair"), ("ks_sync2s_1", "sync")])
def test_function_without_a_profile_refused(name, function):
    with pytest.raises(ValueError, match=f"function '{function}'"):
        liberty.liberty([result("typ_1p20V_25C", name)], "typ_1p20V_25C")


def test_six_digits():
    data = result("typ_1p20V_25C")
    data["area"] = 90.7212345
    assert "    area : 90.7212;" in liberty.liberty([data], "typ_1p20V_25C").splitlines()


# each value once above and once below its partner, so that a swap cannot pass
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rise_and_fall_kept_apart(order):
    delays, setups, loads = (0.47, 0.31), (0.1175, 0.0775), (0.0047, 0.0031)
    rise, fall = order
    data = result("typ_1p20V_25C")
    data["timing"][0]["cell_rise"][2][3], data["timing"][0]["cell_fall"][2][3] = delays[rise], delays[fall]
    setup = data["constraints"][0]
    setup["rise"][1][0], setup["fall"][1][0] = setups[rise], setups[fall]
    data["capacitance"]["D"] = {"rise": loads[rise], "fall": loads[fall]}

    cell = cell_group(read(liberty.liberty([data], "typ_1p20V_25C")))
    clocked = timing(cell, "Q", "CLK", "rising_edge")
    assert clocked.get_group("cell_rise").get_array("values")[2][3] == delays[rise]
    assert clocked.get_group("cell_fall").get_array("values")[2][3] == delays[fall]
    checked = timing(cell, "D", "CLK", "setup_rising")
    assert checked.get_group("rise_constraint").get_array("values")[1][0] == setups[rise]
    assert checked.get_group("fall_constraint").get_array("values")[1][0] == setups[fall]
    pin = cell.get_group("pin", "D")
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == (loads[rise], loads[fall])


# results of the same command on the extracted ks_rstsync2_1

def rstsync(corner="typ_1p20V_25C"):
    return json.loads((CASES / f"ks_rstsync2_1_{corner}.json").read_text())


@pytest.mark.parametrize("corner", CORNERS)
def test_both_cells_in_one_library_read_by_opensta_and_yosys(tmp_path, corner):
    path = liberty.write([result(corner), rstsync(corner)], corner, None, tmp_path / f"kiln_sync_{corner}.lib")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell kiln_sync_{corner}/ks_rstsync2_1\n")
    run = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120
    )
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    for arc in ("Reg Clk to Q", "Reg Set/Clr", "recovery", "removal", "width"):
        assert arc in run.stdout
    assert "setup" not in run.stdout and "hold" not in run.stdout

    blackbox = tmp_path / "cells.v"
    run = subprocess.run(
        ["yosys", "-p", f"read_liberty -lib {path}; write_verilog -blackboxes -noattr {blackbox}"],
        capture_output=True, text=True, timeout=120,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    assert "Imported 2 cell types" in run.stdout
    assert "module ks_rstsync2_1(CLK, Q, RESET_B);" in blackbox.read_text()


def test_rstsync_states_in_stage_order():
    cell = cell_group(read(liberty.liberty([result("typ_1p20V_25C"), rstsync()], "typ_1p20V_25C")), "ks_rstsync2_1")
    flops = cell.get_groups("ff")
    assert [(*group.args, group["next_state"].value) for group in flops] == [
        ("IQ1", "IQN1", "1"), ("IQ2", "IQN2", "IQ1")]
    for group in flops:
        assert (group["clocked_on"].value, group["clear"].value) == ("CLK", "!RESET_B")
    assert cell.get_group("pin", "Q")["function"] == "IQ2"


def test_rstsync_arcs_and_pins():
    data = rstsync()
    cell = cell_group(read(liberty.liberty([data], "typ_1p20V_25C")), "ks_rstsync2_1")
    assert [group.args[0] for group in cell.get_groups("pin")] == ["Q", "CLK", "RESET_B"]
    clocked = timing(cell, "Q", "CLK", "rising_edge")
    assert [group.group_name for group in clocked.groups] == ["cell_rise", "rise_transition"]
    assert clocked.get_group("cell_rise").get_array("values")[1][1] == pytest.approx(
        data["timing"][0]["cell_rise"][1][1], rel=1e-5)
    assert [group.group_name for group in timing(cell, "Q", "RESET_B", "clear").groups] == [
        "cell_fall", "fall_transition"]
    powers = {group["related_pin"]: group for group in cell.get_group("pin", "Q").get_groups("internal_power")}
    assert powers["CLK"].get_group("fall_power").args == ["scalar"]
    assert powers["CLK"].get_group("rise_power").args == ["POWER_5x5"]
    assert powers["RESET_B"].get_group("rise_power").args == ["scalar"]
    checks = [(group["related_pin"], group["timing_type"], [table.group_name for table in group.groups])
              for pin in ("CLK", "RESET_B") for group in cell.get_group("pin", pin).get_groups("timing")]
    assert checks == [("CLK", "min_pulse_width", ["rise_constraint", "fall_constraint"]),
                      ("CLK", "recovery_rising", ["rise_constraint"]), ("CLK", "removal_rising", ["rise_constraint"]),
                      ("RESET_B", "min_pulse_width", ["fall_constraint"])]
    assert _states(cell.get_group("pin", "CLK")) == ["RESET_B&Q", "RESET_B&!Q", "!RESET_B&!Q", None]
    assert _states(cell.get_group("pin", "RESET_B")) == ["CLK&!Q", "!CLK&!Q", None]
    assert len(cell.get_groups("leakage_power")) == 6


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rstsync_clock_pulses_kept_apart(order):
    widths = (0.153, 0.281)
    high, low = order
    data = rstsync()
    pulse = next(entry for entry in data["constraints"] if entry["pin"] == "CLK")
    pulse["rise"][0], pulse["fall"][0] = widths[high], widths[low]
    cell = cell_group(read(liberty.liberty([data], "typ_1p20V_25C")), "ks_rstsync2_1")
    group = timing(cell, "CLK", "CLK", "min_pulse_width")
    assert group.get_group("rise_constraint").get_array("values")[0][0] == widths[high]
    assert group.get_group("fall_constraint").get_array("values")[0][0] == widths[low]


def _rise_transition_missing(data):
    del data["timing"][0]["rise_transition"]


def _falling_edge(data):
    data["timing"][0]["type"] = "falling_edge"


def _recovery_missing(data):
    data["constraints"] = [entry for entry in data["constraints"] if entry["type"] != "recovery_rising"]


def _state_with_d(data):
    next(entry for entry in data["power"] if entry.get("when") == "RESET_B&Q")["when"] = "D&RESET_B&Q"


@pytest.mark.parametrize(
    "spoil, key",
    [(_rise_transition_missing, r"timing\[Q from CLK\]\.rise_transition is missing"),
     (_falling_edge, r"timing\[Q from CLK\]\.type is 'falling_edge', not rising_edge"),
     (_recovery_missing, r"constraints\[RESET_B recovery_rising\] is missing"),
     (_state_with_d, r"power\[CLK 0\]\.when names D, which the cell does not have")],
)
def test_broken_rstsync_result_refused(spoil, key):
    data = rstsync()
    spoil(data)
    with pytest.raises(ValueError, match=rf"ks_rstsync2_1 at typ_1p20V_25C: {key}"):
        liberty.liberty([result("typ_1p20V_25C"), data], "typ_1p20V_25C")
