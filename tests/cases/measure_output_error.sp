Output-error measurement on a known average
* vout steps from 1.176 to 1.192 V at 30.5 us, an average of 1.188 V from 30 to 32 us.
* The error against 1.2 V is -1 %.

* SOURCES
voutput vout 0 pwl(0 0 20u 1.0 29.99u 1.0 30u 1.176 30.49u 1.176 30.51u 1.192)

.save v(vout)

.control
set num_threads=1

* START-UP
tran 20n 32u

* FIGURES
let time_end = time[length(time) - 1]
if time_end < 31.99u
  echo "output_error: the transient stopped at $&time_end s, before the window 30 to 32 us"
else
  meas tran vout_v avg v(vout) from=30u to=32u
  let error = 100*(vout_v - 1.2)/1.2
  echo "vout_error_pct = $&error"
end
.endc
.end
