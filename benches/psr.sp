Supply rejection of the regulator at 100 kHz
.include spice/hogtide.spice
* Leaves that stay schematic in the drawn core's configuration, which does not list them
.include build/xschem/bias.spice
.include build/xschem/pass_device.spice
.include build/xschem/divider.spice
.include build/xschem/output_cap.spice

* SOURCES
vsupply source_vin 0 {vdd} ac 1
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

xdut vin 0 vout en vref hogtide

.options method=gear reltol=1e-4
.save v(vout) v(source_vin) v(xdut.gate) v(xdut.xbias.degen) v(xdut.xbooster.cbn)

.control
set num_threads=1

* OPERATING POINTS
* A failed operating point must stop the run, so the transient fallback is off (step 0).
optran 0 1 1 0 10u 0

* RESULTS
* Vectors made before the first analysis outlive every plot, so the results are created here.
let op_vout = 0
let op_gate = 0
let op_degen = 0
let op_cbn = 0
let op_buffer_vds = 0
let op_good = 0
let settled_good = 0
let settled_vout = 0
let settled_degen = 0

* SETTLED STATE FROM EN
* op can find a live regulator where the real one stays dead, so the ac run must sit at the state that a transient from en reaches.
* Only settled values are read, so the step may grow to 500 ns once the start-up is over.
tran 50n 40u 0 500n
let time_end = time[length(time) - 1]
if time_end < 39.99u
  echo "psr: the transient from en stopped at $&time_end s, before the window 38 to 40 us"
else
  meas tran vout_window avg v(vout) from=38u to=40u
  meas tran degen_window avg v(xdut.xbias.degen) from=38u to=40u
  let settled_vout = vout_window
  let settled_degen = degen_window
  let settled_good = 1
end

* OPERATING POINT
op
let op_vout = v(vout)
let op_gate = v(xdut.gate)
let op_degen = v(xdut.xbias.degen)
let op_cbn = v(xdut.xbooster.cbn)
let op_buffer_vds = op_gate - op_cbn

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
  echo "psr: operating point with vout at $&op_vout V, outside 1.164 to 1.236 V"
end
if op_degen < 0.046
  let op_good = 0
  echo "psr: bias below half, degen at $&op_degen V"
end
if settled_good = 0
  let op_good = 0
end
if abs(op_vout - settled_vout) > 5m
  let op_good = 0
  echo "psr: op gives vout $&op_vout V, the transient from en $&settled_vout V"
end
if abs(op_degen - settled_degen) > 0.1*settled_degen
  let op_good = 0
  echo "psr: op gives degen $&op_degen V, the transient from en $&settled_degen V"
end

* SUPPLY REJECTION
ac dec 10 1k 10meg
let rejection_db = db(v(vout)/v(source_vin))
wrdata psr.txt rejection_db
meas ac rejection_100k find rejection_db at=100k

* FIGURES
echo "op_vout_v = $&op_vout"
echo "op_gate_v = $&op_gate"
echo "op_degen_v = $&op_degen"
* current buffer XMCGN, drain at the gate and source at cbn
echo "op_cbn_v = $&op_cbn"
echo "op_buffer_vds_v = $&op_buffer_vds"
if op_good
  echo "psr_100k_db = $&rejection_100k"
else
  echo "psr: no valid operating point, psr_100k_db printed as 99"
  echo "psr_100k_db = 99"
end
.endc
.end
