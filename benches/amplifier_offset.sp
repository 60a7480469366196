Input-referred offset of the regulator's loop at 1 mA, settled from en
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
bload vout 0 i=1m*tanh(v(vout)/20m)

xdut vin 0 vout en vref hogtide

.options method=gear reltol=1e-4
.save v(vout) v(vref) v(xdut.vfb) v(xdut.xbias.degen)

.control
set num_threads=1

* OPERATING POINTS
* A failed operating point must stop the run, so the transient fallback is off (step 0).
optran 0 1 1 0 10u 0

* START-UP
* en rises at 1 us. At ss_cold vfb takes up to about 70 us to settle within a few microvolts, as the soft-start
* ramp rises on past vref and its input device lets go of the error amplifier's tail.
* Only settled values are read, so the step may grow to 500 ns once the start-up is over.
tran 20n 80u 0 500n

* FIGURES
* In closed loop vfb - vref is the loop's input-referred offset, which the divider's own mismatch does not enter.
* The offset must hold still from 70 to 80 us, and 0.046 V is half of degen at tt, as in the psr bench.
let time_end = time[length(time) - 1]
if time_end < 79.99u
  echo "amplifier_offset: the transient stopped at $&time_end s, before the window 78 to 80 us"
else
  let offset = v(xdut.vfb) - v(vref)
  meas tran vout_v avg v(vout) from=78u to=80u
  meas tran degen_v avg v(xdut.xbias.degen) from=78u to=80u
  meas tran offset_early avg offset from=70u to=72u
  meas tran offset_late avg offset from=78u to=80u
  let drift = abs(offset_late - offset_early)
  let good = 1
  if vout_v < 1.164
    let good = 0
  end
  if vout_v > 1.236
    let good = 0
  end
  if good = 0
    echo "amplifier_offset: vout at $&vout_v V, outside 1.164 to 1.236 V"
  end
  if degen_v < 0.046
    let good = 0
    echo "amplifier_offset: bias below half, degen at $&degen_v V"
  end
  if drift > 10u
    let good = 0
    echo "amplifier_offset: the offset moved by $&drift V from 70 to 80 us"
  end
  if good
    let offset_input = 1000*offset_late
    let offset_vout = 3*offset_input
    echo "offset_input_mv = $&offset_input"
    echo "offset_vout_mv = $&offset_vout"
  else
    echo "amplifier_offset: no settled regulation, the offsets are printed as 999"
    echo "offset_input_mv = 999"
    echo "offset_vout_mv = 999"
  end
end
.endc
.end
