v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {mimcap bench: mimcap_50f, mimcap_100f and mimcap_400f (Nutcap architecture, sections 1 and 3).
C top to bot, and each plate's parasitic to the substrate (node 0), from the AC current
at 1 MHz with 1 V of AC drive: C = Im(I)/(2 pi f V).  One AC point, no time steps.
Limits: analysis/sizing.tcl (proc mimcap_limits); rows: signoff/primitives.toml, bench mimcap.} 0 -900 0 0 0.35 0.35 {}
T {C top to bot: top driven, bot held at AC ground through its 0 V (AC) source, whose
current is the plate-to-plate current alone (the top's parasitic returns to 0 elsewhere)} 0 -700 0 0 0.3 0.3 {}
C {devices/vsource.sym} 40 -560 0 0 {name=Vt1 value="dc \{vcm\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 40 -590 0 1 {name=l1 lab=t1}
C {devices/lab_pin.sym} 40 -530 0 1 {name=l2 lab=0}
C {mimcap_100f.sym} 200 -560 0 0 {name=xc100}
C {devices/lab_pin.sym} 200 -600 0 1 {name=l3 lab=t1}
C {devices/lab_pin.sym} 200 -520 0 1 {name=l4 lab=b1}
C {devices/vsource.sym} 340 -560 0 0 {name=Vb1 value="dc \{vcm\} ac 0" savecurrent=false}
C {devices/lab_pin.sym} 340 -590 0 1 {name=l5 lab=b1}
C {devices/lab_pin.sym} 340 -530 0 1 {name=l6 lab=0}
C {devices/vsource.sym} 520 -560 0 0 {name=Vt2 value="dc \{vcm\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 520 -590 0 1 {name=l7 lab=t2}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l8 lab=0}
C {mimcap_400f.sym} 680 -560 0 0 {name=xc400}
C {devices/lab_pin.sym} 680 -600 0 1 {name=l9 lab=t2}
C {devices/lab_pin.sym} 680 -520 0 1 {name=l10 lab=b2}
C {devices/vsource.sym} 820 -560 0 0 {name=Vb2 value="dc \{vcm\} ac 0" savecurrent=false}
C {devices/lab_pin.sym} 820 -590 0 1 {name=l11 lab=b2}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l12 lab=0}
T {plates to substrate: both plates driven by the same 1 V, so no current crosses the cap;
each source's current is its own plate's parasitic to 0 alone} 0 -420 0 0 0.3 0.3 {}
C {devices/vsource.sym} 40 -280 0 0 {name=Vt3 value="dc \{vcm\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 40 -310 0 1 {name=l13 lab=t3}
C {devices/lab_pin.sym} 40 -250 0 1 {name=l14 lab=0}
C {mimcap_100f.sym} 200 -280 0 0 {name=xp100}
C {devices/lab_pin.sym} 200 -320 0 1 {name=l15 lab=t3}
C {devices/lab_pin.sym} 200 -240 0 1 {name=l16 lab=b3}
C {devices/vsource.sym} 340 -280 0 0 {name=Vb3 value="dc \{vcm\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 340 -310 0 1 {name=l17 lab=b3}
C {devices/lab_pin.sym} 340 -250 0 1 {name=l18 lab=0}
C {devices/vsource.sym} 520 -280 0 0 {name=Vt4 value="dc \{vcm\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l19 lab=t4}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l20 lab=0}
C {mimcap_400f.sym} 680 -280 0 0 {name=xp400}
C {devices/lab_pin.sym} 680 -320 0 1 {name=l21 lab=t4}
C {devices/lab_pin.sym} 680 -240 0 1 {name=l22 lab=b4}
C {devices/vsource.sym} 820 -280 0 0 {name=Vb4 value="dc \{vcm\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l23 lab=b4}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l24 lab=0}
C {devices/vsource.sym} 1000 -560 0 0 {name=Vt5 value="dc \{vcm\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 1000 -590 0 1 {name=l41 lab=t5}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l42 lab=0}
C {mimcap_50f.sym} 1160 -560 0 0 {name=xc50}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l43 lab=t5}
C {devices/lab_pin.sym} 1160 -520 0 1 {name=l44 lab=b5}
C {devices/vsource.sym} 1300 -560 0 0 {name=Vb5 value="dc \{vcm\} ac 0" savecurrent=false}
C {devices/lab_pin.sym} 1300 -590 0 1 {name=l45 lab=b5}
C {devices/lab_pin.sym} 1300 -530 0 1 {name=l46 lab=0}
C {devices/vsource.sym} 1000 -280 0 0 {name=Vt6 value="dc \{vcm\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 1000 -310 0 1 {name=l47 lab=t6}
C {devices/lab_pin.sym} 1000 -250 0 1 {name=l48 lab=0}
C {mimcap_50f.sym} 1160 -280 0 0 {name=xp50}
C {devices/lab_pin.sym} 1160 -320 0 1 {name=l49 lab=t6}
C {devices/lab_pin.sym} 1160 -240 0 1 {name=l50 lab=b6}
C {devices/vsource.sym} 1300 -280 0 0 {name=Vb6 value="dc \{vcm\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 1300 -310 0 1 {name=l51 lab=b6}
C {devices/lab_pin.sym} 1300 -250 0 1 {name=l52 lab=0}
C {devices/code_shown.sym} 0 -160 0 0 {name=control only_toplevel=true
value="* Default for a standalone ngspice run; signoff's corner .params come after and win.
* The plates sit at vcm (linear capacitors: the bias sets no value).
.param vcm=1.65
.control
set num_threads=1
* One AC point at 1 MHz.  AC, not a transient with a current source: the
* capacitors (model and extraction) are linear, so the small-signal current
* is exactly j 2 pi f C V, with no time step, no integration error and no
* settling to wait for; one point costs one complex solve.
ac lin 1 1meg 1meg
let w = 2*pi*real(frequency)
* i(V) runs from + through the source to -: into an AC-ground source from
* the plate it holds (Vb1, Vb2, Vb5), out of a driving source (Vt3, Vb3, ...).
* Values in fF, 1 V of AC drive.
let c_100f_ff = imag(i(vb1))/w/1f
let c_400f_ff = imag(i(vb2))/w/1f
let ctop_100f_ff = -imag(i(vt3))/w/1f
let cbot_100f_ff = -imag(i(vb3))/w/1f
let ctop_400f_ff = -imag(i(vt4))/w/1f
let cbot_400f_ff = -imag(i(vb4))/w/1f
let c_50f_ff = imag(i(vb5))/w/1f
let ctop_50f_ff = -imag(i(vt6))/w/1f
let cbot_50f_ff = -imag(i(vb6))/w/1f
print c_50f_ff c_100f_ff c_400f_ff
print cbot_50f_ff ctop_50f_ff cbot_100f_ff ctop_100f_ff cbot_400f_ff ctop_400f_ff
.endc"}
