* slew: the slew rate of analysis/sha.tcl's slew_rate, Eq. 2, from ngspice
* (tests/sha_sizing.test reads every 'slew.NAME = value' line).  tt, 27 C,
* the kit's models; one run.
* Two differential pairs of the kit's sky130_fd_pr__pfet_g5v0d10v5, W 10 um,
* L 0.5 um, each device's well at vdd, each pair on an ideal tail current I
* from vdd (pair 1: 100 uA, pair 2: 50 uA).  Both gates sit at 1.0 V; the
* drain of M2 goes to an ideal 1.65 V source, the drain of M1 (the output o)
* to C = 1 pF and, until the step, through an ideal switch to the same
* 1.65 V source: the load that holds o at mid-supply while the pair is
* balanced.  At 1 ns the switch opens and the input steps by 2 V
* differential in 100 ps (M1's gate to 0 V, M2's to 2.0 V): M2 is off, the
* whole tail current flows through M1 into o, and o ramps at
*   dV/dt = I/C,  "Sample and Hold Amplifiers for Pipelined A/D Converters",
*   section 1.2, Eq. 2:  100 V/us (pair 1), 50 V/us (pair 2),
* until the tail node comes within a threshold of M2's gate (o near 3 V).
* The slope is read in the middle of the ramp, from the times o crosses
* 2.0 V and 2.5 V, in V/us.  It lies a few % under I/C: the current also
* charges the devices' own capacitance on o and on the tail node, which
* follows o (M1's gate at 0 V holds it on as a closed switch): M1's drain
* and source junctions, its channel and overlaps to the fixed gate, M2's
* source junction and overlap, some tens of fF beside 1 pF.
.lib ../kit.lib tt
.temp 27

Vdd vdd 0 3.3
Vmid mid 0 1.65
Vg1 g1 0 pwl(0 1.0 0.95n 1.0 1.05n 0)
Vg2 g2 0 pwl(0 1.0 0.95n 1.0 1.05n 2.0)
* the holding switch: closed until 0.95 ns, open from 0.96 ns
Vhold hold 0 pwl(0 1 0.95n 1 0.96n 0)
.model sw_hold SW(vt=0.5 vh=0 ron=1 roff=1e12)

* pair 1, I = 100 uA
I1 vdd t1 100u
XM11 o1 g1 t1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM21 mid g2 t1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
C1 o1 0 1p
S1 o1 mid hold 0 sw_hold

* pair 2, I = 50 uA
I2 vdd t2 50u
XM12 o2 g1 t2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM22 mid g2 t2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
C2 o2 0 1p
S2 o2 mid hold 0 sw_hold

.control
set num_threads=1
* 2500 steps of 10 ps to 25 ns (pair 2 crosses 2.5 V near 18 ns)
tran 10p 25n 0 10p
foreach k 1 2
  let i = @i{$k}[dc]/1u
  let c = @c{$k}[capacitance]/1p
  meas tran t_lo when v(o$k)=2.0 rise=1
  meas tran t_hi when v(o$k)=2.5 rise=1
  let sr = (2.5 - 2.0)/(t_hi - t_lo)/1meg
  echo "slew.i{$k}_ua = $&i"
  echo "slew.c{$k}_pf = $&c"
  echo "slew.sr{$k}_v_us = $&sr"
end
.endc
.end
