Output noise of the regulator, 10 Hz to 100 kHz
.include spice/hogtide.spice

* SOURCES
* The figures hold the noise of the regulator's own devices alone. The bench's source resistors are noiseless
* (noisy=0) and the reference is an ideal source, so neither the supply, the enable driver nor the reference adds
* noise that the regulator does not make. The load is a behavioural source, which makes none.
vsupply source_vin 0 dc {vdd} ac 1
rsupply source_vin wire_vin 0.5 noisy=0
lsupply wire_vin vin 1n
venable source_en 0 dc {vdd} pwl(0 0 1u 0 1.1u {vdd})
renable source_en en 1k noisy=0
vreference source_vref 0 {vref}
rreference source_vref vref 1k noisy=0
creference vref 0 1p

* LOAD
* The load fades below 0.1 V, as an electronic load's compliance does.
bload vout 0 i={iload}*tanh(v(vout)/20m)

xdut vin 0 vout en vref hogtide

.options method=gear reltol=1e-4

.control
set num_threads=1

* OPERATING POINTS
* A failed operating point must stop the run, so the transient fallback is off (step 0).
optran 0 1 1 0 10u 0

* RESULTS
* Vectors made before the first analysis outlive every plot, so the results are created here.
let op_vout = 0
let op_degen = 0
let op_good = 0
let settled_good = 0
let settled_vout = 0
let settled_degen = 0
let total_v = 0
let density_100k = 0
let divider_density = 0
let noise_good = 0

* SETTLED STATE FROM EN
* op can find a live regulator where the real one stays dead, so the noise run must sit at the state that a transient from en reaches.
* Only settled values are read, so the step may grow to 500 ns once the start-up is over.
tran 50n 40u 0 500n
let time_end = time[length(time) - 1]
if time_end < 39.99u
  echo "noise: the transient from en stopped at $&time_end s, before the window 38 to 40 us"
else
  meas tran vout_window avg v(vout) from=38u to=40u
  meas tran degen_window avg v(xdut.xbias.degen) from=38u to=40u
  let settled_vout = vout_window
  let settled_degen = degen_window
  let settled_good = 1
end

* OPERATING POINT
op
let op_vout = v(vout)
let op_degen = v(xdut.xbias.degen)

* operating-point guard
* The window is the regulation row's, and 0.046 V is half of degen at tt, as in the psr bench.
let op_good = 1
if op_vout < 1.164
  let op_good = 0
end
if op_vout > 1.236
  let op_good = 0
end
if op_good = 0
  echo "noise: operating point with vout at $&op_vout V, outside 1.164 to 1.236 V"
end
if op_degen < 0.046
  let op_good = 0
  echo "noise: bias below half, degen at $&op_degen V"
end
if settled_good = 0
  let op_good = 0
end
if abs(op_vout - settled_vout) > 5m
  let op_good = 0
  echo "noise: op gives vout $&op_vout V, the transient from en $&settled_vout V"
end
if abs(op_degen - settled_degen) > 0.1*settled_degen
  let op_good = 0
  echo "noise: op gives degen $&op_degen V, the transient from en $&settled_degen V"
end

* NOISE, 10 HZ TO 100 KHZ
* The summary of every device's sources is kept for the breakdown, since ngspice's per-device totals of the kit's
* compiled models are not the output's. With 20 points a decade, 1 kHz is at index 40.
noise v(vout) vsupply dec 20 10 100k 1
let total_v = onoise_total
print all > noise_breakdown.txt
setplot previous
let divider_density = onoise_n.xdut.xdivider.xrb2.nr1[40]

* FIGURES
* A poly resistor that makes no noise would hide a term, so the divider's lower unit must give some at vout
* (34 nV/rtHz at 1 kHz at tt).
if length(frequency) = 81
  if abs(frequency[40]/1k - 1) < 1e-6
    if abs(frequency[80]/100k - 1) < 1e-6
      let density_100k = onoise_spectrum[80]
      let noise_good = 1
    end
  end
end
if noise_good = 0
  echo "noise: the noise sweep has no points at 1 and 100 kHz"
end
if divider_density < 1n
  let noise_good = 0
  echo "noise: the divider's lower unit gives $&divider_density V/rtHz at 1 kHz, so the resistors make no noise"
end
if total_v <= 0
  let noise_good = 0
  echo "noise: the integrated noise is $&total_v V"
end
if total_v > 1
  let noise_good = 0
  echo "noise: the integrated noise is $&total_v V"
end

* curve for the datasheet
noise v(vout) vsupply dec 10 10 10meg
setplot previous
wrdata noise.txt onoise_spectrum

if op_good * noise_good
  let total_uv = 1e6*total_v
  let density_nv = 1e9*density_100k
  let divider_nv = 1e9*divider_density
  echo "output_noise_uvrms = $&total_uv"
  echo "density_100k_nv = $&density_nv"
  echo "divider_density_1k_nv = $&divider_nv"
else
  echo "noise: no valid operating point or noise run, output_noise_uvrms printed as 999"
  echo "output_noise_uvrms = 999"
end
.endc
.end
