Load-step measurement on a known excursion
* vout is 1.2 V at 34 us and dips to 1.155 V, an undershoot of 45 mV.
* It is 1.19 V at 50 us and peaks at 1.215 V, an overshoot back of 25 mV.
* Each excursion rings once, with the larger swing first.

* SOURCES
voutput vout 0 pwl(0 0 20u 1.2 34u 1.2 35u 1.155 36u 1.18 37u 1.165 40u 1.19 50u 1.19 51u 1.215 52u 1.195 53u 1.205 56u 1.2)

.save v(vout)

.control
set num_threads=1

* STEPS
tran 5n 66u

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
