Regulation measurement on known averages
* From 38 to 40 us, vout steps from 1.19 to 1.21 V at 38.5 us, an average of 1.205 V,
* ve steps from 0.59 to 0.61 V at 39.5 us, an average of 0.595 V, and vref2 is 0.4 V.
* Before the window all three are elsewhere.

* SOURCES
voutput vout 0 pwl(0 0 20u 1.0 37.99u 1.0 38u 1.19 38.49u 1.19 38.51u 1.21)
vnode_ve xdut.ve 0 pwl(0 0 20u 0.5 37.99u 0.5 38u 0.59 39.49u 0.59 39.51u 0.61)
vnode_vref2 xdut.vref2 0 pwl(0 0 20u 0.3 37.99u 0.3 38u 0.4)

.save v(vout) v(xdut.ve) v(xdut.vref2)

.control
set num_threads=1

* START-UP
tran 10n 40u

* FIGURES
let time_end = time[length(time) - 1]
if time_end < 39.99u
  echo "regulation: the transient stopped at $&time_end s, before the window 38 to 40 us"
else
  meas tran vout_v avg v(vout) from=38u to=40u
  meas tran ve_v avg v(xdut.ve) from=38u to=40u
  meas tran vref2_v avg v(xdut.vref2) from=38u to=40u
end
.endc
.end
