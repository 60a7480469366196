Input current of the regulator at no load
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

xdut vin 0 vout en vref hogtide

.options method=gear reltol=1e-4
.save v(vout) i(vsupply)

.control
set num_threads=1

* OPERATING POINTS
* A failed operating point must stop the run, so the transient fallback is off (step 0).
optran 0 1 1 0 10u 0

* START-UP
* en rises at 1 us. The window from 35 to 40 us is settled at every corner.
* Only settled values are read, so the step may grow to 500 ns once the start-up is over.
tran 10n 40u 0 500n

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
