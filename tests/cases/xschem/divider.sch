v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 30 0 70 {lab=mid}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1
w=0.5e-6
l=10e-6
model=rhigh
body=bot
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=R2
w=0.5e-6
l=10e-6
model=rhigh
body=bot
spiceprefix=X
b=0
m=1
}
C {devices/iopin.sym} 0 -30 0 0 {name=p1 lab=top}
C {devices/iopin.sym} 0 130 0 0 {name=p2 lab=bot}
C {devices/opin.sym} 0 50 0 0 {name=p3 lab=mid}
