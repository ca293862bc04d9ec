v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {mimcap_50f: one sky130_fd_pr__cap_mim_m3_1 unit, W = 4.88 um, L = 4.88 um, about 50 fF
(the kit model: 2 fF/um2 x (w + 0.15 um)(l + 0.15 um) at nominal). Top plate (c0, capm under met4) first.
(Nutcap architecture, section 3: mimcap).} 40 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -240 0 0 {name=p1 lab=top}
C {devices/iopin.sym} 40 -200 0 0 {name=p2 lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C1
model=cap_mim_m3_1
W=4.88
L=4.88
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l1 lab=top}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l2 lab=bot}
