Input-referred offset of the error amplifier and booster, pass current held at 1 mA plus the divider's

* SOURCES
vsupply source_vin 0 {vdd}
rsupply source_vin wire_vin 0.5
lsupply wire_vin vin 1n
venable en 0 {vdd}
vreference vref 0 {vref}
vfeedback vfb 0 {vref}

* AMPLIFIER AND BOOSTER
* The lines of spice/hogtide.spice with vss at ground and no divider. vfb is driven and vout is held at 1.2 V,
* so the current into vhold is the pass current.
xbias vin 0 en nbias pbias ramp bias
xerror vin 0 vref ramp vfb ve vref2 nbias pbias en error_amp
xbooster vin 0 ve vref2 gate vout sense en nbias pbias booster
xpass vin gate vout sense pass_device
vhold vout 0 1.2

* DIVIDER CURRENT
* A divider of its own at 1.2 V gives the current that the pass device carries for it in the regulator.
xdivider divider_top 0 divider_tap divider
vdivider divider_top 0 1.2

.options reltol=1e-4
.save v(vfb) v(vref) v(xbias.degen) i(vhold) i(vdivider)

.control
set num_threads=1

* RESULTS
* Vectors made before the first analysis outlive every plot, so the results are created here.
let offset_good = 0
let target = 0
let divider_current = 0
let vfb_coarse = 0
let vfb_fine = 0
let reference = 0
let degen = 0
let bias_good = 0
let coarse_found = 0
let coarse_start = 0
let coarse_stop = 0
let fine_found = 0
let fine_start = 0
let fine_stop = 0

* OPERATING POINT AT BALANCE
op
let reference = v(vref)
let degen = v(xbias.degen)
let divider_current = -i(vdivider)
let target = 1m + divider_current
let divider_current_ua = 1e6*divider_current
echo "divider_current_ua = $&divider_current_ua"

* bias guard
* 0.046 V is half of degen at tt, as in the psr and stability benches.
let bias_good = 1
if degen < 0.046
  let bias_good = 0
  echo "amplifier_offset: bias below half, degen at $&degen V"
end

* COARSE SWEEP
* The pass current falls as vfb rises, from tens of milliamperes to nothing within about 40 uV at tt.
let coarse_start = reference - 40m
let coarse_stop = reference + 40m
dc vfeedback $&coarse_start $&coarse_stop 0.2m
let pass_current = i(vhold)
let low_end = pass_current[0]
let high_end = pass_current[length(pass_current) - 1]
if (low_end gt target)*(high_end lt target)
  meas dc coarse_crossing when pass_current=$&target fall=1
  let vfb_coarse = coarse_crossing
  let coarse_found = 1
else
  echo "amplifier_offset: the pass current runs from $&low_end to $&high_end A over vfb $&coarse_start to $&coarse_stop V, not through $&target A"
end

* FINE SWEEP
* 1 uV steps over 0.8 mV around the coarse crossing.
if coarse_found
  let fine_start = vfb_coarse - 0.4m
  let fine_stop = vfb_coarse + 0.4m
  dc vfeedback $&fine_start $&fine_stop 1u
  let pass_current = i(vhold)
  let low_end = pass_current[0]
  let high_end = pass_current[length(pass_current) - 1]
  if (low_end gt target)*(high_end lt target)
    meas dc fine_crossing when pass_current=$&target fall=1
    let vfb_fine = fine_crossing
    let fine_found = 1
  else
    echo "amplifier_offset: the fine sweep around $&vfb_coarse V does not cross $&target A"
  end
end

* FIGURES
* The divider's ratio of 3 takes the offset to vout.
let offset_good = bias_good * fine_found
if offset_good
  let offset_input = 1000*(vfb_fine - reference)
  let offset_vout = 3*offset_input
  echo "offset_input_mv = $&offset_input"
  echo "offset_vout_mv = $&offset_vout"
else
  echo "amplifier_offset: no crossing of the pass current, the offsets are printed as 999"
  echo "offset_input_mv = 999"
  echo "offset_vout_mv = 999"
end
.endc
.end
