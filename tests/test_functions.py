import subprocess

import pytest

from kiln_sync import family, functions, views

BUILT = ["ks_sync2r_1", "ks_sync3r_1", "ks_sync2r_2", "ks_rstsync2_1", "ks_rstsync3_1"]


@pytest.mark.parametrize("name", ["ks_sync2s_1", "ks_latchpair_1", "ks_pulsesync_1", "ks_rstfilt_1"])
def test_not_built_refused(name):
    with pytest.raises(ValueError, match="is not built yet"):
        functions.of(family.by_name(name))


@pytest.mark.parametrize("name", BUILT)
def test_columns_name_every_device_once(name):
    function = functions.of(family.by_name(name))
    named = [device for pair in function.columns() for device in pair if device]
    assert sorted(named) == sorted(device.name for device in function.circuit().devices)


@pytest.mark.parametrize("name", BUILT)
def test_pins_of_class_and_circuit_agree(name):
    function = functions.of(family.by_name(name))
    circuit = function.circuit()
    assert (circuit.inputs, circuit.outputs) == (function.inputs, function.outputs)


def test_rstsync_first_master_keeps_its_pmos_only():
    devices = {device.name: device for device in functions.of(family.by_name("ks_rstsync2_1")).circuit().devices}
    assert "MN1TM" not in devices and "MNDI" not in devices and "MPDD" not in devices
    pmos = devices["MP1TM"]
    assert (pmos.kind, pmos.drain, pmos.gate, pmos.source) == ("p", "m1", "ck", "VDD")


TESTBENCH = """`timescale 1ns/10ps
module tb;
  reg clk = 1'b0, d = 1'b1, reset_b = 1'b0;
  wire q;
  integer edges;
  {name} dut (.Q(q), .CLK(clk), {data}.RESET_B(reset_b));
  initial begin
    for (edges = -1; edges <= 4; edges = edges + 1) begin
      if (edges == 1)
        #5 reset_b = 1'b1;
      #5 clk = 1'b1;
      #1 $display("edge %0d q=%b", edges, q);
      #4 clk = 1'b0;
    end
    $finish;
  end
endmodule
"""


# edges -1 and 0 come with RESET_B low, and the count starts after its release
@pytest.mark.parametrize("name, stages", [("ks_sync3r_1", 3), ("ks_rstsync2_1", 2), ("ks_rstsync3_1", 3)])
def test_stages_take_as_many_edges(tmp_path, name, stages):
    function = functions.of(family.by_name(name))
    model = views.write_verilog(function.circuit(), tmp_path / "model.v")
    bench = tmp_path / "tb.v"
    bench.write_text(TESTBENCH.format(name=name, data=".D(d), " if "D" in function.inputs else ""))
    compiled = subprocess.run(["iverilog", "-Wall", "-o", str(tmp_path / "tb.vvp"), str(bench), str(model)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0 and compiled.stderr == "", compiled.stderr
    result = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True, timeout=60)
    found = [line for line in result.stdout.splitlines() if line.startswith("edge")]
    assert found == [f"edge {edges} q={int(edges >= stages)}" for edges in range(-1, 5)]
