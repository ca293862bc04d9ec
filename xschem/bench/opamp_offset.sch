v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {opamp_offset bench: input-referred offset of the op-amp, under mismatch.
The op-amp is placed by name in the code block (ota: inp inn outp outn cmc cmref vcm ibias vdd vss; cmfb: outp outn cmc cmref vcm phi1 phi1b phi3 phi3b vdd vss),
its control net brought out to the bench (design review R3); signoff supplies the cells and the corner .params.} 0 -400 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 0 -160 0 0 {name=control only_toplevel=true
value="* Defaults for a standalone ngspice run; signoff's corner .params come after and win.
.param vdd=3.3 vcm=1.65 cload=0.5e-12 fs=50e6 ib=10u gap=0.5n edge=0.1n cw=30f ctw=30f cmcs=2.2 ocms=1.65
* ---- bench-only sources: supplies, the bias input, the clocks ----
Vvdd vdd 0 'vdd'
Vvcm vcm 0 'vcm'
* ib from an ideal source at vdd into ibias (the plan: one reference current
* input from an ideal source; its value set by the hand analysis)
Iib vdd ibias 'ib'
* phi3 (hold) high from 0 to T/2 - gap, phi1 (sampling) from T/2 to T - gap,
* 100 ps edges; at t = 0 phi3 is high, so .op sees Cs on vcm and cmref.
Vp3 phi3 0 pulse('vdd' 0 '0.5/fs-gap' 'edge' 'edge' '0.5/fs+gap-edge' '1/fs')
Vp1 phi1 0 pulse(0 'vdd' '0.5/fs' 'edge' 'edge' '0.5/fs-gap-edge' '1/fs')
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
* Cin's bottom plates at vcm (hold)
Vba bota 0 'vcm'
Vbb botb 0 'vcm'
* Bench-only DC paths, open at the frequencies and times measured (10 Gohm:
* 70 x the top plate's 1.4e8 ohm at 1 kHz): the outputs to the top plates (the DC
* state the sampling phase leaves, unity gain), and the control net to a
* servo that holds the output common mode at ocms with cmc near cmcs (design
* review R3: without it there is no DC operating point).  The servo's gain
* of 30 V/V keeps Newton on the one solution inside the supplies.
Ra ya outn 1e10
Rb yb outp 1e10
* The servo reads the output common mode through a low-pass at 1.6e-10 Hz
* (1 Gohm, 1 F): it acts at DC only; its 10 Gohm into cmc loads the control
* net by 4 % at 1 kHz (0.35 dB of the CM loop gain there, read low).
Bocm ocmx 0 V='(v(outp)+v(outn))/2'
Rflt ocmx ocml 1e9
Cflt ocml 0 1
Bsrv srv 0 V='max(0, min(vdd, cmcs + 30*(v(ocml) - ocms)))'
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
* 1. A clocked transient of 16 periods at 50 MS/s from the servo's operating
* point; the CMFB's settled state read at the end of the last hold phase
* (15.5 T - gap - 0.2 ns), and against the same instant one period before:
* a CMFB that has not settled to 0.5 mV stops the bench with an error and
* no figure (design review R3).  16 periods, not the other benches' 10: a
* mismatch sample starts farther from its own settled state than a corner
* (the servo starts at the nominal's), and with Cs 50 fF the CMFB moves a
* third, not half, of its remaining error a period: 4 of 40 samples still
* moved 0.58 to 0.75 mV in the tenth period.
tran 20p 320n
let ocm = (v(outp)+v(outn))/2
meas tran cmc_s find v(cmc) at=309.3n
meas tran ocm_s find ocm at=309.3n
meas tran ocm_p find ocm at=289.3n
let dcm = abs(ocm_s - ocm_p)
if dcm > 0.5m
  echo Error: the CMFB has not settled: the output common mode moved $&dcm V in the last period
  quit 1
end
* 2. The control net held there: the servo's targets set to the settled
* values; phi3 high (the phase at t = 0: Cs on vcm and cmref).
set cmcv = $&cmc_s
set ocmv = $&ocm_s
alterparam cmcs = $cmcv
alterparam ocms = $ocmv
reset
* 3. The input-referred offset: the operating point under the unity-gain DC
* path, the control net held; the op-amp's inputs then differ by its offset
* (v(xa) - v(xb) = Vos A/(1 + A)), in mV.
op
let docm = abs((v(outp)+v(outn))/2 - $ocmv)
if docm > 50m
  echo Error: the operating point is not the settled state: the common mode of outp and outn is $&docm V off the servo target
  quit 1
end
let vos_mv = (v(xa) - v(xb))*1000
print vos_mv
.endc"}
