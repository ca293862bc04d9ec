v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {mirror_n: the n current mirror of the op-amp's recycling folded cascode, 1 : K = 3, wide-swing cascode.
Bottom row (M1, M2): unit finger W = 7.265 um, L = 0.5 um (nf = 1, m = fingers); the reference 1 finger (M1, M3), the output 3 (M2, M4).
Cascode row (M3, M4): W = 13.70 um, L = 0.8 um: a higher gm ro holds the ratio with out at 2.65 V (doc/attempts/mirror_n_ratio_3.md); its width keeps gm/Id 6 S/A at 50 uA a finger.
Wide-swing cascode ("Analog Integrated Circuit Design", Johns and Martin, 1997, section 6.3.1): the bottom gates (M1, M2) on iref,
the drain of the reference cascode M3; the cascodes' gates (M3, M4) on vc; xr and fold the bottom drains.
fold (the output's bottom drains, M2, and cascode sources, M4) is a port: in the recycling folded cascode the input half M1a joins the n source's drain there (the folding node).
Each row, left to right: D O O S R S S S S O D (O output, R reference, S separator, D end dummy; lib/nutcap/mirror.tcl).
MD*: the separators and end dummies whose source and drain are two nets, gate on vss (off); those on one net are
shorted and left out here, as LVS drops them.  MD1, MD2 in the bottom row; MD3 to MD6 in the cascode row, at its size.} 40 -720 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -560 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} 60 -530 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 60 -440 0 0 {name=p5 lab=fold}
C {devices/ipin.sym} 80 -500 0 0 {name=p3 lab=vc}
C {devices/iopin.sym} 60 -470 0 0 {name=p4 lab=vss}
T {reference} 230 -460 0 0 0.3 0.3 {}
T {output} 430 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 -380 0 0 {name=M3
L=0.8
W=13.70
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
C {devices/lab_pin.sym} 280 -410 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 240 -380 0 0 {name=l2 lab=vc}
C {devices/lab_pin.sym} 280 -350 0 1 {name=l3 lab=xr}
C {devices/lab_pin.sym} 280 -380 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 -260 0 0 {name=M1
L=0.5
W=7.265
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
C {devices/lab_pin.sym} 280 -290 0 1 {name=l5 lab=xr}
C {devices/lab_pin.sym} 240 -260 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 280 -230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 -260 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -380 0 0 {name=M4
L=0.8
W=13.70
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
C {devices/lab_pin.sym} 480 -410 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 440 -380 0 0 {name=l10 lab=vc}
C {devices/lab_pin.sym} 480 -350 0 1 {name=l11 lab=fold}
C {devices/lab_pin.sym} 480 -380 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -260 0 0 {name=M2
L=0.5
W=7.265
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
C {devices/lab_pin.sym} 480 -290 0 1 {name=l13 lab=fold}
C {devices/lab_pin.sym} 440 -260 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 480 -230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 480 -260 0 1 {name=l16 lab=vss}
T {dummies (gate on vss)} 640 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 -380 0 0 {name=MD1
L=0.5
W=7.265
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
C {devices/lab_pin.sym} 680 -410 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 640 -380 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 680 -350 0 1 {name=l19 lab=xr}
C {devices/lab_pin.sym} 680 -380 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 -260 0 0 {name=MD2
L=0.5
W=7.265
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
C {devices/lab_pin.sym} 680 -290 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 640 -260 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 680 -230 0 1 {name=l23 lab=fold}
C {devices/lab_pin.sym} 680 -260 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 -380 0 0 {name=MD3
L=0.8
W=13.70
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
C {devices/lab_pin.sym} 880 -410 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 840 -380 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 880 -350 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 880 -380 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 -260 0 0 {name=MD4
L=0.8
W=13.70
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
C {devices/lab_pin.sym} 880 -290 0 1 {name=l29 lab=iref}
C {devices/lab_pin.sym} 840 -260 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 880 -230 0 1 {name=l31 lab=out}
C {devices/lab_pin.sym} 880 -260 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 -380 0 0 {name=MD5
L=0.8
W=13.70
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 -260 0 0 {name=MD6
L=0.8
W=13.70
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
C {devices/lab_pin.sym} 1080 -410 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1040 -380 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1080 -350 0 1 {name=l35 lab=xr}
C {devices/lab_pin.sym} 1080 -380 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1080 -290 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1040 -260 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1080 -230 0 1 {name=l39 lab=fold}
C {devices/lab_pin.sym} 1080 -260 0 1 {name=l40 lab=vss}
