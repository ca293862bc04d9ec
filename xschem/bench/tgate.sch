v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tgate bench: tgate_min and tgate_s2 (Nutcap architecture, sections 4 and 7).
Ron of each size at five DC levels, gates fully on; charge left on 0.4 pF by tgate_s2
when phi falls (100 ps edges) at each level; tracking of a 0.65 V to 2.65 V step and back
through tgate_s2 onto 0.4 pF, the error 8 ns (t_track) after each step.
Limits: analysis/sizing.tcl; rows: signoff/primitives.toml, bench tgate.} 0 -1180 0 0 0.35 0.35 {}
T {supply} 0 -960 0 0 0.3 0.3 {}
C {devices/vsource.sym} 40 -880 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 40 -910 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 40 -850 0 1 {name=l2 lab=0}
T {on-resistance: 1 mV across each switch, phi = vdd, phib = 0; dc sweep of Vlev} 200 -960 0 0 0.3 0.3 {}
C {devices/vsource.sym} 240 -880 0 0 {name=Vlev value="dc 1.65" savecurrent=false}
C {devices/lab_pin.sym} 240 -910 0 1 {name=l3 lab=lev}
C {devices/lab_pin.sym} 240 -850 0 1 {name=l4 lab=0}
C {devices/vsource.sym} 360 -880 0 0 {name=Vrs2 value="dc 1m" savecurrent=false}
C {devices/lab_pin.sym} 360 -910 0 1 {name=l5 lab=bs2}
C {devices/lab_pin.sym} 360 -850 0 1 {name=l6 lab=lev}
C {devices/vsource.sym} 480 -880 0 0 {name=Vrmin value="dc 1m" savecurrent=false}
C {devices/lab_pin.sym} 480 -910 0 1 {name=l7 lab=bmin}
C {devices/lab_pin.sym} 480 -850 0 1 {name=l8 lab=lev}
C {tgate_s2.sym} 680 -880 0 0 {name=xron_s2}
C {devices/lab_pin.sym} 620 -880 0 0 {name=l9 lab=lev}
C {devices/lab_pin.sym} 740 -880 0 1 {name=l10 lab=bs2}
C {devices/lab_pin.sym} 660 -940 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 700 -940 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 660 -820 0 0 {name=l13 lab=0}
C {devices/lab_pin.sym} 700 -820 0 1 {name=l14 lab=0}
C {tgate_min.sym} 920 -880 0 0 {name=xron_min}
C {devices/lab_pin.sym} 860 -880 0 0 {name=l15 lab=lev}
C {devices/lab_pin.sym} 980 -880 0 1 {name=l16 lab=bmin}
C {devices/lab_pin.sym} 900 -940 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 940 -940 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 900 -820 0 0 {name=l19 lab=0}
C {devices/lab_pin.sym} 940 -820 0 1 {name=l20 lab=0}
T {injection: tgate_s2 at each level, b held on 0.4 pF; phi falls, phib rises at 1 ns in 100 ps} 0 -720 0 0 0.3 0.3 {}
C {devices/vsource.sym} 40 -620 0 0 {name=Vphi value="pwl(0 \{vdd\} 1n \{vdd\} 1.1n 0)" savecurrent=false}
C {devices/lab_pin.sym} 40 -650 0 1 {name=l21 lab=phi}
C {devices/lab_pin.sym} 40 -590 0 1 {name=l22 lab=0}
C {devices/vsource.sym} 40 -480 0 0 {name=Vphib value="pwl(0 0 1n 0 1.1n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 40 -510 0 1 {name=l23 lab=phib}
C {devices/lab_pin.sym} 40 -450 0 1 {name=l24 lab=0}
C {devices/vsource.sym} 160 -560 0 0 {name=Vq1 value="dc 0.65" savecurrent=false}
C {devices/lab_pin.sym} 160 -590 0 1 {name=l25 lab=aq1}
C {devices/lab_pin.sym} 160 -530 0 1 {name=l26 lab=0}
C {tgate_s2.sym} 280 -560 0 0 {name=xq1}
C {devices/lab_pin.sym} 220 -560 0 0 {name=l27 lab=aq1}
C {devices/lab_pin.sym} 340 -560 0 1 {name=l28 lab=bq1}
C {devices/lab_pin.sym} 260 -620 0 0 {name=l29 lab=phi}
C {devices/lab_pin.sym} 300 -620 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 260 -500 0 0 {name=l31 lab=phib}
C {devices/lab_pin.sym} 300 -500 0 1 {name=l32 lab=0}
C {devices/capa.sym} 360 -480 0 0 {name=Cq1 m=1 value=0.4p}
C {devices/lab_pin.sym} 360 -510 0 1 {name=l33 lab=bq1}
C {devices/lab_pin.sym} 360 -450 0 1 {name=l34 lab=0}
C {devices/vsource.sym} 420 -560 0 0 {name=Vq2 value="dc 1.15" savecurrent=false}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l35 lab=aq2}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l36 lab=0}
C {tgate_s2.sym} 540 -560 0 0 {name=xq2}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l37 lab=aq2}
C {devices/lab_pin.sym} 600 -560 0 1 {name=l38 lab=bq2}
C {devices/lab_pin.sym} 520 -620 0 0 {name=l39 lab=phi}
C {devices/lab_pin.sym} 560 -620 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 520 -500 0 0 {name=l41 lab=phib}
C {devices/lab_pin.sym} 560 -500 0 1 {name=l42 lab=0}
C {devices/capa.sym} 620 -480 0 0 {name=Cq2 m=1 value=0.4p}
C {devices/lab_pin.sym} 620 -510 0 1 {name=l43 lab=bq2}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l44 lab=0}
C {devices/vsource.sym} 680 -560 0 0 {name=Vq3 value="dc 1.65" savecurrent=false}
C {devices/lab_pin.sym} 680 -590 0 1 {name=l45 lab=aq3}
C {devices/lab_pin.sym} 680 -530 0 1 {name=l46 lab=0}
C {tgate_s2.sym} 800 -560 0 0 {name=xq3}
C {devices/lab_pin.sym} 740 -560 0 0 {name=l47 lab=aq3}
C {devices/lab_pin.sym} 860 -560 0 1 {name=l48 lab=bq3}
C {devices/lab_pin.sym} 780 -620 0 0 {name=l49 lab=phi}
C {devices/lab_pin.sym} 820 -620 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l51 lab=phib}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l52 lab=0}
C {devices/capa.sym} 880 -480 0 0 {name=Cq3 m=1 value=0.4p}
C {devices/lab_pin.sym} 880 -510 0 1 {name=l53 lab=bq3}
C {devices/lab_pin.sym} 880 -450 0 1 {name=l54 lab=0}
C {devices/vsource.sym} 940 -560 0 0 {name=Vq4 value="dc 2.15" savecurrent=false}
C {devices/lab_pin.sym} 940 -590 0 1 {name=l55 lab=aq4}
C {devices/lab_pin.sym} 940 -530 0 1 {name=l56 lab=0}
C {tgate_s2.sym} 1060 -560 0 0 {name=xq4}
C {devices/lab_pin.sym} 1000 -560 0 0 {name=l57 lab=aq4}
C {devices/lab_pin.sym} 1120 -560 0 1 {name=l58 lab=bq4}
C {devices/lab_pin.sym} 1040 -620 0 0 {name=l59 lab=phi}
C {devices/lab_pin.sym} 1080 -620 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1040 -500 0 0 {name=l61 lab=phib}
C {devices/lab_pin.sym} 1080 -500 0 1 {name=l62 lab=0}
C {devices/capa.sym} 1140 -480 0 0 {name=Cq4 m=1 value=0.4p}
C {devices/lab_pin.sym} 1140 -510 0 1 {name=l63 lab=bq4}
C {devices/lab_pin.sym} 1140 -450 0 1 {name=l64 lab=0}
C {devices/vsource.sym} 1200 -560 0 0 {name=Vq5 value="dc 2.65" savecurrent=false}
C {devices/lab_pin.sym} 1200 -590 0 1 {name=l65 lab=aq5}
C {devices/lab_pin.sym} 1200 -530 0 1 {name=l66 lab=0}
C {tgate_s2.sym} 1320 -560 0 0 {name=xq5}
C {devices/lab_pin.sym} 1260 -560 0 0 {name=l67 lab=aq5}
C {devices/lab_pin.sym} 1380 -560 0 1 {name=l68 lab=bq5}
C {devices/lab_pin.sym} 1300 -620 0 0 {name=l69 lab=phi}
C {devices/lab_pin.sym} 1340 -620 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1300 -500 0 0 {name=l71 lab=phib}
C {devices/lab_pin.sym} 1340 -500 0 1 {name=l72 lab=0}
C {devices/capa.sym} 1400 -480 0 0 {name=Cq5 m=1 value=0.4p}
C {devices/lab_pin.sym} 1400 -510 0 1 {name=l73 lab=bq5}
C {devices/lab_pin.sym} 1400 -450 0 1 {name=l74 lab=0}
T {tracking: tgate_s2 on (phi = vdd, phib = 0), b on 0.4 pF; a steps 0.65 V -> 2.65 V at 1 ns, back at 11 ns (100 ps edges)} 0 -360 0 0 0.3 0.3 {}
C {devices/vsource.sym} 40 -260 0 0 {name=Vtr value="pwl(0 0.65 1n 0.65 1.1n 2.65 11n 2.65 11.1n 0.65)" savecurrent=false}
C {devices/lab_pin.sym} 40 -290 0 1 {name=l75 lab=atr}
C {devices/lab_pin.sym} 40 -230 0 1 {name=l76 lab=0}
C {tgate_s2.sym} 200 -260 0 0 {name=xtr}
C {devices/lab_pin.sym} 140 -260 0 0 {name=l77 lab=atr}
C {devices/lab_pin.sym} 260 -260 0 1 {name=l78 lab=btr}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 220 -320 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l81 lab=0}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l82 lab=0}
C {devices/capa.sym} 300 -180 0 0 {name=Ctr m=1 value=0.4p}
C {devices/lab_pin.sym} 300 -210 0 1 {name=l83 lab=btr}
C {devices/lab_pin.sym} 300 -150 0 1 {name=l84 lab=0}
C {devices/code_shown.sym} 600 -360 0 0 {name=control only_toplevel=true
value="* Defaults for a standalone ngspice run; signoff's corner .params come after and win.
.param vdd=3.3
* The injection is a few mV on a node near 1.65 V: a tight reltol keeps the
* solver's error well under 0.01 fC (1e-5 and 1e-6 agree within 0.002 fC).
.options reltol=1e-5
.control
set num_threads=1
* ---- on-resistance, Ron = 1 mV / |I| at each level, gates fully on ----
* Five DC levels 0.65 V to 2.65 V (each output's range, vcm +- 1 V).
dc vlev 0.65 2.65 0.5
let ron_s2 = 1m/abs(i(vrs2))
let ron_min = 1m/abs(i(vrmin))
let i = 0
while i < length(ron_s2)
  let ron_s2_ohm = ron_s2[i]
  let ron_min_ohm = ron_min[i]
  print ron_s2_ohm ron_min_ohm
  let i = i + 1
end
* ---- one transient: fixed 10 ps step to 20 ns (2000 steps) ----
tran 10p 20n 0 10p
* Injection: q = C (V(b) settled at 3 ns - V(b) at 0.95 ns, just before
* phi falls), in fC, at each level.
let chold = @cq1[capacitance]
foreach k 1 2 3 4 5
  meas tran vb_before find v(bq$k) at=0.95n
  meas tran vb_after find v(bq$k) at=3n
  let qinj_s2_fc = chold*(vb_after - vb_before)/1f
  print qinj_s2_fc
end
* Tracking: (source - V(b)) / step at t_track = 8 ns after each step, in %
* (positive while b lags).
meas tran va_0 find v(atr) at=0.95n
meas tran va_up find v(atr) at=9n
meas tran vb_up find v(btr) at=9n
meas tran va_dn find v(atr) at=19n
meas tran vb_dn find v(btr) at=19n
let track_s2_pct = 100*(va_up - vb_up)/(va_up - va_0)
print track_s2_pct
let track_s2_pct = 100*(va_dn - vb_dn)/(va_dn - va_up)
print track_s2_pct
* Time to track: from the start of each step (1 ns, 11 ns) until b comes
* within 0.01 % of the 2 V step of its final value (0.2 mV), in ns.  The
* residual at t_track reads 0 to the printed digit; this shows the margin.
meas tran t_up when v(btr)=2.6498 rise=1
meas tran t_dn when v(btr)=0.6502 fall=1
let track_time_s2_ns = (t_up - 1n)/1n
print track_time_s2_ns
let track_time_s2_ns = (t_dn - 11n)/1n
print track_time_s2_ns
.endc"}
