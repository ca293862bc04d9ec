* switch: the switch figures of analysis/sizing.tcl from ngspice, one deck
* (tests/sizing.test reads every 'switch.NAME = value' line).  tt, 27 C, the
* kit's models (tests/kit.lib: the fet and MIM files of the kit's section
* tt), the cells' schematic netlists; one run.
*   dc:   Ron = 1 mV / |I| of tgate_s2 and tgate_min, gates fully on, at the
*         hand's five levels 0.65 V to 2.65 V, and the threshold each switch
*         device has there (BSIM4 vth, Vds = 1 mV).
*   ac:   f3dB of each cell at each level onto 0.4 pF (the held capacitor),
*         from an ideal source: the frequency where b is 3 dB under a.
*   tran: one switch device of tgate_s2 alone, no dummies, between an ideal
*         source at a and 0.4 pF at b, its gate edge 100 ps at 1 ns (n falls
*         3.3 V to 0, p rises 0 to 3.3 V), at each level: the charge left on
*         b, C (V(b) at 3 ns - V(b) at 0.95 ns), and the charge into the
*         source, the integral of its current over the same window.
.lib ../kit.lib tt
.include netlist/tgate_s2.spice
.include netlist/tgate_min.spice
.temp 27
* The injected charge is a few fC on 0.4 pF: a tight reltol keeps the
* solver's error under 0.01 fC (as benches/tgate.spice).
.options reltol=1e-5

* One switch device of tgate_s2, as netlist/tgate_s2.spice draws XM1 (n) and
* XM2 (p): L 0.5 um, W 2.5 um and 5.0 um, 4 fingers (m = 4).
.subckt sw_n d g s b
XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
.ends
.subckt sw_p d g s b
XM2 d g s b sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=5.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
.ends

Vdd vdd 0 3.3

* ---- dc: Ron, 1 mV across each cell ----
Vlev lev 0 dc 1.65
Vrs2 bs2 lev dc 1m
Vrmin bmin lev dc 1m
xron_s2 lev bs2 vdd 0 vdd 0 tgate_s2
xron_min lev bmin vdd 0 vdd 0 tgate_min

* ---- ac: each cell at each level onto 0.4 pF ----
Vf1 af1 0 dc 0.65 ac 1
Vf2 af2 0 dc 1.15 ac 1
Vf3 af3 0 dc 1.65 ac 1
Vf4 af4 0 dc 2.15 ac 1
Vf5 af5 0 dc 2.65 ac 1
xf1 af1 bf1 vdd 0 vdd 0 tgate_s2
xf2 af2 bf2 vdd 0 vdd 0 tgate_s2
xf3 af3 bf3 vdd 0 vdd 0 tgate_s2
xf4 af4 bf4 vdd 0 vdd 0 tgate_s2
xf5 af5 bf5 vdd 0 vdd 0 tgate_s2
xg1 af1 bg1 vdd 0 vdd 0 tgate_min
xg2 af2 bg2 vdd 0 vdd 0 tgate_min
xg3 af3 bg3 vdd 0 vdd 0 tgate_min
xg4 af4 bg4 vdd 0 vdd 0 tgate_min
xg5 af5 bg5 vdd 0 vdd 0 tgate_min
Cf1 bf1 0 0.4p
Cf2 bf2 0 0.4p
Cf3 bf3 0 0.4p
Cf4 bf4 0 0.4p
Cf5 bf5 0 0.4p
Cg1 bg1 0 0.4p
Cg2 bg2 0 0.4p
Cg3 bg3 0 0.4p
Cg4 bg4 0 0.4p
Cg5 bg5 0 0.4p

* ---- tran: one device alone at each level, n and p ----
* 100 Mohm from b to a sets b at a's level before the edge where the device
* is off (its junction leakage would set it, 0.91 V for the p device at
* 0.65 V); its time constant on 0.4 pF is 40 us, and it moves no measurable
* charge in the 2 ns window.
Vgn gn 0 pwl(0 3.3 1n 3.3 1.1n 0)
Vgp gp 0 pwl(0 0 1n 0 1.1n 3.3)
Vn1 an1 0 dc 0.65
Vn2 an2 0 dc 1.15
Vn3 an3 0 dc 1.65
Vn4 an4 0 dc 2.15
Vn5 an5 0 dc 2.65
Vp1 ap1 0 dc 0.65
Vp2 ap2 0 dc 1.15
Vp3 ap3 0 dc 1.65
Vp4 ap4 0 dc 2.15
Vp5 ap5 0 dc 2.65
xn1 bn1 gn an1 0 sw_n
xn2 bn2 gn an2 0 sw_n
xn3 bn3 gn an3 0 sw_n
xn4 bn4 gn an4 0 sw_n
xn5 bn5 gn an5 0 sw_n
xp1 bp1 gp ap1 vdd sw_p
xp2 bp2 gp ap2 vdd sw_p
xp3 bp3 gp ap3 vdd sw_p
xp4 bp4 gp ap4 vdd sw_p
xp5 bp5 gp ap5 vdd sw_p
Cn1 bn1 0 0.4p
Cn2 bn2 0 0.4p
Cn3 bn3 0 0.4p
Cn4 bn4 0 0.4p
Cn5 bn5 0 0.4p
Cp1 bp1 0 0.4p
Cp2 bp2 0 0.4p
Cp3 bp3 0 0.4p
Cp4 bp4 0 0.4p
Cp5 bp5 0 0.4p
Rn1 bn1 an1 100meg
Rn2 bn2 an2 100meg
Rn3 bn3 an3 100meg
Rn4 bn4 an4 100meg
Rn5 bn5 an5 100meg
Rp1 bp1 ap1 100meg
Rp2 bp2 ap2 100meg
Rp3 bp3 ap3 100meg
Rp4 bp4 ap4 100meg
Rp5 bp5 ap5 100meg

.control
set num_threads=1
* ---- dc: five levels 0.65 V to 2.65 V ----
save all @m.xron_s2.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xron_s2.xm2.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xron_min.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xron_min.xm2.msky130_fd_pr__pfet_g5v0d10v5[vth]
dc vlev 0.65 2.65 0.5
let ron_s2 = 1m/abs(i(vrs2))
let ron_min = 1m/abs(i(vrmin))
let vtn_s2 = @m.xron_s2.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vtp_s2 = @m.xron_s2.xm2.msky130_fd_pr__pfet_g5v0d10v5[vth]
let vtn_min = @m.xron_min.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vtp_min = @m.xron_min.xm2.msky130_fd_pr__pfet_g5v0d10v5[vth]
let i = 0
while i < length(ron_s2)
  let x1 = ron_s2[i]
  let x2 = ron_min[i]
  let x3 = abs(vtn_s2[i])
  let x4 = abs(vtp_s2[i])
  let x5 = abs(vtn_min[i])
  let x6 = abs(vtp_min[i])
  echo "switch.ron_s2_ohm = $&x1"
  echo "switch.ron_min_ohm = $&x2"
  echo "switch.vt_n_s2_v = $&x3"
  echo "switch.vt_p_s2_v = $&x4"
  echo "switch.vt_n_min_v = $&x5"
  echo "switch.vt_p_min_v = $&x6"
  let i = i + 1
end
* ---- ac: 100 points a decade, 1 MHz to 10 GHz ----
ac dec 100 1meg 10g
foreach k 1 2 3 4 5
  meas ac fs2 when vdb(bf$k)=-3
  meas ac fmin when vdb(bg$k)=-3
  let x1 = fs2/1meg
  let x2 = fmin/1meg
  echo "switch.f3db_s2_mhz = $&x1"
  echo "switch.f3db_min_mhz = $&x2"
end
* ---- tran: fixed 10 ps step to 3 ns (300 steps) ----
tran 10p 3n 0 10p
let chold = @cn1[capacitance]
foreach k 1 2 3 4 5
  meas tran vn0 find v(bn$k) at=0.95n
  meas tran vn1 find v(bn$k) at=3n
  meas tran qna integ i(vn$k) from=0.95n to=3n
  meas tran vp0 find v(bp$k) at=0.95n
  meas tran vp1 find v(bp$k) at=3n
  meas tran qpa integ i(vp$k) from=0.95n to=3n
  let x1 = chold*(vn1 - vn0)/1f
  let x2 = qna/1f
  let x3 = chold*(vp1 - vp0)/1f
  let x4 = qpa/1f
  echo "switch.qb_n_fc = $&x1"
  echo "switch.qa_n_fc = $&x2"
  echo "switch.qb_p_fc = $&x3"
  echo "switch.qa_p_fc = $&x4"
end
.endc
.end
