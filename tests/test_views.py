import json
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from kiln_sync import circuits, family, functions, views
from kiln_sync.characterise import liberty

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = "typ_1p20V_25C"


def circuit(name):
    return functions.of(family.by_name(name)).circuit()


def typical(folder, cell="ks_sync2r_1"):
    result = json.loads((CASES / "characterise" / f"ks_sync2r_1_{TYPICAL}.json").read_text())
    result["cell"] = cell
    return liberty.write([result], TYPICAL, None, Path(folder) / "lib" / f"kiln_sync_{TYPICAL}.lib")


def test_first_line_names_generator():
    first = views.verilog(circuit("ks_sync2r_1")).splitlines()[0]
    assert first.startswith("//") and "kiln_sync.views" in first


@pytest.mark.parametrize(
    "name, stages", [("ks_sync2r_1", 2), ("ks_sync3r_1", 3), ("ks_rstsync2_1", 2), ("ks_rstsync3_1", 3)]
)
def test_one_reg_a_stage(name, stages):
    text = views.verilog(circuit(name))
    assert re.findall(r"reg (s\d+);", text) == [f"s{k}" for k in range(1, stages + 1)]
    assert f"assign Q = s{stages};" in text


@pytest.mark.parametrize("name", ["ks_sync2r_1", "ks_rstsync2_1"])
def test_port_order_follows_cdl(name):
    circ = circuit(name)
    subckt = re.search(r"^\.SUBCKT \w+ (.*)$", circuits.cdl(circ), re.M).group(1).split()
    module = re.search(r"^module \w+ \(([^)]*)\);", views.verilog(circ), re.M).group(1)
    assert [port.strip() for port in module.split(",")] == [p for p in subckt if p not in ("VDD", "VSS")]


@pytest.mark.parametrize("timed", [False, True], ids=["plain", "specify"])
def test_sync2r_simulates(tmp_path, timed):
    timing = typical(tmp_path) if timed else None
    model = views.write_verilog(circuit("ks_sync2r_1"), tmp_path / "ks_sync2r_1.v", timing)
    assert ("specify" in model.read_text()) == timed
    simulation = tmp_path / "tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-Wall", "-o", str(simulation), str(CASES / "tb_ks_sync2r_1.v"), str(model)],
        capture_output=True, text=True, timeout=60,
    )
    assert compiled.returncode == 0 and compiled.stderr == "", compiled.stderr

    result = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    assert "tb_ks_sync2r_1: 40 checks, 0 errors" in result.stdout


def test_unknown_name_refused(tmp_path):
    good = circuit("ks_sync2r_1")
    circ = circuits.Circuit("ks_sync9r_1", good.ports, good.inputs, good.outputs, good.devices)
    with pytest.raises(family.Refused, match="'ks_sync9r_1' is not one of the family's names"):
        views.write_verilog(circ, tmp_path / "out" / "ks_sync9r_1.v")
    assert list(tmp_path.iterdir()) == []


def test_missing_port_refused():
    circ = circuits.Circuit("ks_sync2r_1", ("Q", "CLK", "D", "VDD", "VSS"), ("CLK", "D"), ("Q",), ())
    with pytest.raises(ValueError, match="ports Q CLK D VDD VSS do not match the model's pins Q CLK D RESET_B"):
        views.verilog(circ)


def test_function_without_model_refused():
    ports = ("PASS", "BIT", "CLK", "D", "VDD", "VSS")
    circ = circuits.Circuit("ks_latchpair_1", ports, ("CLK", "D"), ("PASS", "BIT"), ())
    with pytest.raises(ValueError, match="function 'latchpair' is not built yet"):
        views.verilog(circ)


def _specify(text):
    numbers = r"(-?[\d.e+-]+)"
    found = {}
    for name, pattern in {
        "delay": rf"\(posedge CLK => \(Q : s1\)\) = \({numbers}, {numbers}\);",
        "clear": rf"\(negedge RESET_B => \(Q : 1'b0\)\) = \({numbers}, {numbers}\);",
        "rise": rf"\$setuphold \(posedge CLK, posedge D, {numbers}, {numbers}, , , , delayed_CLK, delayed_D\);",
        "fall": rf"\$setuphold \(posedge CLK, negedge D, {numbers}, {numbers}, , , , delayed_CLK, delayed_D\);",
        "recrem": rf"\$recrem \(posedge RESET_B, posedge CLK, {numbers}, {numbers}, notifier, , , "
        rf"delayed_RESET_B, delayed_CLK\);",
        "high": rf"\$width \(posedge CLK, {numbers}, 0, notifier\);",
        "low": rf"\$width \(negedge CLK, {numbers}, 0, notifier\);",
        "reset": rf"\$width \(negedge RESET_B, {numbers}, 0, notifier\);",
    }.items():
        match = re.search(pattern, text)
        assert match, name
        found[name] = [float(value) for value in match.groups()]
    return found


def test_specify_within_tables(tmp_path):
    path = typical(tmp_path)
    text = views.verilog(circuit("ks_sync2r_1"), path)
    assert text.splitlines()[0].startswith("//") and "kiln_sync.views" in text.splitlines()[0]
    for name in ("notifier", "delayed_CLK", "delayed_D", "delayed_RESET_B"):
        assert name in text.split("specify")[0]
    assert "always @(posedge delayed_CLK) begin" in text and "@(delayed_RESET_B);" in text
    found = _specify(text)

    cell = parse_liberty(path.read_text()).get_group("cell", "ks_sync2r_1")

    def table(pin, related, timing_type, name):
        (arc,) = [
            group
            for group in cell.get_group("pin", pin).get_groups("timing")
            if group["related_pin"] == related and group["timing_type"] == timing_type
        ]
        return arc.get_group(name).get_array("values")

    # specify value, its table and the entry at 0.174 ns and 0.039 pF or at 0.0186 ns
    delay, check = (1, 1), (0, 0)
    pairs = [
        (found["delay"][0], table("Q", "CLK", "rising_edge", "cell_rise"), delay),
        (found["delay"][1], table("Q", "CLK", "rising_edge", "cell_fall"), delay),
        (found["clear"][0], table("Q", "RESET_B", "clear", "cell_fall"), delay),
        (found["clear"][1], table("Q", "RESET_B", "clear", "cell_fall"), delay),
        (found["rise"][0], table("D", "CLK", "setup_rising", "rise_constraint"), check),
        (found["rise"][1], table("D", "CLK", "hold_rising", "rise_constraint"), check),
        (found["fall"][0], table("D", "CLK", "setup_rising", "fall_constraint"), check),
        (found["fall"][1], table("D", "CLK", "hold_rising", "fall_constraint"), check),
        (found["recrem"][0], table("RESET_B", "CLK", "recovery_rising", "rise_constraint"), check),
        (found["recrem"][1], table("RESET_B", "CLK", "removal_rising", "rise_constraint"), check),
        (found["high"][0], table("CLK", "CLK", "min_pulse_width", "rise_constraint"), (0, 0)),
        (found["low"][0], table("CLK", "CLK", "min_pulse_width", "fall_constraint"), (0, 0)),
        (found["reset"][0], table("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint"), (0, 0)),
    ]
    for value, values, entry in pairs:
        assert values.min() <= value <= values.max()
        assert value == values[entry]


def test_liberty_without_cell_gives_no_specify(tmp_path):
    path = typical(tmp_path, "ks_sync3r_1")
    circ = circuit("ks_sync2r_1")
    assert views.verilog(circ, path) == views.verilog(circ)
    assert "specify" not in views.verilog(circ, path)


def test_cli_takes_typical_liberty(tmp_path, run_cli):
    plain = run_cli("verilog", "ks_sync2r_1", "plain.v")
    assert plain.returncode == 0, plain.stderr
    assert "specify" not in (tmp_path / "plain.v").read_text()

    typical(tmp_path)
    timed = run_cli("verilog", "ks_sync2r_1", "timed.v")
    assert timed.returncode == 0, timed.stderr
    assert "  specify" in (tmp_path / "timed.v").read_text()


def test_specify_delays_reach_q(tmp_path):
    path = typical(tmp_path)
    model = views.write_verilog(circuit("ks_sync2r_1"), tmp_path / "ks_sync2r_1.v", path)
    found = _specify(model.read_text())
    simulation = tmp_path / "tb.vvp"
    # iverilog warns that it runs no timing checks, so stderr is not read here
    bench = CASES / "characterise" / "tb_ks_sync2r_1_delays.v"
    compiled = subprocess.run(
        ["iverilog", "-gspecify", "-o", str(simulation), str(bench), str(model)],
        capture_output=True, text=True, timeout=60,
    )
    assert compiled.returncode == 0, compiled.stderr

    result = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True, timeout=60)
    changes = [line.split() for line in result.stdout.splitlines() if line.startswith("q ")]
    # the model's timescale, the kit's, keeps each delay to 10 ps
    rise, fall, clear = (round(value, 2) for value in (*found["delay"], found["clear"][1]))
    assert [(words[1], float(words[3])) for words in changes] == [
        ("1", pytest.approx(35 + rise, abs=1e-3)),
        ("0", pytest.approx(65 + fall, abs=1e-3)),
        ("1", pytest.approx(95 + rise, abs=1e-3)),
        ("0", pytest.approx(110 + clear, abs=1e-3)),
    ]


RSTSYNC_TIMING = CASES / "ks_rstsync2_1_timing.lib"


def _rstsync_specify(text):
    numbers = r"(-?[\d.e+-]+)"
    found = {}
    for name, pattern in {
        "delay": rf"\(posedge CLK => \(Q : s1\)\) = \({numbers}, {numbers}\);",
        "clear": rf"\(negedge RESET_B => \(Q : 1'b0\)\) = \({numbers}, {numbers}\);",
        "recrem": rf"\$recrem \(posedge RESET_B, posedge CLK, {numbers}, {numbers}, , , , "
        rf"delayed_RESET_B, delayed_CLK\);",
        "high": rf"\$width \(posedge CLK, {numbers}, 0, notifier\);",
        "low": rf"\$width \(negedge CLK, {numbers}, 0, notifier\);",
        "reset": rf"\$width \(negedge RESET_B, {numbers}, 0, notifier\);",
    }.items():
        match = re.search(pattern, text)
        assert match, name
        found[name] = [float(value) for value in match.groups()]
    return found


def test_rstsync_specify_within_tables():
    text = views.verilog(circuit("ks_rstsync2_1"), RSTSYNC_TIMING)
    assert "ks_rstsync2_1_timing" in text.splitlines()[0]
    for name in ("notifier", "delayed_CLK", "delayed_RESET_B"):
        assert name in text.split("specify")[0]
    assert "delayed_D" not in text and "$setuphold" not in text
    assert "always @(posedge delayed_CLK) begin" in text and "@(delayed_RESET_B);" in text
    found = _rstsync_specify(text)
    assert len(re.findall(r"^    [($]", text.split("  specify")[1], re.M)) == len(found)

    cell = parse_liberty(RSTSYNC_TIMING.read_text()).get_group("cell", "ks_rstsync2_1")

    def table(pin, related, timing_type, name):
        (arc,) = [
            group
            for group in cell.get_group("pin", pin).get_groups("timing")
            if group["related_pin"] == related and group["timing_type"] == timing_type
        ]
        return arc.get_group(name).get_array("values")

    # Q only rises on a CLK edge, so both entries of its path are cell_rise at 0.174 ns and 0.039 pF
    delay, check = (1, 1), (0, 0)
    pairs = [
        (found["delay"][0], table("Q", "CLK", "rising_edge", "cell_rise"), delay),
        (found["delay"][1], table("Q", "CLK", "rising_edge", "cell_rise"), delay),
        (found["clear"][0], table("Q", "RESET_B", "clear", "cell_fall"), delay),
        (found["clear"][1], table("Q", "RESET_B", "clear", "cell_fall"), delay),
        (found["recrem"][0], table("RESET_B", "CLK", "recovery_rising", "rise_constraint"), check),
        (found["recrem"][1], table("RESET_B", "CLK", "removal_rising", "rise_constraint"), check),
        (found["high"][0], table("CLK", "CLK", "min_pulse_width", "rise_constraint"), (0, 0)),
        (found["low"][0], table("CLK", "CLK", "min_pulse_width", "fall_constraint"), (0, 0)),
        (found["reset"][0], table("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint"), (0, 0)),
    ]
    for value, values, entry in pairs:
        assert value == values[entry]
    assert len({value for value, _, _ in pairs}) == 7


@pytest.mark.parametrize(
    "cut, message",
    [
        (r"cell_rise \(TIMING_DELAY_5x5\) \{.*?\}\n", "rising_edge arc without a single cell_rise table"),
        (
            r"timing \(\) \{\s*related_pin : \"CLK\";\s*timing_type : removal_rising;.*?\}\s*\}\n",
            "0 removal_rising arcs of RESET_B from CLK",
        ),
        (
            r"fall_constraint \(mpw_CONSTRAINT_4\) \{\s*index_1 [^;]*;\s*values \( \\\s*\"0.203337.*?\}\n",
            "min_pulse_width arc without a single fall_constraint table",
        ),
    ],
    ids=["clk_to_q", "removal", "reset_width"],
)
def test_rstsync_specify_missing_table_refused(tmp_path, cut, message):
    text, count = re.subn(cut, "", RSTSYNC_TIMING.read_text(), count=1, flags=re.S)
    assert count == 1
    path = tmp_path / "cut.lib"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        views.verilog(circuit("ks_rstsync2_1"), path)


def test_rstsync_specify_accepted_by_icarus(tmp_path):
    model = views.write_verilog(circuit("ks_rstsync2_1"), tmp_path / "ks_rstsync2_1.v", RSTSYNC_TIMING)
    compiled = subprocess.run(
        ["iverilog", "-Wall", "-gspecify", "-o", str(tmp_path / "tb.vvp"), str(model)],
        capture_output=True, text=True, timeout=60,
    )
    assert compiled.returncode == 0, compiled.stderr
    for line in compiled.stderr.splitlines():
        assert "warning: Timing checks are not supported" in line, line


def test_rstsync_cli_takes_typical_liberty(tmp_path, run_cli):
    plain = run_cli("verilog", "ks_rstsync2_1", "plain.v")
    assert plain.returncode == 0, plain.stderr
    assert "specify" not in (tmp_path / "plain.v").read_text()

    typical_path = tmp_path / views.TYPICAL
    typical_path.parent.mkdir(parents=True)
    typical_path.write_text(RSTSYNC_TIMING.read_text())
    timed = run_cli("verilog", "ks_rstsync2_1", "timed.v")
    assert timed.returncode == 0, timed.stderr
    assert (tmp_path / "timed.v").read_text() == views.verilog(circuit("ks_rstsync2_1"), RSTSYNC_TIMING)


def test_rstsync_specify_delays_reach_q(tmp_path):
    model = views.write_verilog(circuit("ks_rstsync2_1"), tmp_path / "ks_rstsync2_1.v", RSTSYNC_TIMING)
    found = _rstsync_specify(model.read_text())
    simulation = tmp_path / "tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-gspecify", "-o", str(simulation), str(CASES / "tb_ks_rstsync2_1_delays.v"), str(model)],
        capture_output=True, text=True, timeout=60,
    )
    assert compiled.returncode == 0, compiled.stderr

    result = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True, timeout=60)
    changes = [line.split() for line in result.stdout.splitlines() if line.startswith("q ")]
    # Q rises on the second edge after each release, at 35 and 105 ns, and is cleared at 65 ns
    rise, clear = (round(value, 2) for value in (found["delay"][0], found["clear"][1]))
    assert [(words[1], float(words[3])) for words in changes] == [
        ("1", pytest.approx(35 + rise, abs=1e-3)),
        ("0", pytest.approx(65 + clear, abs=1e-3)),
        ("1", pytest.approx(105 + rise, abs=1e-3)),
    ]
