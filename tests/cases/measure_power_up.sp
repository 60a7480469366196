Power-up measurement on a known ramp
* vin ramps from 0 at 1 us to 1.5 V at 11 us, and is within 0.01 % of it at 10.999 us.
* vout ramps from 12 to 20 us to its final 1.2 V, and passes 95 % of it at 19.6 us, so the power-up time is 8.601 us.
* Its peak of 1.26 V at 22 us is an overshoot of 5 %.

* SOURCES
vsupply source_vin 0 pwl(0 0 1u 0 11u 1.5)
voutput vout 0 pwl(0 0 12u 0 20u 1.2 22u 1.26 28u 1.2)

.save v(vout) v(source_vin)

.control
set num_threads=1

* POWER-UP
tran 10n 50u

* FIGURES
let time_end = time[length(time) - 1]
if time_end < 49.99u
  echo "power_up: the transient stopped at $&time_end s, before the window 48 to 50 us"
else
  meas tran vout_final avg v(vout) from=48u to=50u
  meas tran vin_final find v(source_vin) at=50u
  * vin reaches its level when it is within 0.01 % of it, 1 ns before the end of its ramp.
  let vin_top = 0.9999*vin_final
  let level_95 = 0.95*vout_final
  let vin_top_time = -1
  let ready_time = -1
  meas tran vin_top_time when v(source_vin)=$&vin_top rise=1
  meas tran ready_time when v(vout)=$&level_95 rise=1
  meas tran vout_peak max v(vout) from=1u to=50u
  * A dead output crosses 95 % of its own tiny final value at once, so the final value must be regulated.
  let final_regulated = (vout_final ge 1.164)*(vout_final le 1.236)
  let crossings_found = (vin_top_time gt 0)*(ready_time gt 0)
  if crossings_found * final_regulated
    * An output that is at 95 % before vin reaches its level reads 0.
    let power_up = (ready_time - vin_top_time)*1e6
    if power_up < 0
      let power_up = 0
    end
    echo "power_up_us = $&power_up"
  else
    echo "power_up: vin never reached its level, vout never reached 95 % of its final value, or the final value $&vout_final V is outside 1.164 to 1.236 V"
    echo "power_up_us = 999"
  end
  let overshoot = 100*(vout_peak - vout_final)/vout_final
  if overshoot < 0
    let overshoot = 0
  end
  * A dead output's overshoot divides by microvolts, so it too needs a regulated final value.
  if final_regulated = 0
    let overshoot = 999
  end
  echo "power_up_overshoot_pct = $&overshoot"
end
.endc
.end
