// Spread of the model's dark offset over a fixed set of seeds.
module model_offset;

  timeunit 1ns;
  timeprecision 1fs;

  `include "fienrx_params.svh"

  localparam int  SEEDS  = 400;
  localparam real STEP_S = 10.0e-12;

  real  current = 0.0;
  logic pd      = 1'b0;
  logic clamp   = 1'b0;
  real  out [SEEDS];
  real  reference [SEEDS];

  // Seeds far apart, so that the first draws of neighbouring models are not alike.
  for (genvar k = 0; k < SEEDS; k++) begin : copies
    front_end_model #(.SEED(1 + 7919 * k)) model (
      .junction_current(current), .pd(pd), .clamp(clamp), .out(out[k]), .\ref (reference[k]));
    initial begin
      model.step_s = STEP_S;
      model.noise_on = 1'b0;
    end
  end

  real offset, sum, square, mean, sigma;

  initial begin
    #1;
    sum = 0.0;
    square = 0.0;
    for (int k = 0; k < SEEDS; k++) begin
      offset = out[k] - reference[k] - (OUT_DARK - REF_DARK);
      if (offset != offset) $fatal(1, "model_offset: seed copy %0d gives no level", k);
      sum += offset;
      square += offset * offset;
    end
    mean = sum / SEEDS;
    sigma = $sqrt((square - SEEDS * mean * mean) / (SEEDS - 1));
    $display("offset_model_sigma_mv = %.4f", sigma * 1.0e3);
    $display("offset_model_mean_mv = %.4f", mean * 1.0e3);
    $finish;
  end

endmodule
