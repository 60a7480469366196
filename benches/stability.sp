Loop gain and phase margin of the regulator by Tian's method

* SOURCES
vsupply source_vin 0 {vdd}
rsupply source_vin wire_vin 0.5
lsupply wire_vin vin 1n
venable source_en 0 dc {vdd} pwl(0 0 1u 0 1.1u {vdd})
renable source_en en 1k
vreference source_vref 0 {vref}
rreference source_vref vref 1k
creference vref 0 1p

* LOAD
* The load fades below 0.1 V, as an electronic load's compliance does.
bload vout 0 i={iload}*tanh(v(vout)/20m)

* REGULATOR, LOOP BROKEN AT VFB
* The lines of spice/hogtide.spice with vss at ground, the divider output at vfb and the amplifier input at vfb_amp.
xbias vin 0 en nbias pbias ramp bias
xerror vin 0 vref ramp vfb_amp ve vref2 nbias pbias error_amp
xbooster vin 0 ve vref2 gate vout sense en nbias pbias booster
xpass vin gate vout sense pass_device
xdivider vout 0 vfb divider
xcap vout 0 output_cap

* PROBE
vi vfb vfb_amp dc 0 ac 1
ii 0 vfb_amp dc 0 ac 0

.options method=gear reltol=1e-4
.save v(vout) v(gate) v(xbias.degen) v(vfb) v(vfb_amp) i(vi)

.control
set num_threads=1

* RESULTS
* Vectors made before the first analysis outlive every plot, so the results are created here.
let op_vout = 0
let op_gate = 0
let op_degen = 0
let op_good = 0
let settled_good = 0
let settled_vout = 0
let settled_degen = 0

* SETTLED STATE FROM EN
* op can find a live regulator where the real one stays dead, so the ac run must sit at the state that a transient from en reaches.
tran 10n 40u
let time_end = time[length(time) - 1]
if time_end < 39.99u
  echo "stability: the transient from en stopped at $&time_end s, before the window 38 to 40 us"
else
  meas tran vout_window avg v(vout) from=38u to=40u
  meas tran degen_window avg v(xbias.degen) from=38u to=40u
  let settled_vout = vout_window
  let settled_degen = degen_window
  let settled_good = 1
end

* OPERATING POINT
* A failed operating point must stop the run, so the transient fallback is off (step 0).
optran 1 1 1 0 10u 0
op
let op_vout = v(vout)
let op_gate = v(gate)
let op_degen = v(xbias.degen)

* operating-point guard
* The window is the regulation row's, and 0.046 V is half of degen at tt.
let op_good = 1
if op_vout < 1.164
  let op_good = 0
end
if op_vout > 1.236
  let op_good = 0
end
if op_good = 0
  echo "stability: operating point with vout at $&op_vout V, outside 1.164 to 1.236 V"
end
if op_degen < 0.046
  let op_good = 0
  echo "stability: bias below half, degen at $&op_degen V"
end
if settled_good = 0
  let op_good = 0
end
if abs(op_vout - settled_vout) > 5m
  let op_good = 0
  echo "stability: op gives vout $&op_vout V, the transient from en $&settled_vout V"
end
if abs(op_degen - settled_degen) > 0.1*settled_degen
  let op_good = 0
  echo "stability: op gives degen $&op_degen V, the transient from en $&settled_degen V"
end

* LOOP GAIN BY TIAN
ac dec 50 1 1g
alter vi acmag=0
alter ii acmag=1
ac dec 50 1 1g
let tv = -ac1.v(vfb)/ac1.v(vfb_amp)
let ti = -ac2.i(vi)/(ac2.i(vi) + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
* Whole turns are taken off the unwrapped phase so that it starts within half a turn of zero.
let loop_phase = 180/pi*cph(loop)
let loop_phase = loop_phase - 360*floor(loop_phase[0]/360 + 0.5)
let start_db = loop_db[0]
let start_phase = loop_phase[0]
meas ac gain_100k_db find loop_db at=100k

* unity-gain crossings
let crossings = 0
let point = 1
while point < length(loop_db)
  if (loop_db[point - 1] > 0) <> (loop_db[point] > 0)
    let crossings = crossings + 1
  end
  let point = point + 1
end

* margin
let loop_good = 0
let ugf_hz = 0
let margin = -99
if abs(start_phase) > 90
  echo "loop gain: positive feedback, the phase is $&start_phase degrees at 1 Hz"
else
  if start_db <= 0
    echo "loop gain: $&start_db dB at 1 Hz, no gain to cross from"
  else
    if crossings <> 1
      echo "loop gain: $&crossings unity-gain crossings from 1 Hz to 1 GHz, not one"
    else
      meas ac ugf_hz when loop_db=0 fall=1
      meas ac phase_at_ugf find loop_phase when loop_db=0 fall=1
      let margin = 180 + phase_at_ugf
      let loop_good = 1
    end
  end
end

* FIGURES
echo "op_vout_v = $&op_vout"
echo "op_gate_v = $&op_gate"
echo "op_degen_v = $&op_degen"
echo "gain_1hz_db = $&start_db"
echo "unity_crossings = $&crossings"
let figures_good = op_good * loop_good
if figures_good
  echo "phase_margin_deg = $&margin"
else
  echo "stability: no valid margin, phase_margin_deg printed as -99"
  echo "phase_margin_deg = -99"
end
.endc
.end
