Start-up measurement on a known ramp
* en crosses half the 1.5 V supply at 3 us, and vout ramps from 4 to 14 us to its final 1.2 V.
* vout passes 95 % of it at 13.5 us, so the start-up time is 10.5 us.
* Its peak of 1.26 V at 16 us is an overshoot of 5 %.

* SOURCES
vsupply source_vin 0 1.5
venable en 0 pwl(0 0 2u 0 4u 1.5)
voutput vout 0 pwl(0 0 4u 0 14u 1.2 16u 1.26 22u 1.2)

.save v(vout) v(en) v(source_vin)

.control
set num_threads=1

* START-UP
tran 10n 50u

* FIGURES
let time_end = time[length(time) - 1]
if time_end < 49.99u
  echo "startup: the transient stopped at $&time_end s, before the window 48 to 50 us"
else
  meas tran vout_final avg v(vout) from=48u to=50u
  let half_supply = v(source_vin)[0]/2
  let level_95 = 0.95*vout_final
  let enable_time = -1
  let ready_time = -1
  meas tran enable_time when v(en)=$&half_supply rise=1
  meas tran ready_time when v(vout)=$&level_95 rise=1 td=$&enable_time
  meas tran vout_peak max v(vout) from=1u to=50u
  let crossings_found = (enable_time gt 0)*(ready_time gt enable_time)
  * A dead output crosses 95 % of its own tiny final value at once, so the final value must be regulated.
  let final_regulated = (vout_final ge 1.164)*(vout_final le 1.236)
  if crossings_found = 0
    echo "startup: no en crossing, or vout never reached 95 % of its final value $&vout_final V after it"
    echo "startup_us = 999"
  end
  if crossings_found * (1 - final_regulated)
    echo "startup: the final value $&vout_final V is outside 1.164 to 1.236 V"
    echo "startup_us = 999"
  end
  if crossings_found * final_regulated
    let startup = (ready_time - enable_time)*1e6
    echo "startup_us = $&startup"
  end
  let overshoot = 100*(vout_peak - vout_final)/vout_final
  if overshoot < 0
    let overshoot = 0
  end
  * A dead output's overshoot divides by microvolts, so it too needs a regulated final value.
  if final_regulated = 0
    let overshoot = 999
  end
  echo "overshoot_pct = $&overshoot"
end
.endc
.end
