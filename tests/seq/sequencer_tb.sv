// Sequencer testbench
`timescale 1ns / 1ps

// Kit delay cell, as fast as the seqcells bench measured it at ss, -20 C,
// 1.08 V, so that the switch delay is checked against its slow-corner bound
module sg13g2_dlygate4sd3_1 (
  output wire X,
  input  wire A
);
  assign #0.448 X = A;
endmodule

module sequencer_tb;

  localparam real HalfPeriodNs  = 5000.0;
  localparam real MinSwitchNs   = 7.0;
  localparam real MinPrechargeNs = 10.0;
  localparam real SettleNs      = 40.0;

  logic       cmp;
  logic       pd;
  logic [5:0] trim_in;
  logic       pre_a, pre_b, dis_an, dis_bn, sel, pda;
  logic [5:0] trim;
  logic       clk, ready;

  int  passed = 0;
  int  failed = 0;
  bit  armed  = 0;

  real sel_edge_ns     = -1.0e9;
  real cmp_fall_ns     = -1.0e9;
  bit  passing         = 0;
  real clk_rise_ns     = -1.0;
  real min_switch_ns   = 1.0e9;
  int  order_errors    = 0;
  int  clk_runts       = 0;
  int  unknown_outputs = 0;
  bit  reset_unknown   = 0;
  int  trim_changes    = 0;

  sequencer dut (
    .CMP(cmp), .PD(pd), .TRIM_IN(trim_in),
    .PRE_A(pre_a), .PRE_B(pre_b), .DIS_AN(dis_an), .DIS_BN(dis_bn),
    .SEL(sel), .PDA(pda), .TRIM(trim), .CLK(clk), .READY(ready)
  );

  // Reduce with XOR, since $isunknown of some concatenations is wrong in Icarus 13
  function automatic bit outputs_unknown();
    return (^{pre_a, pre_b, dis_an, dis_bn, sel, pda, trim, clk, ready}) === 1'bx;
  endfunction

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
      $display("  ok    %s", what);
    end else begin
      failed++;
      $display("  FAIL  %s (t = %0.3f ns)", what, $realtime);
    end
  endtask

  task automatic check_power_down(input string when);
    check({pre_a, pre_b, dis_an, dis_bn, sel, pda} === 6'b111111,
          {when, ": PRE, DIS, SEL and PDA are 1"});
    check(trim === 6'b111111, {when, ": TRIM is all ones"});
    check({clk, ready} === 2'b00, {when, ": CLK and READY are 0"});
  endtask

  // Record SEL edges outside power-down
  always @(sel) if (!pd) sel_edge_ns = $realtime;

  // Check that every switch moves after SEL has settled on its new side
  task automatic switch_edge(input bit toward_b, input string name, input real least = MinSwitchNs);
    real held;
    if (pd || !armed) return;
    held = $realtime - sel_edge_ns;
    if (sel !== !toward_b || held < least) begin
      order_errors++;
      $display("  FAIL  %s moved %0.2f ns after SEL with SEL = %b", name, held, sel);
    end
    if (held < min_switch_ns) min_switch_ns = held;
  endtask

  always @(posedge pre_a)  switch_edge(1, "PRE_A rise", MinPrechargeNs);
  always @(negedge dis_bn) switch_edge(1, "DIS_BN fall");
  always @(posedge dis_an) switch_edge(1, "DIS_AN rise");
  always @(negedge pre_b)  switch_edge(1, "PRE_B fall");
  always @(negedge pre_a)  if ($realtime - sel_edge_ns < 1.0e8) switch_edge(0, "PRE_A fall");
  always @(posedge dis_bn) switch_edge(0, "DIS_BN rise");
  always @(negedge dis_an) if ($realtime - sel_edge_ns < 1.0e8) switch_edge(0, "DIS_AN fall");
  always @(posedge pre_b)  switch_edge(0, "PRE_B rise", MinPrechargeNs);

  // Watch CLK for a first edge before READY and for runt pulses
  always @(posedge clk) begin
    clk_rise_ns = $realtime;
    if (!ready) begin
      clk_runts++;
      $display("  FAIL  CLK rose while READY is low");
    end
  end

  always @(negedge clk)
    if (!pd && $realtime - clk_rise_ns < HalfPeriodNs / 2.0) begin
      clk_runts++;
      $display("  FAIL  CLK pulse of %0.2f ns", $realtime - clk_rise_ns);
    end

  // Count TRIM changes away from a falling CMP edge, once the first fall
  // after wake has ended the pass-through of TRIM_IN
  always @(negedge cmp) cmp_fall_ns = $realtime;
  always @(negedge pd) passing = 1;
  always @(negedge cmp) passing = 0;

  always @(trim) begin
    #0;
    if (armed && !pd && !passing && $realtime - cmp_fall_ns > 1.0) begin
      trim_changes++;
      $display("  FAIL  TRIM changed %0.2f ns after a falling CMP edge", $realtime - cmp_fall_ns);
    end
  end

  // Flag unknown outputs from the first power-down on
  always @(pre_a, pre_b, dis_an, dis_bn, sel, pda, trim, clk, ready)
    if (armed && outputs_unknown()) begin
      unknown_outputs++;
      $display("  FAIL  unknown output at %0.3f ns", $realtime);
    end

  task automatic cmp_edge(input logic level, input real after_ns);
    #(after_ns);
    cmp = level;
  endtask

  initial begin
    $display("sequencer_tb: power-down with unknown inputs");
    cmp     = 1'bx;
    trim_in = 6'bxxxxxx;
    pd      = 1'b1;
    #(SettleNs);
    armed = 1;
    reset_unknown = outputs_unknown();
    check(!reset_unknown, "no output is unknown in power-down");
    check_power_down("power-down");

    $display("sequencer_tb: wake-up");
    cmp     = 1'b0;
    trim_in = 6'd37;
    #(SettleNs);
    check_power_down("power-down, inputs known");
    pd = 1'b0;
    #0.001;
    check({pre_a, dis_an} === 2'b11, "PRE_A and DIS_AN hold until the comparator rises");
    check({pre_b, dis_bn, sel} === 3'b111, "PRE_B, DIS_BN and SEL stay 1");
    check(pda === 1'b0, "PDA follows PD");
    check(trim === 6'd37, "TRIM passes TRIM_IN through before the first fall");

    $display("sequencer_tb: first CMP rise at wake starts ramp A");
    cmp_edge(1'b1, 500.0);
    #(SettleNs);
    check({sel, pre_a, dis_an, pre_b, dis_bn} === 5'b10011, "first rise releases CA and steers MA onto it");
    check(ready === 1'b0, "first rise does not set READY");
    trim_in = 6'd38;
    #1.0;
    check(trim === 6'd38, "TRIM still follows TRIM_IN during the first ramp");

    $display("sequencer_tb: end of ramp A");
    cmp_edge(1'b0, HalfPeriodNs - 500.0 - SettleNs - 1.0);
    #0.001;
    check(sel === 1'b0, "SEL falls at once");
    check({pre_a, dis_an, pre_b, dis_bn} === 4'b0011, "switches hold just after SEL falls");
    #(MinSwitchNs - 0.5);
    check({pre_a, dis_an, pre_b, dis_bn} === 4'b0011, "switches hold 6.5 ns after SEL falls");
    #(SettleNs);
    check({pre_a, dis_an, pre_b, dis_bn} === 4'b1100, "CA precharged, MB on CB after the delay");
    check(trim === 6'd38, "TRIM takes the code at the falling CMP edge");
    trim_in = 6'd12;
    #1.0;
    check(trim === 6'd38, "TRIM ignores TRIM_IN during ramp B");
    check(ready === 1'b0 && clk === 1'b0, "READY and CLK low after half a period");

    $display("sequencer_tb: end of ramp B, first full period");
    cmp_edge(1'b1, HalfPeriodNs - MinSwitchNs - SettleNs);
    #0.001;
    check(sel === 1'b1, "SEL rises at once");
    check(ready === 1'b1, "READY rises at the end of the first full period");
    check(clk === 1'b1, "CLK rises with READY");
    check(trim === 6'd38, "TRIM holds at the rising CMP edge");
    #(SettleNs);
    check({pre_a, dis_an, pre_b, dis_bn} === 4'b0011, "CB precharged, MA on CA after the delay");

    $display("sequencer_tb: two more periods");
    repeat (2) begin
      cmp_edge(1'b0, HalfPeriodNs);
      #1.0;
      check(clk === 1'b0 && ready === 1'b1, "CLK low in ramp B, READY held");
      cmp_edge(1'b1, HalfPeriodNs - 1.0);
      #1.0;
      check(clk === 1'b1, "CLK high in ramp A");
    end
    check(trim === 6'd12, "TRIM took the new code at a falling edge");

    $display("sequencer_tb: power-down in ramp B");
    cmp_edge(1'b0, HalfPeriodNs);
    #(HalfPeriodNs / 2.0);
    pd = 1'b1;
    #0.001;
    check_power_down("power-down entered in ramp B");
    cmp_edge(1'b1, 100.0);
    #(SettleNs);
    check_power_down("power-down with CMP toggling");

    $display("sequencer_tb: second wake-up");
    cmp = 1'b0;
    #(SettleNs);
    pd = 1'b0;
    #0.001;
    check({pre_a, dis_an, pre_b, dis_bn, sel} === 5'b11111, "wake holds CA until the comparator rises");
    check(trim === 6'd12, "TRIM passes TRIM_IN through after the second wake");
    cmp_edge(1'b1, 300.0);
    #0.001;
    check({pre_a, dis_an, pre_b, dis_bn, sel} === 5'b00111, "first rise restarts ramp A");
    cmp_edge(1'b0, HalfPeriodNs - 300.0);
    #1.0;
    check(sel === 1'b0 && ready === 1'b0, "first counted fall after the second wake");
    cmp_edge(1'b1, HalfPeriodNs - 1.0);
    #1.0;
    check(ready === 1'b1 && clk === 1'b1, "READY and CLK after the second first period");
    #(SettleNs);

    $display("sequencer_tb: monitors");
    check(order_errors == 0, "no switch moved before SEL had settled, no precharge before the release");
    check(min_switch_ns >= MinSwitchNs && min_switch_ns < 100.0,
          $sformatf("shortest SEL to switch delay %0.2f ns", min_switch_ns));
    check(clk_runts == 0, "CLK had no pulse before READY and no runt");
    check(trim_changes == 0, "TRIM changed only at falling CMP edges");
    check(unknown_outputs == 0, "no output was unknown after PD was first asserted");

    $display("reset_unknowns = %0d", unknown_outputs + reset_unknown);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sequencer_tb failed");
    $finish;
  end

endmodule
