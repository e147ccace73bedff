// Real-number model of the Fienrx front end: detector, amplifier and wake-up levels.
module front_end_model (
  input  real      junction_current,
  input  logic     pd,
  input  logic     clamp,
  output var real  out,
  output var real  \ref
);

  timeunit 1ns;
  timeprecision 1fs;

  `include "fienrx_params.svh"

  localparam real PI = 3.14159265358979323846;

  // States, then the input as the last column of the augmented matrix
  localparam int VJ      = 0;  // V, across CJ
  localparam int VP      = 1;  // V, across CN0
  localparam int VB      = 2;  // V, across CBLOCK
  localparam int X1      = 3;  // A, input current through the two amplifier poles
  localparam int X2      = 4;  // A/s, its derivative
  localparam int CURRENT = 5;  // A, junction current held over the step
  localparam int SIZE    = 6;

  localparam int TAYLOR_TERMS = 16;

  parameter int SEED = 1;

  real step_s   = 1.0e-12;  // s; a bench may set it at time 0, +step_s overrides
  bit  noise_on = 1'b1;     // a bench may clear it at time 0, +noise=N overrides
  int  seed     = SEED;     // +seed=N overrides
  real out_dark;            // V, OUT_DARK moved by this seed's offset
  int  noise_setting;

  real rate       [SIZE][SIZE];  // continuous-time system times the step, balanced
  real scale      [SIZE];
  real power      [SIZE][SIZE];  // Taylor term, rate to the k over k factorial
  real product    [SIZE][SIZE];
  real transition [SIZE][SIZE];  // exact step for an input held over it

  real state [SIZE - 1];
  real next  [SIZE - 1];
  real held_current;
  real noise_sigma;  // A
  real signal;    // V
  int  step_count;
  bit  built = 1'b0;
  bit  nan_reported = 1'b0;

  real now;
  real release_time = -1.0;  // s; a model started with pd low is taken as long awake
  real open_time    = -1.0;
  real ref_level;
  bit  held   = 1'b0;
  bit  clamped = 1'b0;

  // MATRIX EXPONENTIAL

  task automatic multiply_power(input real divisor);
    foreach (product[i, j]) begin
      product[i][j] = 0.0;
      for (int k = 0; k < SIZE; k++) product[i][j] += power[i][k] * rate[k][j];
    end
    foreach (power[i, j]) power[i][j] = product[i][j] / divisor;
  endtask

  task automatic square_transition;
    foreach (product[i, j]) begin
      product[i][j] = 0.0;
      for (int k = 0; k < SIZE; k++) product[i][j] += transition[i][k] * transition[k][j];
    end
    foreach (transition[i, j]) transition[i][j] = product[i][j];
  endtask

  task automatic build_transition;
    real w0;
    real input_conductance;
    real norm;
    real column;
    int  squarings;

    w0 = 2.0 * PI * F0;
    input_conductance = 1.0 / (RS + RIN);
    foreach (rate[i, j]) rate[i][j] = 0.0;

    // Detector and input
    rate[VJ][VJ]      = -(1.0 / RPD + input_conductance) / CJ;
    rate[VJ][VP]      = 1.0 / (RPD * CJ);
    rate[VJ][CURRENT] = 1.0 / CJ;
    rate[VP][VJ]      = 1.0 / (RPD * CN0);
    rate[VP][VP]      = -(1.0 / RPD + 1.0 / RP) / CN0;
    rate[VP][VB]      = 1.0 / (RP * CN0);
    rate[VB][VP]      = 1.0 / (RP * CBLOCK);
    rate[VB][VB]      = -1.0 / (RP * CBLOCK);

    // Amplifier poles
    rate[X1][X2] = 1.0;
    rate[X2][VJ] = w0 * w0 * input_conductance;
    rate[X2][X1] = -w0 * w0;
    rate[X2][X2] = -w0 / Q;

    // Balancing
    // With the amplifier states in amperes the entries span some twenty decades, and scaling and
    // squaring then loses about 5e-4 of the step matrix at a 2.5 ns step. Taking the amplifier states
    // and the input as volts across RS + RIN brings the entries within a few decades of each other.
    scale = '{1.0, 1.0, 1.0, input_conductance, input_conductance * w0, input_conductance};
    foreach (rate[i, j]) rate[i][j] = rate[i][j] * step_s * scale[j] / scale[i];

    // Scaling
    norm = 0.0;
    for (int j = 0; j < SIZE; j++) begin
      column = 0.0;
      for (int i = 0; i < SIZE; i++) column += rate[i][j] < 0.0 ? -rate[i][j] : rate[i][j];
      if (column > norm) norm = column;
    end
    squarings = 0;
    while (norm > 0.5) begin
      norm = norm / 2.0;
      squarings++;
    end
    foreach (rate[i, j]) rate[i][j] = rate[i][j] / 2.0 ** squarings;

    // Taylor series
    foreach (transition[i, j]) begin
      transition[i][j] = i == j ? 1.0 : 0.0;
      power[i][j] = transition[i][j];
    end
    for (int term = 1; term <= TAYLOR_TERMS; term++) begin
      multiply_power(term);
      foreach (transition[i, j]) transition[i][j] += power[i][j];
    end

    // Squaring
    repeat (squarings) square_transition();

    foreach (transition[i, j]) transition[i][j] = transition[i][j] * scale[i] / scale[j];
  endtask

  // SET-UP

  initial begin
    // Wait for time 0's other initial blocks, which may set step_s or noise_on first.
    #0;
    void'($value$plusargs("step_s=%g", step_s));
    if ($value$plusargs("noise=%d", noise_setting)) noise_on = noise_setting != 0;
    void'($value$plusargs("seed=%d", seed));
    if (!(step_s > 0.0 && step_s < 1.0e-6))
      $fatal(1, "front_end_model: step of %g s", step_s);
    if (!(TAU_REF > 0.0 && TAU_OUT > 0.0))
      $fatal(1, "front_end_model: TAU_REF %g s, TAU_OUT %g s, check fienrx_params.svh", TAU_REF, TAU_OUT);

    build_transition();
    foreach (transition[i, j])
      if (transition[i][j] != transition[i][j] || transition[i][j] - transition[i][j] != 0.0)
        $fatal(1, "front_end_model: step matrix not finite, check fienrx_params.svh");

    // The offset is drawn first, so it depends on the seed alone.
    out_dark = OUT_DARK + OFFSET_SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6;
    noise_sigma = NOISE_DENSITY * $sqrt(1.0 / (2.0 * step_s));
    foreach (state[i]) state[i] = 0.0;
    signal = 0.0;
    step_count = 0;
    built = 1'b1;
  end

  // LINEAR STATES

  always begin
    wait (built);
    held_current = junction_current;
    if (held_current != held_current) begin
      // A NaN would stay in the states for good: take the step as dark and say so once.
      if (!nan_reported) $warning("front_end_model: junction_current is NaN at %t, taken as 0", $realtime);
      nan_reported = 1'b1;
      held_current = 0.0;
    end
    // $dist_normal returns integers, so the draw is in millionths of a deviation.
    if (noise_on) held_current += noise_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;

    #(step_s * 1s);

    // Unrolled with constant indices, which Icarus runs about five times faster than a loop.
    next[VJ] = transition[VJ][VJ] * state[VJ] + transition[VJ][VP] * state[VP]
             + transition[VJ][VB] * state[VB] + transition[VJ][X1] * state[X1]
             + transition[VJ][X2] * state[X2] + transition[VJ][CURRENT] * held_current;
    next[VP] = transition[VP][VJ] * state[VJ] + transition[VP][VP] * state[VP]
             + transition[VP][VB] * state[VB] + transition[VP][X1] * state[X1]
             + transition[VP][X2] * state[X2] + transition[VP][CURRENT] * held_current;
    next[VB] = transition[VB][VJ] * state[VJ] + transition[VB][VP] * state[VP]
             + transition[VB][VB] * state[VB] + transition[VB][X1] * state[X1]
             + transition[VB][X2] * state[X2] + transition[VB][CURRENT] * held_current;
    next[X1] = transition[X1][VJ] * state[VJ] + transition[X1][VP] * state[VP]
             + transition[X1][VB] * state[VB] + transition[X1][X1] * state[X1]
             + transition[X1][X2] * state[X2] + transition[X1][CURRENT] * held_current;
    next[X2] = transition[X2][VJ] * state[VJ] + transition[X2][VP] * state[VP]
             + transition[X2][VB] * state[VB] + transition[X2][X1] * state[X1]
             + transition[X2][X2] * state[X2] + transition[X2][CURRENT] * held_current;
    state[VJ] = next[VJ]; state[VP] = next[VP]; state[VB] = next[VB];
    state[X1] = next[X1]; state[X2] = next[X2];
    signal = ZT * state[X1];
    step_count++;
  end

  // WAKE-UP LEVELS

  // Both outputs sit at the power-down level while pd is high. From the release ref settles on its
  // own follower, and out is tied to it until the clamp opens; out then settles to its own dark level.
  // An unknown pd or clamp counts as high, so a part not yet under control shows those levels. The
  // exponentials start at the edge itself, not at the last step before it.
  always @(built, step_count, pd, clamp) begin
    now = $realtime;
    now = now / 1s;

    if (pd !== 1'b0) begin
      held = 1'b1;
    end else if (held) begin
      held = 1'b0;
      release_time = now;
    end
    if (pd !== 1'b0 || clamp !== 1'b0) begin
      clamped = 1'b1;
    end else if (clamped) begin
      clamped = 1'b0;
      open_time = now;
    end

    ref_level = held ? REF_PD : REF_DARK + (REF_PD - REF_DARK) * $exp(-(now - release_time) / TAU_REF);
    \ref = ref_level;
    out = clamped ? ref_level
        : ref_level + (out_dark - REF_DARK) * (1.0 - $exp(-(now - open_time) / TAU_OUT)) + signal;
  end

endmodule
