`timescale 1ns/10ps

// ks_rstsync2_1 beside two sg13g2_dfrbpq_1 whose first D is tied high, through unknowns
module tb_x_ks_rstsync2_1;
  reg clk = 1'b0;
  reg reset_b = 1'b0;
  wire q, q_kit, s1_kit, high;

  ks_rstsync2_1 ours (.Q(q), .CLK(clk), .RESET_B(reset_b));
  sg13g2_tiehi tie (.L_HI(high));
  sg13g2_dfrbpq_1 first (.Q(s1_kit), .CLK(clk), .D(high), .RESET_B(reset_b));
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

  // both stages of both cells at 0, released with CLK low
  task clear;
    begin
      #5 clk = 1'b0;
      reset_b = 1'b0;
      #5 reset_b = 1'b1;
    end
  endtask

  // both stages of both cells at 1, CLK low
  task fill;
    begin
      clear;
      tick;
      tick;
    end
  endtask

`ifdef NOTIFIER
  task notify;
    begin
      ours.notifier = !ours.notifier;
      first.notifier = !first.notifier;
      second.notifier = !second.notifier;
    end
  endtask

  // a violated recovery or removal drives the kit's notifiers only
  task notify_kit;
    begin
      first.notifier = !first.notifier;
      second.notifier = !second.notifier;
    end
  endtask
`endif

  initial begin
`ifdef NOTIFIER
    // a notifier starts unknown, and a change from there would be lost
    ours.notifier = 1'b0;
    first.notifier = 1'b0;
    second.notifier = 1'b0;
`endif

    // the first edges of the run, CLK having made no change since its declaration
    #5 reset_b = 1'b1;
    #5 clk = 1'b1;
    show("first_edge");
    #3 clk = 1'b0;
    #5 clk = 1'b1;
    show("first_two_edges");
    #3 clk = 1'b0;

    // release with CLK low: Q on exactly the second edge
    clear;
    show("release_low");
    tick;
    show("release_low_one_edge");
    tick;
    show("release_low_two_edges");

    // reset and release with CLK high
    fill;
    #5 clk = 1'b1;
    #5 reset_b = 1'b0;
    show("reset_clk_high");
    #5 reset_b = 1'b1;
    show("release_high");
    #5 clk = 1'b0;
    #5 clk = 1'b1;
    show("release_high_one_edge");
    #3 clk = 1'b0;
    tick;
    show("release_high_two_edges");

    // reset with CLK low, held through edges
    fill;
    reset_b = 1'b0;
    show("reset_clk_low");
    tick;
    tick;
    show("reset_through_edges");

    // unknown reset without a clock edge
    fill;
    reset_b = 1'bx;
    show("reset_x_holding_ones");
    fill;
    reset_b = 1'bz;
    show("reset_z_holding_ones");
    clear;
    reset_b = 1'bx;
    show("reset_x_holding_zeros");
    reset_b = 1'b1;
    tick;
    show("reset_x_then_one_edge");
    tick;
    show("reset_x_then_two_edges");

    // unknown reset through clock edges
    clear;
    reset_b = 1'bx;
    tick;
    show("reset_x_one_edge");
    tick;
    show("reset_x_two_edges");
    reset_b = 1'b0;
    show("reset_after_reset_x");
    clear;
    reset_b = 1'bz;
    tick;
    tick;
    show("reset_z_two_edges");
    clear;
    reset_b = 1'bx;
    tick;
    reset_b = 1'b1;
    tick;
    show("reset_x_edge_then_edge");
    tick;
    show("reset_x_edge_then_two_edges");

    // unknown clock
    clear;
    #5 clk = 1'bx;
    #5 clk = 1'b0;
    show("clk_x_from_low");
    tick;
    show("clk_x_then_edge");
    tick;
    show("clk_x_then_two_edges");
    clear;
    #5 clk = 1'bz;
    #5 clk = 1'b0;
    tick;
    show("clk_z_then_edge");
    fill;
    #5 clk = 1'bx;
    #5 clk = 1'b0;
    tick;
    show("clk_x_holding_ones");
    clear;
    #5 clk = 1'bx;
    reset_b = 1'b0;
    show("reset_while_clk_x");
    reset_b = 1'b1;
    #5 clk = 1'b0;
    tick;
    tick;
    show("release_while_clk_x");
    clear;
    #5 clk = 1'b1;
    #5 clk = 1'bx;
    #5 clk = 1'b1;
    show("clk_x_while_high");
    #5 clk = 1'b0;
    tick;
    show("clk_x_while_high_then_edge");

`ifdef NOTIFIER
    // Icarus runs no timing checks, so each notifier is changed as a violated check would:
    // CLK's width at an edge, and RESET_B's width as a short pulse ends
    fill;
    #5 clk = 1'b1;
    notify;
    show("notifier_at_edge");
    #3 clk = 1'b0;
    tick;
    show("notifier_then_one_edge");
    tick;
    show("notifier_then_two_edges");
    fill;
    #5 clk = 1'b1;
    notify;
    #3 clk = 1'b0;
    reset_b = 1'b0;
    show("reset_after_notifier");
    fill;
    reset_b = 1'b0;
    #5 clk = 1'b1;
    notify;
    show("notifier_in_reset");
    #3 clk = 1'b0;
    reset_b = 1'b1;
    tick;
    tick;
    show("notifier_in_reset_two_edges");
    fill;
    reset_b = 1'b0;
    #0.1 reset_b = 1'b1;
    #0 notify;
    show("notifier_at_release");
    tick;
    show("notifier_at_release_one_edge");
    tick;
    show("notifier_at_release_two_edges");

    // RESET_B released one step before and after a CLK edge
    #5 reset_b = 1'b0;
    #5 reset_b = 1'b1;
    #0.01 clk = 1'b1;
    notify_kit;
    show("recovery_violated");
    #3 clk = 1'b0;
    tick;
    show("recovery_violated_one_edge");
    tick;
    show("recovery_violated_two_edges");
    #5 reset_b = 1'b0;
    #5 clk = 1'b1;
    #0.01 reset_b = 1'b1;
    #0 notify_kit;
    show("removal_violated");
    #3 clk = 1'b0;
    tick;
    show("removal_violated_one_edge");
    tick;
    show("removal_violated_two_edges");
`endif

    $display("done");
    $finish;
  end
endmodule
