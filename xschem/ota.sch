v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota} 40 -1000 0 0 0.3 0.3 {}
C {devices/ipin.sym} 60 -900 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 60 -860 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 40 -820 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 40 -780 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 60 -740 0 0 {name=p5 lab=cmc}
C {devices/opin.sym} 40 -700 0 0 {name=p6 lab=cmref}
C {devices/ipin.sym} 60 -660 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} 40 -620 0 0 {name=p8 lab=ibias}
C {devices/iopin.sym} 40 -580 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 40 -540 0 0 {name=p10 lab=vss}
C {diffpair.sym} 300 -700 0 0 {name=xa}
T {input halves a (M1a M2a): drains on the folding nodes} 260 -790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -720 0 1 {name=l1 lab=fa}
C {devices/lab_pin.sym} 360 -680 0 1 {name=l2 lab=fb}
C {devices/lab_pin.sym} 240 -720 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} 240 -680 0 0 {name=l4 lab=inn}
C {devices/lab_pin.sym} 300 -760 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 300 -640 0 0 {name=l6 lab=vdd}
C {diffpair.sym} 600 -700 0 0 {name=xb}
T {input halves b (M1b M2b): drains on the recycling mirrors, crossed} 560 -790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 -720 0 1 {name=l7 lab=rb}
C {devices/lab_pin.sym} 660 -680 0 1 {name=l8 lab=ra}
C {devices/lab_pin.sym} 540 -720 0 0 {name=l9 lab=inp}
C {devices/lab_pin.sym} 540 -680 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 600 -760 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 600 -640 0 0 {name=l12 lab=vdd}
C {mirror_n.sym} 300 -350 0 0 {name=xna}
T {recycling mirror A 1:3 + n cascode} 260 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 -370 0 0 {name=l13 lab=ra}
C {devices/lab_pin.sym} 360 -370 0 1 {name=l14 lab=outn}
C {devices/lab_pin.sym} 240 -350 0 0 {name=l15 lab=fa}
C {devices/lab_pin.sym} 240 -330 0 0 {name=l16 lab=vcn}
C {devices/lab_pin.sym} 300 -290 0 0 {name=l17 lab=vss}
C {mirror_n.sym} 600 -350 0 0 {name=xnb}
T {recycling mirror B 1:3 + n cascode} 560 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 -370 0 0 {name=l18 lab=rb}
C {devices/lab_pin.sym} 660 -370 0 1 {name=l19 lab=outp}
C {devices/lab_pin.sym} 540 -350 0 0 {name=l20 lab=fb}
C {devices/lab_pin.sym} 540 -330 0 0 {name=l21 lab=vcn}
C {devices/lab_pin.sym} 600 -290 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -700 0 0 {name=MT
L=1.0
W=9.05
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {tail 200 uA} 860 -790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l24 lab=vbt}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -700 0 0 {name=MPA
L=0.5
W=9.05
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
T {p source A (CMFB)} 1060 -790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l27 lab=xpa}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l28 lab=cmc}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -700 0 0 {name=MPB
L=0.5
W=9.05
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
T {p source B (CMFB)} 1260 -790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l31 lab=xpb}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l32 lab=cmc}
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -500 0 0 {name=MCA
L=0.5
W=9.05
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
T {p cascode A} 1060 -590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l35 lab=outn}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l36 lab=vcp}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l37 lab=xpa}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -500 0 0 {name=MCB
L=0.5
W=9.05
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
T {p cascode B} 1260 -590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l39 lab=outp}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l40 lab=vcp}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l41 lab=xpb}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -150 0 0 {name=MB0
L=1.0
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {bias input} 860 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l43 lab=ibias}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l44 lab=ibias}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -150 0 0 {name=MB1
L=1.0
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l47 lab=vbt}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l48 lab=ibias}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -150 0 0 {name=MB3
L=1.0
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l51 lab=vcp}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l52 lab=ibias}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -700 0 0 {name=MDT
L=1.0
W=9.05
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {tail reference} 1460 -790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l55 lab=vbt}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l56 lab=vbt}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -700 0 0 {name=MTR
L=1.0
W=11.315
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
T {CMFB reference: a 1/8 replica of the half circuit; its tail} 2260 -790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 -670 0 1 {name=l59 lab=tailr}
C {devices/lab_pin.sym} 2280 -700 0 0 {name=l60 lab=vbt}
C {devices/lab_pin.sym} 2320 -730 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2320 -700 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -700 0 0 {name=MAR
L=0.5
W=11.335
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {replica a half (gate at vcm)} 2460 -790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 -670 0 1 {name=l63 lab=fr}
C {devices/lab_pin.sym} 2480 -700 0 0 {name=l64 lab=vcm}
C {devices/lab_pin.sym} 2520 -730 0 1 {name=l65 lab=tailr}
C {devices/lab_pin.sym} 2520 -700 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -700 0 0 {name=MBR
L=0.5
W=11.335
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {replica b half} 2660 -790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 -670 0 1 {name=l67 lab=rr}
C {devices/lab_pin.sym} 2680 -700 0 0 {name=l68 lab=vcm}
C {devices/lab_pin.sym} 2720 -730 0 1 {name=l69 lab=tailr}
C {devices/lab_pin.sym} 2720 -700 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -350 0 0 {name=MR3
L=0.8
W=3.425
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {replica mirror: reference cascode} 2460 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 -380 0 1 {name=l71 lab=rr}
C {devices/lab_pin.sym} 2480 -350 0 0 {name=l72 lab=vcn}
C {devices/lab_pin.sym} 2520 -320 0 1 {name=l73 lab=xrr}
C {devices/lab_pin.sym} 2520 -350 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -150 0 0 {name=MR1N
L=0.5
W=1.815
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {reference source} 2460 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 -180 0 1 {name=l75 lab=xrr}
C {devices/lab_pin.sym} 2480 -150 0 0 {name=l76 lab=rr}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2520 -150 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -350 0 0 {name=MR4
L=0.8
W=3.425
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {output cascodes (3)} 2660 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 -380 0 1 {name=l79 lab=cmref}
C {devices/lab_pin.sym} 2680 -350 0 0 {name=l80 lab=vcn}
C {devices/lab_pin.sym} 2720 -320 0 1 {name=l81 lab=fr}
C {devices/lab_pin.sym} 2720 -350 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -150 0 0 {name=MR2N
L=0.5
W=1.815
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {output sources (3)} 2660 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 -180 0 1 {name=l83 lab=fr}
C {devices/lab_pin.sym} 2680 -150 0 0 {name=l84 lab=rr}
C {devices/lab_pin.sym} 2720 -120 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2720 -150 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -700 0 0 {name=MR1
L=0.5
W=8.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {replica p source (gate cmref)} 1660 -790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 -670 0 1 {name=l87 lab=xr0}
C {devices/lab_pin.sym} 1680 -700 0 0 {name=l88 lab=cmref}
C {devices/lab_pin.sym} 1720 -730 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1720 -700 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -500 0 0 {name=MR2
L=0.5
W=9.05
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {replica p cascode} 1660 -590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l91 lab=cmref}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l92 lab=vcp}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l93 lab=xr0}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -700 0 0 {name=MDCP
L=1.0
W=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {p cascode bias} 1860 -790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -670 0 1 {name=l95 lab=vcp}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=l96 lab=vcp}
C {devices/lab_pin.sym} 1920 -730 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1920 -700 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -700 0 0 {name=MB4
L=1.0
W=9.05
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {n cascode bias} 2060 -790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -670 0 1 {name=l99 lab=vcn}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l100 lab=vbt}
C {devices/lab_pin.sym} 2120 -730 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -150 0 0 {name=MDCN
L=1.0
W=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -180 0 1 {name=l103 lab=vcn}
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l104 lab=vcn}
C {devices/lab_pin.sym} 2120 -120 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l106 lab=vss}
T {ota: the fully differential recycling folded cascode (doc/sizing.md, Choices; analysis/sha.tcl, proc opamp), PMOS input, K = 3, no gain boosting in this first cut.} 40 200 0 0 0.25 0.25 {}
T {Each input device (90.7 um at I_T/2) is split into halves a and b, one diffpair cell each (4 fingers of 11.335 x 0.5 um a side, 45.34 um). The a halves drain into the folding nodes fa, fb;} 40 400 0 0 0.25 0.25 {}
T {the b halves into the references of the crossed recycling mirrors (mirror_n, 1:3): M2b into mirror A, whose output sinks 3 x its current at fa; Gm = (1 + K) gm of a half.} 40 600 0 0 0.25 0.25 {}
T {Output branches: p source (gate cmc, the CMFB control port, design review R3) and p cascode (vcp); n cascode inside mirror_n (vcn). Tail 20 x 9.05 x 1.0 um, 10 uA a finger from ibias.} 40 800 0 0 0.25 0.25 {}
T {Bias from ibias (10 uA into MB0): MB1 sets the tail reference MDT;} 40 1000 0 0 0.25 0.25 {}
T {cmref, the CMFB reference, is the gate of a 1/8 replica of the half circuit, both halves merged: a tail of 2 x 11.315 x 1.0 um on vbt (1/8 of MT), an a and a b input finger (11.335 x 0.5 um) with gates at vcm,} 40 1200 0 0 0.25 0.25 {}
T {a 1:3 mirror of 1/4-width fingers (1.815 x 0.5 um, cascodes 3.425 x 0.8 um on vcn), and one p source finger and cascode. The p source (MR1, gate cmref) carries what the mirror sinks less what the a finger gives,} 40 1400 0 0 0.25 0.25 {}
T {as the ota's p sources do, so cmref follows the tail, the mirror ratio and the temperature: the CMFB (out_cm - vcm = cmc - cmref) then centres the outputs. MR1 at 8.4 um (not 9.05) centres the row over the corners (doc/attempts/opamp.md, cm_rep).} 40 1600 0 0 0.25 0.25 {}
T {MB3 and MDCP set vcp, MB4 and MDCN set vcn (wide-swing bias, Johns and Martin, Analog Integrated Circuit Design, section 6.3.1).} 40 1800 0 0 0.25 0.25 {}
