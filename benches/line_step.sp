Output excursion of the regulator for an input step from 1.5 to 2.0 V and back
.include spice/hogtide.spice

* SOURCES
* vin rests at {vdd}, which the row sets to 1.5 V, rises to 2.0 V from 30 to 31 us and falls back from 40 to 41 us.
vsupply source_vin 0 pwl(0 {vdd} 30u {vdd} 31u 2.0 40u 2.0 41u {vdd})
rsupply source_vin wire_vin 0.5
lsupply wire_vin vin 1n
* en is input-level logic, so once high it follows the input through the step.
venable source_en 0 pwl(0 0 1u 0 1.1u {vdd} 30u {vdd} 31u 2.0 40u 2.0 41u {vdd})
renable source_en en 1k
vreference source_vref 0 {vref}
rreference source_vref vref 1k
creference vref 0 1p

* LOAD
* The load fades below 0.1 V, as an electronic load's compliance does, so it can't pull vout below ground before start-up.
bload vout 0 i={iload}*tanh(v(vout)/20m)

xdut vin 0 vout en vref hogtide

.options method=gear reltol=1e-4
.save v(vout)

.control
set num_threads=1

* OPERATING POINTS
* A failed operating point must stop the run, so the transient fallback is off (step 0).
optran 0 1 1 0 10u 0

* START-UP AND STEPS
* en rises at 1 us, and ss_cold settles by about 28 us. The last 14 us hold the settling after the down step.
tran 10n 55u
wrdata line_step.txt v(vout)

* FIGURES
let time_end = time[length(time) - 1]
if time_end < 54.99u
  echo "line_step: the transient stopped at $&time_end s, before the end of the window 30 to 55 us"
else
  meas tran vout_before_step_v find v(vout) at=30u
  meas tran high_steps max v(vout) from=30u to=55u
  meas tran low_steps min v(vout) from=30u to=55u
  let regulating = (vout_before_step_v gt 1.164)*(vout_before_step_v lt 1.236)
  if regulating
    echo "line_step_high_v = $&high_steps"
    echo "line_step_low_v = $&low_steps"
  else
    echo "line_step: vout before the step is $&vout_before_step_v V, outside 1.164 to 1.236 V, so the figures are printed as 999 and 0"
    echo "line_step_high_v = 999"
    echo "line_step_low_v = 0"
  end
end
.endc
.end
