v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} 40 -560 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 40 -590 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 40 -530 0 1 {name=l2 lab=0}
C {devices/isource.sym} 160 -560 0 0 {name=Iref_n value="\{iref_n\}"}
C {devices/lab_pin.sym} 160 -590 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 160 -530 0 1 {name=l4 lab=iref_n}
C {devices/vsource.sym} 280 -560 0 0 {name=Vout_n value="dc 0.65 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 280 -590 0 1 {name=l5 lab=out_n}
C {devices/lab_pin.sym} 280 -530 0 1 {name=l6 lab=0}
C {devices/isource.sym} 400 -560 0 0 {name=Ivc_n value="\{iref_n\}"}
C {devices/lab_pin.sym} 400 -590 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 400 -530 0 1 {name=l8 lab=vc_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -560 0 0 {name=Mvc_n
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
C {devices/lab_pin.sym} 540 -590 0 1 {name=l9 lab=vc_n}
C {devices/lab_pin.sym} 500 -560 0 0 {name=l10 lab=vc_n}
C {devices/lab_pin.sym} 540 -530 0 1 {name=l11 lab=sb_n}
C {devices/lab_pin.sym} 540 -560 0 1 {name=l12 lab=0}
C {devices/vsource.sym} 640 -560 0 0 {name=Vsb_n value="dc \{vbot\}" savecurrent=false}
C {devices/lab_pin.sym} 640 -590 0 1 {name=l13 lab=sb_n}
C {devices/lab_pin.sym} 640 -530 0 1 {name=l14 lab=0}
C {devices/isource.sym} 800 -560 0 0 {name=Iref_n2 value="\{iref_n2\}"}
C {devices/lab_pin.sym} 800 -590 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 800 -530 0 1 {name=l16 lab=iref_n2}
C {devices/vsource.sym} 920 -560 0 0 {name=Vout_n2 value="dc 0.65 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 920 -590 0 1 {name=l17 lab=out_n2}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l18 lab=0}
C {devices/isource.sym} 1040 -560 0 0 {name=Ivc_n2 value="\{iref_n2\}"}
C {devices/lab_pin.sym} 1040 -590 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1040 -530 0 1 {name=l20 lab=vc_n2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 -560 0 0 {name=Mvc_n2
L=1.0
W=2.0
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
C {devices/lab_pin.sym} 1180 -590 0 1 {name=l21 lab=vc_n2}
C {devices/lab_pin.sym} 1140 -560 0 0 {name=l22 lab=vc_n2}
C {devices/lab_pin.sym} 1180 -530 0 1 {name=l23 lab=sb_n2}
C {devices/lab_pin.sym} 1180 -560 0 1 {name=l24 lab=0}
C {devices/vsource.sym} 1280 -560 0 0 {name=Vsb_n2 value="dc \{vbot\}" savecurrent=false}
C {devices/lab_pin.sym} 1280 -590 0 1 {name=l25 lab=sb_n2}
C {devices/lab_pin.sym} 1280 -530 0 1 {name=l26 lab=0}
C {devices/isource.sym} 160 -360 0 0 {name=Iref_p value="\{iref_p\}"}
C {devices/lab_pin.sym} 160 -390 0 1 {name=l27 lab=iref_p}
C {devices/lab_pin.sym} 160 -330 0 1 {name=l28 lab=0}
C {devices/vsource.sym} 280 -360 0 0 {name=Vout_p value="dc 2.65 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 280 -390 0 1 {name=l29 lab=out_p}
C {devices/lab_pin.sym} 280 -330 0 1 {name=l30 lab=0}
C {devices/isource.sym} 400 -360 0 0 {name=Ivc_p value="\{iref_p\}"}
C {devices/lab_pin.sym} 400 -390 0 1 {name=l31 lab=vc_p}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l32 lab=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -360 0 0 {name=Mvc_p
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
C {devices/lab_pin.sym} 540 -330 0 1 {name=l33 lab=vc_p}
C {devices/lab_pin.sym} 500 -360 0 0 {name=l34 lab=vc_p}
C {devices/lab_pin.sym} 540 -390 0 1 {name=l35 lab=sb_p}
C {devices/lab_pin.sym} 540 -360 0 1 {name=l36 lab=vdd}
C {devices/vsource.sym} 640 -360 0 0 {name=Vsb_p value="dc \{vbot\}" savecurrent=false}
C {devices/lab_pin.sym} 640 -390 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l38 lab=sb_p}
C {devices/isource.sym} 800 -360 0 0 {name=Iref_p2 value="\{iref_p2\}"}
C {devices/lab_pin.sym} 800 -390 0 1 {name=l39 lab=iref_p2}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l40 lab=0}
C {devices/vsource.sym} 920 -360 0 0 {name=Vout_p2 value="dc 2.65 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 920 -390 0 1 {name=l41 lab=out_p2}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l42 lab=0}
C {devices/isource.sym} 1040 -360 0 0 {name=Ivc_p2 value="\{iref_p2\}"}
C {devices/lab_pin.sym} 1040 -390 0 1 {name=l43 lab=vc_p2}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l44 lab=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -360 0 0 {name=Mvc_p2
L=1.0
W=2.0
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
C {devices/lab_pin.sym} 1180 -330 0 1 {name=l45 lab=vc_p2}
C {devices/lab_pin.sym} 1140 -360 0 0 {name=l46 lab=vc_p2}
C {devices/lab_pin.sym} 1180 -390 0 1 {name=l47 lab=sb_p2}
C {devices/lab_pin.sym} 1180 -360 0 1 {name=l48 lab=vdd}
C {devices/vsource.sym} 1280 -360 0 0 {name=Vsb_p2 value="dc \{vbot\}" savecurrent=false}
C {devices/lab_pin.sym} 1280 -390 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1280 -330 0 1 {name=l50 lab=sb_p2}
T {mirror bench: output to reference current ratio and output resistance of the cascode mirrors
mirror_n (1 : 3, nfet 7.265 um, the RFC's n mirror), mirror_p (1 : 4, pfet 9.05 um, the output branch's p source),
mirror_n2 and mirror_p2 (1 : 2, 2.0 um, L 1.0 um), with out at each swing edge, 0.65 V and 2.65 V
(Nutcap architecture, sections 3 and 4).  Reference currents: the hand analysis's (50, 25 uA) and gm/Id 6 S/A
at ss 125 C for the other sizes (5.9, 2.7 uA).  vc of each cell: a diode-connected device of the cell's own type,
unit finger and current density, its source 0.325 V from the rail: its Vgs is the cascode's, so the bottom devices keep
|Vds| 0.325 V at every corner and temperature.  Limits: analysis/parts.tcl; rows: signoff/primitives.toml, bench mirror.} 0 -900 0 0 0.3 0.3 {}
T {The cells are placed by name in the code block, in the port order of the cell list
(mirror_n: iref out fold vc vss; mirror_n2: iref out vc vss; mirror_p, mirror_p2: iref out vc vdd): the bench does not depend on where a symbol puts its pins.} 0 -680 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 0 -160 0 0 {name=control only_toplevel=true
value="* Defaults for a standalone ngspice run; signoff's corner .params come after and win.
.param vdd=3.3 vbot=0.325 iref_n=50u iref_p=25u iref_n2=5.9u iref_p2=2.7u
* The mirrors, by name (signoff supplies the extracted cells).
* mirror_n's fold (the output's bottom drain, where the op-amp's input half
* joins) on a net of its own, fold_n, connected to nothing else.
xmn iref_n out_n fold_n vc_n 0 mirror_n
xmp iref_p out_p vc_p vdd mirror_p
xmn2 iref_n2 out_n2 vc_n2 0 mirror_n2
xmp2 iref_p2 out_p2 vc_p2 vdd mirror_p2
.control
set num_threads=1
set numdgt=10
* vc: the cascode's gate must sit |Vgs| of the cascode above the 0.325 V the
* bottom device keeps.  An ideal source would hold a fixed value while the
* cascode's Vgs moves by 0.30 V (n) and 0.40 V (p) over tt, ss and ff at -40 to
* 125 C (the device table, vgs at gm/Id 6 S/A, L 0.5 um): the bottom device would leave its
* 0.325 V by as much.  The bench's diode (Mvc) is the cascode's own type, L
* and finger at the reference's current, its source at 0.325 V from the
* rail and its body at the rail as the cascode's: it carries the cascode's
* current density at the same Vsb, so its Vgs is the cascode's at every
* corner and temperature, and vc - Vgs = 0.325 V (to the cascode's Vds
* term, a few mV).
*
* Each run: the DC currents at one edge (op), then the output resistance
* there from one AC point at 10 Hz (1 V of AC on each out; each mirror is
* its own circuit, the shared sources are AC grounds): rout = 1/Re(I).
* i(V) runs into the source's + terminal: an n mirror draws current out of
* its out source (-i), a p mirror drives current into it (+i).
* Ratio error: Iout/(K Iref) - 1, in %; K = 3, 4, 2, 2.
* Run 1: n mirrors at 0.65 V (their own edge), p mirrors at 2.65 V (theirs).
* Run 2: the other edge of each.
let iref_n_a = @iref_n[dc]
let iref_p_a = @iref_p[dc]
let iref_n2_a = @iref_n2[dc]
let iref_p2_a = @iref_p2[dc]
op
let err_n_065_pct = 100*(-i(vout_n)/(3*iref_n_a) - 1)
let err_p_265_pct = 100*(i(vout_p)/(4*iref_p_a) - 1)
let err_n2_065_pct = 100*(-i(vout_n2)/(2*iref_n2_a) - 1)
let err_p2_265_pct = 100*(i(vout_p2)/(2*iref_p2_a) - 1)
print err_n_065_pct err_p_265_pct err_n2_065_pct err_p2_265_pct
ac lin 1 10 10
let rout_n_065_kohm = -1/real(i(vout_n))/1k
let rout_p_265_kohm = -1/real(i(vout_p))/1k
let rout_n2_065_kohm = -1/real(i(vout_n2))/1k
let rout_p2_265_kohm = -1/real(i(vout_p2))/1k
print rout_n_065_kohm rout_p_265_kohm rout_n2_065_kohm rout_p2_265_kohm
alter @vout_n[dc]=2.65
alter @vout_n2[dc]=2.65
alter @vout_p[dc]=0.65
alter @vout_p2[dc]=0.65
op
let err_n_265_pct = 100*(-i(vout_n)/(3*iref_n_a) - 1)
let err_p_065_pct = 100*(i(vout_p)/(4*iref_p_a) - 1)
let err_n2_265_pct = 100*(-i(vout_n2)/(2*iref_n2_a) - 1)
let err_p2_065_pct = 100*(i(vout_p2)/(2*iref_p2_a) - 1)
print err_n_265_pct err_p_065_pct err_n2_265_pct err_p2_065_pct
ac lin 1 10 10
let rout_n_265_kohm = -1/real(i(vout_n))/1k
let rout_p_065_kohm = -1/real(i(vout_p))/1k
let rout_n2_265_kohm = -1/real(i(vout_n2))/1k
let rout_p2_065_kohm = -1/real(i(vout_p2))/1k
print rout_n_265_kohm rout_p_065_kohm rout_n2_265_kohm rout_p2_065_kohm
.endc"}
