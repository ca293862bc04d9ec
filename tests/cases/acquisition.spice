* acquisition: review case 1, a sample phase too short to acquire a new input.
* Test fixture of the measurement rules, ideal elements only (never a signed-off
* block).  Fully differential SHA of the plan's section 2: per side Cin and Cfb
* (0.5 pF each), each bottom plate on its own S2 (3 kohm, tau = 1.5 ns), S1 from
* the output to the top plate, and in hold S3 from Cfb's bottom plate to the
* output and from Cin's to vcm.  Op-amp: ideal, vout,d = -1e5 vtop,d, output
* common mode vcm.
* Hand values, e = exp(-8 ns / 1.5 ns) = 0.483 % (track from phi2 rise to phi1
* fall, 8 ns):
*  alternating +-1 V: Vout = Vbot,in + Vbot,fb = 2 Vin (1 - e) + Vout,prev e
*    with Vout,prev = -Vout gives Vout = 2 Vin (1 - e) / (1 + e): -0.961 %
*    (the case: (3 + 1)/2 x 0.48 % = 0.97 % low, 1.98 V out for 2 V);
*  settling.error_pct (same held sample after a hold 10 x as long): the ideal
*    op-amp holds it exactly, under 0.01 %;
*  DC levels, Vout,prev = Vout: Vout = 2 Vin, the two plates' errors cancel;
*    gain error only from 1/(A beta), beta = Cfb/(Cin + Cfb + Cp) = 0.476:
*    -0.002 %.

vcm vcm 0 1.65
* Differential input vd, split around vcm: vinp,n = vcm +- vd/2.  Alternates
* -1 V / +1 V from period to period, changing at 15 ns into each hold (S2 open):
* period 0 samples -1 V, 1 +1 V, 2 -1 V, 3 (the stretched one) +1 V.
vd d 0 PULSE(-1 1 15n 0.1n 0.1n 19.9n 40n)
einp inp vcm d 0 0.5
einn inn vcm d 0 -0.5

* Phases, T = 20 ns (50 MS/s), 0 / 1.8 V, 100 ps edges; each time below is the
* middle of an edge (the switches' 0.9 V threshold).  Period k starts at clk
* rise k x 20 ns: phi3 falls at 1.0 ns, phi1 and phi2 rise at 2.3 ns, clk falls
* at 10.0 ns, phi1 falls at 10.3 ns, phi2 at 10.6 ns, phi3 rises at 10.9 ns and
* falls at 21.0 ns (the internal end of hold).  Period 3 is the stretched one:
* phi3 stays high from 70.9 ns to the end at 180 ns, a hold of 109.1 ns,
* 10.8 x the 10.1 ns hold.
vphi1 phi1 0 PWL(0 0
+ 2.25n 0 2.35n 1.8 10.25n 1.8 10.35n 0
+ 22.25n 0 22.35n 1.8 30.25n 1.8 30.35n 0
+ 42.25n 0 42.35n 1.8 50.25n 1.8 50.35n 0
+ 62.25n 0 62.35n 1.8 70.25n 1.8 70.35n 0)
vphi2 phi2 0 PWL(0 0
+ 2.25n 0 2.35n 1.8 10.55n 1.8 10.65n 0
+ 22.25n 0 22.35n 1.8 30.55n 1.8 30.65n 0
+ 42.25n 0 42.35n 1.8 50.55n 1.8 50.65n 0
+ 62.25n 0 62.35n 1.8 70.55n 1.8 70.65n 0)
vphi3 phi3 0 PWL(0 1.8
+ 0.95n 1.8 1.05n 0 10.85n 0 10.95n 1.8
+ 20.95n 1.8 21.05n 0 30.85n 0 30.95n 1.8
+ 40.95n 1.8 41.05n 0 50.85n 0 50.95n 1.8
+ 60.95n 1.8 61.05n 0 70.85n 0 70.95n 1.8)

* p side
s2ip inp binp phi2 0 sw_s2
s2fp inp bfbp phi2 0 sw_s2
cinp binp topp 0.5p
cfbp bfbp topp 0.5p
s1p topp outp phi1 0 sw_s1
s3ip binp vcm phi3 0 sw_s3
s3fp bfbp outp phi3 0 sw_s3
* n side
s2in inn binn phi2 0 sw_s2
s2fn inn bfbn phi2 0 sw_s2
cinn binn topn 0.5p
cfbn bfbn topn 0.5p
s1n topn outn phi1 0 sw_s1
s3in binn vcm phi3 0 sw_s3
s3fn bfbn outn phi3 0 sw_s3
* ideal op-amp: vout,d = -1e5 vtop,d, each output vcm -+ half of it
eop outp vcm topn topp 0.5e5
eon outn vcm topp topn 0.5e5
* cload: the next stage's sampling capacitor (section 1)
clp outp 0 0.5p
cln outn 0 0.5p
* Cp, the top plate's parasitic to vss.  Without it the top plate and the two
* bottom plates float as an island with no capacitance to ground once every
* switch is open, and their common level jumps to what the switches' roff set.
* It moves no charge: the top plate sits at vcm in both phases.
cpp topp 0 0.05p
cpn topn 0 0.05p

* S2 at the case's 3 kohm; S1 and S3 at 100 ohm (the ideal op-amp pins the top
* plate whatever S1 is; S3 x 0.5 pF = 50 ps, settled long before the end of hold).
.model sw_s2 SW(vt=0.9 vh=0 ron=3k roff=1e12)
.model sw_s1 SW(vt=0.9 vh=0 ron=100 roff=1e12)
.model sw_s3 SW(vt=0.9 vh=0 ron=100 roff=1e12)

.control
set num_threads=1
* ---- alternating +-1 V, 18000 steps of 10 ps to 180 ns ----
tran 10p 180n 0 10p
let vod = v(outp) - v(outn)
* held samples at the internal end of hold, 0.1 ns before phi3 falls (at
* 61.0 ns in period 2; period 3 at the same place, 81.0 ns), and period 3's
* after the long hold
meas tran vheld_m find vod at=60.9n
meas tran vheld_p find vod at=80.9n
meas tran vfinal find vod at=180n
echo "acquisition.vout_v = $&vheld_p"
echo "acquisition.vout_v = $&vheld_m"
* error of the +1 V and -1 V held samples against the ideal +-2 V, in %
let acq_p = (vheld_p/2 - 1)*100
let acq_m = (vheld_m/(-2) - 1)*100
echo "acquisition.error_pct = $&acq_p"
echo "acquisition.error_pct = $&acq_m"
* the plan's settling.error_pct: the same held sample after a hold 10.8 x as long
let set_pct = (vheld_p - vfinal)/vfinal*100
echo "settling.error_pct = $&set_pct"

* ---- transfer: 5 DC levels -1 V to +1 V, 3 periods each (6200 steps of 10 ps);
* the third held sample, at 60.9 ns, carries exp(-3 x 8/1.5) = 1e-7 of the
* start-up.  Least-squares slope of vout,d against vin,d, summed on the
* deviation dev = vout,d - 2 vin,d (slope = 2 + slope of dev), so that the
* 6 digits a shell variable keeps are 6 digits of the small deviation. ----
set sx = 0
set sd = 0
set sxx = 0
set sxd = 0
foreach lev -1 -0.5 0 0.5 1
  alter @vd[pulse] = [ $lev $lev 15n 0.1n 0.1n 19.9n 40n ]
  tran 10p 62n 0 10p
  let vod = v(outp) - v(outn)
  meas tran vo find vod at=60.9n
  echo "transfer.vout_v = $&vo"
  let dev = vo - 2*$lev
  let a = $sx + $lev
  set sx = "$&a"
  let a = $sd + dev
  set sd = "$&a"
  let a = $sxx + $lev*$lev
  set sxx = "$&a"
  let a = $sxd + $lev*dev
  set sxd = "$&a"
end
let slope = 2 + (5*$sxd - $sx*$sd)/(5*$sxx - $sx*$sx)
let gain_pct = (slope/2 - 1)*100
echo "transfer.gain_error_pct = $&gain_pct"
.endc
.end
