Tian loop gain of a two-pole loop with a known phase margin
* Loop gain 50 (33.98 dB) with poles at 10 kHz and 1 MHz, loaded on both sides of the break.
* Analytically the unity-gain frequency is 455.0 kHz and the phase margin 66.79 degrees.

* LOOP
vi_vfb vfb in_vfb dc 0 ac 0
ii_vfb 0 in_vfb dc 0 ac 0
rin in_vfb 0 2k
g1 pole1 0 in_vfb 0 10m
r1 pole1 0 1k
c1 pole1 0 15.9155n
g2 0 pole2 pole1 0 10m
r2 pole2 0 1k
c2 pole2 0 159.155p
ebuffer out 0 pole2 0 1
rout out vfb 1k
rload vfb 0 2k

.control
set num_threads=1

let margin_vfb = -99
let good_vfb = 0
let gain_1hz_vfb = 0
let crossings_vfb = 0
foreach probe vfb
* LOOP GAIN BY TIAN
* Only this pass's probe is driven. Any other probe stays at zero, a short and an open.
alter vi_$probe acmag=1
ac dec 50 1 1g
set voltage_plot = $curplot
alter vi_$probe acmag=0
alter ii_$probe acmag=1
ac dec 50 1 1g
alter ii_$probe acmag=0
let tv = -{$voltage_plot}.v($probe)/{$voltage_plot}.v(in_$probe)
let ti = -i(vi_$probe)/(i(vi_$probe) + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
* Whole turns are taken off the unwrapped phase so that it starts within half a turn of zero.
let loop_phase = 180/pi*cph(loop)
let loop_phase = loop_phase - 360*floor(loop_phase[0]/360 + 0.5)
if $?loop_files
  wrdata loop_{$probe}.txt loop_db loop_phase
end
let start_db = loop_db[0]
let start_phase = loop_phase[0]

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
let margin = -99
if abs(start_phase) > 90
  echo "loop gain at $probe: positive feedback, the phase is $&start_phase degrees at 1 Hz"
else
  if start_db <= 0
    echo "loop gain at $probe: $&start_db dB at 1 Hz, no gain to cross from"
  else
    if crossings <> 1
      echo "loop gain at $probe: $&crossings unity-gain crossings from 1 Hz to 1 GHz, not one"
    else
      meas ac phase_at_ugf find loop_phase when loop_db=0 fall=1
      let margin = 180 + phase_at_ugf
      let loop_good = 1
    end
  end
end
let margin_$probe = margin
let good_$probe = loop_good
let gain_1hz_$probe = start_db
let crossings_$probe = crossings
end

* FIGURES
echo "gain_1hz_db = $&gain_1hz_vfb"
echo "gain_1hz_expected_db = 33.9794"
echo "phase_margin_deg = $&margin_vfb"
echo "phase_margin_expected_deg = 66.7937"
.endc
.end
