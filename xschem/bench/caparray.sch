v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {caparray bench: the SHA's Cin and Cfb of each side (Nutcap architecture, sections 1, 2 and 4).
C of each capacitor, Cin/Cfb of each side, the top plate's parasitic (the Cp of the hold
feedback factor beta = Cfb/(Cin + Cfb + Cp)) and each bottom plate's parasitic, from the
AC current at 1 MHz with 1 V of AC drive: C = Im(I)/(2 pi f V).  One AC point a run, 8 runs.
Limits: analysis/caparray.tcl (proc caparray_limits); rows: signoff/primitives.toml, bench caparray.} 0 -900 0 0 0.35 0.35 {}
T {Every net of the array has its own source at vcm (vss at 0 V); the .control block
sets which sources carry 1 V of AC in each run, the others hold their nets at AC ground.} 0 -660 0 0 0.3 0.3 {}
C {caparray.sym} 600 -400 0 0 {name=xarr}
C {devices/lab_pin.sym} 680 -430 0 1 {name=l1 lab=top_p}
C {devices/lab_pin.sym} 680 -370 0 1 {name=l2 lab=top_n}
C {devices/lab_pin.sym} 520 -440 0 0 {name=l3 lab=bot_in_p}
C {devices/lab_pin.sym} 520 -420 0 0 {name=l4 lab=bot_fb_p}
C {devices/lab_pin.sym} 520 -380 0 0 {name=l5 lab=bot_in_n}
C {devices/lab_pin.sym} 520 -360 0 0 {name=l6 lab=bot_fb_n}
C {devices/lab_pin.sym} 600 -320 0 1 {name=l7 lab=vss}
C {devices/vsource.sym} 40 -560 0 0 {name=Vtp value="dc \{vcm\} ac 0" savecurrent=false}
C {devices/lab_pin.sym} 40 -590 0 1 {name=l8 lab=top_p}
C {devices/lab_pin.sym} 40 -530 0 1 {name=l9 lab=0}
C {devices/vsource.sym} 160 -560 0 0 {name=Vtn value="dc \{vcm\} ac 0" savecurrent=false}
C {devices/lab_pin.sym} 160 -590 0 1 {name=l10 lab=top_n}
C {devices/lab_pin.sym} 160 -530 0 1 {name=l11 lab=0}
C {devices/vsource.sym} 40 -400 0 0 {name=Vbip value="dc \{vcm\} ac 0" savecurrent=false}
C {devices/lab_pin.sym} 40 -430 0 1 {name=l12 lab=bot_in_p}
C {devices/lab_pin.sym} 40 -370 0 1 {name=l13 lab=0}
C {devices/vsource.sym} 160 -400 0 0 {name=Vbfp value="dc \{vcm\} ac 0" savecurrent=false}
C {devices/lab_pin.sym} 160 -430 0 1 {name=l14 lab=bot_fb_p}
C {devices/lab_pin.sym} 160 -370 0 1 {name=l15 lab=0}
C {devices/vsource.sym} 280 -400 0 0 {name=Vbin value="dc \{vcm\} ac 0" savecurrent=false}
C {devices/lab_pin.sym} 280 -430 0 1 {name=l16 lab=bot_in_n}
C {devices/lab_pin.sym} 280 -370 0 1 {name=l17 lab=0}
C {devices/vsource.sym} 400 -400 0 0 {name=Vbfn value="dc \{vcm\} ac 0" savecurrent=false}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l18 lab=bot_fb_n}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l19 lab=0}
C {devices/vsource.sym} 280 -560 0 0 {name=Vss value="dc 0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 280 -590 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 280 -530 0 1 {name=l21 lab=0}
C {devices/code_shown.sym} 0 -260 0 0 {name=control only_toplevel=true
value="* Default for a standalone ngspice run; signoff's corner .params come after and win.
* The plates sit at vcm, vss at 0 V (linear capacitors: the bias sets no value).
.param vcm=1.65
.control
set num_threads=1
set numdgt=10
* One AC point at 1 MHz a run, as the mimcap bench: the capacitors (model and
* extraction) are linear, so the small-signal current is exactly j 2 pi f C V,
* with no time step and no settling; one point costs one complex solve.  Each
* run drives some nets with 1 V of AC (alter acmag) and holds every other net
* at AC ground through its source, so that each figure is one source's current.
* i(V) runs from + through the source to -: into a holding source from the
* net it holds, out of a driving source.  Values in fF; a ratio is a plain number.
*
* Run 1: top_p driven alone.  The current into Vbip is C(top_p, bot_in_p),
* Cin_p with whatever the routing puts between the same two nets; into Vbfp,
* Cfb_p.  The hold gain is 1 + Cin/Cfb (Sample and Hold Amplifiers for
* Pipelined A/D Converters, section 3, Eq. 11, 12), so the ratio of the two
* currents is the figure the gain row sees.  Into Vbin and Vbfn: top_p's
* coupling to the n side's bottom plates (cx), which the differential gain
* also sees (1 + (Cin - cx_in)/(Cfb - cx_fb)); no row of its own, it lies
* inside ctop_p.
alter @vtp[acmag]=1
ac lin 1 1meg 1meg
let w = 2*pi*real(frequency)
let cin_p_ff = imag(i(vbip))/w/1f
let cfb_p_ff = imag(i(vbfp))/w/1f
let ratio_p = cin_p_ff/cfb_p_ff
let cx_in_p_ff = imag(i(vbin))/w/1f
let cx_fb_p_ff = imag(i(vbfn))/w/1f
print cin_p_ff cfb_p_ff ratio_p cx_in_p_ff cx_fb_p_ff
* Run 2: top_p, bot_in_p and bot_fb_p driven alike, so no current crosses Cin_p
* or Cfb_p: the current out of Vtp is top_p's parasitic to every other net
* held at AC ground (vss and the dummies, the substrate, the n side): the Cp
* of the hold feedback factor beta = Cfb/(Cin + Cfb + Cp) (same section).
alter @vbip[acmag]=1
alter @vbfp[acmag]=1
ac lin 1 1meg 1meg
let w = 2*pi*real(frequency)
let ctop_p_ff = -imag(i(vtp))/w/1f
print ctop_p_ff
* Run 3: top_p and bot_in_p driven alike, bot_fb_p held: the current out of
* Vbip is bot_in_p's parasitic to every other net (its own top plate aside,
* as the mimcap bench drives both plates of a cell alike).
alter @vbfp[acmag]=0
ac lin 1 1meg 1meg
let w = 2*pi*real(frequency)
let cbot_in_p_ff = -imag(i(vbip))/w/1f
print cbot_in_p_ff
* Run 4: top_p and bot_fb_p driven alike, bot_in_p held: bot_fb_p's parasitic.
alter @vbip[acmag]=0
alter @vbfp[acmag]=1
ac lin 1 1meg 1meg
let w = 2*pi*real(frequency)
let cbot_fb_p_ff = -imag(i(vbfp))/w/1f
print cbot_fb_p_ff
* Runs 5 to 8: the n side, the same four runs with the p side held.
alter @vtp[acmag]=0
alter @vbfp[acmag]=0
alter @vtn[acmag]=1
ac lin 1 1meg 1meg
let w = 2*pi*real(frequency)
let cin_n_ff = imag(i(vbin))/w/1f
let cfb_n_ff = imag(i(vbfn))/w/1f
let ratio_n = cin_n_ff/cfb_n_ff
let cx_in_n_ff = imag(i(vbip))/w/1f
let cx_fb_n_ff = imag(i(vbfp))/w/1f
print cin_n_ff cfb_n_ff ratio_n cx_in_n_ff cx_fb_n_ff
alter @vbin[acmag]=1
alter @vbfn[acmag]=1
ac lin 1 1meg 1meg
let w = 2*pi*real(frequency)
let ctop_n_ff = -imag(i(vtn))/w/1f
print ctop_n_ff
alter @vbfn[acmag]=0
ac lin 1 1meg 1meg
let w = 2*pi*real(frequency)
let cbot_in_n_ff = -imag(i(vbin))/w/1f
print cbot_in_n_ff
alter @vbin[acmag]=0
alter @vbfn[acmag]=1
ac lin 1 1meg 1meg
let w = 2*pi*real(frequency)
let cbot_fb_n_ff = -imag(i(vbfn))/w/1f
print cbot_fb_n_ff
.endc"}
