// Sequencer for digital co-simulation

`timescale 1ns / 1ps

module sequencer_cosim (
  input  logic       CMP_N,
  input  logic       PD,
  input  logic [5:0] TRIM_IN,
  input  logic       SEL_S_N,
  input  logic       DIS_AS_N,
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

  // The three sensed inputs arrive through one kit inverter each, which stands
  // for the input load of the gate netlist, so they are inverted back here.
  logic       pre_a, pre_b, dis_an, dis_bn, sel, pda, clk, ready;
  logic [5:0] trim;
  realtime    gate_delay, select_delay;

  // Take the logic's own delays from the deck, in ns (+gate_ns=... +select_ns=...)
  // SEL and CLK follow CMP through the edge counters, the other outputs follow
  // the sensed lines through one or two gates.
  initial begin
    real gate, select;
    if (!$value$plusargs("gate_ns=%f", gate) || !$value$plusargs("select_ns=%f", select)) begin
      $display("sequencer_cosim: +gate_ns and +select_ns are needed");
      $finish;
    end
    gate_delay = gate * 1ns;
    select_delay = select * 1ns;
    $display("sequencer_cosim: output delay %0.3f ns, SEL and CLK %0.3f ns", gate, select);
  end

  sequencer logic_core (
    .CMP(~CMP_N), .PD(PD), .TRIM_IN(TRIM_IN), .SEL_S(~SEL_S_N), .DIS_AS(~DIS_AS_N),
    .PRE_A(pre_a), .PRE_B(pre_b), .DIS_AN(dis_an), .DIS_BN(dis_bn), .SEL(sel), .PDA(pda),
    .TRIM(trim), .CLK(clk), .READY(ready)
  );

  // Delay every output as the gate netlist's last stage does
  always @* PRE_A  <= #(gate_delay) pre_a;
  always @* PRE_B  <= #(gate_delay) pre_b;
  always @* DIS_AN <= #(gate_delay) dis_an;
  always @* DIS_BN <= #(gate_delay) dis_bn;
  always @* SEL    <= #(select_delay) sel;
  always @* PDA    <= #(gate_delay) pda;
  always @* TRIM   <= #(gate_delay) trim;
  always @* CLK    <= #(select_delay) clk;
  always @* READY  <= #(gate_delay) ready;

endmodule
