v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tgate_l515: tgate_s2 with a gate length of 0.515 um, an odd count of 5 nm grid steps, so that every
gate centre lies half a step off the grid (design review of the first cells, F1): a size kept in the
library's signed-off cells so that DRC and LVS see the grid-safe placement at such a length.
Switches: n and p, L = 0.515 um, wn = 2.5 um, wp = 5.0 um, nf = 4 (m = 4); dummies half size (m = 2),
drain and source on b, gate on the opposite phase (Nutcap architecture, section 3: tgate).} 40 -520 0 0 0.3 0.3 {}
T {n switch} 240 -400 0 0 0.3 0.3 {}
T {p switch} 240 -200 0 0 0.3 0.3 {}
T {n dummy (half size)} 560 -400 0 0 0.3 0.3 {}
T {p dummy (half size)} 560 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} 60 -360 0 0 {name=p1 lab=a}
C {devices/opin.sym} 40 -320 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 60 -280 0 0 {name=p3 lab=phi}
C {devices/ipin.sym} 60 -240 0 0 {name=p4 lab=phib}
C {devices/iopin.sym} 40 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -160 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -320 0 0 {name=M1
L=0.515
W=2.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l1 lab=b}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l2 lab=phi}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -120 0 0 {name=M2
L=0.515
W=5.0
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l5 lab=b}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l6 lab=phib}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l7 lab=a}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -320 0 0 {name=M3
L=0.515
W=2.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -350 0 1 {name=l9 lab=b}
C {devices/lab_pin.sym} 600 -320 0 0 {name=l10 lab=phib}
C {devices/lab_pin.sym} 640 -290 0 1 {name=l11 lab=b}
C {devices/lab_pin.sym} 640 -320 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -120 0 0 {name=M4
L=0.515
W=5.0
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -90 0 1 {name=l13 lab=b}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l14 lab=phi}
C {devices/lab_pin.sym} 640 -150 0 1 {name=l15 lab=b}
C {devices/lab_pin.sym} 640 -120 0 1 {name=l16 lab=vdd}
