import subprocess

import pytest

from kiln_sync import family, functions, views

BUILT = ["ks_sync2r_1", "ks_sync3r_1", "ks_sync2r_2"]


@pytest.mark.parametrize("name", ["ks_sync2s_1", "ks_rstsync2_1", "ks_latchpair_1", "ks_pulsesync_1", "ks_rstfilt_1"])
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


TESTBENCH = """`timescale 1ns/10ps
module tb;
  reg clk = 1'b0, d = 1'b1, reset_b = 1'b0;
  wire q;
  integer edges;
  ks_sync3r_1 dut (.Q(q), .CLK(clk), .D(d), .RESET_B(reset_b));
  initial begin
    #5 reset_b = 1'b1;
    for (edges = 1; edges <= 4; edges = edges + 1) begin
      #5 clk = 1'b1;
      #1 $display("edge %0d q=%b", edges, q);
      #4 clk = 1'b0;
    end
    $finish;
  end
endmodule
"""


def test_three_stages_take_three_edges(tmp_path):
    model = views.write_verilog(functions.of(family.by_name("ks_sync3r_1")).circuit(), tmp_path / "model.v")
    bench = tmp_path / "tb.v"
    bench.write_text(TESTBENCH)
    compiled = subprocess.run(["iverilog", "-Wall", "-o", str(tmp_path / "tb.vvp"), str(bench), str(model)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0 and compiled.stderr == "", compiled.stderr
    result = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True, timeout=60)
    assert [line for line in result.stdout.splitlines() if line.startswith("edge")] == [
        "edge 1 q=0", "edge 2 q=0", "edge 3 q=1", "edge 4 q=1"]
