v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -480 0 1 {name=p1 lab=vin}
C {devices/iopin.sym} 60 520 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 1560 -250 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 2060 -250 0 0 {name=p4 lab=ramp}
C {devices/ipin.sym} 960 -250 0 0 {name=p5 lab=inn}
C {devices/opin.sym} 2700 40 0 0 {name=p6 lab=out}
C {devices/opin.sym} 960 150 0 1 {name=p7 lab=bal}
C {devices/ipin.sym} 400 -300 0 0 {name=p8 lab=nbias}
C {devices/ipin.sym} 400 -400 0 0 {name=p9 lab=pbias}
C {devices/ipin.sym} 120 360 0 0 {name=p10 lab=en}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -400 0 0 {name=MT l=2u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -250 0 0 {name=MI1 l=4u w=60u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -250 0 0 {name=MI2 l=4u w=60u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -250 0 0 {name=MI3 l=4u w=60u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 40 0 0 {name=MN5 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 1 {name=MN3 l=16u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MN4 l=16u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -400 0 0 {name=MPC l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 40 0 0 {name=MNC l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 580 150 0 0 {name=RC w=0.5u l=140u model=rhigh body=vss spiceprefix=X b=0 m=1 value=415k}
C {sg13g2_pr/rhigh.sym} 1500 200 0 0 {name=RE w=0.5u l=51u model=rhigh body=vss spiceprefix=X b=0 m=1 value=151k}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 -250 0 0 {name=MOT l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -90 0 0 {name=MOX l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 120 0 0 {name=MOO l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=MEP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 420 0 0 {name=MEN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l1 lab=pbias}
C {devices/lab_pin.sym} 1100 40 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 660 40 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 2500 -250 0 0 {name=l4 lab=enb}
C {devices/lab_pin.sym} 2560 -200 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 1140 -90 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 1200 -40 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 2260 120 0 0 {name=l8 lab=enb}
C {devices/lab_pin.sym} 280 360 0 1 {name=l9 lab=enb}
C {devices/lab_wire.sym} 1300 -320 0 0 {name=l10 lab=tail}
C {devices/lab_wire.sym} 1100 -150 0 0 {name=l11 lab=x}
C {devices/lab_wire.sym} 760 -50 0 0 {name=l12 lab=vcas}
C {devices/lab_wire.sym} 580 100 0 0 {name=l13 lab=rc}
N 60 -480 220 -480 {lab=vin}
N 220 -480 580 -480 {lab=vin}
N 580 -480 1180 -480 {lab=vin}
N 60 520 220 520 {lab=vss}
N 220 520 580 520 {lab=vss}
N 580 520 1020 520 {lab=vss}
N 1020 520 1620 520 {lab=vss}
N 1620 520 2320 520 {lab=vss}
N 1180 -480 1180 -430 {lab=vin}
N 1180 -430 1180 -400 {lab=vin}
N 1140 -400 1120 -400 {lab=pbias}
N 1180 -370 1180 -320 {lab=tail}
N 1020 -320 1180 -320 {lab=tail}
N 1180 -320 1620 -320 {lab=tail}
N 1620 -320 2120 -320 {lab=tail}
N 2120 -320 2560 -320 {lab=tail}
N 1020 -320 1020 -280 {lab=tail}
N 1020 -280 1020 -250 {lab=tail}
N 1620 -320 1620 -280 {lab=tail}
N 1620 -280 1620 -250 {lab=tail}
N 2120 -320 2120 -280 {lab=tail}
N 2120 -280 2120 -250 {lab=tail}
N 2560 -320 2560 -280 {lab=tail}
N 960 -250 980 -250 {lab=inn}
N 1560 -250 1580 -250 {lab=inp}
N 2060 -250 2080 -250 {lab=ramp}
N 1020 -220 1020 -150 {lab=x}
N 1020 -150 1020 10 {lab=x}
N 1020 -150 1200 -150 {lab=x}
N 1200 -150 1440 -150 {lab=x}
N 1200 -150 1200 -120 {lab=x}
N 1440 -150 1440 400 {lab=x}
N 1060 400 1440 400 {lab=x}
N 1440 400 1580 400 {lab=x}
N 1160 -90 1140 -90 {lab=enb}
N 1200 -90 1200 -60 {lab=vss}
N 1200 -60 1200 -40 {lab=vss}
N 1620 -220 1620 -190 {lab=out}
N 2120 -220 2120 -190 {lab=out}
N 1620 -190 2120 -190 {lab=out}
N 1620 -190 1620 40 {lab=out}
N 1620 40 1620 140 {lab=out}
N 1620 140 1620 370 {lab=out}
N 1620 40 2320 40 {lab=out}
N 2320 40 2700 40 {lab=out}
N 1500 170 1500 140 {lab=out}
N 1500 140 1620 140 {lab=out}
N 1500 230 1500 260 {lab=bal}
N 1020 260 1500 260 {lab=bal}
N 1020 70 1020 150 {lab=bal}
N 1020 150 1020 260 {lab=bal}
N 1020 260 1020 370 {lab=bal}
N 960 150 1020 150 {lab=bal}
N 1020 40 1100 40 {lab=vss}
N 1020 400 1020 430 {lab=vss}
N 1020 430 1020 520 {lab=vss}
N 1620 400 1620 430 {lab=vss}
N 1620 430 1620 520 {lab=vss}
N 2520 -250 2500 -250 {lab=enb}
N 2560 -250 2560 -220 {lab=vss}
N 2560 -220 2560 -200 {lab=vss}
N 2320 40 2320 90 {lab=out}
N 2280 120 2260 120 {lab=enb}
N 2320 120 2320 150 {lab=vss}
N 2320 150 2320 520 {lab=vss}
N 580 -480 580 -430 {lab=vin}
N 580 -430 580 -400 {lab=vin}
N 400 -400 540 -400 {lab=pbias}
N 580 -370 580 -50 {lab=vcas}
N 580 -50 580 -20 {lab=vcas}
N 580 -20 580 10 {lab=vcas}
N 580 -20 540 -20 {lab=vcas}
N 540 -20 540 40 {lab=vcas}
N 580 -50 940 -50 {lab=vcas}
N 940 -50 940 40 {lab=vcas}
N 940 40 980 40 {lab=vcas}
N 580 40 660 40 {lab=vss}
N 580 70 580 120 {lab=rc}
N 580 180 580 520 {lab=vss}
N 220 -480 220 270 {lab=vin}
N 220 270 220 300 {lab=vin}
N 220 330 220 360 {lab=enb}
N 220 360 220 390 {lab=enb}
N 220 360 280 360 {lab=enb}
N 220 420 220 450 {lab=vss}
N 220 450 220 520 {lab=vss}
N 120 360 160 360 {lab=en}
N 160 300 160 360 {lab=en}
N 160 360 160 420 {lab=en}
N 160 300 180 300 {lab=en}
N 160 420 180 420 {lab=en}
T {tail, eight bias units, 5.9 uA at tt} 1280 -440 0 0 0.25 0.25 {}
T {input pair, 240 um2 a device for offset,
own well at the tail} 1110 -280 0 0 0.25 0.25 {}
T {input pair with MI1, 240 um2 a device
for offset, own well at the tail} 1710 -280 0 0 0.25 0.25 {}
T {soft-start input beside vref,
the lower gate takes the current} 2210 -280 0 0 0.25 0.25 {}
T {off state: tail to ground,
minimum switch} 2440 -170 0 0 0.25 0.25 {}
T {off state: diode side to
ground, minimum switch} 1290 -120 0 0 0.25 0.25 {}
T {cascode: holds the diode side at bal,
so the output balances at the same
level, the booster's vref2; 8/2 um at
the density of its bias device MNC} 1140 0 0 0 0.25 0.25 {}
T {RE: 150 kohm to bal sets the gain near 3 V/V, which
divides the booster's offset, with the output pole
above crossover; at balance it carries only that offset} 1040 280 0 0 0.25 0.25 {}
T {MN3, MN4: mirror load, 320 um2 a device for offset} 1100 420 0 0 0.25 0.25 {}
T {off state: output to ground, so
the pair and load are off and no
node floats; minimum switch} 2420 90 0 0 0.25 0.25 {}
T {one bias unit} 680 -420 0 0 0.25 0.25 {}
T {cascode bias at the
density of MN5} 700 10 0 0 0.25 0.25 {}
T {415 kohm lifts bal
to about 0.32 V} 700 140 0 0 0.25 0.25 {}
T {MEP, MEN: local enable
inverter, minimum devices} 320 390 0 0 0.25 0.25 {}
T {not used in this cell} 280 -330 0 0 0.25 0.25 {}
T {ENABLE INVERTER} 60 -560 0 0 0.4 0.4 {}
T {CASCODE BIAS} 440 -560 0 0 0.4 0.4 {}
T {INPUT PAIR, CASCODE AND MIRROR LOAD} 960 -560 0 0 0.4 0.4 {}
