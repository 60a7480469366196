v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=top dir=inout}
L 7 -60 -20 -40 -20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=bot dir=inout}
L 7 -60 20 -40 20 {}
B 5 57.5 -2.5 62.5 2.5 {name=mid dir=out}
L 7 40 0 60 0 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 25 -42 0 0 0.2 0.2 {}
