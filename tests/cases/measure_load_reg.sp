Load-regulation measurement on known averages
* vout steps from 1.19 to 1.21 V at 38.5 us, an average of 1.205 V from 38 to 40 us.
* It steps from 1.19 to 1.2 V at 59.5 us, an average of 1.1925 V from 58 to 60 us.
* The load regulation is 12.5 mV.
* The run stops at 60 us, so the 0 to 1 mA figure is not printed. The tests extend it to 100 us.

* SOURCES
voutput vout 0 pwl(0 0 20u 1.19 38.49u 1.19 38.51u 1.21 41u 1.21 42u 1.19 59.49u 1.19 59.51u 1.2)

.save v(vout)

.control
set num_threads=1

* STEP
tran 10n 60u

* FIGURES
let time_end = time[length(time) - 1]
if time_end < 59.99u
  echo "load_reg: the transient stopped at $&time_end s, before the end of the window 58 to 60 us"
else
  meas tran vout_light avg v(vout) from=38u to=40u
  meas tran vout_heavy avg v(vout) from=58u to=60u
  let regulation = 1000*abs(vout_light - vout_heavy)
  let regulating = (vout_light gt 1.164)*(vout_light lt 1.236)
  if regulating
    echo "load_regulation_mv = $&regulation"
  else
    echo "load_reg: vout at 0.1 mA is $&vout_light V, outside 1.164 to 1.236 V, so the figure is printed as 999"
    echo "load_regulation_mv = 999"
  end
end

* 0 TO 1 MA
if time_end < 99.99u
  echo "load_reg: the transient stopped at $&time_end s, before the end of the window 98 to 100 us"
else
  meas tran vout_none avg v(vout) from=78u to=80u
  meas tran vout_one avg v(vout) from=98u to=100u
  let regulation_one = 1000*abs(vout_none - vout_one)
  let regulating_none = (vout_none gt 1.164)*(vout_none lt 1.236)
  if regulating_none
    echo "load_regulation_1ma_mv = $&regulation_one"
  else
    echo "load_reg: vout at no load is $&vout_none V, outside 1.164 to 1.236 V, so the figure is printed as 999"
    echo "load_regulation_1ma_mv = 999"
  end
end
.endc
.end
