v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vin dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=nbias dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=pbias dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ramp dir=out}
T {vin} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 45 0 0 0.2 0.2 {hcenter=true}
T {en} -75 -5 0 0 0.2 0.2 {}
T {nbias} 75 -25 0 1 0.2 0.2 {}
T {pbias} 75 -5 0 1 0.2 0.2 {}
T {ramp} 75 15 0 1 0.2 0.2 {}
T {@symname} 10 65 0 0 0.3 0.3 {}
T {@name} 10 -85 0 0 0.3 0.3 {}
