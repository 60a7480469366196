v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vin dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ramp dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inn dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=out dir=out}
B 5 97.5 7.5 102.5 12.5 {name=bal dir=out}
B 5 -102.5 7.5 -97.5 12.5 {name=nbias dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=pbias dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=en dir=in}
T {vin} 0 -85 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 75 0 0 0.2 0.2 {hcenter=true}
T {inp} -75 -55 0 0 0.2 0.2 {}
T {ramp} -75 -35 0 0 0.2 0.2 {}
T {inn} -75 -15 0 0 0.2 0.2 {}
T {out} 75 -15 0 1 0.2 0.2 {}
T {bal} 75 5 0 1 0.2 0.2 {}
T {nbias} -75 5 0 0 0.2 0.2 {}
T {pbias} -75 25 0 0 0.2 0.2 {}
T {en} -75 45 0 0 0.2 0.2 {}
T {@symname} 10 95 0 0 0.3 0.3 {}
T {@name} 10 -115 0 0 0.3 0.3 {}
