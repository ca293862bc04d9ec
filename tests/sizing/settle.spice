* settle: the settling model of analysis/sha.tcl (settle_time,
* settle_residual; design review R4) from ngspice (tests/sha_design.test
* reads every 'settle.NAME = value' line).  Ideal elements only, no models.
* One side of the hold network (Nutcap architecture, section 2), single
* ended: the op-amp is a transconductor whose output current into o is
*   I = imax tanh(gm (v(p) - v(x))/imax)
* (a B source: the current of a differential pair, linear gm for small
* inputs, limited at imax); Cfb from o to the top plate x, Cin and Cp from
* x to ground (the bottom plate of Cin at vcm, the small-signal ground),
* CL from o to ground.  Feedback factor and load (the forms of sha.tcl's
* network):
*   beta = Cfb/(Cin + Cfb + Cp),  CL,eff = CL + Cfb (1 - beta),
*   tau = CL,eff/(beta gm) (one pole),  sr = imax/CL,eff ("Sample and Hold
*   Amplifiers for Pipelined A/D Converters", section 1.2, Eq. 2).
* The step enters at the + input p, by beta dv: the top plate x starts at
* the old level and the loop error at the start is beta dv exactly, with
* no feedthrough of the step over Cfb; the output ends dv higher (x = p).
* Values: Cin = Cfb = 1 pF, Cp = 0.1 pF, CL = 0.5 pF: beta = 0.47619,
* CL,eff = 1.02381 pF; gm = 2 mS, imax = 100 uA: tau = 1.0750 ns,
* sr = 97.67 V/us, sr tau = 0.1050 V.  Three stages:
*   slew  dv = 1.0 V (9.5 sr tau), tanh limit: slews, then settles;
*   lin   dv = 0.02 V (0.19 sr tau), tanh limit: never slews;
*   hard  dv = 1.0 V, a hard limit min(max(gm v, -imax), imax): the model's
*         own assumption, where its time is exact.
* Each stage prints the elements as they ran (C read from the devices, pF;
* gm in mS and imax in uA from .csparam), the step dv it made (the output at
* 80 ns less the output before the step, V), the time from the step (the
* middle of p's 10 ps edge at 1 ns) to the residual 0.05 % of dv (the last
* crossing of dv (1 - 5e-4), ns), and the residual (fraction of dv) at
* t_read after the step (12 ns for the slewing stages, 4 ns for lin).
* No DC path reaches x through a capacitor: Gf, a noiseless 1e-12 S
* conductance from o to x (a VCCS), sets the operating point (o = x = p =
* 0 V); its time constant with Cfb, about 1 s, moves the 80 ns end value
* by under 1e-7 of dv.

.param cin_f = 1p
.param cfb_f = 1p
.param cp_f = 0.1p
.param cl_f = 0.5p
.param gm_s = 2m
.param imax_a = 100u
.param beta = {cfb_f/(cin_f + cfb_f + cp_f)}
.param dv_slew = 1.0
.param dv_lin = 0.02
.csparam gm_s = {gm_s}
.csparam imax_a = {imax_a}
.csparam dv1 = {dv_slew}
.csparam dv2 = {dv_lin}
.csparam dv3 = {dv_slew}

* the + input of each stage: beta dv, 10 ps edge centred at 1 ns
vp1 p1 0 pwl(0 0 0.995n 0 1.005n {beta*dv_slew})
vp2 p2 0 pwl(0 0 0.995n 0 1.005n {beta*dv_lin})
vp3 p3 0 pwl(0 0 0.995n 0 1.005n {beta*dv_slew})

* slew: stage 1 (tanh limit)
b1 0 o1 i = {imax_a}*tanh({gm_s}*(v(p1) - v(x1))/{imax_a})
cfb1 o1 x1 {cfb_f}
cin1 x1 0 {cin_f}
cp1 x1 0 {cp_f}
cl1 o1 0 {cl_f}
gf1 o1 x1 o1 x1 1e-12

* lin: stage 2 (tanh limit)
b2 0 o2 i = {imax_a}*tanh({gm_s}*(v(p2) - v(x2))/{imax_a})
cfb2 o2 x2 {cfb_f}
cin2 x2 0 {cin_f}
cp2 x2 0 {cp_f}
cl2 o2 0 {cl_f}
gf2 o2 x2 o2 x2 1e-12

* hard: stage 3 (hard limit)
b3 0 o3 i = min(max({gm_s}*(v(p3) - v(x3)), -{imax_a}), {imax_a})
cfb3 o3 x3 {cfb_f}
cin3 x3 0 {cin_f}
cp3 x3 0 {cp_f}
cl3 o3 0 {cl_f}
gf3 o3 x3 o3 x3 1e-12

.control
set num_threads=1
* 8000 steps of 10 ps to 80 ns (the slewing stages reach 0.05 % near 16 ns)
tran 10p 80n 0 10p
set names = ( slew lin hard )
set tread = ( 12n 4n 12n )
foreach k 1 2 3
  let cin = @cin{$k}[capacitance]/1p
  let cfb = @cfb{$k}[capacitance]/1p
  let cp = @cp{$k}[capacitance]/1p
  let cl = @cl{$k}[capacitance]/1p
  let gm = gm_s/1m
  let imax = imax_a/1u
  meas tran v0 find v(o$k) at=0.9n
  meas tran v1 find v(o$k) at=80n
  let dv = v1 - v0
  let lev = v0 + dv*(1 - 5e-4)
  meas tran tx when v(o$k)=$&lev cross=last
  let t = (tx - 1n)/1n
  let tr = 1n + $tread[$k]
  meas tran vr find v(o$k) at=$&tr
  let res = (v1 - vr)/dv
  let trd = $tread[$k]/1n
  echo "settle.{$names[$k]}_cin_pf = $&cin"
  echo "settle.{$names[$k]}_cfb_pf = $&cfb"
  echo "settle.{$names[$k]}_cp_pf = $&cp"
  echo "settle.{$names[$k]}_cl_pf = $&cl"
  echo "settle.{$names[$k]}_gm_ms = $&gm"
  echo "settle.{$names[$k]}_imax_ua = $&imax"
  echo "settle.{$names[$k]}_dv_v = $&dv"
  echo "settle.{$names[$k]}_t05_ns = $&t"
  echo "settle.{$names[$k]}_tread_ns = $&trd"
  echo "settle.{$names[$k]}_res = $&res"
end
.endc
.end
