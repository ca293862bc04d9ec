* longhold: review case 2, a lengthened hold phase passes settling after the
* next stage has already sampled.
* Test fixture of the measurement rules, ideal elements only (never a signed-off
* block).  Fully differential SHA of the plan's section 2 (per side Cin = Cfb =
* 0.5 pF, own S2 for each bottom plate, S1, S3 to the output and to vcm) with a
* one-pole op-amp, so that hold settles with a time constant:
*   ideal integrator  Cx d(vx)/dt = -gm vtop,d - vx/Rx,  vout,d = vx,
*   gm = 1 mS, Cx = 0.5 pF, Rx = 100 Mohm (DC gain gm Rx = 1e5),
*   outputs vcm +- vx/2 through ideal unity buffers (no output resistance).
* In hold, beta = Cfb/(Cin + Cfb) = 0.5 (no Cp here: see below), so
*   tau = Cx/(gm beta) = 0.5 pF/(1 mS x 0.5) = 1.0 ns (the case's tau).
* Timing (T = 20 ns, 50 MS/s, clk 50 % duty).  The clock generator lengthens
* hold: phi3 falls, and phi1 and phi2 rise, 2.0 ns and 2.3 ns after clk rises.
* phi1 falls d = 0.3 ns after clk falls, phi2 at 0.6 ns; phi3 rises 7.6 ns
* before its fall, so that the residual at the internal end of hold is the
* case's exp(-7.6) = 0.050 %.  The next stage runs from inverted clk: its phi1
* falls d = 0.3 ns after our clk rises, 1.7 ns before our phi3 falls.
* Hand values (the output starts each hold from vcm, the unity-gain value):
*   at the internal end of hold, 7.6 tau:   -exp(-7.6) = -0.0500 %
*   where the next stage samples, 5.9 tau:  -exp(-5.9) = -0.274 %
*   (the case: "about 2 ns earlier", 0.05 % x e^2 = 0.37 %, with d taken as 0).

vcm vcm 0 1.65
* Differential input, alternating -1 V / +1 V from period to period (changing
* at 15 ns into each hold, S2 open): period 3, the stretched one, samples +1 V.
vd d 0 PULSE(-1 1 15n 0.1n 0.1n 19.9n 40n)
einp inp vcm d 0 0.5
einn inn vcm d 0 -0.5

* Phases, 0 / 1.8 V, 100 ps edges; each time is the middle of an edge.  Period k
* starts at clk rise k x 20 ns: phi3 falls at 2.0 ns, phi1 and phi2 rise at
* 2.3 ns (track 8 ns), clk falls at 10.0 ns, phi1 falls at 10.3 ns, phi2 at
* 10.6 ns, phi3 rises at 14.4 ns and falls at 22.0 ns.  Period 3 is stretched:
* phi3 stays high from 74.4 ns to the end at 180 ns, a hold of 105.6 ns,
* 13.9 x the 7.6 ns hold.
vclk clk 0 PWL(0 1.8
+ 9.95n 1.8 10.05n 0 19.95n 0 20.05n 1.8
+ 29.95n 1.8 30.05n 0 39.95n 0 40.05n 1.8
+ 49.95n 1.8 50.05n 0 59.95n 0 60.05n 1.8
+ 69.95n 1.8 70.05n 0)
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
+ 1.95n 1.8 2.05n 0 14.35n 0 14.45n 1.8
+ 21.95n 1.8 22.05n 0 34.35n 0 34.45n 1.8
+ 41.95n 1.8 42.05n 0 54.35n 0 54.45n 1.8
+ 61.95n 1.8 62.05n 0 74.35n 0 74.45n 1.8)

* p side
s2ip inp binp phi2 0 sw_on
s2fp inp bfbp phi2 0 sw_on
cinp binp topp 0.5p
cfbp bfbp topp 0.5p
s1p topp outp phi1 0 sw_on
s3ip binp vcm phi3 0 sw_on
s3fp bfbp outp phi3 0 sw_on
* n side
s2in inn binn phi2 0 sw_on
s2fn inn bfbn phi2 0 sw_on
cinn binn topn 0.5p
cfbn bfbn topn 0.5p
s1n topn outn phi1 0 sw_on
s3in binn vcm phi3 0 sw_on
s3fn bfbn outn phi3 0 sw_on
* one-pole op-amp: gx draws gm (vtopp - vtopn) out of x
gx x 0 topp topn 1m
cx x 0 0.5p
rx x 0 100meg
eop outp vcm x 0 0.5
eon outn vcm x 0 -0.5
* cload: the next stage's sampling capacitor (section 1); the ideal buffers
* drive it, so tau stays Cx/(gm beta)
clp outp 0 0.5p
cln outn 0 0.5p
* Each floating island (a top plate and its two bottom plates, every switch
* open) needs a path to ground for its common level: 1 fF from each top plate
* (Cp/Cs = 0.1 %, moving tau by 0.1 %).
cpp topp 0 1f
cpn topn 0 1f

* every switch 10 ohm: S2 x 0.5 pF = 5 ps, so the sample phase is settled and
* only the op-amp's tau acts in hold
.model sw_on SW(vt=0.9 vh=0 ron=10 roff=1e12)

.control
set num_threads=1
* ---- 18000 steps of 10 ps to 180 ns ----
tran 10p 180n 0 10p
let vod = v(outp) - v(outn)
* Period 3 (+1 V): where the next stage samples, clk rise + d = 80.3 ns; the
* internal end of hold, phi3 fall, 82.0 ns; after the long hold, 180 ns.
meas tran vnext find vod at=80.3n
meas tran vend find vod at=82.0n
meas tran vfinal find vod at=180n
meas tran vstart find vod at=74.3n
echo "hold.vstart_v = $&vstart"
echo "hold.vfinal_v = $&vfinal"
* the plan's settling.error_pct at the internal end of hold
let set_end = (vend - vfinal)/vfinal*100
echo "settling.error_pct = $&set_end"
* the same figure where the next stage samples
let set_next = (vnext - vfinal)/vfinal*100
echo "next_stage.error_pct = $&set_next"
.endc
.end
