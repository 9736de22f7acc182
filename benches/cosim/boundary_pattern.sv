// Boundary edge pattern and checker

`timescale 1ns / 1ps

module boundary_pattern (
  input  logic [1:0] ECHO,
  output logic [1:0] SEND
);

  localparam int LANES = 2;

  real start_ns, stop_ns, latency_ns, bound_ns, gap_min_ns, gap_max_ns, report_ns;
  bit  configured, armed;

  int  sent [LANES];
  int  received [LANES];
  int  lost [LANES];
  int  extra [LANES];
  bit  pending [LANES];
  real sent_at [LANES];
  real delay_min_ns [LANES];
  real delay_max_ns [LANES];

  // Read the pattern window, the output latency and the delay bound from the deck, in ns
  initial begin
    if (!$value$plusargs("start_ns=%f", start_ns) || !$value$plusargs("stop_ns=%f", stop_ns)
        || !$value$plusargs("latency_ns=%f", latency_ns) || !$value$plusargs("bound_ns=%f", bound_ns)
        || !$value$plusargs("gap_min_ns=%f", gap_min_ns) || !$value$plusargs("gap_max_ns=%f", gap_max_ns)) begin
      $display("boundary_pattern: +start_ns, +stop_ns, +latency_ns, +bound_ns, +gap_min_ns and +gap_max_ns are needed");
      $finish;
    end
    report_ns = stop_ns + latency_ns + 2 * bound_ns;
    $display("boundary_pattern: edges from %0.1f to %0.1f ns, %0.1f to %0.1f ns apart, latency %0.1f ns, bound %0.1f ns",
             start_ns, stop_ns, gap_min_ns, gap_max_ns, latency_ns, bound_ns);
    configured = 1'b1;
  end

  // Send and check each lane on its own random spacing
  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    integer seed = 17 + 101 * lane;

    initial begin
      real gap_ns;
      SEND[lane] = 1'b0;
      sent[lane] = 0;
      received[lane] = 0;
      lost[lane] = 0;
      extra[lane] = 0;
      pending[lane] = 1'b0;
      delay_min_ns[lane] = 1e9;
      delay_max_ns[lane] = 0;

      wait (configured);
      #(start_ns - $realtime);
      if (ECHO[lane] !== 1'b0) begin
        $display("boundary_pattern: lane %0d echoes %b at the start, not 0", lane, ECHO[lane]);
        extra[lane] = extra[lane] + 1;
      end
      armed = 1'b1;

      // Draw gaps in ps, so that edges fall at varied points of the time steps
      forever begin
        gap_ns = $dist_uniform(seed, $rtoi(gap_min_ns * 1000), $rtoi(gap_max_ns * 1000)) / 1000.0;
        if ($realtime + gap_ns > stop_ns) break;
        #(gap_ns);
        if (pending[lane]) lost[lane] = lost[lane] + 1;
        SEND[lane] = ~SEND[lane];
        sent[lane] = sent[lane] + 1;
        sent_at[lane] = $realtime;
        pending[lane] = 1'b1;
      end
    end

    // Match each echo to the edge sent last on its lane
    always @(ECHO[lane]) begin
      real delay_ns;
      if (armed) begin
        if (pending[lane] && ECHO[lane] === SEND[lane]) begin
          delay_ns = $realtime - sent_at[lane] - latency_ns;
          received[lane] = received[lane] + 1;
          pending[lane] = 1'b0;
          if (delay_ns > bound_ns) lost[lane] = lost[lane] + 1;
          if (delay_ns < delay_min_ns[lane]) delay_min_ns[lane] = delay_ns;
          if (delay_ns > delay_max_ns[lane]) delay_max_ns[lane] = delay_ns;
        end else begin
          extra[lane] = extra[lane] + 1;
        end
      end
    end
  end

  // Report the counts, and write them as ngspice commands for the deck
  initial begin
    int  total_sent, total_received, total_lost, total_extra, file;
    real low_ns, high_ns;
    wait (configured);
    #(report_ns - $realtime);
    total_sent = 0;
    total_received = 0;
    total_lost = 0;
    total_extra = 0;
    low_ns = 1e9;
    high_ns = 0;
    for (int lane = 0; lane < LANES; lane++) begin
      if (pending[lane]) lost[lane] = lost[lane] + 1;
      pending[lane] = 1'b0;
      $display("boundary_pattern: lane %0d sent %0d, received %0d, lost %0d, extra %0d, delay %0.3f to %0.3f ns",
               lane, sent[lane], received[lane], lost[lane], extra[lane], delay_min_ns[lane], delay_max_ns[lane]);
      total_sent += sent[lane];
      total_received += received[lane];
      total_lost += lost[lane];
      total_extra += extra[lane];
      if (delay_min_ns[lane] < low_ns) low_ns = delay_min_ns[lane];
      if (delay_max_ns[lane] > high_ns) high_ns = delay_max_ns[lane];
    end

    file = $fopen("boundary_counts.sp", "w");
    $fdisplay(file, "*ng_script");
    $fdisplay(file, ".control");
    $fdisplay(file, "let edges_sent = %0d", total_sent);
    $fdisplay(file, "let edges_received = %0d", total_received);
    $fdisplay(file, "let edges_lost = %0d", total_lost);
    $fdisplay(file, "let edges_extra = %0d", total_extra);
    $fdisplay(file, "let delay_min_ns = %0.4f", low_ns);
    $fdisplay(file, "let delay_max_ns = %0.4f", high_ns);
    $fdisplay(file, ".endc");
    $fclose(file);
  end

endmodule
