Line-step measurement on a known excursion
* vout is 1.2 V at 30 us, before the up step, and peaks at 1.22 V at 31.2 us.
* It is back at 1.2 V by 35 us, dips to 1.185 V at 40.4 us on the down step, and is back by 45 us.

* SOURCES
voutput vout 0 pwl(0 0 20u 1.2 30u 1.2 31.2u 1.22 35u 1.2 40u 1.2 40.4u 1.185 45u 1.2)

.save v(vout)

.control
set num_threads=1

* START-UP AND STEPS
tran 10n 55u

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
