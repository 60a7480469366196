// Self-checking bench of the regulator model: start-up from en, a load step, supply ripple and shut-down.
`timescale 1ns / 1ps

module testbench;
  real vin, vss, vref, iload, vout;
  logic en;

  hogtide dut (.vin(vin), .vss(vss), .en(en), .vref(vref), .iload(iload), .vout(vout));

  integer checks, failures;
  real now, enabled_at, reached_at, peak, lowest, settled, ripple_amplitude, phase;
  real sum_in_sin, sum_in_cos, sum_out_sin, sum_out_cos, rejection;
  logic rippling, summing;

  task automatic check(input logic good, input string what);
    checks = checks + 1;
    if (!good) begin
      failures = failures + 1;
      $display("FAIL %s", what);
    end else begin
      $display("pass %s", what);
    end
  endtask

  // UNKNOWN OR OUT-OF-RANGE OUTPUT
  // Checked at every step once en is defined.
  logic range_good;
  initial range_good = 1'b1;
  always #(dut.step_ns) begin
    if (!$isunknown(en) && (vout != vout || vout < vss - 0.05 || vout > vin + 0.05)) begin
      if (range_good) $display("FAIL vout is %f V at %0.3f us, outside vss to vin", vout, $realtime / 1000.0);
      range_good = 1'b0;
    end
  end

  // RIPPLE AND ITS FOURIER SUMS
  always #(dut.step_ns) begin
    now = $realtime * 1.0e-9;
    phase = 2.0 * 3.14159265358979 * 100.0e3 * now;
    vin = 1.5 + (rippling ? ripple_amplitude * $sin(phase) : 0.0);
    if (summing) begin
      sum_in_sin = sum_in_sin + (vin - 1.5) * $sin(phase);
      sum_in_cos = sum_in_cos + (vin - 1.5) * $cos(phase);
      sum_out_sin = sum_out_sin + vout * $sin(phase);
      sum_out_cos = sum_out_cos + vout * $cos(phase);
    end
  end

  // The load moves in 100 instantaneous steps, 10 ns apart. Each step drops vout at once through the
  // damping resistor, so the dip is the staircase's and not that of the load-step bench's 1 us edge.
  task automatic ramp_load(input real from, input real to);
    integer i;
    for (i = 1; i <= 100; i = i + 1) begin
      #10;
      iload = from + (to - from) * i / 100.0;
    end
  endtask

  initial begin
    checks = 0;
    failures = 0;
    vss = 0.0;
    vref = 0.4;
    iload = 0.0;
    ripple_amplitude = 1.0e-3;
    rippling = 1'b0;
    summing = 1'b0;
    sum_in_sin = 0.0;
    sum_in_cos = 0.0;
    sum_out_sin = 0.0;
    sum_out_cos = 0.0;
    en = 1'bx;

    // OFF
    #500 en = 1'b0;
    #1500;
    check(vout < 0.01, $sformatf("vout %.4f V with en low", vout));

    // START-UP AT NO LOAD
    en = 1'b1;
    enabled_at = $realtime;
    reached_at = -1.0;
    peak = 0.0;
    while ($realtime - enabled_at < 40000) begin
      #(dut.step_ns);
      if (reached_at < 0 && vout >= 0.95 * 1.2) reached_at = $realtime;
      if (vout > peak) peak = vout;
    end
    settled = vout;
    check(reached_at > 0 && reached_at - enabled_at <= 20000,
          $sformatf("start-up to 95 %% in %.2f us, at most 20 us", (reached_at - enabled_at) / 1000.0));
    check((peak - settled) / settled <= 0.05, $sformatf("start-up overshoot %.2f %%, at most 5 %%", 100.0 * (peak - settled) / settled));
    check(settled >= 1.164 && settled <= 1.236, $sformatf("vout %.4f V at no load, within 1.164 to 1.236 V", settled));

    // LOAD STEP 0.1 TO 10 MA
    iload = 0.1e-3;
    #40000;
    settled = vout;
    lowest = vout;
    fork
      ramp_load(0.1e-3, 10.0e-3);
      begin
        repeat (20000) begin
          #(dut.step_ns);
          if (vout < lowest) lowest = vout;
        end
      end
    join
    check(settled - lowest <= 0.2, $sformatf("undershoot %.1f mV for 0.1 to 10 mA, at most 200 mV", 1000.0 * (settled - lowest)));
    #40000;
    check(vout >= 1.164 && vout <= 1.236, $sformatf("vout %.4f V at 10 mA, within 1.164 to 1.236 V", vout));
    check(settled - vout <= 10.0e-3, $sformatf("load regulation %.3f mV from 0.1 to 10 mA, at most 10 mV", 1000.0 * (settled - vout)));

    // SUPPLY RIPPLE AT 10 MA
    rippling = 1'b1;
    #100000;
    summing = 1'b1;
    #100000;
    summing = 1'b0;
    rippling = 1'b0;
    rejection = 20.0 * $log10($sqrt(sum_out_sin ** 2 + sum_out_cos ** 2) / $sqrt(sum_in_sin ** 2 + sum_in_cos ** 2));
    check(rejection <= -26.0, $sformatf("supply rejection %.1f dB at 100 kHz and 10 mA, at most -26 dB", rejection));

    // SHUT-DOWN AT NO LOAD
    ramp_load(10.0e-3, 0.0);
    #20000 en = 1'b0;
    #100000;
    check(vout < 0.1, $sformatf("vout %.4f V 100 us after en falls", vout));

    check(range_good, "vout known and between vss and vin throughout");
    $display("model testbench: %0d checks, %0d failed", checks, failures);
    $finish;
  end
endmodule
