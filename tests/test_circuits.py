import pytest

from kiln_sync import circuits, family, functions


def parse_cdl(text):
    ports, devices = None, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith("*") or fields[0] == ".ENDS":
            continue
        if fields[0] == ".SUBCKT":
            ports = fields[2:]
            continue
        name, drain, gate, source, bulk, model, *sizes = fields
        sizes = dict(size.split("=") for size in sizes)
        devices[name] = dict(drain=drain, gate=gate, source=source, bulk=bulk, model=model, **sizes)
    return ports, devices


@pytest.fixture
def sync2r():
    return parse_cdl(circuits.cdl(functions.of(family.by_name("ks_sync2r_1")).circuit()))


def test_sync2r_netlist(sync2r):
    ports, devices = sync2r
    nets = {device[pin] for device in devices.values() for pin in ("drain", "gate", "source")}
    assert ports == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert {"m1", "m1b", "s1"} <= nets
    assert len(devices) == 50
    assert {device["model"] for device in devices.values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert {device["l"] for device in devices.values()} == {"0.13u"}


def test_every_gate_driven(sync2r):
    ports, devices = sync2r
    drains = {device["drain"] for device in devices.values()}
    inputs = {"CLK", "D", "RESET_B"}
    undriven = {device["gate"] for device in devices.values()} - drains - inputs
    assert undriven == set()


# the last master's forward gate is sized for CLK to Q, so only the feedback
# is compared with the second stage, and the forward gate with the latch size
@pytest.mark.parametrize("device", ["MN1FA", "MN1FB", "MP1FA", "MP1FB"])
def test_first_master_feedback_wider(sync2r, device):
    kind, role = device[:2], device[3:]
    ports, devices = sync2r
    first = float(devices[f"{kind}1{role}"]["w"].rstrip("u"))
    second = float(devices[f"{kind}2{role}"]["w"].rstrip("u"))
    assert first > second


@pytest.mark.parametrize("device", ["MN1MA", "MN1MB", "MP1MA"])
def test_first_master_forward_wider_than_a_latch(sync2r, device):
    ports, devices = sync2r
    latch = circuits.SIZES["latch"][0 if device.startswith("MN") else 1]
    assert float(devices[device]["w"].rstrip("u")) > latch


def test_clear_pull_up_of_first_master_not_widened(sync2r):
    ports, devices = sync2r
    assert devices["MP1MB"]["w"] == devices["MP2MB"]["w"]


def test_cli_unknown_cell_writes_nothing(run_cli, tmp_path):
    result = run_cli("cdl", "nokit_cell", "OUT")
    assert result.returncode == 2
    assert "cell name 'nokit_cell' is not one of the family's names" in result.stderr
    assert "Traceback" not in result.stderr
    assert list(tmp_path.iterdir()) == []
