// ks_rstsync2_1: written by kiln_sync.views from the circuit description and kiln_sync_typ_1p20V_25C
`timescale 1ns/10ps
`celldefine

module ks_rstsync2_1 (Q, CLK, RESET_B);
  output Q;
  input CLK;
  input RESET_B;

  reg notifier;
  wire delayed_CLK, delayed_RESET_B;
  reg s1;
  reg s2;
  reg clock_high;

  // a stage after a rising edge, and after an edge that may not have come
  function taken (input data, clear);
    taken = clear === 1'b0 || data === 1'b0 ? 1'b0 : clear === 1'b1 && data === 1'b1 ? 1'b1 : 1'bx;
  endfunction

  function kept (input state, data, clear);
    kept = taken(data, clear) === state ? state : 1'bx;
  endfunction

  // CLK reaching 1 is an edge unless it was last known high; a step from 0 or 1 to x or z may be one.
  // posedge and negedge see the step from a declared initial value, which under SystemVerilog's
  // rules makes no change event, so the first edge is not taken for an unknown one
  always @(posedge delayed_CLK) begin
    if (delayed_CLK === 1'b1 && clock_high !== 1'b1) begin
      s1 <= taken(1'b1, delayed_RESET_B);
      s2 <= taken(s1, delayed_RESET_B);
    end else begin
      s1 <= kept(s1, 1'b1, delayed_RESET_B);
      s2 <= kept(s2, s1, delayed_RESET_B);
    end
    if (delayed_CLK === 1'b1)
      clock_high = 1'b1;
  end

  always @(negedge delayed_CLK)
    if (delayed_CLK === 1'b0) begin
      clock_high = 1'b0;
    end else begin
      s1 <= kept(s1, 1'b1, delayed_RESET_B);
      s2 <= kept(s2, s1, delayed_RESET_B);
    end

  // while CLK is unknown, a stage may take any change of its input
  always @(s1)
    if (delayed_CLK !== 1'b0 && delayed_CLK !== 1'b1) begin
      s1 <= kept(s1, 1'b1, delayed_RESET_B);
      s2 <= kept(s2, s1, delayed_RESET_B);
    end

  // a low clear empties every stage; an unknown one leaves only a stage that holds 0.
  // The block also runs at time 0, because a clear held low from its declaration makes
  // no change event in SystemVerilog
  always begin
    if (delayed_RESET_B !== 1'b1) begin
      s1 <= delayed_RESET_B === 1'b0 || s1 === 1'b0 ? 1'b0 : 1'bx;
      s2 <= delayed_RESET_B === 1'b0 || s2 === 1'b0 ? 1'b0 : 1'bx;
    end
    @(delayed_RESET_B);
  end

  // a violated pulse width may have left any stage either way, unless the clear holds it low
  always @(notifier) begin
    s1 <= delayed_RESET_B === 1'b0 ? 1'b0 : 1'bx;
    s2 <= delayed_RESET_B === 1'b0 ? 1'b0 : 1'bx;
  end

  assign Q = s2;

  specify
    // Q never falls on a CLK edge, so the path repeats cell_rise as the clear path repeats cell_fall
    (posedge CLK => (Q : s1)) = (0.26825, 0.26825);
    (negedge RESET_B => (Q : 1'b0)) = (0.27665, 0.27665);
    // the release of RESET_B is asynchronous by design, so a violated recovery or removal makes
    // no unknown: s1 takes 1 or keeps 0 as delayed_CLK finds the delayed clear
    $recrem (posedge RESET_B, posedge CLK, 0.00632115, 0.0799373, , , , delayed_RESET_B, delayed_CLK);
    $width (posedge CLK, 0.141278, 0, notifier);
    $width (negedge CLK, 0.273821, 0, notifier);
    $width (negedge RESET_B, 0.161889, 0, notifier);
  endspecify
endmodule
`endcelldefine
