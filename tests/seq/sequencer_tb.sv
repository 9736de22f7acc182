// Sequencer testbench
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real HalfPeriodNs = 5000.0;
  localparam real SettleNs     = 100.0;
  localparam real SenseNs      = 1.0;
  localparam real StepNs       = 0.001;
  localparam real ChatterNs    = 0.3;

  logic       CMP;
  logic       PD;
  logic [5:0] TRIM_IN;
  logic       SEL_S, DIS_AS;
  logic       PRE_A, PRE_B, DIS_AN, DIS_BN, SEL, PDA;
  logic [5:0] TRIM;
  logic       CLK, READY;

  // Switch gate levels after the level shifters
  logic       sel_h, pre_ah, pre_bh, dis_anh, dis_bnh;

  real   shift_sel, shift_pre_a, shift_pre_b, shift_dis_an, shift_dis_bn;
  real   sel_sensed_ns, dis_as_sensed_ns;
  real   ca_gap_bound_ns, cb_gap_bound_ns, mb_overlap_bound_ns;
  string skew;

  int  passed          = 0;
  int  failed          = 0;
  bit  armed           = 0;
  int  unknown_outputs = 0;

  // Edge times
  real crossing_ns    = -1.0e9;
  real cmp_edge_ns    = -1.0e9;
  real sel_edge_ns    = -1.0e9;
  real sel_s_fall_ns  = -1.0e9;
  real clk_rise_ns    = -1.0e9;
  real trim_edge_ns   = -1.0e9;
  real pre_a_fall_ns  = -1.0e9;
  real pre_a_rise_ns  = -1.0e9;
  real pre_b_fall_ns  = -1.0e9;
  real pre_b_rise_ns  = -1.0e9;
  real dis_an_rise_ns = -1.0e9;
  real dis_bn_fall_ns = -1.0e9;
  real dis_an_fall_ns = -1.0e9;
  real dis_bn_rise_ns = -1.0e9;
  bit  trim_window    = 0;

  // Faults and figures of the current run
  int  sel_errors, order_errors, pair_errors, analog_errors;
  int  gap_errors, clk_errors, trim_errors;
  real min_switch_ns, ca_gap_max_ns, cb_gap_max_ns, mb_overlap_max_ns;

  // Release and steering edges waiting for their partner on the analog side
  real ca_release_ns, ca_steer_ns, cb_release_ns, cb_steer_ns, mb_overlap_from_ns;

  // Switch moves since the last CMP edge
  int  moves_pre_a, moves_pre_b, moves_dis_an, moves_dis_bn;

  sequencer dut (.*);

  // Model the shifters and sense inverters as transport delays
  always @(SEL)    sel_h   <= #(shift_sel)    SEL;
  always @(PRE_A)  pre_ah  <= #(shift_pre_a)  PRE_A;
  always @(PRE_B)  pre_bh  <= #(shift_pre_b)  PRE_B;
  always @(DIS_AN) dis_anh <= #(shift_dis_an) DIS_AN;
  always @(DIS_BN) dis_bnh <= #(shift_dis_bn) DIS_BN;

  always @(sel_h)   SEL_S  <= #(SenseNs) sel_h;
  always @(dis_anh) DIS_AS <= #(SenseNs) ~dis_anh;

  // Reduce with XOR, since $isunknown of some concatenations is wrong in Icarus 13
  function automatic bit outputs_unknown();
    return (^{PRE_A, PRE_B, DIS_AN, DIS_BN, SEL, PDA, TRIM, CLK, READY}) === 1'bx;
  endfunction

  function automatic bit running();
    return armed && PD === 1'b0;
  endfunction

  function automatic string digital();
    return $sformatf("SEL %b PRE_A %b PRE_B %b DIS_AN %b DIS_BN %b, SEL_S %b DIS_AS %b",
                     SEL, PRE_A, PRE_B, DIS_AN, DIS_BN, SEL_S, DIS_AS);
  endfunction

  function automatic string shifted();
    return $sformatf("shifted SEL %b PRE_A %b PRE_B %b DIS_AN %b DIS_BN %b",
                     sel_h, pre_ah, pre_bh, dis_anh, dis_bnh);
  endfunction

  function automatic real larger(input real a, input real b);
    return (a > b) ? a : b;
  endfunction

  function automatic real magnitude(input real a);
    return (a < 0.0) ? -a : a;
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

  task automatic monitor_fault(inout int count, input string what);
    count++;
    $display("  FAIL  %s (t = %0.3f ns)", what, $realtime);
  endtask

  task automatic sample_unknowns(input string when);
    if (outputs_unknown()) begin
      unknown_outputs++;
      $display("  FAIL  unknown output, %s (t = %0.3f ns)", when, $realtime);
    end
  endtask

  // Track CMP edges and the switch moves that follow each
  always @(CMP) begin
    cmp_edge_ns  = $realtime;
    moves_pre_a  = 0;
    moves_pre_b  = 0;
    moves_dis_an = 0;
    moves_dis_bn = 0;
  end

  // Check that SEL moves only at a CMP edge counted on the settled multiplexer
  always @(SEL)
    if (running()) begin
      sel_edge_ns = $realtime;
      if ($realtime != cmp_edge_ns || SEL !== CMP || SEL_S !== ~CMP)
        monitor_fault(sel_errors, {"SEL moved away from a counted CMP edge, ", digital()});
    end

  task automatic switch_moved(inout int moves);
    if (!running()) return;
    moves++;
    if ($realtime - sel_edge_ns < min_switch_ns) min_switch_ns = $realtime - sel_edge_ns;
  endtask

  always @(PRE_A)  switch_moved(moves_pre_a);
  always @(PRE_B)  switch_moved(moves_pre_b);
  always @(DIS_AN) switch_moved(moves_dis_an);
  always @(DIS_BN) switch_moved(moves_dis_bn);

  // Check each switch edge against the sensed step before it
  always @(posedge DIS_AN)
    if (running()) begin
      dis_an_rise_ns = $realtime;
      if (SEL_S !== 1'b0) monitor_fault(order_errors, {"DIS_AN rose before SEL_S fell, ", digital()});
    end

  always @(negedge DIS_BN)
    if (running()) begin
      dis_bn_fall_ns = $realtime;
      if (SEL_S !== 1'b0) monitor_fault(order_errors, {"DIS_BN fell before SEL_S fell, ", digital()});
    end

  always @(negedge PRE_B)
    if (running()) begin
      pre_b_fall_ns = $realtime;
      if (SEL_S !== 1'b0) monitor_fault(order_errors, {"PRE_B fell before SEL_S fell, ", digital()});
      if (pre_a_fall_ns == $realtime) monitor_fault(pair_errors, "PRE_A and PRE_B fell in one step");
    end

  always @(posedge PRE_A)
    if (running()) begin
      pre_a_rise_ns = $realtime;
      if ({SEL_S, DIS_AS} !== 2'b00)
        monitor_fault(order_errors, {"PRE_A rose before SEL_S and DIS_AS fell, ", digital()});
      if (pre_b_rise_ns == $realtime) monitor_fault(pair_errors, "PRE_A and PRE_B rose in one step");
      if (PRE_B !== 1'b0) monitor_fault(pair_errors, "PRE_A rose while PRE_B was high");
    end

  always @(negedge DIS_AN)
    if (running()) begin
      dis_an_fall_ns = $realtime;
      if (SEL_S !== 1'b1) monitor_fault(order_errors, {"DIS_AN fell before SEL_S rose, ", digital()});
    end

  always @(posedge DIS_BN)
    if (running()) begin
      dis_bn_rise_ns = $realtime;
      if (SEL_S !== 1'b1) monitor_fault(order_errors, {"DIS_BN rose before SEL_S rose, ", digital()});
    end

  always @(negedge PRE_A)
    if (running()) begin
      pre_a_fall_ns = $realtime;
      if (SEL_S !== 1'b1) monitor_fault(order_errors, {"PRE_A fell before SEL_S rose, ", digital()});
      if (pre_b_fall_ns == $realtime) monitor_fault(pair_errors, "PRE_A and PRE_B fell in one step");
    end

  always @(posedge PRE_B)
    if (running()) begin
      pre_b_rise_ns = $realtime;
      if ({SEL_S, DIS_AS} !== 2'b11)
        monitor_fault(order_errors, {"PRE_B rose before SEL_S and DIS_AS rose, ", digital()});
      if (pre_a_rise_ns == $realtime) monitor_fault(pair_errors, "PRE_A and PRE_B rose in one step");
      if (PRE_A !== 1'b0) monitor_fault(pair_errors, "PRE_B rose while PRE_A was high");
    end

  // Check the order at the switch gates
  always @(negedge pre_ah)
    if (running() && sel_h !== 1'b1)
      monitor_fault(analog_errors, {"CA released before the multiplexer reached it, ", shifted()});

  always @(negedge pre_bh)
    if (running() && sel_h !== 1'b0)
      monitor_fault(analog_errors, {"CB released before the multiplexer reached it, ", shifted()});

  always @(posedge pre_ah)
    if (running() && {sel_h, dis_anh} !== 2'b01)
      monitor_fault(analog_errors, {"CA precharged before the multiplexer and MA left it, ", shifted()});

  always @(posedge pre_bh)
    if (running() && sel_h !== 1'b1)
      monitor_fault(analog_errors, {"CB precharged before the multiplexer left it, ", shifted()});

  // Pair the release of each capacitor with the steering of its mirror onto
  // it. Both come from one logic step, so their order at the gates follows
  // the shifter skew and only the gap is bounded.
  task automatic pair_edge(inout real own_ns, inout real partner_ns, inout real gap_max_ns,
                           input real bound_ns, input string what);
    real gap_ns;
    if (!running()) return;
    if (partner_ns < 0.0) begin
      own_ns = $realtime;
      return;
    end
    gap_ns     = $realtime - partner_ns;
    partner_ns = -1.0;
    gap_max_ns = larger(gap_max_ns, gap_ns);
    if (gap_ns > bound_ns + StepNs)
      monitor_fault(gap_errors, $sformatf("%s release and steering %0.3f ns apart, shifter skew %0.3f ns",
                                          what, gap_ns, bound_ns));
  endtask

  always @(negedge pre_ah)  pair_edge(ca_release_ns, ca_steer_ns, ca_gap_max_ns, ca_gap_bound_ns, "CA");
  always @(negedge dis_anh) pair_edge(ca_steer_ns, ca_release_ns, ca_gap_max_ns, ca_gap_bound_ns, "CA");
  always @(negedge pre_bh)  pair_edge(cb_release_ns, cb_steer_ns, cb_gap_max_ns, cb_gap_bound_ns, "CB");
  always @(negedge dis_bnh) pair_edge(cb_steer_ns, cb_release_ns, cb_gap_max_ns, cb_gap_bound_ns, "CB");

  // MB leaving CB is not sensed, so CB's precharge may close while MB is
  // still on CB, by at most the lag of the DIS_BN shifter behind the DIS_AN
  // shifter, sense and PRE_B shifter. MB then draws its 500 nA from VR1 for
  // about a nanosecond, 0.5 fC against the 2.5 pC of a ramp.
  always @(posedge pre_bh)
    if (running() && dis_bnh !== 1'b1) mb_overlap_from_ns = $realtime;

  always @(posedge dis_bnh)
    if (running() && mb_overlap_from_ns >= 0.0) begin
      mb_overlap_max_ns = larger(mb_overlap_max_ns, $realtime - mb_overlap_from_ns);
      if ($realtime - mb_overlap_from_ns > mb_overlap_bound_ns + StepNs)
        monitor_fault(gap_errors, $sformatf("CB precharged with MB on it for %0.3f ns, bound %0.3f ns",
                                            $realtime - mb_overlap_from_ns, mb_overlap_bound_ns));
      mb_overlap_from_ns = -1.0;
    end

  // Watch CLK for an edge before READY, a runt, and a level other than ramp A and READY
  always @(posedge CLK)
    if (running()) begin
      clk_rise_ns = $realtime;
      if (READY !== 1'b1) monitor_fault(clk_errors, "CLK rose while READY is low");
    end

  always @(negedge CLK)
    if (running() && $realtime - clk_rise_ns < HalfPeriodNs / 2.0)
      monitor_fault(clk_errors, $sformatf("CLK pulse of %0.3f ns", $realtime - clk_rise_ns));

  always @(CLK, SEL, READY) begin
    #(StepNs);
    if (running() && CLK !== (SEL & READY))
      monitor_fault(clk_errors, $sformatf("CLK %b with SEL %b and READY %b", CLK, SEL, READY));
  end

  // Allow TRIM to move in power-down and from SEL_S falling to DIS_AS falling
  always @(negedge SEL_S)
    if (running()) begin
      sel_s_fall_ns = $realtime;
      trim_window   = 1;
    end

  always @(negedge DIS_AS) trim_window = 0;
  always @(posedge PD)     trim_window = 0;

  always @(TRIM)
    if (armed) begin
      trim_edge_ns = $realtime;
      if (PD !== 1'b1 && !trim_window)
        monitor_fault(trim_errors, $sformatf("TRIM moved to %0d outside power-down and the trim window", TRIM));
    end

  // Count unknown outputs once each step has settled
  always @(PRE_A, PRE_B, DIS_AN, DIS_BN, SEL, PDA, TRIM, CLK, READY) begin
    #(StepNs);
    if (armed) sample_unknowns("output change");
  end

  task automatic set_skew(input string name, input real d_sel, input real d_pre_a,
                          input real d_pre_b, input real d_dis_an, input real d_dis_bn);
    skew         = name;
    shift_sel    = d_sel;
    shift_pre_a  = d_pre_a;
    shift_pre_b  = d_pre_b;
    shift_dis_an = d_dis_an;
    shift_dis_bn = d_dis_bn;

    sel_sensed_ns       = d_sel + SenseNs;
    dis_as_sensed_ns    = d_dis_an + SenseNs;
    ca_gap_bound_ns     = magnitude(d_pre_a - d_dis_an);
    cb_gap_bound_ns     = magnitude(d_pre_b - d_dis_bn);
    mb_overlap_bound_ns = larger(0.0, d_dis_bn - (d_dis_an + SenseNs + d_pre_b));

    sel_errors    = 0;
    order_errors  = 0;
    pair_errors   = 0;
    analog_errors = 0;
    gap_errors    = 0;
    clk_errors    = 0;
    trim_errors   = 0;
    min_switch_ns      = 1.0e9;
    ca_gap_max_ns      = 0.0;
    cb_gap_max_ns      = 0.0;
    mb_overlap_max_ns  = 0.0;
    ca_release_ns      = -1.0;
    ca_steer_ns        = -1.0;
    cb_release_ns      = -1.0;
    cb_steer_ns        = -1.0;
    mb_overlap_from_ns = -1.0;

    $display("sequencer_tb: %s: shifters SEL %0.1f, PRE_A %0.1f, PRE_B %0.1f, DIS_AN %0.1f, DIS_BN %0.1f ns, sense %0.1f ns",
             skew, d_sel, d_pre_a, d_pre_b, d_dis_an, d_dis_bn, SenseNs);
    $display("sequencer_tb: %s: bounds CA gap %0.1f ns, CB gap %0.1f ns, MB on precharged CB %0.1f ns",
             skew, ca_gap_bound_ns, cb_gap_bound_ns, mb_overlap_bound_ns);
  endtask

  task automatic check_power_down(input string when, input logic [5:0] code);
    check({PRE_A, PRE_B, DIS_AN, DIS_BN, SEL, PDA} === 6'b111111,
          {when, ": PRE_A, PRE_B, DIS_AN, DIS_BN, SEL and PDA are 1"});
    check({CLK, READY} === 2'b00, {when, ": CLK and READY are 0"});
    check(TRIM === code, $sformatf("%s: TRIM follows TRIM_IN (%0d)", when, code));
  endtask

  task automatic check_state(input logic [4:0] state, input string what);
    check({SEL, PRE_A, DIS_AN, PRE_B, DIS_BN} === state,
          $sformatf("%s (SEL PRE_A DIS_AN PRE_B DIS_BN %b)", what, {SEL, PRE_A, DIS_AN, PRE_B, DIS_BN}));
  endtask

  task automatic check_moves(input int each_a, input int each_b, input string when);
    check(moves_pre_a == each_a && moves_dis_an == each_a,
          $sformatf("%s: PRE_A moved %0d and DIS_AN %0d times", when, moves_pre_a, moves_dis_an));
    check(moves_pre_b == each_b && moves_dis_bn == each_b,
          $sformatf("%s: PRE_B moved %0d and DIS_BN %0d times", when, moves_pre_b, moves_dis_bn));
  endtask

  // Switch states as SEL, PRE_A, DIS_AN, PRE_B, DIS_BN
  localparam logic [4:0] RampA      = 5'b1_00_11;
  localparam logic [4:0] RampB      = 5'b0_11_00;
  localparam logic [4:0] Held       = 5'b1_11_11;
  localparam logic [4:0] AtSelFall  = 5'b0_00_11;
  localparam logic [4:0] AtSelSFall = 5'b0_01_00;
  localparam logic [4:0] AtSelRise  = 5'b1_11_00;
  localparam logic [4:0] AtSelSRise = 5'b1_00_01;

  task automatic cmp_in_power_down(input logic level);
    CMP = level;
    #(SettleNs / 4.0);
    sample_unknowns("CMP moving in power-down");
  endtask

  // Wait for the crossing half a period after the last one
  task automatic wait_crossing(input real early_ns);
    #(crossing_ns + HalfPeriodNs - early_ns - $realtime);
  endtask

  // End ramp A with a CMP fall, or with a fall, rise and fall inside 1 ns
  task automatic end_ramp_a(input bit chatter, input bit ready, input logic [5:0] code,
                            input logic [5:0] code_in_window);
    logic [5:0] code_before;

    // Offer a new code late in ramp A
    wait_crossing(1.0);
    code_before = TRIM;
    TRIM_IN     = code;
    #1.0;
    check(TRIM === code_before, "TRIM holds in ramp A while TRIM_IN moves");

    // Cross, with chatter if asked
    CMP         = 1'b0;
    crossing_ns = $realtime;
    #(StepNs);
    check_state(AtSelFall, "SEL falls with CMP, switches hold");
    if (chatter) begin
      #(ChatterNs - StepNs);
      CMP = 1'b1;
      #(StepNs);
      check(SEL === 1'b0 && READY === ready, "glitch rise before SEL_S moved is not counted");
      #(ChatterNs - StepNs);
      CMP = 1'b0;
      #(StepNs);
      check_state(AtSelFall, "second fall of the chatter leaves SEL low");
      #(sel_sensed_ns - 2.0 * ChatterNs - 0.01 - StepNs);
    end else begin
      #(sel_sensed_ns - 0.01 - StepNs);
    end
    check_state(AtSelFall, "switches hold until SEL_S falls");
    check(TRIM === code_before, "trim latch closed until SEL_S falls");

    // Wait for SEL_S, then move TRIM_IN inside the window
    #(0.01 + StepNs);
    check_state(AtSelSFall, "SEL_S fell: MA to DUMP, MB onto CB, CB released, CA not yet precharged");
    check(dis_an_rise_ns == dis_bn_fall_ns && dis_bn_fall_ns == pre_b_fall_ns,
          "DIS_AN, DIS_BN and PRE_B moved in one step");
    check(TRIM === code && trim_edge_ns == sel_s_fall_ns, "trim latch opened as SEL_S fell");
    TRIM_IN = code_in_window;
    #(StepNs);
    check(TRIM === code_in_window, "TRIM follows TRIM_IN inside the window");

    // Wait for DIS_AS
    #(dis_as_sensed_ns - 0.01 - 2.0 * StepNs);
    check(PRE_A === 1'b0, "CA not precharged until DIS_AS falls");

    #(0.01 + StepNs);
    check_state(RampB, "DIS_AS fell: CA precharged");
    TRIM_IN = ~code_in_window;
    #(StepNs);
    check(TRIM === code_in_window, "trim latch closed as DIS_AS fell");

    #(SettleNs);
    check_state(RampB, "ramp B state");
    check_moves(1, 1, "end of ramp A");
    check(READY === ready && CLK === 1'b0, $sformatf("READY %b and CLK 0 in ramp B", ready));
  endtask

  // End ramp B with a CMP rise, or with a rise, fall and rise inside 1 ns
  task automatic end_ramp_b(input bit chatter, input string when);
    logic [5:0] code;

    // Cross, with chatter if asked
    wait_crossing(0.0);
    code        = TRIM;
    CMP         = 1'b1;
    crossing_ns = $realtime;
    #(StepNs);
    check_state(AtSelRise, "SEL rises with CMP, switches hold");
    check(READY === 1'b1 && CLK === 1'b1, {"READY and CLK high at ", when});
    if (chatter) begin
      #(ChatterNs - StepNs);
      CMP = 1'b0;
      #(StepNs);
      check(SEL === 1'b1 && CLK === 1'b1, "glitch fall before SEL_S moved is not counted");
      #(ChatterNs - StepNs);
      CMP = 1'b1;
      #(StepNs);
      check_state(AtSelRise, "second rise of the chatter leaves SEL high");
      #(sel_sensed_ns - 2.0 * ChatterNs - 0.01 - StepNs);
    end else begin
      #(sel_sensed_ns - 0.01 - StepNs);
    end
    check_state(AtSelRise, "switches hold until SEL_S rises");

    // Wait for SEL_S, then DIS_AS
    #(0.01 + StepNs);
    check_state(AtSelSRise, "SEL_S rose: CA released, MA onto CA, MB to DUMP, CB not yet precharged");
    check(dis_an_fall_ns == dis_bn_rise_ns && dis_bn_rise_ns == pre_a_fall_ns,
          "DIS_AN, DIS_BN and PRE_A moved in one step");

    #(dis_as_sensed_ns - 0.01 - StepNs);
    check(PRE_B === 1'b0, "CB not precharged until DIS_AS rises");

    #(0.01 + StepNs);
    check_state(RampA, "DIS_AS rose: CB precharged");

    #(SettleNs);
    check_state(RampA, "ramp A state");
    check_moves(1, 1, "end of ramp B");
    check(TRIM === code, "TRIM holds at the end of ramp B");
  endtask

  // Wake from power-down and start the first ramp A
  task automatic wake(input logic [5:0] code_at_release);

    // Settle in power-down
    TRIM_IN = code_at_release;
    #(SettleNs);
    check_power_down("power-down before wake", code_at_release);
    check({SEL_S, DIS_AS} === 2'b10, "sensed levels settled in power-down");

    // Release PD and move TRIM_IN behind it
    PD = 1'b0;
    #(StepNs);
    check_state(Held, "PD fell, every switch holds");
    check(PDA === 1'b0 && {CLK, READY} === 2'b00, "PDA follows PD, CLK and READY stay 0");
    TRIM_IN = ~code_at_release;
    #(StepNs);
    check(TRIM === code_at_release, "trim latch closed as PD fell");
    #(500.0);
    check_state(Held, "CA precharged and MA on DUMP until the first CMP rise");

    $display("sequencer_tb: %s: first CMP rise starts ramp A", skew);
    CMP         = 1'b1;
    crossing_ns = $realtime;
    #(StepNs);
    check_state(RampA, "first rise releases CA and steers MA onto it");
    check(pre_a_fall_ns == dis_an_fall_ns, "PRE_A and DIS_AN fell in one step");
    check(READY === 1'b0 && CLK === 1'b0, "first rise is not counted");

    // Run the first ramp A to just before its crossing
    wait_crossing(2.0);
    check_state(RampA, "CB stays precharged with MB on DUMP through the first ramp A");
    check_moves(1, 0, "first ramp A");
    check(TRIM === code_at_release, "first ramp runs on the code present at PD release");
  endtask

  task automatic run_sequence();
    $display("sequencer_tb: %s: wake-up", skew);
    CMP = 1'b0;
    wake(6'd37);

    $display("sequencer_tb: %s: end of the first ramp A", skew);
    end_ramp_a(0, 0, 6'd38, 6'd39);

    $display("sequencer_tb: %s: end of the first ramp B", skew);
    end_ramp_b(0, "the first counted rise");

    $display("sequencer_tb: %s: two more periods", skew);
    repeat (2) begin
      end_ramp_a(0, 1, 6'd12, 6'd13);
      end_ramp_b(0, "a later rise");
    end

    $display("sequencer_tb: %s: power-down in ramp B", skew);
    end_ramp_a(0, 1, 6'd20, 6'd21);
    #(HalfPeriodNs / 2.0);
    PD = 1'b1;
    #(StepNs);
    check_power_down("power-down entered in ramp B", TRIM_IN);
    TRIM_IN = 6'd5;
    CMP     = 1'b1;
    #(SettleNs);
    check_power_down("power-down with CMP and TRIM_IN moving", 6'd5);
    CMP = 1'b0;

    $display("sequencer_tb: %s: second wake-up, chatter at both crossings", skew);
    wake(6'd44);
    end_ramp_a(1, 0, 6'd45, 6'd46);
    end_ramp_b(1, "the first counted rise after chatter");
    end_ramp_a(1, 1, 6'd50, 6'd51);
    end_ramp_b(0, "a later rise");

    $display("sequencer_tb: %s: power-down in ramp A", skew);
    #(HalfPeriodNs / 2.0);
    PD = 1'b1;
    #(StepNs);
    check_power_down("power-down entered in ramp A", TRIM_IN);
    #(SettleNs);

    $display("sequencer_tb: %s: monitors", skew);
    check(sel_errors == 0, "SEL moved only at CMP edges counted on the settled multiplexer");
    check(order_errors == 0, "every switch edge followed the sensed step before it");
    check(pair_errors == 0, "PRE_A and PRE_B never moved the same way in one step, nor rose while the other was high");
    check(analog_errors == 0, "at the gates, no capacitor released before the multiplexer reached it or precharged before it left");
    check(gap_errors == 0, $sformatf("release to steering gaps CA %0.1f and CB %0.1f ns within the shifter skew",
                                     ca_gap_max_ns, cb_gap_max_ns));
    check(mb_overlap_max_ns <= mb_overlap_bound_ns + StepNs,
          $sformatf("MB on precharged CB for at most %0.1f ns, bound %0.1f ns", mb_overlap_max_ns, mb_overlap_bound_ns));
    check(ca_release_ns < 0.0 && ca_steer_ns < 0.0 && cb_release_ns < 0.0 && cb_steer_ns < 0.0
          && mb_overlap_from_ns < 0.0, "every release at the gates met its steering");
    check(min_switch_ns >= sel_sensed_ns - StepNs && min_switch_ns < SettleNs,
          $sformatf("shortest SEL to switch delay %0.2f ns, SEL sensed after %0.2f ns",
                    min_switch_ns, sel_sensed_ns));
    check(clk_errors == 0, "CLK followed ramp A and READY, no pulse before READY and no runt");
    check(trim_errors == 0, "TRIM moved only in power-down or from SEL_S falling to DIS_AS falling");
  endtask

  initial begin

    // Assert PD with CMP unknown
    $display("sequencer_tb: reset with CMP unknown");
    CMP     = 1'bx;
    PD      = 1'bx;
    TRIM_IN = 6'd33;
    set_skew("SEL shifter fastest", 2.0, 4.0, 6.0, 8.0, 2.0);
    #1.0;
    PD    = 1'b1;
    armed = 1;
    #(StepNs);
    sample_unknowns("PD asserted with CMP unknown");
    check(!outputs_unknown(), "no output is unknown once PD is asserted");
    check_power_down("power-down, CMP unknown", 6'd33);
    repeat (2) begin
      cmp_in_power_down(1'b0);
      cmp_in_power_down(1'bx);
      cmp_in_power_down(1'b1);
      cmp_in_power_down(1'bx);
    end
    check(!outputs_unknown(), "no output is unknown while CMP moves through X in power-down");
    #(SettleNs);
    run_sequence();

    // Swap the skews. DIS_BN, which has no sense of its own, then lags
    // DIS_AN far enough that CB's precharge closes 1 ns before MB leaves CB.
    set_skew("skews swapped", 8.0, 6.0, 4.0, 2.0, 8.0);
    run_sequence();

    check(unknown_outputs == 0, "no output was unknown after PD was first asserted");

    // Summarize
    $display("reset_unknowns = %0d", unknown_outputs);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sequencer_tb failed");
    $finish;
  end

endmodule
