`timescale 1ns / 1ps

module tb_ks_sync2r_1;
  reg clk = 1'b0;
  reg d = 1'b0;
  reg reset_b = 1'b0;
  wire q;

  reg [15:0] pattern = 16'b1011_0011_1000_1011;
  reg held;
  integer checks = 0;
  integer errors = 0;
  integer k;

  ks_sync2r_1 dut (.Q(q), .CLK(clk), .D(d), .RESET_B(reset_b));

  task check(input expected, input [8*32-1:0] what);
    begin
      checks = checks + 1;
      if (q !== expected) begin
        errors = errors + 1;
        $display("error at %0t: %0s, q is %b, expected %b", $time, what, q, expected);
      end
    end
  endtask

  task rise;
    begin
      #5 clk = 1'b1;
      #1;
    end
  endtask

  task fall;
    begin
      #4 clk = 1'b0;
    end
  endtask

  initial begin
    // reset holds both stages through clock edges
    d = 1'b1;
    #1 check(1'b0, "reset at start");
    rise; check(1'b0, "reset with clk");
    fall;
    rise; check(1'b0, "reset with clk");
    fall;

    // q follows d two rising edges later
    reset_b = 1'b1;
    d = pattern[0];
    rise; check(1'b0, "first edge after release");
    held = 1'b0;
    for (k = 1; k < 16; k = k + 1) begin
      fall;
      d = pattern[k];
      #2 check(held, "d between edges");
      rise; check(pattern[k - 1], "two edges later");
      held = pattern[k - 1];
    end

    // reset clears both stages at once, with clk high
    fall;
    d = 1'b1;
    rise;
    fall;
    rise; check(1'b1, "ones before reset");
    #1 reset_b = 1'b0;
    #0.1 check(1'b0, "reset with clk high");

    // and with clk low
    fall;
    reset_b = 1'b1;
    rise;
    fall;
    rise;
    fall; check(1'b1, "ones before reset");
    #1 reset_b = 1'b0;
    #0.1 check(1'b0, "reset with clk low");

    // first stage was cleared too
    #1 reset_b = 1'b1;
    rise; check(1'b0, "first edge after reset");
    fall;
    rise; check(1'b1, "second edge after reset");

    $display("tb_ks_sync2r_1: %0d checks, %0d errors", checks, errors);
    $finish;
  end
endmodule
