// Load-step bench of the regulator model, timed as the transistor load-step bench, printing vout every 10 ns.
`timescale 1ns / 1ps

module step;
  real vin, vss, vref, iload, vout, now;
  logic en;

  hogtide #(
`include "parameters.svh"
  ) dut (.vin(vin), .vss(vss), .en(en), .vref(vref), .iload(iload), .vout(vout));

  // 0.1 mA, up to 10 mA from 34 to 35 us, back from 50 to 51 us
  function automatic real load_program(input real t);
    if (t < 34.0e-6) load_program = 0.1e-3;
    else if (t < 35.0e-6) load_program = 0.1e-3 + 9.9e-3 * (t - 34.0e-6) / 1.0e-6;
    else if (t < 50.0e-6) load_program = 10.0e-3;
    else if (t < 51.0e-6) load_program = 10.0e-3 - 9.9e-3 * (t - 50.0e-6) / 1.0e-6;
    else load_program = 0.1e-3;
  endfunction

  initial begin
    vss = 0.0;
    vin = 1.5;
    if (!$value$plusargs("vref=%f", vref)) vref = 0.4;
    en = 1'b1;
    iload = load_program(0.0);
  end

  always #10 begin
    now = $realtime * 1.0e-9;
    iload = load_program(now);
    $display("%.8e %.8e", now, vout);
    if (now >= 66.0e-6) $finish;
  end
endmodule
