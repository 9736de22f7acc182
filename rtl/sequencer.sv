// Ramp sequencer

module sequencer (
  input  logic       CMP,
  input  logic       PD,
  input  logic [5:0] TRIM_IN,
  input  logic       SEL_S,
  input  logic       DIS_AS,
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

  logic       fall_count;
  logic       rise_count;
  logic       ramp_a;
  logic       started;
  logic       trim_open;

  // Count CMP edges as a two-edge Johnson pair. An edge is taken only once
  // the multiplexer has settled on the ramp that it ends, so that chatter at
  // the crossing, before the swap reverses the comparator's inputs, is not
  // counted.
  always_ff @(negedge CMP or posedge PD)
    if (PD)         fall_count <= 1'b0;
    else if (SEL_S) fall_count <= ~rise_count;

  always_ff @(posedge CMP or posedge PD)
    if (PD)          rise_count <= 1'b0;
    else if (!SEL_S) rise_count <= fall_count;

  // Decode the ramp. The comparator's rise at wake comes while SEL_S is
  // high, so it is not counted.
  assign ramp_a = ~(fall_count ^ rise_count);

  // Hold CA precharged until the powered comparator first reports VA above VR2
  always_ff @(posedge CMP or posedge PD)
    if (PD) started <= 1'b0;
    else    started <= 1'b1;

  // Flag the first full period
  always_ff @(posedge CMP or posedge PD)
    if (PD)                      READY <= 1'b0;
    else if (!ramp_a && !SEL_S)  READY <= 1'b1;

  // Order the switches from their own shifted gate levels, sensed back on
  // VDDD: SEL_S is the multiplexer select, DIS_AS the steering of mirror A
  // onto CA. A capacitor is released and its mirror steered onto it only once
  // the multiplexer has swapped onto it, and the other capacitor is
  // precharged only once the multiplexer and mirror A have moved. Each step
  // waits for the one before it to reach the analog side, so the order holds
  // whatever the skew of the level shifters. Release and steering of one
  // capacitor may land a nanosecond apart either way, which costs at most
  // 0.5 fC of the 2.5 pC that a ramp takes.
  //
  // Before READY, CB stays precharged through the first ramp A, because
  // DIS_AS only rises after the first CMP rise has steered mirror A.
  assign SEL    = ramp_a | PD;
  assign DIS_AN = PD | ~started | ~SEL_S;
  assign DIS_BN = PD | ~started | SEL_S;
  assign PRE_A  = PD | ~started | (~SEL_S & ~DIS_AS);
  assign PRE_B  = PD | ~started | (SEL_S & (DIS_AS | ~READY));
  assign PDA    = PD;

  // Take the trim code from the multiplexer swap onto CB until mirror A has
  // left CA, so that ramp B and every later ramp run on the new code from
  // their first nanoseconds. The latch follows TRIM_IN in power-down and
  // closes when PD falls, so the first ramp after wake runs on the code
  // present at PD release.
  assign trim_open = PD | (~SEL_S & DIS_AS);

  always_latch
    if (trim_open) TRIM <= TRIM_IN;

  // Gate the clock until READY
  assign CLK = ramp_a & READY & ~PD;

endmodule
