Peak of the regulator's output on recovery from a dip of its input into dropout
.include spice/hogtide.spice

* SOURCES
* vin rests at {vdd}, which the row sets to 1.5 V, falls to 1.25 V from 30 to 31 us, stays there for 20 us
* and is back at 52 us, with 1 us edges.
vsupply source_vin 0 pwl(0 {vdd} 30u {vdd} 31u 1.25 51u 1.25 52u {vdd})
rsupply source_vin wire_vin 0.5
lsupply wire_vin vin 1n
* en is input-level logic, so once high it follows the input through the dip.
venable source_en 0 pwl(0 0 1u 0 1.1u {vdd} 30u {vdd} 31u 1.25 51u 1.25 52u {vdd})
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

* START-UP AND DIP
* en rises at 1 us, and ss_cold settles by about 28 us. The last 18 us hold the recovery's peak and its settling.
tran 10n 70u
wrdata dropout_recovery.txt v(vout)

* FIGURES
let time_end = time[length(time) - 1]
if time_end < 69.99u
  echo "dropout_recovery: the transient stopped at $&time_end s, before the end of the window 51 to 70 us"
else
  meas tran vout_before_dip_v find v(vout) at=30u
  meas tran vout_end_of_dip_v find v(vout) at=51u
  meas tran peak_after_return max v(vout) from=51u to=70u
  meas tran vout_recovered_v avg v(vout) from=68u to=70u
  let regulating = (vout_before_dip_v gt 1.164)*(vout_before_dip_v lt 1.236)
  * An output that never comes back from the dip has no peak above the limit, so it must be regulating again at the end.
  let recovered = (vout_recovered_v gt 1.164)*(vout_recovered_v lt 1.236)
  if regulating * recovered
    echo "recovery_peak_v = $&peak_after_return"
  else
    echo "dropout_recovery: vout is $&vout_before_dip_v V before the dip and $&vout_recovered_v V from 68 to 70 us, not both within 1.164 to 1.236 V, so the figure is printed as 999"
    echo "recovery_peak_v = 999"
  end
end
.endc
.end
