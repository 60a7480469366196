Output error of the regulator before trim at 1 mA
.include spice/hogtide.spice

* SOURCES
vsupply source_vin 0 {vdd}
rsupply source_vin wire_vin 0.5
lsupply wire_vin vin 1n
venable source_en 0 pwl(0 0 1u 0 1.1u {vdd})
renable source_en en 1k
vreference source_vref 0 {vref}
rreference source_vref vref 1k
creference vref 0 1p

* LOAD
* The load fades below 0.1 V, as an electronic load's compliance does, so it can't pull vout below ground before start-up.
bload vout 0 i=1m*tanh(v(vout)/20m)

xdut vin 0 vout en vref hogtide

.options method=gear reltol=1e-4
.save v(vout)

.control
set num_threads=1

* OPERATING POINTS
* A failed operating point must stop the run, so the transient fallback is off (step 0).
optran 0 1 1 0 10u 0

* START-UP
* en rises at 1 us. The output is within 0.1 % by about 28 us at ss_cold, but its last millivolt takes up to
* about 55 us there, as the soft-start ramp rises on past vref, so the window sits at the end of 60 us.
* Only settled values are read, so the step may grow to 500 ns once the start-up is over.
tran 20n 60u 0 500n

* FIGURES
let time_end = time[length(time) - 1]
if time_end < 59.99u
  echo "output_error: the transient stopped at $&time_end s, before the window 58 to 60 us"
else
  meas tran vout_v avg v(vout) from=58u to=60u
  let error = 100*(vout_v - 1.2)/1.2
  echo "vout_error_pct = $&error"
end
.endc
.end
