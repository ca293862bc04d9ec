v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {opamp_noise bench: the op-amp's input-referred noise in the sampling and hold phases, the control net held.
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
* ---- the ota alone for .noise (the plan, section Noise, part 2; design
* review R9: no switch inside, each on-switch of the network a noiseless
* resistor at its Ron limit of doc/sizing.md, the control net held by its
* own servo at the settled common mode) ----
* hold phase: Cfb from the output through S3a (376 ohm), Cin to vcm through
* S3b (376 ohm), 30 fF on each top plate, cload and 30 fF on each output,
* the cmfb's Cc (100 fF) from each output to the held control net
xoh tha thb ohp ohn cmch cmrh vcm ibh vdd 0 ota
* its own bias input: an ota's ibias is its bias diode, so otas on one
* source would share its 10 uA (each a third)
Iibh vdd ibh 'ib'
XCfha tha fha sky130_fd_pr__cap_mim_m3_1 W=8.14 L=8.14 MF=1 m=4
XCfhb thb fhb sky130_fd_pr__cap_mim_m3_1 W=8.14 L=8.14 MF=1 m=4
R3ha fha ohn 376 noisy=0
R3hb fhb ohp 376 noisy=0
XCiha tha iha sky130_fd_pr__cap_mim_m3_1 W=8.14 L=8.14 MF=1 m=4
XCihb thb ihb sky130_fd_pr__cap_mim_m3_1 W=8.14 L=8.14 MF=1 m=4
R3bha iha vcm 376 noisy=0
R3bhb ihb vcm 376 noisy=0
Ctha tha 0 'ctw'
Cthb thb 0 'ctw'
Clhp ohp 0 'cload+cw'
Clhn ohn 0 'cload+cw'
Cchp ohp cmch 100f
Cchn ohn cmch 100f
Rdha tha ohn 1e10 noisy=0
Rdhb thb ohp 1e10 noisy=0
Bocmh ocmhx 0 V='(v(ohp)+v(ohn))/2'
Rflh ocmhx ocmhl 1e9 noisy=0
Cflh ocmhl 0 1
Bsrvh srvh 0 V='max(0, min(vdd, cmcs + 30*(v(ocmhl) - ocms)))'
Rsrvh srvh cmch 1e10 noisy=0
* sampling phase: unity gain, each output to its top plate through S1
* (374 ohm); the top plate carries Cin and Cfb, their bottom plates at the
* input (AC ground) through S2 (749 ohm each), and 30 fF
xos tsa tsb osp osn cmcs2 cmrs vcm ibs vdd 0 ota
* its own bias input: an ota's ibias is its bias diode, so otas on one
* source would share its 10 uA (each a third)
Iibs vdd ibs 'ib'
R1sa osn tsa 374 noisy=0
R1sb osp tsb 374 noisy=0
XCsa1 tsa bsa1 sky130_fd_pr__cap_mim_m3_1 W=8.14 L=8.14 MF=1 m=4
XCsa2 tsa bsa2 sky130_fd_pr__cap_mim_m3_1 W=8.14 L=8.14 MF=1 m=4
XCsb1 tsb bsb1 sky130_fd_pr__cap_mim_m3_1 W=8.14 L=8.14 MF=1 m=4
XCsb2 tsb bsb2 sky130_fd_pr__cap_mim_m3_1 W=8.14 L=8.14 MF=1 m=4
R2sa1 bsa1 vcm 749 noisy=0
R2sa2 bsa2 vcm 749 noisy=0
R2sb1 bsb1 vcm 749 noisy=0
R2sb2 bsb2 vcm 749 noisy=0
Ctsa tsa 0 'ctw'
Ctsb tsb 0 'ctw'
Clsp osp 0 'cload+cw'
Clsn osn 0 'cload+cw'
Ccsp osp cmcs2 100f
Ccsn osn cmcs2 100f
Bocms ocmsx 0 V='(v(osp)+v(osn))/2'
Rfls ocmsx ocmsl 1e9 noisy=0
Cfls ocmsl 0 1
Bsrvs srvs 0 V='max(0, min(vdd, cmcs + 30*(v(ocmsl) - ocms)))'
Rsrvs srvs cmcs2 1e10 noisy=0
* Newton's start for the two noise circuits, as for the clocked one above.
.nodeset v(ohp)='ocms' v(ohn)='ocms' v(tha)='ocms' v(thb)='ocms' v(cmch)='cmcs'
.nodeset v(osp)='ocms' v(osn)='ocms' v(tsa)='ocms' v(tsb)='ocms' v(cmcs2)='cmcs'
* the input source .noise names (its gain is not used)
Vnoi noi 0 dc 0 ac 1
Rnoi noi 0 1k noisy=0
.control
set num_threads=1
* 1. A clocked transient of 10 periods at 50 MS/s from the servo's operating
* point; the CMFB's settled state read at the end of the last hold phase
* (9.5 T - gap - 0.2 ns), and against the same instant one period before:
* a CMFB that has not settled to 0.5 mV stops the bench with an error and
* no figure (design review R3).
tran 20p 200n
let ocm = (v(outp)+v(outn))/2
meas tran cmc_s find v(cmc) at=189.3n
meas tran ocm_s find ocm at=189.3n
meas tran ocm_p find ocm at=169.3n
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
* The small-signal analysis must run at the settled state, not at the
* second DC solution: an operating point whose output common mode is more
* than 50 mV off the servo's target stops the bench with an error and no
* figure (the second solution lies volts off; the first cut's own state at
* ff 125 C lay 12 mV off).
op
let docm = abs((v(ohp)+v(ohn))/2 - $ocmv)
if docm > 50m
  echo Error: the operating point is not the settled state: the common mode of ohp and ohn is $&docm V off the servo target
  quit 1
end
let docm = abs((v(osp)+v(osn))/2 - $ocmv)
if docm > 50m
  echo Error: the operating point is not the settled state: the common mode of osp and osn is $&docm V off the servo target
  quit 1
end
* 3. The op-amp's noise, differential, integrated from 1 MHz to 10 GHz (the
* SHA's offset cancellation, Eq. 11 and 12, stores the op-amp's input in the
* sampling phase and subtracts it in the hold, T/2 later: noise far below
* fs/(2 pi) = 8 MHz cancels; from 1 MHz the flicker noise is counted in full):
* sampling phase, on the top plates (what Cs holds when S1 opens, referred
* to the input as is: Cp/Cs is left out, about 10 %); hold phase, at the
* outputs over the hold gain 2; their rss.  The other circuit of the deck
* (the clocked op-amp that gave the settled state) is not connected to
* either output.
noise v(tsa,tsb) vnoi dec 20 1meg 10g
let samp_uv = onoise_total/1u
print samp_uv
set sampv = $&samp_uv
noise v(ohp,ohn) vnoi dec 20 1meg 10g
let hold_uv = onoise_total/2/1u
print hold_uv
let total_uv = sqrt($sampv^2 + hold_uv^2)
print total_uv
.endc"}
