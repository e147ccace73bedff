// Wake-up sequencer that brings the front end out of power-down.
module sequencer (
  input  logic clk,
  input  logic pd,
  output logic fast,
  output logic fast_n,
  output logic clamp,
  output logic clamp_n,
  output logic ready
);

  localparam int FAST_CYCLES  = 11;
  localparam int CLAMP_CYCLES = 13;
  localparam int READY_CYCLES = 15;  // two cycles after the clamp opens, for the followers' last mV at ss_cold

  logic [1:0] sync;
  logic [4:0] count;       // cycles since the synchroniser released
  logic [4:0] count_next;
  logic       fast_q;
  logic       clamp_q;
  logic       ready_q;

  // SYNCHRONISER

  // Only sync[0] sees a D other than its clear value when pd falls; every
  // other flop waits for sync[1], so a release close to a clock edge can only
  // delay the wake-up by a cycle.
  always_ff @(posedge clk or posedge pd)
    if (pd) sync <= '0;
    else    sync <= {sync[0], 1'b1};

  // COUNTER

  assign count_next = sync[1] && count != READY_CYCLES ? count + 1'b1 : count;

  always_ff @(posedge clk or posedge pd)
    if (pd) count <= '0;
    else    count <= count_next;

  // OUTPUT FLOPS

  // fast covers counts 1 to FAST_CYCLES, one edge after sync[1] rises:
  // starting it with sync[1] would take a second flop sampling sync[0].
  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      fast_q  <= 1'b0;
      clamp_q <= 1'b1;
      ready_q <= 1'b0;
    end else begin
      fast_q  <= count_next != 0 && count_next <= FAST_CYCLES;
      clamp_q <= count_next < CLAMP_CYCLES;
      ready_q <= count_next == READY_CYCLES;
    end

  // OUTPUTS

  // Gated with pd so that power-down forces them at once rather than a clear
  // delay later, and before the flops have ever been cleared.
  assign fast    = fast_q & ~pd;
  assign fast_n  = ~fast_q | pd;
  assign clamp   = clamp_q | pd;
  assign clamp_n = ~clamp_q & ~pd;
  assign ready   = ready_q & ~pd;

endmodule
