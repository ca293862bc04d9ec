v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 0 40 0 60 {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=iref dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=out dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=fold dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=vc dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {iref} -35 -25 0 0 0.15 0.15 {}
T {out} 35 -25 0 1 0.15 0.15 {}
T {fold} -35 -5 0 0 0.15 0.15 {}
T {vc} -35 15 0 0 0.15 0.15 {}
T {vss} 0 25 0 0 0.15 0.15 {}
T {@symname} -40 -55 0 0 0.2 0.2 {}
T {@name} 40 -55 0 1 0.2 0.2 {}
