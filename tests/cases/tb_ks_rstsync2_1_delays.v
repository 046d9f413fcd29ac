`timescale 1ns / 1ps

module tb_ks_rstsync2_1_delays;
  reg clk = 1'b0;
  reg reset_b = 1'b0;
  wire q;

  ks_rstsync2_1 dut (.Q(q), .CLK(clk), .RESET_B(reset_b));

  // the clear at time zero is left out
  always @(q)
    if ($realtime > 5.0)
      $display("q %b at %0.3f", q, $realtime);

  task pulse;
    begin
      #10 clk = 1'b1;
      #5 clk = 1'b0;
    end
  endtask

  initial begin
    #10 reset_b = 1'b1;
    pulse;
    pulse;
    pulse;
    #10 reset_b = 1'b0;
    pulse;
    reset_b = 1'b1;
    pulse;
    pulse;
    #10 $finish;
  end
endmodule
