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
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -30 80 -30 {}
L 4 60 30 80 30 {}
L 4 0 60 0 80 {}
B 4 -60 -60 60 60 {}
B 5 77.5 -32.5 82.5 -27.5 {name=top_p dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=top_n dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=bot_in_p dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=bot_fb_p dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=bot_in_n dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=bot_fb_n dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {top_p} 55 -35 0 1 0.15 0.15 {}
T {top_n} 55 25 0 1 0.15 0.15 {}
T {bot_in_p} -55 -45 0 0 0.15 0.15 {}
T {bot_fb_p} -55 -25 0 0 0.15 0.15 {}
T {bot_in_n} -55 15 0 0 0.15 0.15 {}
T {bot_fb_n} -55 35 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {@symname} -60 -75 0 0 0.2 0.2 {}
T {@name} 60 -75 0 1 0.2 0.2 {}
