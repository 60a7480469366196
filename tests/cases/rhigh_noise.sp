Noise of one rhigh unit of the divider
* A 10/59 um unit (8.07 kohm at tt, 27 C) behind a noiseless 1 kohm gives its 4kTR noise of 11.6 nV/rtHz divided
* by 9.07, so about 1.27 nV/rtHz across the 1 kohm. A model whose resistor made no noise would give zero.
* The test puts the kit's path in place of PDK_ROOT_PATH.
.control
pre_osdi PDK_ROOT_PATH/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc
.lib PDK_ROOT_PATH/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ

vsupply supply 0 dc 0 ac 1
rsource supply out 1k noisy=0
xunit out 0 0 rhigh w=10u l=59u m=1 b=0

.control
set num_threads=1
noise v(out) vsupply dec 10 1k 10k 1
setplot previous
let density_nv = 1e9*onoise_spectrum[0]
echo "density_nv = $&density_nv"
.endc
.end
