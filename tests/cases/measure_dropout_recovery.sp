Dropout-recovery measurement on a known dip and recovery
* vout is 1.2 V at 30 us, before the dip, and 1.1 V at 51 us, at the end of the dip.
* After the return edge starts at 51 us it peaks at 1.3 V at 51.8 us and settles to 1.2 V by 53 us.

* SOURCES
voutput vout 0 pwl(0 0 20u 1.2 30u 1.2 31u 1.1 51u 1.1 51.8u 1.3 53u 1.2)

.save v(vout)

.control
set num_threads=1

* START-UP AND DIP
tran 10n 70u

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
