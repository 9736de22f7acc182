// Ramp sequencer

module sequencer (
  input  logic       CMP,
  input  logic       PD,
  input  logic [5:0] TRIM_IN,
  output logic       PRE_A,
  output logic       PRE_B,
  output logic       DIS_AN,
  output logic       DIS_BN,
  output logic       SEL,
  output logic       PDA,
  output logic [5:0] TRIM,
  output logic       CLK,
  output logic       READY
);

  // The release tap must lag SEL by more than the level shifters' skew, and the
  // precharge tap must lag the release, so that VR1 never feeds both capacitors.
  // 16 and 24 cells give 7.2 and 10.8 ns at ss, -20 C, 1.08 V.
  localparam int ReleaseCells   = 16;
  localparam int PrechargeCells = 24;

  logic                  fall_count;
  logic                  rise_count;
  logic                  ramp_a;
  logic                  started;
  logic [PrechargeCells:0] chain;
  logic                  ramp_release;
  logic                  ramp_precharge;
  logic [5:0]            trim_held;
  logic                  trim_from_held;

  // Count CMP edges as a two-edge Johnson pair
  always_ff @(negedge CMP or posedge PD)
    if (PD) fall_count <= 1'b0;
    else    fall_count <= ~rise_count;

  always_ff @(posedge CMP or posedge PD)
    if (PD) rise_count <= 1'b0;
    else    rise_count <= fall_count;

  // Decode the ramp. A CMP rise before the first fall copies 0 onto 0, so the
  // comparator's rise at wake is not counted.
  assign ramp_a = ~(fall_count ^ rise_count);

  // Hold CA precharged until the powered comparator first reports VA above VR2
  always_ff @(posedge CMP or posedge PD)
    if (PD) started <= 1'b0;
    else    started <= 1'b1;

  // Flag the first full period
  always_ff @(posedge CMP or posedge PD)
    if (PD)           READY <= 1'b0;
    else if (!ramp_a) READY <= 1'b1;

  // Delay the ramp state for the switches
  assign chain[0] = ramp_a;

  for (genvar i = 0; i < PrechargeCells; i++) begin : g_delay
    (* keep *) sg13g2_dlygate4sd3_1 u_cell (.A(chain[i]), .X(chain[i + 1]));
  end

  assign ramp_release   = chain[ReleaseCells];
  assign ramp_precharge = chain[PrechargeCells];

  // Swap the multiplexer at once, steer and release at the first tap, precharge
  // at the last. SEL and CLK take PD directly, so that the two counters leaving
  // their states at different times on entry to power-down cannot glitch them.
  assign SEL    = ramp_a | PD;
  assign PRE_A  = PD | ~started | ~(ramp_release | ramp_precharge);
  assign DIS_AN = PD | ~started | ~ramp_release;
  assign PRE_B  = PD | (ramp_release & ramp_precharge);
  assign DIS_BN = PD | ramp_release;
  assign PDA    = PD;

  // Take the trim code at the end of ramp A
  always_ff @(negedge CMP or posedge PD)
    if (PD) trim_held <= '1;
    else    trim_held <= TRIM_IN;

  // Pass TRIM_IN through until the first fall. In power-down trim_held is
  // all ones.
  assign trim_from_held = PD | READY | fall_count;
  assign TRIM           = trim_from_held ? trim_held : TRIM_IN;

  // Gate the clock until READY
  assign CLK = ramp_a & READY & ~PD;

endmodule
