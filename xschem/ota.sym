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
B 4 -60 -100 60 100 {}
L 4 -80 -80 -60 -80 {}
T {inp} -55 -85 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
T {inn} -55 -65 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
T {cmc} -55 -45 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {vcm} -55 -25 0 0 0.15 0.15 {}
L 4 60 -80 80 -80 {}
T {outp} 55 -85 0 1 0.15 0.15 {}
L 4 60 -60 80 -60 {}
T {outn} 55 -65 0 1 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {cmref} 55 -45 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {ibias} 55 -25 0 1 0.15 0.15 {}
L 4 0 -120 0 -100 {}
T {vdd} 5 -95 0 0 0.15 0.15 {}
L 4 0 120 0 100 {}
T {vss} 5 85 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=inp dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inn dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=outp dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=outn dir=out}
B 5 -82.5 -42.5 -77.5 -37.5 {name=cmc dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=cmref dir=out}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vcm dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=ibias dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -60 -145 0 0 0.2 0.2 {}
T {@name} 60 -145 0 1 0.2 0.2 {}
