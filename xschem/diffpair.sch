v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {diffpair: one half of the op-amp's input pair (PMOS input of the recycling folded cascode, each input device split in two equal halves; the op-amp places two).
Each side 4 fingers of W = 11.335 um, L = 0.5 um (45.34 um, half of doc/sizing.md row sha_w_um's 90.7 um), common centroid on one row of two segments, ABBA then BAAB
(an even count a side: each segment holds half of each side's fingers, analysis/parts.tcl, pair).
End dummies: 2 at each end of each segment, gate on vdd (off); the one beside an active finger shares its drain (d1 at both ends of the first segment, d2 at both ends of the second),
the outer ones have source and drain on vdd. Body: the n-tap ring and nwell on vdd (Nutcap architecture, section 3: diffpair).} 40 -620 0 0 0.3 0.3 {}
C {devices/opin.sym} 40 -440 0 0 {name=p1 lab=d1}
C {devices/opin.sym} 40 -400 0 0 {name=p2 lab=d2}
C {devices/ipin.sym} 60 -360 0 0 {name=p3 lab=g1}
C {devices/ipin.sym} 60 -320 0 0 {name=p4 lab=g2}
C {devices/iopin.sym} 40 -280 0 0 {name=p5 lab=tail}
C {devices/iopin.sym} 40 -240 0 0 {name=p6 lab=vdd}
T {side A} 240 -420 0 0 0.3 0.3 {}
T {side B} 480 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -320 0 0 {name=M1
L=0.5
W=11.335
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
C {devices/lab_pin.sym} 320 -290 0 1 {name=l1 lab=d1}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l2 lab=g1}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 -320 0 0 {name=M2
L=0.5
W=11.335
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
C {devices/lab_pin.sym} 560 -290 0 1 {name=l5 lab=d2}
C {devices/lab_pin.sym} 520 -320 0 0 {name=l6 lab=g2}
C {devices/lab_pin.sym} 560 -350 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 560 -320 0 1 {name=l8 lab=vdd}
T {end dummies beside d1} 240 -220 0 0 0.3 0.3 {}
T {end dummies beside d2} 480 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -120 0 0 {name=M3
L=0.5
W=11.335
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
C {devices/lab_pin.sym} 320 -90 0 1 {name=l9 lab=d1}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 -120 0 0 {name=M4
L=0.5
W=11.335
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
C {devices/lab_pin.sym} 560 -90 0 1 {name=l13 lab=d2}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 560 -150 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 560 -120 0 1 {name=l16 lab=vdd}
T {outer end dummies (all on vdd)} 720 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -120 0 0 {name=M5
L=0.5
W=11.335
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
C {devices/lab_pin.sym} 800 -90 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 760 -120 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 800 -150 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l20 lab=vdd}
