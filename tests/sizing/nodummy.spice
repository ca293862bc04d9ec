* nodummy: tgate_s2 with its two dummies taken out, from ngspice
* (tests/sha_sizing.test reads every 'nodummy.NAME = value' line).  tt, 27 C,
* the kit's models; one run.
* The case design review R12 asks for: the absolute residual bound of the
* row tgate_s2_qinj (limit_qinj_s2_abs of analysis/sizing.tcl, 0.20 fC) must
* be failed clearly by the tgate without dummies.  The subcircuit below is
* netlist/tgate_s2.spice with XM3 and XM4 (the dummies) left out; its XM1 and
* XM2 lines are the netlist's own, character for character (the test holds
* them so).  The bench is the injection part of benches/tgate.spice: an ideal
* source at a, 0.4 pF at b, phi falls 3.3 V to 0 and phib rises 0 to 3.3 V in
* 100 ps from 1 ns, at the five levels 0.65 V to 2.65 V; the charge left on b
* is C (V(b) at 3 ns - V(b) at 0.95 ns), in fC.  The hand's figure is
* qnodummy_s2_fc: Eq. 5 of both devices plus the feedthrough of both
* overlaps ("Sample and Hold Amplifiers for Pipelined A/D Converters",
* sections 2.3 and 2.4, Eq. 5 to 7).
.lib ../kit.lib tt
.temp 27
* The charge is a few fC to some tens of fC on 0.4 pF: reltol as
* benches/tgate.spice, which keeps the solver's error under 0.01 fC.
.options reltol=1e-5

.subckt tgate_s2_nodummy a b phi phib vdd vss
XM1 b phi a vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XM2 b phib a vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=5.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
.ends

Vvdd vdd 0 3.3
Vphi phi 0 pwl(0 3.3 1n 3.3 1.1n 0)
Vphib phib 0 pwl(0 0 1n 0 1.1n 3.3)
Vq1 aq1 0 dc 0.65
xq1 aq1 bq1 phi phib vdd 0 tgate_s2_nodummy
Cq1 bq1 0 0.4p
Vq2 aq2 0 dc 1.15
xq2 aq2 bq2 phi phib vdd 0 tgate_s2_nodummy
Cq2 bq2 0 0.4p
Vq3 aq3 0 dc 1.65
xq3 aq3 bq3 phi phib vdd 0 tgate_s2_nodummy
Cq3 bq3 0 0.4p
Vq4 aq4 0 dc 2.15
xq4 aq4 bq4 phi phib vdd 0 tgate_s2_nodummy
Cq4 bq4 0 0.4p
Vq5 aq5 0 dc 2.65
xq5 aq5 bq5 phi phib vdd 0 tgate_s2_nodummy
Cq5 bq5 0 0.4p

.control
set num_threads=1
* 300 steps of 10 ps to 3 ns
tran 10p 3n 0 10p
let chold = @cq1[capacitance]
foreach k 1 2 3 4 5
  meas tran vb_before find v(bq$k) at=0.95n
  meas tran vb_after find v(bq$k) at=3n
  let x1 = chold*(vb_after - vb_before)/1f
  echo "nodummy.qinj_s2_fc = $&x1"
end
.endc
.end
