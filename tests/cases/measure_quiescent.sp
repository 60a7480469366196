Quiescent-current measurement on a known average
* The supply delivers 100 uA to 35 us, 20 uA from 35 to 37 us and 30 uA from 37 to 40 us.
* The input current averages 26 uA from 35 to 40 us, and vout is 1.2 V.

* SOURCES
vsupply source_vin 0 1.5
idraw source_vin 0 pwl(0 100u 34.99u 100u 35u 20u 36.99u 20u 37.01u 30u)
voutput vout 0 pwl(0 0 20u 1.2)

.save v(vout) i(vsupply)

.control
set num_threads=1

* START-UP
tran 10n 40u

* FIGURES
* vsupply feeds the regulator alone, so its current is the input current.
* A regulator that never started draws almost nothing, so the output must be in the regulation window.
let time_end = time[length(time) - 1]
if time_end < 39.99u
  echo "quiescent: the transient stopped at $&time_end s, before the window 35 to 40 us"
else
  let input_current = -i(vsupply)
  meas tran input_average avg input_current from=35u to=40u
  meas tran vout_v avg v(vout) from=35u to=40u
  let iq = input_average*1e6
  let regulating = (vout_v gt 1.164)*(vout_v lt 1.236)
  if regulating
    echo "iq_ua = $&iq"
  else
    echo "quiescent: vout is $&vout_v V, outside 1.164 to 1.236 V, so iq_ua is printed as 999"
    echo "iq_ua = 999"
  end
end
.endc
.end
