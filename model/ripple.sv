// Supply ripple bench of the regulator model, for the model bench's agreement figure.
`timescale 1ns / 1ps

module ripple;
  real vin, vss, vref, iload, vout;
  logic en;

  hogtide #(
`include "parameters.svh"
  ) dut (.vin(vin), .vss(vss), .en(en), .vref(vref), .iload(iload), .vout(vout));

  real supply, amplitude, frequency, settle, window, load;
  real sum_in_sin, sum_in_cos, sum_out_sin, sum_out_cos, phase, now, gain;
  integer periods;

  initial begin
    if (!$value$plusargs("supply=%f", supply)) supply = 1.5;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 1.0e-3;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 100.0e3;
    if (!$value$plusargs("load=%f", load)) load = 1.0e-3;
    if (!$value$plusargs("vref=%f", vref)) vref = 0.4;
    if (!$value$plusargs("periods=%d", periods)) periods = 10;
    settle = periods / frequency;
    window = periods / frequency;
    vss = 0.0;
    iload = load;
    vin = supply;
    en = 1'b1;
    sum_in_sin = 0.0;
    sum_in_cos = 0.0;
    sum_out_sin = 0.0;
    sum_out_cos = 0.0;
  end

  // RIPPLE AND ITS FOURIER SUMS
  always #(dut.step_ns) begin
    now = $realtime * 1.0e-9;
    phase = 2.0 * 3.14159265358979 * frequency * now;
    vin = supply + amplitude * $sin(phase);
    if (now > settle && (vout != vout || vout < vss + 0.1 || vout > vin)) begin
      $display("ripple: vout is %f V at %g s, not regulated", vout, now);
      $finish;
    end
    if (now > settle && now <= settle + window) begin
      sum_in_sin = sum_in_sin + (vin - supply) * $sin(phase);
      sum_in_cos = sum_in_cos + (vin - supply) * $cos(phase);
      sum_out_sin = sum_out_sin + vout * $sin(phase);
      sum_out_cos = sum_out_cos + vout * $cos(phase);
    end
    if (now > settle + window) begin
      gain = $sqrt(sum_out_sin ** 2 + sum_out_cos ** 2) / $sqrt(sum_in_sin ** 2 + sum_in_cos ** 2);
      $display("vout_v = %.6f", vout);
      // below -120 dB vout has not moved; what remains is the window's leakage of its DC level
      if (gain > 1.0e-6) $display("psr_db = %.3f", 20.0 * $log10(gain));
      else $display("ripple: vout does not move with vin");
      $finish;
    end
  end
endmodule
