module logic_tb;

  timeunit 1ns;
  timeprecision 1fs;

  `include "fienrx_params.svh"

  localparam real PERIOD       = 10.0;       // ns
  localparam real MODEL_STEP_S = 20.0e-12;   // s, unless +step_s is given
  localparam real COLD_STEP_S  = 500.0e-12;  // s, the cold-start copy only feeds the reset test
  localparam real SAMPLE       = 0.25;       // ns
  localparam real BAND         = 5.0e-3;     // V
  localparam real READY_LIMIT  = 200.0;      // ns from pd falling
  localparam int  SYNC_CYCLES  = 2;
  localparam int  FAST_CYCLES  = 11;
  localparam int  CLAMP_CYCLES = 13;
  localparam int  READY_CYCLES = 15;
  localparam int  FAST_EDGE    = SYNC_CYCLES + 1;  // registered from the synchroniser output
  localparam int  OPEN_EDGE    = SYNC_CYCLES + CLAMP_CYCLES;
  localparam int  READY_EDGE   = SYNC_CYCLES + READY_CYCLES;

  // {fast, fast_n, clamp, clamp_n, ready}
  localparam logic [4:0] HELD  = 5'b01100;
  localparam logic [4:0] READY = 5'b01011;

  function automatic real step_setting();
    real value = MODEL_STEP_S;
    void'($value$plusargs("step_s=%g", value));
    return value;
  endfunction

  logic clk      = 1'b0;
  logic clock_on = 1'b1;
  logic pd       = 1'b1;
  real  dark     = 0.0;
  real  out;
  real  reference;
  logic ready;

  logic cold_pd = 1'b0;
  real  cold_out;
  real  cold_reference;
  logic cold_ready;

  int    failures       = 0;
  int    reset_unknowns = 0;
  string label          = "power-on";
  real   step_s         = step_setting();
  real   release_time   = 0.0;
  real   wake_time;             // ns from pd falling to ready
  real   outside_time   = 0.0;  // last sample with out or ref outside the band since pd fell
  int    edges          = 0;    // rising edges since pd fell
  int    rises_before   = 0;    // ready rises before pd fell
  int    ready_rises    = 0;
  bit    clock_paused   = 1'b0; // the clock stopped since pd fell
  bit    cold_applied   = 1'b0;

  bit    dut_unknown;
  bit    cold_unknown;
  bit    ready_in_pd;
  bit    clamp_spread;
  bit    ready_unsettled;
  bit    pd_level;

  real   phases[5]     = '{0.2, 2.5, 4.9, 7.3, 9.8};              // ns after a rising edge
  real   widths[6]     = '{1.0, 5.0, 5.0, 9.0, 15.0, 300.0};      // ns
  real   starts[6]     = '{4.0, 2.5, 4.6, 0.5, 2.5, 2.5};         // ns after a rising edge
  int    interrupts[3] = '{6, 16, 18};                            // edges after pd fell

  fienrx_model dut (
    .clk              (clk),
    .pd               (pd),
    .junction_current (dark),
    .out              (out),
    .\ref             (reference),
    .ready            (ready)
  );

  // Powered up with pd low and the clock running, which the part does not allow; a later pd must
  // still clear every flop.
  fienrx_model cold_start (
    .clk              (clk),
    .pd               (cold_pd),
    .junction_current (dark),
    .out              (cold_out),
    .\ref             (cold_reference),
    .ready            (cold_ready)
  );

  // RESULTS

  task automatic fail(string reason);
    failures++;
    $display("FAIL %s at %.3f ns: %s", label, $realtime, reason);
  endtask

  task automatic check(bit condition, string reason);
    if (!condition) fail(reason);
  endtask

  // Counts a sampled condition once per stretch rather than once per sample
  task automatic watch(input bit bad, inout bit active, input string reason);
    if (bad && !active) fail(reason);
    active = bad;
  endtask

  function automatic bit near(real value, real target);
    return value - target < BAND && target - value < BAND;
  endfunction

  function automatic logic [4:0] outputs();
    return {dut.fast, dut.fast_n, dut.clamp, dut.clamp_n, ready};
  endfunction

  function automatic logic [4:0] cold_outputs();
    return {cold_start.fast, cold_start.fast_n, cold_start.clamp, cold_start.clamp_n, cold_ready};
  endfunction

  task automatic expect_outputs(logic [4:0] expected, string when);
    check(outputs() === expected,
          $sformatf("%s, fast fast_n clamp clamp_n ready = %b, expected %b", when, outputs(), expected));
  endtask

  function automatic string levels();
    return $sformatf("out %.2f mV from its dark level, ref %.2f mV from REF_DARK",
                     (out - dut.front_end.out_dark) * 1.0e3, (reference - REF_DARK) * 1.0e3);
  endfunction

  function automatic bit settled();
    return near(out, dut.front_end.out_dark) && near(reference, REF_DARK);
  endfunction

  // CLOCK

  // Everything the bench drives runs half a model step off the model's grid.
  initial begin
    #(step_s * 1s / 2.0);
    forever #(PERIOD / 2.0) if (clock_on) clk = ~clk;
  end

  // MONITORS

  always @(negedge pd) begin
    release_time = $realtime;
    outside_time = release_time;
    edges = 0;
    rises_before = ready_rises;
    clock_paused = !clock_on;
  end

  always @(posedge clk) if (pd === 1'b0) edges++;

  always @(posedge pd) begin
    #0.05;
    if (pd === 1'b1) begin
      expect_outputs(HELD, "50 ps after pd rose");
      check(near(reference, REF_PD) && near(out, reference),
            $sformatf("50 ps after pd rose, ref %.2f mV from REF_PD and out %.2f mV from ref",
                      (reference - REF_PD) * 1.0e3, (out - reference) * 1.0e3));
    end
  end

  always @(posedge dut.fast) if (dut.fast === 1'b1)
    check(edges == FAST_EDGE,
          $sformatf("fast rose on edge %0d after pd fell, expected %0d", edges, FAST_EDGE));

  always @(negedge dut.fast) if (dut.fast === 1'b0 && pd === 1'b0)
    check(edges == FAST_EDGE + FAST_CYCLES,
          $sformatf("fast fell on edge %0d after pd fell, expected %0d", edges, FAST_EDGE + FAST_CYCLES));

  always @(negedge dut.clamp) if (dut.clamp === 1'b0)
    check(edges == OPEN_EDGE,
          $sformatf("clamp opened on edge %0d after pd fell, expected %0d", edges, OPEN_EDGE));

  // The spare cycle between the clamp opening and ready covers the followers' last millivolts at the
  // slow cold corner, which a fitted model may settle well inside; it is checked by its edge.
  always @(posedge ready) if (ready === 1'b1) begin
    ready_rises++;
    wake_time = $realtime - release_time;
    check(pd === 1'b0, "ready rose with pd high");
    check(edges == READY_EDGE,
          $sformatf("ready rose on edge %0d after pd fell, expected %0d", edges, READY_EDGE));
    if (!clock_paused)
      check(wake_time <= READY_LIMIT,
            $sformatf("ready rose %.2f ns after pd fell, limit %.0f ns", wake_time, READY_LIMIT));
    check(settled(), {"ready rose with ", levels()});
    check(outside_time < $realtime,
          $sformatf("ready rose %.2f ns after pd fell, before out and ref settled", wake_time));
    $display("%s: ready %.2f ns after pd fell, out and ref within 5 mV from %.2f ns",
             label, wake_time, outside_time - release_time);
  end

  // Sampled rather than event driven, so zero-time races between pd and the gated outputs are not
  // reported as unknowns.
  initial begin
    #(step_s * 1s / 2.0 + SAMPLE / 4.0);
    forever begin
      // RESET TEST
      // A reduction XOR rather than $isunknown, which Icarus 13 gets wrong on a concatenation.
      if (^outputs() === 1'bx || out != out || reference != reference) begin
        if (!dut_unknown) begin
          reset_unknowns++;
          $display("UNKNOWN %s at %.3f ns: fast fast_n clamp clamp_n ready = %b, out %f, ref %f",
                   label, $realtime, outputs(), out, reference);
        end
        dut_unknown = 1'b1;
      end else begin
        dut_unknown = 1'b0;
      end

      if (cold_applied
          && (^cold_outputs() === 1'bx || cold_out != cold_out || cold_reference != cold_reference)) begin
        if (!cold_unknown) begin
          reset_unknowns++;
          $display("UNKNOWN cold start at %.3f ns: fast fast_n clamp clamp_n ready = %b, out %f, ref %f",
                   $realtime, cold_outputs(), cold_out, cold_reference);
        end
        cold_unknown = 1'b1;
      end else begin
        cold_unknown = 1'b0;
      end

      // LEVELS
      watch(pd === 1'b1 && ready !== 1'b0, ready_in_pd, "ready not low with pd high");
      watch(pd === 1'b1 && !near(reference, REF_PD), pd_level,
            $sformatf("ref %.2f mV from REF_PD with pd high", (reference - REF_PD) * 1.0e3));
      watch(dut.clamp === 1'b1 && !near(out, reference), clamp_spread,
            $sformatf("out %.2f mV from ref with the clamp on", (out - reference) * 1.0e3));
      watch(ready === 1'b1 && !settled(), ready_unsettled, {"ready high with ", levels()});
      if (pd === 1'b0 && !settled()) outside_time = $realtime;

      #(SAMPLE);
    end
  end

  // SEQUENCES

  // The first edge comes before edges is read, as the monitor that clears it when pd falls may not
  // have run yet.
  task automatic wait_edges(int count);
    @(posedge clk);
    while (edges < count) @(posedge clk);
  endtask

  // Until four edges past the expected ready
  task automatic follow_wake();
    wait_edges(READY_EDGE + 4);
    #1;
    expect_outputs(READY, $sformatf("%0d edges after pd fell", edges));
    check(ready_rises == rises_before + 1,
          $sformatf("ready rose %0d times since pd fell, expected once", ready_rises - rises_before));
  endtask

  task automatic stop_clock(bit high);
    @(posedge clk);
    #(high ? 1.0 : 6.0);
    clock_on = 1'b0;
    clock_paused = 1'b1;
  endtask

  // Outputs must keep their state with no clock edge
  task automatic hold(real duration, logic [4:0] expected, string what);
    bit moved = 1'b0;
    repeat (int'(duration / 10.0)) begin
      #10;
      if (outputs() !== expected && !moved) begin
        expect_outputs(expected, what);
        moved = 1'b1;
      end
    end
  endtask

  task automatic pulse(real start, real width);
    @(posedge clk);
    #(start);
    pd = 1'b1;
    #(width);
    pd = 1'b0;
  endtask

  // STIMULUS

  initial begin
    dut.front_end.step_s = step_s;
    cold_start.front_end.step_s = COLD_STEP_S;
    #(step_s * 1s / 2.0);
    if (!dut.front_end.built || !cold_start.front_end.built)
      $fatal(1, "logic_tb: the front-end model did not start");
    if (OUT_DARK != OUT_DARK || REF_DARK != REF_DARK || REF_PD != REF_PD)
      $fatal(1, "logic_tb: the model's levels are not numbers, check fienrx_params.svh");

    // Power-on with pd high
    expect_outputs(HELD, "before the first clock edge");
    repeat (4) begin
      @(posedge clk);
      #1;
      expect_outputs(HELD, "clock running in power-down");
    end
    check(near(reference, REF_PD) && near(out, REF_PD), "out or ref away from REF_PD in power-down");
    @(posedge clk);
    #2.5;
    pd = 1'b0;
    label = "first wake-up after power-on";
    follow_wake();

    // Release at several clock phases
    foreach (phases[i]) begin
      label = $sformatf("release %.1f ns after an edge", phases[i]);
      @(posedge clk);
      #1;
      pd = 1'b1;
      @(posedge clk);
      #(phases[i]);
      pd = 1'b0;
      follow_wake();
    end

    // pd pulses from awake
    foreach (widths[i]) begin
      label = $sformatf("%.1f ns pd pulse %.1f ns after an edge", widths[i], starts[i]);
      pulse(starts[i], widths[i]);
      follow_wake();
    end

    // pd pulses during a wake-up
    foreach (interrupts[i]) begin
      label = $sformatf("pd pulse at edge %0d of a wake-up", interrupts[i]);
      pulse(2.5, 5.0);
      wait_edges(interrupts[i]);
      #2.5;
      pd = 1'b1;
      #5;
      pd = 1'b0;
      follow_wake();
    end

    // Clock stopped low in power-down, released with the clock stopped
    label = "clock stopped low in power-down";
    @(posedge clk);
    #1;
    pd = 1'b1;
    stop_clock(1'b0);
    hold(200.0, HELD, "clock stopped with pd high");
    pd = 1'b0;
    hold(400.0, HELD, "released with the clock stopped");
    check(near(reference, REF_DARK) && near(out, reference),
          $sformatf("ref %.2f mV from REF_DARK and out %.2f mV from ref 400 ns after pd fell, with the clamp on",
                    (reference - REF_DARK) * 1.0e3, (out - reference) * 1.0e3));
    clock_on = 1'b1;
    follow_wake();

    // Clock stopped high in power-down, restarted before the release
    label = "clock stopped high in power-down";
    @(posedge clk);
    #1;
    pd = 1'b1;
    stop_clock(1'b1);
    hold(200.0, HELD, "clock stopped with pd high");
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    #4.9;
    pd = 1'b0;
    follow_wake();

    // Clock stopped while awake, with a 5 ns pd pulse in the pause
    for (int high = 0; high < 2; high++) begin
      label = $sformatf("clock stopped %0s while awake", high ? "high" : "low");
      stop_clock(high);
      hold(200.0, READY, "clock stopped while awake");
      #2.3;
      pd = 1'b1;
      #5;
      pd = 1'b0;
      hold(300.0, HELD, "pd pulse with the clock stopped");
      clock_on = 1'b1;
      follow_wake();
    end

    // Long run awake
    label = "awake";
    repeat (40) @(posedge clk);
    #1;
    expect_outputs(READY, "40 edges after a wake-up");

    label = "cold start";
    check(cold_ready === 1'b1, "ready not high after pd recovered a part powered up with pd low");

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  // Cold start: pd raised between edges after three cycles, released 150 ns later
  initial begin
    #(step_s * 1s / 2.0);
    repeat (3) @(posedge clk);
    #2.6;
    cold_pd = 1'b1;
    cold_applied = 1'b1;
    #150;
    cold_pd = 1'b0;
  end

  initial begin
    #50us;
    fail("time-out");
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
