// ks_rstsync2_1: written by kiln_sync.views from the circuit description
`timescale 1ns/10ps
`celldefine

module ks_rstsync2_1 (Q, CLK, RESET_B);
  output Q;
  input CLK;
  input RESET_B;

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
  always @(posedge CLK) begin
    if (CLK === 1'b1 && clock_high !== 1'b1) begin
      s1 <= taken(1'b1, RESET_B);
      s2 <= taken(s1, RESET_B);
    end else begin
      s1 <= kept(s1, 1'b1, RESET_B);
      s2 <= kept(s2, s1, RESET_B);
    end
    if (CLK === 1'b1)
      clock_high = 1'b1;
  end

  always @(negedge CLK)
    if (CLK === 1'b0) begin
      clock_high = 1'b0;
    end else begin
      s1 <= kept(s1, 1'b1, RESET_B);
      s2 <= kept(s2, s1, RESET_B);
    end

  // while CLK is unknown, a stage may take any change of its input
  always @(s1)
    if (CLK !== 1'b0 && CLK !== 1'b1) begin
      s1 <= kept(s1, 1'b1, RESET_B);
      s2 <= kept(s2, s1, RESET_B);
    end

  // a low clear empties every stage; an unknown one leaves only a stage that holds 0.
  // The block also runs at time 0, because a clear held low from its declaration makes
  // no change event in SystemVerilog
  always begin
    if (RESET_B !== 1'b1) begin
      s1 <= RESET_B === 1'b0 || s1 === 1'b0 ? 1'b0 : 1'bx;
      s2 <= RESET_B === 1'b0 || s2 === 1'b0 ? 1'b0 : 1'bx;
    end
    @(RESET_B);
  end

  assign Q = s2;
endmodule
`endcelldefine
