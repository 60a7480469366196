Ratio error of the divider, vout held at 1.2 V and vfb loaded by the error amplifier

* SOURCES
vsupply source_vin 0 {vdd}
rsupply source_vin wire_vin 0.5
lsupply wire_vin vin 1n
venable en 0 {vdd}
vreference vref 0 {vref}

* DIVIDER AND ITS LOAD
* The error amplifier and its bias are those of spice/hogtide.spice, with vss at ground and inn on vfb.
xdivider vout 0 vfb divider
vhold vout 0 1.2
xbias vin 0 en nbias pbias ramp bias
xerror vin 0 vref ramp vfb ve vref2 nbias pbias en error_amp

.options reltol=1e-4
.save v(vout) v(vfb) v(vref) v(xbias.degen)

.control
set num_threads=1

* OPERATING POINT
op
let reference = v(vref)
let degen = v(xbias.degen)
let ratio = v(vout)/v(vfb)

* FIGURES
* The regulator holds vfb at vref, so vout sits at vref times the ratio, and 3 is the ratio drawn.
* 0.046 V is half of degen at tt, as in the psr and stability benches.
echo "ratio = $&ratio"
if degen < 0.046
  echo "divider_ratio: bias below half, degen at $&degen V, so the figure is printed as 999"
  echo "divider_error_mv = 999"
else
  let divider_error = 1000*reference*(ratio - 3)
  echo "divider_error_mv = $&divider_error"
end
.endc
.end
