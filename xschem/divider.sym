v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 0 40 0 60 {}
L 4 80 0 100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vout dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vfb dir=out}
T {vout} -75 -5 0 0 0.2 0.2 {}
T {vss} 0 25 0 0 0.2 0.2 {hcenter=true}
T {vfb} 75 -5 0 1 0.2 0.2 {}
T {@symname} 10 45 0 0 0.3 0.3 {}
T {@name} 10 -65 0 0 0.3 0.3 {}
