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
    (posedge CLK => (Q : D)) = (0.26196, 0.2723);
    (negedge RESET_B => (Q : 1'b0)) = (0.39593, 0.39593);
    $setuphold (posedge CLK, posedge D, 0.22919, -0.0958148, notifier,,, delayed_CLK, delayed_D);
    $setuphold (posedge CLK, negedge D, 0.138147, -0.104356, notifier,,, delayed_CLK, delayed_D);
    $recrem (posedge RESET_B, posedge CLK, -0.0122092, 0.067434, notifier,,, delayed_RESET_B, delayed_CLK);
    $width (posedge CLK, 0.150852, 0, notifier);
    $width (negedge CLK, 0.280952, 0, notifier);
    $width (negedge RESET_B, 0.203326, 0, notifier);
  endspecify
endmodule
