Power-up of the regulator with en tied to its input as the input ramps from 0 to 1.5 V
.include spice/hogtide.spice

* SOURCES
* vin ramps from 0 at 1 us to {vdd}, which the row sets to 1.5 V, at 11 us.
vsupply source_vin 0 pwl(0 0 1u 0 11u {vdd})
rsupply source_vin wire_vin 0.5
lsupply wire_vin vin 1n
* en is tied to the input pin, so it rises with vin.
renable vin en 1k
vreference source_vref 0 {vref}
rreference source_vref vref 1k
creference vref 0 1p

* LOAD
* The load fades below 0.1 V, as an electronic load's compliance does, so it can't pull vout below ground before start-up.
bload vout 0 i={iload}*tanh(v(vout)/20m)

xdut vin 0 vout en vref hogtide

.options method=gear reltol=1e-4
.save v(vout) v(source_vin)

.control
set num_threads=1

* OPERATING POINTS
* A failed operating point must stop the run, so the transient fallback is off (step 0).
optran 0 1 1 0 10u 0

* POWER-UP
* vin reaches its level at 11 us. The last 2 us give the final value.
tran 10n 50u
wrdata power_up.txt v(vout) v(source_vin)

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
