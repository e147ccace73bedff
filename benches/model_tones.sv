module model_tones;

  timeunit 1ns;
  timeprecision 1fs;

  `include "fienrx_params.svh"

  localparam real PI               = 3.14159265358979323846;
  localparam int  STEPS_PER_PERIOD = 400;
  localparam int  SETTLE_PERIODS   = 10;
  localparam int  MEASURED_PERIODS = 10;
  localparam real AMPLITUDE        = 1.0e-6;  // A

  real  junction_current = 0.0;
  logic pd               = 1'b0;
  logic clamp            = 1'b0;
  real  out;
  real  reference;

  real freq_hz;
  real step_s;
  real w0;
  real amplifier_tau;
  real sample;
  real angle;
  real in_phase   = 0.0;
  real quadrature = 0.0;
  int  settle_periods;
  int  measured_steps;

  front_end_model model (
    .junction_current (junction_current),
    .pd               (pd),
    .clamp            (clamp),
    .out              (out),
    .\ref             (reference)
  );

  initial begin
    if (!$value$plusargs("freq_hz=%g", freq_hz)) $fatal(1, "model_tones: no +freq_hz=F");
    if (!(freq_hz >= 1.0 && freq_hz <= 1.0e12)) $fatal(1, "model_tones: +freq_hz=%g", freq_hz);
    step_s = 1.0 / (freq_hz * STEPS_PER_PERIOD);
    model.step_s = step_s;
    model.noise_on = 1'b0;

    // SETTLING

    // Ten periods, and at least forty time constants of the slower amplifier pole. The DC block's
    // mode (RP CBLOCK) is not waited for: it carries about (RS + RIN)/RP of the current, ten periods
    // outlast it below 10 MHz, and above that a lock-in over whole periods divides its tail by
    // 2 pi f RP CBLOCK, which keeps it under 1e-6 of the result. Waiting it out would take a million
    // steps at 5 GHz.
    w0 = 2.0 * PI * F0;
    amplifier_tau = Q > 0.5 ? 2.0 * Q / w0 : 1.0 / (w0 * (1.0 / (2.0 * Q) - $sqrt(1.0 / (4.0 * Q * Q) - 1.0)));
    settle_periods = SETTLE_PERIODS;
    while (settle_periods < 40.0 * amplifier_tau * freq_hz) settle_periods++;
    measured_steps = MEASURED_PERIODS * STEPS_PER_PERIOD;

    // Half a step off the model's grid
    #(step_s * 1s / 2.0);
    if (model.step_s != step_s || model.noise_on)
      $fatal(1, "model_tones: the model runs a %g s step with noise %0d; a tone needs %g s and no noise",
             model.step_s, model.noise_on, step_s);

    // LOCK-IN

    // At each half step, out holds the state at the grid point before it. The current written now is
    // taken at the next grid point and held for one step, so it is the sine at that step's middle and
    // the staircase's fundamental lines up with the sine. Where the amplifier is fast against the
    // step (the low tones), out follows the staircase itself and lags by up to half a step, 0.45 deg.
    for (int k = 0; k < (settle_periods + MEASURED_PERIODS) * STEPS_PER_PERIOD; k++) begin
      if (out != out) $fatal(1, "model_tones: out is NaN at %t", $realtime);
      if (k >= settle_periods * STEPS_PER_PERIOD) begin
        sample = out - model.out_dark;
        angle = 2.0 * PI * (k % STEPS_PER_PERIOD) / STEPS_PER_PERIOD;
        in_phase += sample * $sin(angle);
        quadrature += sample * $cos(angle);
      end
      junction_current = AMPLITUDE * $sin(2.0 * PI * (k % STEPS_PER_PERIOD + 1.5) / STEPS_PER_PERIOD);
      #(step_s * 1s);
    end

    in_phase = 2.0 * in_phase / (AMPLITUDE * measured_steps);
    quadrature = 2.0 * quadrature / (AMPLITUDE * measured_steps);
    if (in_phase != in_phase || quadrature != quadrature) $fatal(1, "model_tones: the ratio is NaN");
    $display("tone %e %e %e", freq_hz, in_phase, quadrature);
    $finish(0);
  end

endmodule
