Output change of the regulator from 0.1 to 10 mA, and from 0 to 1 mA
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
* 0.1 mA to 40 us, 10 mA from 41 to 60 us, none from 61 to 80 us and 1 mA from 81 us, given in volts for amperes.
* The steps after 60 us serve the error budget's 0 to 1 mA term and leave the 0.1 to 10 mA figure as it was.
* The load fades below 0.1 V, as an electronic load's compliance does, so it can't pull vout below ground before start-up.
vprogram load_program 0 pwl(0 0.1m 40u 0.1m 41u 10m 60u 10m 61u 0 80u 0 81u 1m)
bload vout 0 i=v(load_program)*tanh(v(vout)/20m)

xdut vin 0 vout en vref hogtide

.options method=gear reltol=1e-4
.save v(vout)

.control
set num_threads=1

* OPERATING POINTS
* A failed operating point must stop the run, so the transient fallback is off (step 0).
optran 0 1 1 0 10u 0

* START-UP AND STEP
* en rises at 1 us. ss_cold settles by about 28 us, and by about 5 us after the step.
* Only settled values are read, so the step may grow to 500 ns once the start-up is over.
tran 10n 100u 0 500n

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
