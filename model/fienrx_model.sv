// Fienrx front end with its wake-up sequencer, as a chip simulation sees it.
module fienrx_model (
  input  logic clk,
  input  logic pd,
  input  real  junction_current,
  output real  out,
  output real  \ref ,
  output logic ready
);

  timeunit 1ns;
  timeprecision 1fs;

  logic fast;
  logic fast_n;
  logic clamp;
  logic clamp_n;

  sequencer sequencer (
    .clk     (clk),
    .pd      (pd),
    .fast    (fast),
    .fast_n  (fast_n),
    .clamp   (clamp),
    .clamp_n (clamp_n),
    .ready   (ready)
  );

  front_end_model front_end (
    .junction_current (junction_current),
    .pd               (pd),
    .clamp            (clamp),
    .out              (out),
    .\ref             (\ref )
  );

endmodule
