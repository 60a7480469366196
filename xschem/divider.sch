v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 200 -330 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} 200 330 0 1 {name=p2 lab=vss}
C {devices/opin.sym} 500 100 0 0 {name=p3 lab=vfb}
C {sg13g2_pr/rhigh.sym} 300 -250 0 0 {name=RT1 w=10u l=59u model=rhigh body=vss spiceprefix=X b=0 m=1 value=8.07k}
C {sg13g2_pr/rhigh.sym} 300 -150 0 0 {name=RT2 w=10u l=59u model=rhigh body=vss spiceprefix=X b=0 m=1 value=8.07k}
C {sg13g2_pr/rhigh.sym} 300 -50 0 0 {name=RT3 w=10u l=59u model=rhigh body=vss spiceprefix=X b=0 m=1 value=8.07k}
C {sg13g2_pr/rhigh.sym} 300 50 0 0 {name=RT4 w=10u l=59u model=rhigh body=vss spiceprefix=X b=0 m=1 value=8.07k}
C {sg13g2_pr/rhigh.sym} 300 150 0 0 {name=RB1 w=10u l=59u model=rhigh body=vss spiceprefix=X b=0 m=1 value=8.07k}
C {sg13g2_pr/rhigh.sym} 300 250 0 0 {name=RB2 w=10u l=59u model=rhigh body=vss spiceprefix=X b=0 m=1 value=8.07k}
C {devices/lab_wire.sym} 300 -200 0 0 {name=l1 lab=t1}
C {devices/lab_wire.sym} 300 -100 0 0 {name=l2 lab=t2}
C {devices/lab_wire.sym} 300 0 0 0 {name=l3 lab=t3}
C {devices/lab_wire.sym} 300 200 0 0 {name=l4 lab=b1}
N 200 -330 300 -330 {lab=vout}
N 300 -330 300 -280 {lab=vout}
N 300 -220 300 -180 {lab=t1}
N 300 -120 300 -80 {lab=t2}
N 300 -20 300 20 {lab=t3}
N 300 80 300 120 {lab=vfb}
N 300 100 500 100 {lab=vfb}
N 300 180 300 220 {lab=b1}
N 300 280 300 330 {lab=vss}
N 200 330 300 330 {lab=vss}
T {six equal 590 um2 units (8 kohm),
four on top and two below for
ratio 3; order A B A A B A
gives a common centroid} 440 -260 0 0 0.25 0.25 {}
