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
B 4 -60 -140 60 140 {}
L 4 -80 -120 -60 -120 {}
T {cmref} -55 -125 0 0 0.15 0.15 {}
L 4 -80 -100 -60 -100 {}
T {vcm} -55 -105 0 0 0.15 0.15 {}
L 4 -80 -80 -60 -80 {}
T {phi1} -55 -85 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
T {phi1b} -55 -65 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
T {phi3} -55 -45 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {phi3b} -55 -25 0 0 0.15 0.15 {}
L 4 60 -120 80 -120 {}
T {outp} 55 -125 0 1 0.15 0.15 {}
L 4 60 -100 80 -100 {}
T {outn} 55 -105 0 1 0.15 0.15 {}
L 4 60 -80 80 -80 {}
T {cmc} 55 -85 0 1 0.15 0.15 {}
L 4 0 -160 0 -140 {}
T {vdd} 5 -135 0 0 0.15 0.15 {}
L 4 0 160 0 140 {}
T {vss} 5 125 0 0 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=outp dir=inout}
B 5 77.5 -102.5 82.5 -97.5 {name=outn dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=cmc dir=out}
B 5 -82.5 -122.5 -77.5 -117.5 {name=cmref dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vcm dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=phi1 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=phi1b dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=phi3 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=phi3b dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {@symname} -60 -185 0 0 0.2 0.2 {}
T {@name} 60 -185 0 1 0.2 0.2 {}
