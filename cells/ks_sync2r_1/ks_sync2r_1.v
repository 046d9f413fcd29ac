// ks_sync2r_1: written by kiln_sync.views from the circuit description
`timescale 1ns / 1ps

module ks_sync2r_1 (Q, CLK, D, RESET_B);
  output Q;
  input CLK;
  input D;
  input RESET_B;

  reg s1;
  reg s2;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) begin
      s1 <= 1'b0;
      s2 <= 1'b0;
    end else begin
      s1 <= D;
      s2 <= s1;
    end

  assign Q = s2;
endmodule
