`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD       = 10.0;
  localparam int  SYNC_CYCLES  = 2;
  localparam int  FAST_FIRST   = SYNC_CYCLES + 1;  // registered from the synchroniser output
  localparam int  FAST_CYCLES  = 11;
  localparam int  CLAMP_CYCLES = 13;
  localparam int  READY_CYCLES = 15;
  localparam int  OPEN_FIRST   = SYNC_CYCLES + CLAMP_CYCLES;
  localparam int  WAKE_CYCLES  = SYNC_CYCLES + READY_CYCLES;
  localparam real READY_LIMIT  = 190.0;  // ns from pd falling; 200 less a cycle for a metastable first flop

  // {fast, fast_n, clamp, clamp_n, ready}
  localparam logic [4:0] HELD  = 5'b01100;
  localparam logic [4:0] BOOST = 5'b10100;
  localparam logic [4:0] OPEN  = 5'b01010;
  localparam logic [4:0] READY = 5'b01011;

  logic clk      = 1'b0;
  logic clock_on = 1'b1;
  logic pd       = 1'b0;
  logic fast;
  logic fast_n;
  logic clamp;
  logic clamp_n;
  logic ready;

  int    passed = 0;
  int    failed = 0;
  string label  = "start-up";
  bit    pd_applied = 1'b0;
  bit    unknown    = 1'b0;
  int    edges_since_release = 0;
  real   release_time = 0.0;
  real   ready_time   = 0.0;
  real   phases[5]    = '{0.2, 2.5, 4.9, 7.3, 9.8};  // ns after a rising edge
  real   widths[4]    = '{1.0, 4.5, 9.0, 40.0};      // ns of pd with the clock stopped

  sequencer dut (
    .clk     (clk),
    .pd      (pd),
    .fast    (fast),
    .fast_n  (fast_n),
    .clamp   (clamp),
    .clamp_n (clamp_n),
    .ready   (ready)
  );

  // CLOCK

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // RESULTS

  task automatic pass_if(bit condition, string message);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %.2f ns: %s", label, $realtime, message);
    end
  endtask

  task automatic expect_outputs(logic [4:0] expected, string when);
    logic [4:0] seen;
    seen = {fast, fast_n, clamp, clamp_n, ready};
    pass_if(seen === expected,
            $sformatf("%s: fast fast_n clamp clamp_n ready = %b, expected %b", when, seen, expected));
  endtask

  function automatic logic [4:0] state_after(int edges);
    if (edges >= WAKE_CYCLES) return READY;
    if (edges >= OPEN_FIRST) return OPEN;
    if (edges >= FAST_FIRST && edges < FAST_FIRST + FAST_CYCLES) return BOOST;
    return HELD;
  endfunction

  // MONITORS

  always @(posedge pd or negedge pd) begin
    edges_since_release = 0;
    if (!pd) release_time = $realtime;
  end

  always @(posedge clk) if (pd === 1'b0) edges_since_release++;

  always @(posedge ready) begin
    ready_time = $realtime;
    if (pd_applied)
      pass_if(edges_since_release >= WAKE_CYCLES,
              $sformatf("ready rose %0d clock edges after pd fell", edges_since_release));
  end

  // Sampled rather than event driven, so zero-time races between pd and the
  // gated outputs are not reported as unknowns.
  always #0.25 begin
    if (pd_applied && ^{fast, fast_n, clamp, clamp_n, ready} === 1'bx) begin
      if (!unknown) begin
        failed++;
        $display("FAIL %s at %.2f ns: output unknown, fast fast_n clamp clamp_n ready = %b",
                 label, $realtime, {fast, fast_n, clamp, clamp_n, ready});
      end
      unknown = 1'b1;
    end else begin
      unknown = 1'b0;
    end
  end

  // SEQUENCES

  // Edges counted from the first after pd falls
  task automatic follow_wake(int extra_edges);
    for (int edge_count = 1; edge_count <= WAKE_CYCLES + extra_edges; edge_count++) begin
      @(posedge clk);
      #1;
      expect_outputs(state_after(edge_count), $sformatf("edge %0d after release", edge_count));
    end
  endtask

  task automatic power_down(real width);
    pd = 1'b1;
    #0.5;
    expect_outputs(HELD, "pd high");
    #(width - 0.5);
    pd = 1'b0;
  endtask

  task automatic wake_at_phase(real phase);
    label = $sformatf("wake-up, release %.1f ns after an edge", phase);
    @(posedge clk);
    #1;
    pd = 1'b1;
    @(posedge clk);
    #(phase);
    pd = 1'b0;
    follow_wake(24);
    pass_if(ready_time > release_time && ready_time - release_time <= READY_LIMIT,
            $sformatf("ready %.2f ns after pd fell, limit %.0f ns", ready_time - release_time, READY_LIMIT));
    $display("ready %.2f ns after pd fell, release %.1f ns after an edge", ready_time - release_time, phase);
  endtask

  // STIMULUS

  initial begin
    // Power-down from an unknown start
    repeat (3) @(posedge clk);
    #2;
    pd = 1'b1;
    #0.5;
    pd_applied = 1'b1;
    label = "power-down";
    expect_outputs(HELD, "pd raised");
    repeat (4) begin
      @(posedge clk);
      #1;
      expect_outputs(HELD, "clock running in power-down");
    end

    // Normal wake-up
    foreach (phases[i]) wake_at_phase(phases[i]);

    // Short pd pulses
    foreach (phases[i]) begin
      for (int width = 1; width <= 9; width++) begin
        label = $sformatf("%0d ns pd pulse %.1f ns after an edge", width, phases[i]);
        @(posedge clk);
        #(phases[i]);
        expect_outputs(READY, "before the pulse");
        power_down(width);
        follow_wake(2);
      end
    end

    // pd during wake-up
    for (int stop_edge = 1; stop_edge < WAKE_CYCLES; stop_edge += 3) begin
      label = $sformatf("pd pulse at edge %0d of a wake-up", stop_edge);
      @(posedge clk);
      #3;
      power_down(5.0);
      repeat (stop_edge) @(posedge clk);
      #3;
      power_down(2.0);
      follow_wake(2);
    end

    // Clock stopped low and high
    for (int level = 0; level < 2; level++) begin
      foreach (widths[i]) begin
        label = $sformatf("%.1f ns pd with the clock stopped %0s", widths[i], level ? "high" : "low");
        if (level) @(posedge clk);
        else       @(negedge clk);
        clock_on = 1'b0;
        #7;
        expect_outputs(READY, "clock stopped, before pd");
        power_down(widths[i]);
        #200;
        expect_outputs(HELD, "clock stopped, 200 ns after pd fell");
        clock_on = 1'b1;
        follow_wake(2);
      end
    end

    // Long run after wake-up
    label = "saturation";
    repeat (40) @(posedge clk);
    #1;
    expect_outputs(READY, "40 edges after a full wake-up");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "sequencer_tb: %0d checks failed", failed);
    $finish;
  end

  initial begin
    #100us;
    failed++;
    $display("FAIL %s at %.2f ns: time-out", label, $realtime);
    $display("%0d passed, %0d failed", passed, failed);
    $fatal(1, "sequencer_tb: time-out");
  end

endmodule
