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
C {devices/vsource.sym} 160 -560 0 0 {name=Vcm value="dc \{vcm\}" savecurrent=false}
C {devices/lab_pin.sym} 160 -590 0 1 {name=l3 lab=cm}
C {devices/lab_pin.sym} 160 -530 0 1 {name=l4 lab=0}
C {devices/vsource.sym} 280 -560 0 0 {name=Vid value="dc 0" savecurrent=false}
C {devices/lab_pin.sym} 280 -590 0 1 {name=l5 lab=vid}
C {devices/lab_pin.sym} 280 -530 0 1 {name=l6 lab=0}
C {devices/vcvs.sym} 440 -560 0 0 {name=Eg1 value=0.5}
C {devices/lab_pin.sym} 440 -590 0 1 {name=l7 lab=g1}
C {devices/lab_pin.sym} 440 -530 0 1 {name=l8 lab=cm}
C {devices/lab_pin.sym} 400 -580 0 0 {name=l9 lab=vid}
C {devices/lab_pin.sym} 400 -540 0 0 {name=l10 lab=0}
C {devices/vcvs.sym} 600 -560 0 0 {name=Eg2 value=-0.5}
C {devices/lab_pin.sym} 600 -590 0 1 {name=l11 lab=g2}
C {devices/lab_pin.sym} 600 -530 0 1 {name=l12 lab=cm}
C {devices/lab_pin.sym} 560 -580 0 0 {name=l13 lab=vid}
C {devices/lab_pin.sym} 560 -540 0 0 {name=l14 lab=0}
C {devices/isource.sym} 40 -400 0 0 {name=Itp value="\{itail_p\}"}
C {devices/lab_pin.sym} 40 -430 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 40 -370 0 1 {name=l16 lab=tail}
C {devices/vsource.sym} 160 -400 0 0 {name=Voff value="dc -1" savecurrent=false}
C {devices/lab_pin.sym} 160 -430 0 1 {name=l17 lab=off}
C {devices/lab_pin.sym} 160 -370 0 1 {name=l18 lab=0}
C {devices/vcvs.sym} 320 -400 0 0 {name=Ed1 value=1}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l19 lab=d1}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l20 lab=off}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l22 lab=0}
C {devices/vcvs.sym} 480 -400 0 0 {name=Ed2 value=1}
C {devices/lab_pin.sym} 480 -430 0 1 {name=l23 lab=d2}
C {devices/lab_pin.sym} 480 -370 0 1 {name=l24 lab=off}
C {devices/lab_pin.sym} 440 -420 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 440 -380 0 0 {name=l26 lab=0}
C {devices/isource.sym} 640 -400 0 0 {name=Itn value="\{itail_n\}"}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l27 lab=tailn}
C {devices/lab_pin.sym} 640 -370 0 1 {name=l28 lab=0}
C {devices/vsource.sym} 760 -400 0 0 {name=Voffn value="dc 1" savecurrent=false}
C {devices/lab_pin.sym} 760 -430 0 1 {name=l29 lab=offn}
C {devices/lab_pin.sym} 760 -370 0 1 {name=l30 lab=0}
C {devices/vcvs.sym} 920 -400 0 0 {name=Edn1 value=1}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l31 lab=dn1}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l32 lab=offn}
C {devices/lab_pin.sym} 880 -420 0 0 {name=l33 lab=tailn}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l34 lab=0}
C {devices/vcvs.sym} 1080 -400 0 0 {name=Edn2 value=1}
C {devices/lab_pin.sym} 1080 -430 0 1 {name=l35 lab=dn2}
C {devices/lab_pin.sym} 1080 -370 0 1 {name=l36 lab=offn}
C {devices/lab_pin.sym} 1040 -420 0 0 {name=l37 lab=tailn}
C {devices/lab_pin.sym} 1040 -380 0 0 {name=l38 lab=0}
T {diffpair bench: gm and input offset of the pairs diffpair (one RFC half of the op-amp's input pair, pfet 4 x 11.335 um a side)
and diffpair_n (nfet 4 x 2.0 um a side), L 0.5 um (Nutcap architecture, sections 3 and 4).
Each pair at its bias: an ideal tail current (diffpair 100 uA, 50 uA a side, half of the hand analysis's input device;
diffpair_n 43.6 uA, 21.8 uA a side, gm/Id 10 S/A at ss 125 C from the device table), the drains held
|Vds| = 1 V from the tail by a VCVS (d = tail -+ 1 V), whose current is the drain current; gates at vcm +- vid/2.
Limits: analysis/parts.tcl; rows: signoff/primitives.toml, bench diffpair.} 0 -900 0 0 0.3 0.3 {}
T {The cells are placed by name in the code block, in the port order of the cell list
(d1 d2 g1 g2 tail vdd; d1 d2 g1 g2 tail vss): the bench does not depend on where a symbol puts its pins.} 0 -680 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 0 -260 0 0 {name=control only_toplevel=true
value="* Defaults for a standalone ngspice run; signoff's corner .params come after and win.
.param vdd=3.3 vcm=1.65 itail_p=100u itail_n=43.6u
* The pairs, by name (signoff supplies the extracted cells).  The p pair's
* body is vdd (its n-tap ring and nwell); the n pair's is 0 (vss).
xdp d1 d2 g1 g2 tail vdd diffpair
xdn dn1 dn2 g1 g2 tailn 0 diffpair_n
* The slope of a 0.1 mV step is 1e-3 of the current: a tight reltol keeps
* the solver's error far under it.
.options reltol=1e-7 abstol=1e-15
.control
set num_threads=1
set numdgt=10
* A coarse DC sweep of the differential input, -60 mV to +60 mV in 2 mV
* steps (61 points), beyond 4 sigma of the kit's mismatch of either pair
* (diffpair_n 23.2 mV), brackets each pair's balance point; a fine sweep of
* +-2.5 mV around it in 0.05 mV steps (101 points) then reads it.  (One
* sweep of 1201 points at 0.1 mV took about 20 s a run on the extracted
* cells, 40 samples and 9 corners; the two sweeps read the same point.)
* i(E) runs into the VCVS's + terminal: a p drain's current flows in, an n
* drain's out.  dip, din: Id1 - Id2 of each pair (A).
dc vid -60m 60m 2m
let dip = i(ed1) - i(ed2)
let din = i(edn2) - i(edn1)
meas dc vos_pc when dip=0
meas dc vos_nc when din=0
* Each fine window kept as a control variable: the next sweep makes a new
* plot, where the coarse sweep's vectors are not seen.
let w = vos_pc - 2.5m
set lo_p = $&w
let w = vos_pc + 2.5m
set hi_p = $&w
let w = vos_nc - 2.5m
set lo_n = $&w
let w = vos_nc + 2.5m
set hi_n = $&w
* Offset: the input at which the two drain currents are equal (mV).
* gm: d(Id1 - Id2)/d(vid) there, one device's gm (i1 - i2 = gm vid for a
* balanced pair), in mS; a p gate going up takes current away (the minus).
* gm/Id with Id the drain current at balance (half the tail).  deriv()
* differentiates against the sweep (vid).
dc vid $lo_p $hi_p 0.05m
let dip = i(ed1) - i(ed2)
meas dc vos_p when dip=0
let sp = deriv(dip)
meas dc slope_p find sp when dip=0
meas dc id_p find i(ed1) when dip=0
let offset_mv = vos_p/1m
let gm_ms = -slope_p/1m
let gmid = -slope_p/id_p
print gm_ms gmid offset_mv
dc vid $lo_n $hi_n 0.05m
let din = i(edn2) - i(edn1)
meas dc vos_n when din=0
let sn = deriv(din)
meas dc slope_n find sn when din=0
meas dc idn1 find i(edn1) when din=0
let offset_n_mv = vos_n/1m
let gm_n_ms = slope_n/1m
let gmid_n = -slope_n/idn1
print gm_n_ms gmid_n offset_n_mv
.endc"}
