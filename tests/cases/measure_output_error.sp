Output-error measurement on a known average
* vout steps from 1.176 to 1.192 V at 58.5 us, an average of 1.188 V from 58 to 60 us.
* The error against 1.2 V is -1 %.

* SOURCES
voutput vout 0 pwl(0 0 20u 1.0 57.99u 1.0 58u 1.176 58.49u 1.176 58.51u 1.192)

.save v(vout)

.control
set num_threads=1

* START-UP
tran 20n 60u

* FIGURES
let time_end = time[length(time) - 1]
if time_end < 59.99u
  echo "output_error: the transient stopped at $&time_end s, before the window 58 to 60 us"
else
  meas tran vout_v avg v(vout) from=58u to=60u
  let error = 100*(vout_v - 1.2)/1.2
  echo "vout_error_pct = $&error"
end
.endc
.end
