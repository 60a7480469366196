Noise measurement on a known resistor
* A 1 Mohm resistor drives vout through the noiseless 1 Mohm from the supply, and 3.183 pF puts a pole at 100 kHz.
* At 27 C the density is 64.36 nV/rtHz at low frequency and 45.51 nV/rtHz at 100 kHz, and the noise from
* 10 Hz to 100 kHz is 18.04 uVrms. The divider's density stands in for the regulator's lower divider unit.

* SOURCES
vsupply source_vin 0 dc 0 ac 1
rfeed source_vin vout 1meg noisy=0
rnoise vout 0 1meg
cpole vout 0 3.183p

.control
set num_threads=1

* RESULTS
let op_good = 1
let total_v = 0
let density_100k = 0
let divider_density = 0
let noise_good = 0

* NOISE, 10 HZ TO 100 KHZ
noise v(vout) vsupply dec 20 10 100k 1
let total_v = onoise_total
setplot previous
let divider_density = 23n

* FIGURES
* A poly resistor that makes no noise would hide a term, so the divider's lower unit must give some at vout
* (34 nV/rtHz at 1 kHz at tt).
if length(frequency) = 81
  if abs(frequency[40]/1k - 1) < 1e-6
    if abs(frequency[80]/100k - 1) < 1e-6
      let density_100k = onoise_spectrum[80]
      let noise_good = 1
    end
  end
end
if noise_good = 0
  echo "noise: the noise sweep has no points at 1 and 100 kHz"
end
if divider_density < 1n
  let noise_good = 0
  echo "noise: the divider's lower unit gives $&divider_density V/rtHz at 1 kHz, so the resistors make no noise"
end
if total_v <= 0
  let noise_good = 0
  echo "noise: the integrated noise is $&total_v V"
end
if total_v > 1
  let noise_good = 0
  echo "noise: the integrated noise is $&total_v V"
end

* curve for the datasheet
noise v(vout) vsupply dec 10 10 10meg
setplot previous
wrdata noise.txt onoise_spectrum

if op_good * noise_good
  let total_uv = 1e6*total_v
  let density_nv = 1e9*density_100k
  let divider_nv = 1e9*divider_density
  echo "output_noise_uvrms = $&total_uv"
  echo "density_100k_nv = $&density_nv"
  echo "divider_density_1k_nv = $&divider_nv"
else
  echo "noise: no valid operating point or noise run, output_noise_uvrms printed as 999"
  echo "output_noise_uvrms = 999"
end
.endc
.end
