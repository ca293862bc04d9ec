v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {opamp_slew bench: slew rate of each output and time to 0.1 % of a 1 V step per side.
The op-amp is placed by name in the code block (ota: inp inn outp outn cmc cmref vcm ibias vdd vss; cmfb: outp outn cmc cmref vcm phi1 phi1b phi3 phi3b vdd vss),
its control net brought out to the bench (design review R3); signoff supplies the cells and the corner .params.} 0 -400 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 0 -160 0 0 {name=control only_toplevel=true
value="* Defaults for a standalone ngspice run; signoff's corner .params come after and win.
.param vdd=3.3 vcm=1.65 cload=0.5e-12 fs=50e6 ib=10u gap=0.5n edge=0.1n cw=30f ctw=30f cmcs=2.2 ocms=1.65
Vvdd vdd 0 'vdd'
Vvcm vcm 0 'vcm'
* ib from an ideal source at vdd into ibias (the plan: one reference current
* input from an ideal source; its value set by the hand analysis)
Iib vdd ibias 'ib'
* phi3 (hold) high from 0 to T/2 - gap, phi1 (sampling) from T/2 to T - gap,
* 100 ps edges; at t = 0 phi3 is high, so .op sees Cs on vcm and cmref.
Vp3 p3r 0 pulse('vdd' 0 '0.5/fs-gap' 'edge' 'edge' '0.5/fs+gap-edge' '1/fs')
Vp1 p1r 0 pulse(0 'vdd' '0.5/fs' 'edge' 'edge' '0.5/fs-gap-edge' '1/fs')
* Two stretched hold phases (slew bench): win is high from a quarter period
* into the hold of period 10 to a quarter period into the hold of period 15,
* and from period 17 to 22; phi3 stays high and phi1 low through them, so
* each step settles for 5 periods (100 ns at 50 MS/s) before its final value
* is read.  The edges of win fall inside phi3's high time: no glitch.
Vwin win 0 pwl(0 0 '10.25/fs' 0 '10.25/fs+edge' 'vdd' '15.25/fs' 'vdd' '15.25/fs+edge' 0
+ '17.25/fs' 0 '17.25/fs+edge' 'vdd' '22.25/fs' 'vdd' '22.25/fs+edge' 0)
Bp3 phi3 0 V='max(v(p3r), v(win))'
Bp1 phi1 0 V='min(v(p1r), vdd - v(win))'
Ep3b phi3b 0 vdd phi3 1
Ep1b phi1b 0 vdd phi1 1
* ---- the op-amp: ota and cmfb as opamp.sch joins them, the control net cmc
* brought out to the bench ----
xota xai xbi outp outn cmci cmref vcm ibias vdd 0 ota
xcmfb outp outn cmcf cmref vcm phi1 phi1b phi3 phi3b vdd 0 cmfb
* ---- the hold configuration (doc/sizing.md: Cin = Cfb = 0.55 pF, four MIM
* units of 8.14 um as in the caparray, the kit's model at the corner's cap;
* 30 fF of wiring on each top plate and each output; cload each output) ----
XCfa ya outn sky130_fd_pr__cap_mim_m3_1 W=8.14 L=8.14 MF=1 m=4
XCia ya bota sky130_fd_pr__cap_mim_m3_1 W=8.14 L=8.14 MF=1 m=4
XCfb yb outp sky130_fd_pr__cap_mim_m3_1 W=8.14 L=8.14 MF=1 m=4
XCib yb botb sky130_fd_pr__cap_mim_m3_1 W=8.14 L=8.14 MF=1 m=4
Cta ya 0 'ctw'
Ctb yb 0 'ctw'
Clp outp 0 'cload+cw'
Cln outn 0 'cload+cw'
* Cin's bottom plates step by 1 V at the start of the hold phases of periods
* 10 and 17 (at 10 T and 17 T + 0.1 ns): with Cin = Cfb each output steps by
* 1 V, outn up and outp down, then back.
Vba bota 0 pwl(0 'vcm' '10/fs+edge' 'vcm' '10/fs+2*edge' 'vcm-1' '17/fs+edge' 'vcm-1' '17/fs+2*edge' 'vcm')
Vbb botb 0 pwl(0 'vcm' '10/fs+edge' 'vcm' '10/fs+2*edge' 'vcm+1' '17/fs+edge' 'vcm+1' '17/fs+2*edge' 'vcm')
* Bench-only DC paths, open at the frequencies and times measured (10 Gohm:
* 70 x the top plate's 1.4e8 ohm and 25 x the control net's 4e8 ohm at 1 kHz; a
* time constant of 4 ms on cmc): the outputs to the top plates (the DC
* state the sampling phase leaves, unity gain), and the control net to a
* servo that holds the output common mode at ocms with cmc near cmcs (design
* review R3: without it there is no DC operating point).  The servo's gain
* of 30 V/V keeps Newton on the one solution inside the supplies.
Ra ya outn 1e10
Rb yb outp 1e10
Bsrv srv 0 V='max(0, min(vdd, cmcs + 30*((v(outp)+v(outn))/2 - ocms)))'
Rsrv srv cmc 1e10
* the probes: a 0 V source in series at each op-amp input (x side: the ota)
* and at the control port; current sources for the injections, off (ac 0)
Vza xa ya dc 0 ac 0
Vzb xb yb dc 0 ac 0
Iza 0 xa dc 0 ac 0
Izb 0 xb dc 0 ac 0
Vmxa xa xai 0
Vmxb xb xbi 0
Vzc cmc cmcf dc 0 ac 0
Izc 0 cmc dc 0 ac 0
Vmxc cmc cmci 0
* Newton's start for every operating point: the settled state's output common
* mode and control voltage (the servo's targets).  The loop has a second DC
* solution, with the inputs and outputs near vdd and the tail off, which a
* fresh operating point can land in (ss 125 C did for the ac bench's second
* sweep); .nodeset steers Newton away from it and holds no node.
.nodeset v(outp)='ocms' v(outn)='ocms' v(xa)='ocms' v(xb)='ocms' v(cmc)='cmcs'
.control
set num_threads=1
* One clocked transient of 23 periods at 50 MS/s from the servo's operating
* point: the CMFB settles in periods 0 to 9 (checked at the end of the hold
* of period 9 against period 8: 0.5 mV, design review R3), then the two
* steps.  Each output's step of 1 V: slew rate between 20 % and 80 % of its
* swing (V/us), and the time from the step to the last moment it lies more
* than 0.1 % (1 mV) from its value at the end of the stretched hold (ns).
tran 20p 450n
let ocm = (v(outp)+v(outn))/2
meas tran ocm_s find ocm at=189.3n
meas tran ocm_p find ocm at=169.3n
let dcm = abs(ocm_s - ocm_p)
if dcm > 0.5m
  echo Error: the CMFB has not settled: the output common mode moved $&dcm V in the last period
  quit 1
end
* step 1 at 200.1 ns: outn rises, outp falls; final values at 304 ns
meas tran n0 find v(outn) at=200n
meas tran nf find v(outn) at=304n
meas tran p0 find v(outp) at=200n
meas tran pf find v(outp) at=304n
let n20 = n0 + 0.2*(nf - n0)
let n80 = n0 + 0.8*(nf - n0)
let p20 = p0 + 0.2*(pf - p0)
let p80 = p0 + 0.8*(pf - p0)
meas tran tn20 when v(outn)=n20 rise=1 from=200n to=304n
meas tran tn80 when v(outn)=n80 rise=1 from=200n to=304n
meas tran tp20 when v(outp)=p20 fall=1 from=200n to=304n
meas tran tp80 when v(outp)=p80 fall=1 from=200n to=304n
let en = abs(v(outn) - nf)
let ep = abs(v(outp) - pf)
meas tran tsn when en=1m fall=last from=200n to=304n
meas tran tsp when ep=1m fall=last from=200n to=304n
let sr_v_us = 0.6*abs(nf - n0)/(tn80 - tn20)/1e6
print sr_v_us
let sr_v_us = 0.6*abs(pf - p0)/(tp80 - tp20)/1e6
print sr_v_us
let t01_ns = (tsn - 200.1n)/1n
print t01_ns
let t01_ns = (tsp - 200.1n)/1n
print t01_ns
* step 2 at 340.1 ns: back; final values at 444 ns
meas tran m0 find v(outn) at=340n
meas tran mf find v(outn) at=444n
meas tran q0 find v(outp) at=340n
meas tran qf find v(outp) at=444n
let m20 = m0 + 0.2*(mf - m0)
let m80 = m0 + 0.8*(mf - m0)
let q20 = q0 + 0.2*(qf - q0)
let q80 = q0 + 0.8*(qf - q0)
meas tran tm20 when v(outn)=m20 fall=1 from=340n to=444n
meas tran tm80 when v(outn)=m80 fall=1 from=340n to=444n
meas tran tq20 when v(outp)=q20 rise=1 from=340n to=444n
meas tran tq80 when v(outp)=q80 rise=1 from=340n to=444n
let em = abs(v(outn) - mf)
let eq = abs(v(outp) - qf)
meas tran tsm when em=1m fall=last from=340n to=444n
meas tran tsq when eq=1m fall=last from=340n to=444n
let sr_v_us = 0.6*abs(mf - m0)/(tm80 - tm20)/1e6
print sr_v_us
let sr_v_us = 0.6*abs(qf - q0)/(tq80 - tq20)/1e6
print sr_v_us
let t01_ns = (tsm - 340.1n)/1n
print t01_ns
let t01_ns = (tsq - 340.1n)/1n
print t01_ns
.endc"}
