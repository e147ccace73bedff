// Pins of the Fienrx hard macro, for placing it in a digital flow.
(* blackbox *)
module fienrx (
  inout  wire in,      // detector anode, left edge
  output wire out,     // signal output, right edge
  output wire \ref ,   // replica reference output, right edge
  inout  wire iref,    // 20 uA sourced into the pin
  input  wire clk,     // 100 MHz
  input  wire pd,      // power-down, active high
  output wire ready,
  inout  wire vdd,
  inout  wire vss
);
endmodule
