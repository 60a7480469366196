Output excursion of the regulator for a 0.1 to 10 mA load step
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
* 0.1 mA to 34 us, 10 mA from 35 to 50 us, 0.1 mA from 51 us, given in volts for amperes.
* The load fades below 0.1 V, as an electronic load's compliance does, so it can't pull vout below ground before start-up.
vprogram load_program 0 pwl(0 0.1m 34u 0.1m 35u 10m 50u 10m 51u 0.1m)
bload vout 0 i=v(load_program)*tanh(v(vout)/20m)

xdut vin 0 vout en vref hogtide

.options method=gear reltol=1e-4
.save v(vout)

.control
set num_threads=1

* OPERATING POINTS
* A failed operating point must stop the run, so the transient fallback is off (step 0).
optran 0 1 1 0 10u 0

* START-UP AND STEPS
* en rises at 1 us, and ss_cold settles by about 28 us.
* Steps of 5 ns, because gear at 10 ns damps fast ringing and reads the undershoot low.
tran 5n 66u
wrdata load_step.txt v(vout)

* FIGURES
let time_end = time[length(time) - 1]
if time_end < 65.99u
  echo "load_step: the transient stopped at $&time_end s, before the end of the window 50 to 66 us"
else
  meas tran before_up find v(vout) at=34u
  meas tran low_up min v(vout) from=34u to=50u
  meas tran before_down find v(vout) at=50u
  meas tran high_down max v(vout) from=50u to=66u
  let undershoot = 1000*(before_up - low_up)
  let overshoot_back = 1000*(high_down - before_down)
  let regulating = (before_up gt 1.164)*(before_up lt 1.236)
  if regulating
    echo "undershoot_mv = $&undershoot"
    echo "overshoot_back_mv = $&overshoot_back"
  else
    echo "load_step: vout before the step is $&before_up V, outside 1.164 to 1.236 V, so the figures are printed as 999"
    echo "undershoot_mv = 999"
    echo "overshoot_back_mv = 999"
  end
end
.endc
.end
