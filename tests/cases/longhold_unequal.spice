* longhold_unequal: review case 2 with unequal capacitors (design review F4),
* Cin = 0.3 pF, Cfb = 0.6 pF: the hold's feedback factor, and with it the
* op-amp's time constant, follows Cfb/(Cin + Cfb + Cp).
* Test fixture of the measurement rules, ideal elements only (never a signed-off
* block).  The circuit of tests/cases/longhold.spice (own S2 for each bottom
* plate, S1, S3 to the output and to vcm, every switch 10 ohm, Cp = 1 fF from
* each top plate, cload 0.5 pF) with the same one-pole op-amp:
*   Cx d(vx)/dt = -gm vtop,d - vx/Rx,  vout,d = vx,
*   gm = 1 mS, Cx = 0.5 pF, Rx = 100 Mohm (A = gm Rx = 1e5).
* Derivation.  In hold the top-plate charge Q is fixed (section 2, phase 4):
*   (Cin + Cfb + Cp) vtop,d - Cfb vx = Q,  so  vtop,d = beta vx + Q/(Cs + Cp),
*   beta = Cfb/(Cin + Cfb + Cp) = 0.6 pF/0.901 pF = 0.6659
*   (equal capacitors, 0.5 pF each: 0.4995).  Then
*   Cx d(vx)/dt = -(gm beta + 1/Rx) vx - gm Q/(Cs + Cp):
*   one pole, tau = Cx/(gm beta + 1/Rx) = 0.5 pF/0.66594 mS = 0.7508 ns
*   (equal capacitors: 1.0010 ns).  The switches' 10 ohm with the plates
*   (S3 x 0.6 pF = 6 ps, and S3 on Cin) are the next poles: measured, they
*   read the residual about 1.7 % low (with 1 ohm switches, 0.7 % low), so the
*   tests hold it within 5 %.
* The sample phase puts the op-amp in unity gain (S1) and settles every plate
* through 10 ohm (6 ps on 0.6 pF), so each hold starts from vx = 0, the output
* at vcm, whatever came before: one period shows it, and the residual is
*   (vout,d(t) - vout,d final)/vout,d final = -exp(-t/tau).
* Timing as tests/cases/longhold.spice (T = 20 ns, clk 50 % duty; hold
* lengthened in the clock generator): clk falls at 10.0 ns, phi1 falls at
* 10.3 ns (d = 0.3 ns after clk's fall), phi2 at 10.6 ns, phi3 rises at 14.4 ns,
* 7.6 ns before the internal end of hold at clk rise + 2.0 ns = 22.0 ns; the
* next stage, on inverted clk, samples at clk rise + d = 20.3 ns, 5.9 ns into
* hold.  Here phi3 stays high to 92 ns: a hold of 77.6 ns, 10.2 x the 7.6 ns
* hold, the one stretched period that gives vout,d final (section 1).
* Input: +1 V differential, held.
* Hand values (each hold 'final' value measured at 91.9 ns, 77.5 ns into hold):
*   hold.vfinal_v = Vin,d Cs/(Cfb (1 + 1/(A beta))) = 1.5/(1 + 15.0 ppm)
*                                                   = 1.499977 V
*   settling.error_pct at the internal end of hold, 7.6 ns = 10.12 tau:
*     -exp(-7.6/0.7508) = -0.00402 %   (equal capacitors: -0.0504 %)
*   next_stage.error_pct where the next stage samples, 5.9 ns = 7.86 tau:
*     -exp(-5.9/0.7508) = -0.0387 %    (equal capacitors: -0.276 %, out of the
*     0.1 % row; here both readings pass it: the larger beta settles faster)

vcm vcm 0 1.65
* Differential input +1 V: vinp,n = vcm +- 0.5 V
vd d 0 DC 1
einp inp vcm d 0 0.5
einn inn vcm d 0 -0.5

* Phases, 0 / 1.8 V, 100 ps edges; each time is the middle of an edge.  From
* t = 0 in the sample phase (the operating point has every plate settled).
vclk clk 0 PWL(0 1.8 9.95n 1.8 10.05n 0 19.95n 0 20.05n 1.8)
vphi1 phi1 0 PWL(0 1.8 10.25n 1.8 10.35n 0)
vphi2 phi2 0 PWL(0 1.8 10.55n 1.8 10.65n 0)
* phi3's edge has a corner at its middle, the switches' 0.9 V threshold, so
* that a time point falls where S3 closes and the hold starts at 14.4 ns
* whatever the step (next_stage.error_pct measured -0.0380 % at 20 ps and
* 10 ps, -0.0381 % at 5 ps).
vphi3 phi3 0 PWL(0 0 14.35n 0 14.4n 0.9 14.45n 1.8)

* p side
s2ip inp binp phi2 0 sw_on
s2fp inp bfbp phi2 0 sw_on
cinp binp topp 0.3p
cfbp bfbp topp 0.6p
s1p topp outp phi1 0 sw_on
s3ip binp vcm phi3 0 sw_on
s3fp bfbp outp phi3 0 sw_on
* n side
s2in inn binn phi2 0 sw_on
s2fn inn bfbn phi2 0 sw_on
cinn binn topn 0.3p
cfbn bfbn topn 0.6p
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
* the floating islands' path to ground: 1 fF from each top plate
cpp topp 0 1f
cpn topn 0 1f

.model sw_on SW(vt=0.9 vh=0 ron=10 roff=1e12)

.control
set num_threads=1
* ---- steps of 20 ps to 92 ns, 4650 time points (20 ps: 1/38 of tau); the
* final value 0.1 ns before the end, inside the run ----
tran 20p 92n 0 20p
let vod = v(outp) - v(outn)
meas tran vstart find vod at=14.3n
meas tran vnext find vod at=20.3n
meas tran vend find vod at=22.0n
meas tran vfinal find vod at=91.9n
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
