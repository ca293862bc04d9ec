v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {caparray: the SHA's Cin and Cfb of the p and n side, each 4 units of cap_mim_m3_1, W = L = 8.14 um
(0.138 pF a unit, 0.55 pF a capacitor at nominal: doc/sizing.md, sha_unit), one instance a unit: the kit's MIM
mismatch is drawn once an instance and divided by sqrt(mult) of its own parameter, not by ngspice's m, so
one instance of m = 4 would read twice the mismatch of four units. Top plate (c0, capm under met4) first.
Layout: a 4 x 4 common centroid in a ring of 20 dummy units, both plates of each dummy on vss
(Nutcap architecture, section 3: caparray; lib/nutcap/caparray.tcl).} 40 -720 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -480 0 0 {name=p1 lab=top_p}
C {devices/iopin.sym} 40 -440 0 0 {name=p2 lab=top_n}
C {devices/iopin.sym} 40 -400 0 0 {name=p3 lab=bot_in_p}
C {devices/iopin.sym} 40 -360 0 0 {name=p4 lab=bot_fb_p}
C {devices/iopin.sym} 40 -320 0 0 {name=p5 lab=bot_in_n}
C {devices/iopin.sym} 40 -280 0 0 {name=p6 lab=bot_fb_n}
C {devices/iopin.sym} 40 -240 0 0 {name=p7 lab=vss}
T {Cin_p (A)} 280 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -440 0 0 {name=Cinp1
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -470 0 1 {name=l1 lab=top_p}
C {devices/lab_pin.sym} 300 -410 0 1 {name=l2 lab=bot_in_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -340 0 0 {name=Cinp2
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l3 lab=top_p}
C {devices/lab_pin.sym} 300 -310 0 1 {name=l4 lab=bot_in_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -240 0 0 {name=Cinp3
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l5 lab=top_p}
C {devices/lab_pin.sym} 300 -210 0 1 {name=l6 lab=bot_in_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -140 0 0 {name=Cinp4
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l7 lab=top_p}
C {devices/lab_pin.sym} 300 -110 0 1 {name=l8 lab=bot_in_p}
T {Cfb_p (B)} 480 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -440 0 0 {name=Cfbp1
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -470 0 1 {name=l9 lab=top_p}
C {devices/lab_pin.sym} 500 -410 0 1 {name=l10 lab=bot_fb_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -340 0 0 {name=Cfbp2
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l11 lab=top_p}
C {devices/lab_pin.sym} 500 -310 0 1 {name=l12 lab=bot_fb_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -240 0 0 {name=Cfbp3
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l13 lab=top_p}
C {devices/lab_pin.sym} 500 -210 0 1 {name=l14 lab=bot_fb_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -140 0 0 {name=Cfbp4
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l15 lab=top_p}
C {devices/lab_pin.sym} 500 -110 0 1 {name=l16 lab=bot_fb_p}
T {Cin_n (C)} 680 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -440 0 0 {name=Cinn1
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -470 0 1 {name=l17 lab=top_n}
C {devices/lab_pin.sym} 700 -410 0 1 {name=l18 lab=bot_in_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -340 0 0 {name=Cinn2
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -370 0 1 {name=l19 lab=top_n}
C {devices/lab_pin.sym} 700 -310 0 1 {name=l20 lab=bot_in_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -240 0 0 {name=Cinn3
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l21 lab=top_n}
C {devices/lab_pin.sym} 700 -210 0 1 {name=l22 lab=bot_in_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -140 0 0 {name=Cinn4
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l23 lab=top_n}
C {devices/lab_pin.sym} 700 -110 0 1 {name=l24 lab=bot_in_n}
T {Cfb_n (D)} 880 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -440 0 0 {name=Cfbn1
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -470 0 1 {name=l25 lab=top_n}
C {devices/lab_pin.sym} 900 -410 0 1 {name=l26 lab=bot_fb_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -340 0 0 {name=Cfbn2
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l27 lab=top_n}
C {devices/lab_pin.sym} 900 -310 0 1 {name=l28 lab=bot_fb_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -240 0 0 {name=Cfbn3
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l29 lab=top_n}
C {devices/lab_pin.sym} 900 -210 0 1 {name=l30 lab=bot_fb_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -140 0 0 {name=Cfbn4
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l31 lab=top_n}
C {devices/lab_pin.sym} 900 -110 0 1 {name=l32 lab=bot_fb_n}
T {dummies (ring), both plates on vss} 280 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 60 0 0 {name=Cd1
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 30 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 300 90 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 60 0 0 {name=Cd2
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 380 30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 380 90 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 60 0 0 {name=Cd3
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 460 30 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 460 90 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 60 0 0 {name=Cd4
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 540 30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 540 90 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 60 0 0 {name=Cd5
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 620 90 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 60 0 0 {name=Cd6
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 30 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 700 90 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 60 0 0 {name=Cd7
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 780 30 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 780 90 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 60 0 0 {name=Cd8
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 860 30 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 860 90 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 60 0 0 {name=Cd9
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 940 30 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 940 90 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 60 0 0 {name=Cd10
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 160 0 0 {name=Cd11
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 130 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 300 190 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 160 0 0 {name=Cd12
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 380 130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 380 190 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 160 0 0 {name=Cd13
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 460 130 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 460 190 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 160 0 0 {name=Cd14
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 540 130 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 540 190 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 160 0 0 {name=Cd15
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 620 130 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 620 190 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 160 0 0 {name=Cd16
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 130 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 700 190 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 160 0 0 {name=Cd17
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 780 130 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 780 190 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 160 0 0 {name=Cd18
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 860 130 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 860 190 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 160 0 0 {name=Cd19
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 940 130 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 940 190 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 160 0 0 {name=Cd20
model=cap_mim_m3_1
W=8.14
L=8.14
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l72 lab=vss}
