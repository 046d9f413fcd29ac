`timescale 1ns/10ps

// ks_sync2r_1 beside the two sg13g2_dfrbpq_1 that it replaces, through unknowns
module tb_x_ks_sync2r_1;
  reg clk = 1'b0;
  reg d = 1'b0;
  reg reset_b = 1'b0;
  wire q, q_kit, s1_kit;

  ks_sync2r_1 ours (.Q(q), .CLK(clk), .D(d), .RESET_B(reset_b));
  sg13g2_dfrbpq_1 first (.Q(s1_kit), .CLK(clk), .D(d), .RESET_B(reset_b));
  sg13g2_dfrbpq_1 second (.Q(q_kit), .CLK(clk), .D(s1_kit), .RESET_B(reset_b));

  task show(input [8*32-1:0] name);
    begin
      #2 $display("case %0s kit=%b ours=%b", name, q_kit, q);
    end
  endtask

  task tick;
    begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
    end
  endtask

  // both stages of both cells at one value, CLK low
  task load(input value);
    begin
      #5 clk = 1'b0;
      reset_b = 1'b0;
      #5 reset_b = 1'b1;
      d = value;
      tick;
      tick;
    end
  endtask

  initial begin
`ifdef NOTIFIER
    // a notifier starts unknown, and a change from there would be lost
    ours.notifier = 1'b0;
    first.notifier = 1'b0;
    second.notifier = 1'b0;
`endif

    // a reset held from its declaration, which makes no change event under SystemVerilog
    show("held_in_reset");

    // the first edges of the run, CLK having made no change since its declaration
    #5 reset_b = 1'b1;
    d = 1'b1;
    #5 clk = 1'b1;
    #3 clk = 1'b0;
    #5 clk = 1'b1;
    show("first_two_edges");
    #3 clk = 1'b0;

    // D reaches Q on exactly the second edge
    load(1'b0);
    d = 1'b1;
    #5 clk = 1'b1;
    show("one_edge");
    #3 clk = 1'b0;
    #5 clk = 1'b1;
    show("two_edges");
    #3 clk = 1'b0;

    // reset with CLK low and high
    load(1'b1);
    reset_b = 1'b0;
    show("reset_clk_low");
    load(1'b1);
    #5 clk = 1'b1;
    #5 reset_b = 1'b0;
    show("reset_clk_high");

    // unknown reset without a clock edge
    load(1'b1);
    reset_b = 1'bx;
    show("reset_x_holding_ones");
    load(1'b1);
    reset_b = 1'bz;
    show("reset_z_holding_ones");
    load(1'b0);
    d = 1'b1;
    reset_b = 1'bx;
    show("reset_x_holding_zeros");
    reset_b = 1'b1;
    tick;
    show("reset_x_then_one_edge");

    // unknown reset through clock edges
    load(1'b0);
    d = 1'b1;
    reset_b = 1'bx;
    tick;
    tick;
    show("reset_x_two_edges_d1");
    load(1'b0);
    reset_b = 1'bx;
    tick;
    tick;
    show("reset_x_two_edges_d0");

    // unknown clock
    load(1'b0);
    d = 1'b1;
    #5 clk = 1'bx;
    #5 clk = 1'b0;
    show("clk_x_from_low");
    tick;
    show("clk_x_then_edge");
    load(1'b0);
    d = 1'b1;
    #5 clk = 1'bz;
    #5 clk = 1'b0;
    tick;
    show("clk_z_then_edge");
    load(1'b1);
    #5 clk = 1'bx;
    #5 clk = 1'b0;
    tick;
    show("clk_x_same_data");
    load(1'b0);
    #5 clk = 1'b1;
    d = 1'b1;
    #5 clk = 1'bx;
    #5 clk = 1'b1;
    show("clk_x_while_high");

`ifdef NOTIFIER
    // Icarus runs no timing checks, so each notifier is changed at a CLK edge as a violated check would
    load(1'b1);
    #5 clk = 1'b1;
    ours.notifier = !ours.notifier;
    first.notifier = !first.notifier;
    second.notifier = !second.notifier;
    show("notifier_at_edge");
    #3 clk = 1'b0;
    reset_b = 1'b0;
    show("reset_after_notifier");
    ours.notifier = !ours.notifier;
    first.notifier = !first.notifier;
    second.notifier = !second.notifier;
    show("notifier_in_reset");
`endif

    $display("done");
    $finish;
  end
endmodule
