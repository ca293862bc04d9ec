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
C {devices/iopin.sym} 40 -660 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} 40 -620 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 40 -580 0 0 {name=p9 lab=vss}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -150 0 0 {name=MB2
L=1.0
W=4.0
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
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l51 lab=cmref}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l52 lab=ibias}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l54 lab=vss}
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
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l55 lab=vcp}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l56 lab=ibias}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l58 lab=vss}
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
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l59 lab=vbt}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l60 lab=vbt}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -700 0 0 {name=MR1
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
T {CMFB reference: replica p source} 1660 -790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 -670 0 1 {name=l63 lab=xr0}
C {devices/lab_pin.sym} 1680 -700 0 0 {name=l64 lab=cmref}
C {devices/lab_pin.sym} 1720 -730 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1720 -700 0 1 {name=l66 lab=vdd}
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
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l67 lab=cmref}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l68 lab=vcp}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l69 lab=xr0}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l70 lab=vdd}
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
C {devices/lab_pin.sym} 1920 -670 0 1 {name=l71 lab=vcp}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=l72 lab=vcp}
C {devices/lab_pin.sym} 1920 -730 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1920 -700 0 1 {name=l74 lab=vdd}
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
C {devices/lab_pin.sym} 2120 -670 0 1 {name=l75 lab=vcn}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l76 lab=vbt}
C {devices/lab_pin.sym} 2120 -730 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=l78 lab=vdd}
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
C {devices/lab_pin.sym} 2120 -180 0 1 {name=l79 lab=vcn}
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l80 lab=vcn}
C {devices/lab_pin.sym} 2120 -120 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l82 lab=vss}
T {ota: the fully differential recycling folded cascode (doc/sizing.md, Choices; analysis/sha.tcl, proc opamp), PMOS input, K = 3, no gain boosting in this first cut.} 40 200 0 0 0.25 0.25 {}
T {Each input device (90.7 um at I_T/2) is split into halves a and b, one diffpair cell each (4 fingers of 11.335 x 0.5 um a side, 45.34 um). The a halves drain into the folding nodes fa, fb;} 40 400 0 0 0.25 0.25 {}
T {the b halves into the references of the crossed recycling mirrors (mirror_n, 1:3): M2b into mirror A, whose output sinks 3 x its current at fa; Gm = (1 + K) gm of a half.} 40 600 0 0 0.25 0.25 {}
T {Output branches: p source (gate cmc, the CMFB control port, design review R3) and p cascode (vcp); n cascode inside mirror_n (vcn). Tail 20 x 9.05 x 1.0 um, 10 uA a finger from ibias.} 40 800 0 0 0.25 0.25 {}
T {Bias from ibias (10 uA into MB0): MB1 sets the tail reference MDT; MB2 (20 uA) runs the CMFB reference cmref, a replica of one p source finger and its cascode (25 uA a finger at the design point);} 40 1000 0 0 0.25 0.25 {}
T {MB3 and MDCP set vcp, MB4 and MDCN set vcn (wide-swing bias, Johns and Martin, Analog Integrated Circuit Design, section 6.3.1).} 40 1200 0 0 0.25 0.25 {}
