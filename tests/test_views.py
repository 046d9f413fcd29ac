import re
import subprocess
from pathlib import Path

import pytest

from kiln_sync import circuits, family, views

CASES = Path(__file__).resolve().parent / "cases"


def circuit(name):
    return circuits.circuit(family.by_name(name))


def test_first_line_names_generator():
    first = views.verilog(circuit("ks_sync2r_1")).splitlines()[0]
    assert first.startswith("//") and "kiln_sync.views" in first


@pytest.mark.parametrize("name, stages", [("ks_sync2r_1", 2), ("ks_sync3r_1", 3)])
def test_one_reg_a_stage(name, stages):
    text = views.verilog(circuit(name))
    assert re.findall(r"reg (\w+);", text) == [f"s{k}" for k in range(1, stages + 1)]
    assert f"assign Q = s{stages};" in text


def test_port_order_follows_cdl():
    circ = circuit("ks_sync2r_1")
    subckt = re.search(r"^\.SUBCKT \w+ (.*)$", circuits.cdl(circ), re.M).group(1).split()
    module = re.search(r"^module \w+ \(([^)]*)\);", views.verilog(circ), re.M).group(1)
    assert [port.strip() for port in module.split(",")] == [p for p in subckt if p not in ("VDD", "VSS")]


def test_sync2r_simulates(tmp_path):
    model = views.write_verilog(circuit("ks_sync2r_1"), tmp_path / "ks_sync2r_1.v")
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
    with pytest.raises(ValueError, match="no Verilog model for function 'latchpair'"):
        views.verilog(circ)
