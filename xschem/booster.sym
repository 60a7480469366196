v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 0 100 0 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vin dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ve dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vref2 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=gate dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vout dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=sense dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=nbias dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=pbias dir=in}
T {vin} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 85 0 0 0.2 0.2 {hcenter=true}
T {ve} -75 -65 0 0 0.2 0.2 {}
T {vref2} -75 -45 0 0 0.2 0.2 {}
T {gate} 75 -5 0 1 0.2 0.2 {}
T {vout} -75 -25 0 0 0.2 0.2 {}
T {sense} -75 -5 0 0 0.2 0.2 {}
T {en} -75 15 0 0 0.2 0.2 {}
T {nbias} -75 35 0 0 0.2 0.2 {}
T {pbias} -75 55 0 0 0.2 0.2 {}
T {@symname} 10 105 0 0 0.3 0.3 {}
T {@name} 10 -125 0 0 0.3 0.3 {}
