v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 200 -170 0 1 {name=p1 lab=vout}
C {devices/iopin.sym} 200 150 0 1 {name=p2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C model=cap_cmim w=73u l=73u m=25 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 600 50 0 0 {name=RD w=15u l=1u model=rhigh body=vss spiceprefix=X b=0 m=1 value=0.102k}
C {devices/lab_wire.sym} 600 -30 0 0 {name=l1 lab=damp}
N 200 -170 600 -170 {lab=vout}
N 600 -170 600 -130 {lab=vout}
N 600 -70 600 20 {lab=damp}
N 600 80 600 150 {lab=vss}
N 200 150 600 150 {lab=vss}
T {25 units of 8 pF for 200 pF, returned
to ground through about 100 ohm, so
vout turns resistive above 8 MHz and
the current buffer's local loop, which
crosses there, keeps one integrator} 300 -50 0 0 0.25 0.25 {}
T {RD, about 100 ohm} 420 80 0 0 0.25 0.25 {}
