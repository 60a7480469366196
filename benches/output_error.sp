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
* en rises at 1 us, and ss_cold settles by about 28 us. The short run keeps 30 samples at three corners quick.
tran 20n 32u

* FIGURES
let time_end = time[length(time) - 1]
if time_end < 31.99u
  echo "output_error: the transient stopped at $&time_end s, before the window 30 to 32 us"
else
  meas tran vout_v avg v(vout) from=30u to=32u
  let error = 100*(vout_v - 1.2)/1.2
  echo "vout_error_pct = $&error"
end
.endc
.end
