Offset measurement on known levels
* From 78 to 80 us vfb steps from 0.400498 to 0.400502 V at 79 us, 0.5 mV above vref on average, and from 70 to
* 72 us it sits at 0.400498 V, so it moved by 2 uV. The offset at vout is 1.5 mV. vout is 1.2 V and degen 0.09 V.

* SOURCES
voutput vout 0 pwl(0 0 20u 1.2)
vreference vref 0 0.4
vnode_vfb xdut.vfb 0 pwl(0 0 20u 0.39 69.99u 0.39 70u 0.400498 78.99u 0.400498 79.01u 0.400502)
vnode_degen xdut.xbias.degen 0 0.09

.save v(vout) v(vref) v(xdut.vfb) v(xdut.xbias.degen)

.control
set num_threads=1

* START-UP
tran 20n 80u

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
