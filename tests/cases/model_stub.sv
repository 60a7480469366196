// Stand-in for the regulator model whose ripple gain is set by a plusarg, for the ripple bench's tests.
`timescale 1ns / 1ps

module hogtide #(
  parameter real time_step = 1.0e-9
) (
  input real vin,
  input real vss,
  input logic en,
  input real vref,
  input real iload,
  output real vout
);
  localparam real step_ns = time_step * 1.0e9;
  real gain, delay;
  logic still;

  initial begin
    if (!$value$plusargs("stub_gain=%f", gain)) gain = 0.01;
    if (!$value$plusargs("stub_delay=%f", delay)) delay = 0.0;
    still = $test$plusargs("stub_still");
  end

  // a gain of zero leaves vout undriven, as a broken model would
  always @(vin) begin
    if (still) vout <= 1.2;
    else if (gain != 0.0) vout <= #(delay) 1.2 + gain * (vin - 1.5);
  end
endmodule
