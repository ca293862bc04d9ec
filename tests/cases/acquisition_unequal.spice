* acquisition_unequal: review case 1 with unequal capacitors (design review F4),
* Cin = 0.3 pF, Cfb = 0.6 pF, so that the two bottom plates track with two time
* constants and the DC levels no longer hold correct.
* Test fixture of the measurement rules, ideal elements only (never a signed-off
* block).  The circuit, phases and switches of tests/cases/acquisition.spice:
* each bottom plate on its own 3 kohm S2, S1 and S3 100 ohm, Cp = 0.05 pF from
* each top plate, op-amp ideal, vout,d = -A vtop,d, A = 1e5, cload 0.5 pF.
*
* Derivation (charge conservation, per differential half; "Sample and Hold
* Amplifiers for Pipelined A/D Converters", section 3.1, Eq. 8 to 12):
* - Track, phi2 rise to phi1 fall, t = 8 ns, top plates pinned at vcm by the
*   op-amp in unity gain.  Cin's bottom plate starts from vcm (0, where hold
*   left it), Cfb's from the previous held output Vout,prev (S3 tied it to the
*   output), each through its own 3 kohm:
*     Vbot,in = Vin (1 - e_in),          e_in = exp(-t/(R Cin)) = exp(-8/0.9)
*                                             = 1.379e-4
*     Vbot,fb = Vin + (Vout,prev - Vin) e_fb,  e_fb = exp(-t/(R Cfb)) = exp(-8/1.8)
*                                             = 1.1744 %
* - phi1 falls: the top-plate charge -(Cin Vbot,in + Cfb Vbot,fb) is fixed (the
*   plates' further 0.3 ns of tracking before phi2 falls moves no top charge).
* - Hold: Cin's bottom plate at vcm, Cfb's at the output, Vtop = -Vout/A:
*     (Cs + Cp) Vtop - Cfb Vout = -(Cin Vbot,in + Cfb Vbot,fb)
*     Vout (1 + k) = (Cin/Cfb) Vbot,in + Vbot,fb,   k = (Cs + Cp)/(A Cfb) = 15.8 ppm
*     Vout (1 + k) = Vin (r (1 - e_in) + 1 - e_fb) + Vout,prev e_fb,  r = Cin/Cfb = 0.5
* - DC levels, Vout,prev = Vout:
*     Vout (1 + k - e_fb) = Vin (r (1 - e_in) + 1 - e_fb)
*     Vout/Vin = 1.488187/0.988272 = 1.505848: +0.390 % against (1 + r) = 1.5
*     (equal capacitors: e_in = e_fb = e and Vout (1 - e) = 2 Vin (1 - e), the
*     errors cancel; here Cfb's plate starts from 1.5 Vin, more than it is
*     charged to, and its error stays).  With e_in dropped, Vout (1 - e_fb) =
*     Vin (r + 1 - e_fb) reads +0.394 %.
* - Alternating +-1 V, Vout,prev = -Vout:
*     Vout (1 + k + e_fb) = Vin (r (1 - e_in) + 1 - e_fb)
*     Vout/Vin = 1.488187/1.011760 = 1.470891: -1.941 % against 1.5
* - acquisition.error_pct (section 1: the alternating output against the same
*   level held at DC), the ratio of the two:
*     (1 + k - e_fb)/(1 + k + e_fb) - 1 = -2 e_fb/(1 + k + e_fb) = -2.321 %
*   (equal capacitors: the same form, -2 e/(1 + e) = -0.96 %).
*
* Hand values of the printed figures (Vin = +-1 V differential):
*   acquisition_unequal.dc_vout_v         +1.505848 V  (DC level +1 V)
*   acquisition_unequal.dc_error_pct      +0.390 %
*   acquisition_unequal.vout_v            +1.470891 V, -1.470891 V
*   acquisition_unequal.ideal_error_pct   -1.941 %, -1.941 %   (against 1.5 Vin)
*   acquisition_unequal.error_pct         -2.321 %, -2.321 %   (against DC)

vcm vcm 0 1.65
* Differential input vd, split around vcm: vinp,n = vcm +- vd/2.  Changes at
* 15 ns into a hold (S2 open) for the next period's sample: periods 0, 1, 2
* sample +1 V (DC; period 0 starts from the operating point's 0 V output, and
* two more periods take its error down by e_fb^2 to 2.4 uV), then 3 -1 V,
* 4 +1 V, 5 -1 V (alternating; period 3 starts from the DC output, 1.5059 V
* against the alternating 1.4709 V, so its output is e_fb x 35 mV = 0.41 mV
* off, period 4's 4.8 uV (3.3 ppm) and period 5's 0.06 uV).
vd d 0 PWL(0 1 55n 1 55.1n -1 75n -1 75.1n 1 95n 1 95.1n -1)
einp inp vcm d 0 0.5
einn inn vcm d 0 -0.5

* Phases, T = 20 ns (50 MS/s), as tests/cases/acquisition.spice: period k
* starts at k x 20 ns; phi3 falls at 1.0 ns, phi1 and phi2 rise at 2.3 ns, phi1
* falls at 10.3 ns (track 8.0 ns), phi2 at 10.6 ns, phi3 rises at 10.9 ns and
* falls at 21.0 ns (the internal end of hold); 0 / 1.8 V, 100 ps edges, one
* period repeated (r=0).  Each edge has a corner at its middle, the switches'
* 0.9 V threshold, so that a time point falls where a switch changes: without
* it a switch acts at the first time point past the threshold, up to a step
* off, and with Cfb's plate moving 16 mV/ns at the end of track the figure
* read off by an amount that changed with the step (acquisition.error_pct
* measured -2.3194 % at 20 ps, -2.3163 % at 10 ps, for the hand -2.3214 %).
vphi1 phi1 0 PWL(0 0 2.25n 0 2.3n 0.9 2.35n 1.8 10.25n 1.8 10.3n 0.9 10.35n 0 20n 0) r=0
vphi2 phi2 0 PWL(0 0 2.25n 0 2.3n 0.9 2.35n 1.8 10.55n 1.8 10.6n 0.9 10.65n 0 20n 0) r=0
vphi3 phi3 0 PWL(0 1.8 0.95n 1.8 1n 0.9 1.05n 0 10.85n 0 10.9n 0.9 10.95n 1.8 20n 1.8) r=0

* p side
s2ip inp binp phi2 0 sw_s2
s2fp inp bfbp phi2 0 sw_s2
cinp binp topp 0.3p
cfbp bfbp topp 0.6p
s1p topp outp phi1 0 sw_s1
s3ip binp vcm phi3 0 sw_s3
s3fp bfbp outp phi3 0 sw_s3
* n side
s2in inn binn phi2 0 sw_s2
s2fn inn bfbn phi2 0 sw_s2
cinn binn topn 0.3p
cfbn bfbn topn 0.6p
s1n topn outn phi1 0 sw_s1
s3in binn vcm phi3 0 sw_s3
s3fn bfbn outn phi3 0 sw_s3
* ideal op-amp: vout,d = -1e5 vtop,d, each output vcm -+ half of it
eop outp vcm topn topp 0.5e5
eon outn vcm topp topn 0.5e5
* cload: the next stage's sampling capacitor (section 1)
clp outp 0 0.5p
cln outn 0 0.5p
* Cp, the top plate's parasitic to vss (the island's path to ground once every
* switch is open, as in tests/cases/acquisition.spice)
cpp topp 0 0.05p
cpn topn 0 0.05p

* S2 at the case's 3 kohm: tau = 0.9 ns on Cin, 1.8 ns on Cfb
.model sw_s2 SW(vt=0.9 vh=0 ron=3k roff=1e12)
.model sw_s1 SW(vt=0.9 vh=0 ron=100 roff=1e12)
.model sw_s3 SW(vt=0.9 vh=0 ron=100 roff=1e12)

.control
set num_threads=1
* ---- steps of 20 ps to 121 ns, 6560 time points with the edges' corners
* (20 ps: 1/45 of the shorter tau; the trapezoidal rule's error in e_fb is
* 5e-5 of it) ----
tran 20p 121n 0 20p
let vod = v(outp) - v(outn)
* held samples 0.1 ns before phi3 falls: period 2 (DC +1 V) at 60.9 ns,
* period 4 (+1 V) at 100.9 ns, period 5 (-1 V) at 120.9 ns
meas tran vdc find vod at=60.9n
meas tran valt_p find vod at=100.9n
meas tran valt_m find vod at=120.9n
let r = @cinp[capacitance]/@cfbp[capacitance]
echo "acquisition_unequal.dc_vout_v = $&vdc"
let dc_pct = (vdc/(1 + r) - 1)*100
echo "acquisition_unequal.dc_error_pct = $&dc_pct"
echo "acquisition_unequal.vout_v = $&valt_p"
echo "acquisition_unequal.vout_v = $&valt_m"
let id_p = (valt_p/(1 + r) - 1)*100
let id_m = (valt_m/(-(1 + r)) - 1)*100
echo "acquisition_unequal.ideal_error_pct = $&id_p"
echo "acquisition_unequal.ideal_error_pct = $&id_m"
* the plan's figure: against the same level held at DC (the -1 V DC level is
* -vdc: the differential half-circuit is linear and odd about vcm)
let acq_p = (valt_p/vdc - 1)*100
let acq_m = (valt_m/(-vdc) - 1)*100
echo "acquisition_unequal.error_pct = $&acq_p"
echo "acquisition_unequal.error_pct = $&acq_m"
.endc
.end
