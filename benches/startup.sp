Start-up time and overshoot of the regulator from enable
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
bload vout 0 i={iload}*tanh(v(vout)/20m)

xdut vin 0 vout en vref hogtide

.options method=gear reltol=1e-4
.save v(vout) v(en) v(source_vin) i(vsupply)

.control
set num_threads=1

* OPERATING POINTS
* A failed operating point must stop the run, so the transient fallback is off (step 0).
optran 0 1 1 0 10u 0

* DISABLED
* en is low at time zero, so this operating point has every block off.
op
let disabled_current = -i(vsupply)*1e9
echo "disabled_current_na = $&disabled_current"

* START-UP
* en rises at 1 us. The last 2 us give the final value, settled by about 28 us at ss_cold.
tran 10n 50u
wrdata startup.txt v(vout) v(en)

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
