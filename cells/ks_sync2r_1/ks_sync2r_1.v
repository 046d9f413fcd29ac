// ks_sync2r_1: written by kiln_sync.views from the circuit description and kiln_sync_typ_1p20V_25C
`timescale 1ns / 1ps

module ks_sync2r_1 (Q, CLK, D, RESET_B);
  output Q;
  input CLK;
  input D;
  input RESET_B;

  reg notifier;
  wire delayed_CLK, delayed_D, delayed_RESET_B;
  reg s1;
  reg s2;

  always @(posedge delayed_CLK or negedge delayed_RESET_B)
    if (!delayed_RESET_B) begin
      s1 <= 1'b0;
      s2 <= 1'b0;
    end else begin
      s1 <= delayed_D;
      s2 <= s1;
    end

  assign Q = s2;

  specify
    (posedge CLK => (Q : D)) = (0.27142, 0.27741);
    (negedge RESET_B => (Q : 1'b0)) = (0.40074, 0.40074);
    $setuphold (posedge CLK, posedge D, 0.197859, -0.0752153, notifier,,, delayed_CLK, delayed_D);
    $setuphold (posedge CLK, negedge D, 0.136199, -0.10666, notifier,,, delayed_CLK, delayed_D);
    $recrem (posedge RESET_B, posedge CLK, -0.0395355, 0.0834465, notifier,,, delayed_RESET_B, delayed_CLK);
    $width (posedge CLK, 0.149347, 0, notifier);
    $width (negedge CLK, 0.29734, 0, notifier);
    $width (negedge RESET_B, 0.199723, 0, notifier);
  endspecify
endmodule
