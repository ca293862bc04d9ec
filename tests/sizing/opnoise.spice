* opnoise: the op-amp noise of analysis/sha.tcl's proc noise (design review
* R7; Nutcap architecture, section 6) from .noise in ngspice
* (tests/sha_design.test reads every 'opnoise.NAME = value' line).  Ideal
* elements only, no models, at 125 C (T = 398.15 K, the temperature of the
* hand's noise rows).
*
* The op-amp is a single-pole transconductor, a VCCS of Gm, with its input
* noise as an ideal resistor Rn = alpha/Gm in series with its - input: no
* current flows in Rn (the VCCS's control draws none), so its whole
* thermal noise, 4 k T Rn = 4 k T alpha/Gm (V^2/Hz), sits at the input.
* This is one side, the half circuit, of the fully differential op-amp,
* whose differential input noise is 8 k T alpha/Gm: the two halves are
* uncorrelated, so each differential output power is twice the one side
* printed here (the factor 2 of the hand's 2 alpha k T/...).
*   hold   the hold network: Cfb from o to the top plate x, Cin and Cp from
*          x to ground, CL from o to ground; beta = Cfb/(Cin + Cfb + Cp),
*          CL,eff = CL + Cfb (1 - beta); vo/vn = (1/beta)/(1 + s tau),
*          tau = CL,eff/(beta Gm); one side's output noise
*            (4 k T alpha/Gm)(1/beta^2)(1/(4 tau)) = alpha k T/(beta CL,eff).
*          Gf, a noiseless 1e-12 S conductance from o to x (a VCCS), gives x
*          its DC path; its corner with Cfb, about 0.3 Hz, lies far below
*          the range.
*   samp   the sampling phase: the output tied to the - input (unity gain),
*          loaded by Cin and Cfb (their bottom plates at the input, ground
*          here), Cp and CL on that node, Cls = Cin + Cfb + Cp + CL; one
*          side: alpha k T/Cls.
*   ktc    kT/C of the sampled charge: a 1 kohm resistor charging
*          Cs = Cin + Cfb: k T/Cs a side (as tests/sizing/ktc.spice).
* Values: Cin = Cfb = 0.5 pF, Cp = 0.13 pF, CL = 0.6 pF, Gm = 2 mS,
* Rn = 600 ohm (alpha = 1.2): beta = 0.44248, CL,eff = 0.87876 pF; the
* closed-loop poles 160 MHz (hold) and 184 MHz (samp).  Range 1 kHz to
* 1e13 Hz at 20 points a decade: the single-pole tail above 1e13 Hz is
* under 2e-5 of each total.  Each stage prints its elements as they ran
* (C in pF, Rn and R in ohm, read from the devices; Gm in mS from the VCCS)
* and its output noise integrated over the range (uV rms, one side).

.temp 125
.param c_f = 0.5p
.param cp_f = 0.13p
.param cl_f = 0.6p
.param gm_s = 2m
.param rn_ohm = 600

* hold: stage 1.  The VCCS drives Gm (v(p1) - v(n1)) into o1: x1 high
* pulls o1 down (the - input).
vp1 p1 0 dc 0 ac 1
rn1 x1 n1 {rn_ohm}
g1 0 o1 p1 n1 {gm_s}
cfb1 o1 x1 {c_f}
cin1 x1 0 {c_f}
cp1 x1 0 {cp_f}
cl1 o1 0 {cl_f}
gf1 o1 x1 o1 x1 1e-12

* samp: stage 2, unity gain: the - input (through Rn) is the output.
vp2 p2 0 dc 0 ac 1
rn2 o2 n2 {rn_ohm}
g2 0 o2 p2 n2 {gm_s}
cfb2 o2 0 {c_f}
cin2 o2 0 {c_f}
cp2 o2 0 {cp_f}
cl2 o2 0 {cl_f}

* ktc: stage 3
vp3 p3 0 dc 0 ac 1
r3 p3 o3 1k
cs3 o3 0 {2*c_f}

.control
set num_threads=1
let cin = @cin1[capacitance]/1p
let cfb = @cfb1[capacitance]/1p
let cp = @cp1[capacitance]/1p
let cl = @cl1[capacitance]/1p
let rn = @rn1[resistance]
let gm = @g1[gain]/1m
echo "opnoise.hold_cin_pf = $&cin"
echo "opnoise.hold_cfb_pf = $&cfb"
echo "opnoise.hold_cp_pf = $&cp"
echo "opnoise.hold_cl_pf = $&cl"
echo "opnoise.hold_rn_ohm = $&rn"
echo "opnoise.hold_gm_ms = $&gm"
noise v(o1) vp1 dec 20 1k 1e13
let x = onoise_total/1u
echo "opnoise.hold_uv = $&x"
let cin = @cin2[capacitance]/1p
let cfb = @cfb2[capacitance]/1p
let cp = @cp2[capacitance]/1p
let cl = @cl2[capacitance]/1p
let rn = @rn2[resistance]
let gm = @g2[gain]/1m
echo "opnoise.samp_cin_pf = $&cin"
echo "opnoise.samp_cfb_pf = $&cfb"
echo "opnoise.samp_cp_pf = $&cp"
echo "opnoise.samp_cl_pf = $&cl"
echo "opnoise.samp_rn_ohm = $&rn"
echo "opnoise.samp_gm_ms = $&gm"
noise v(o2) vp2 dec 20 1k 1e13
let x = onoise_total/1u
echo "opnoise.samp_uv = $&x"
let cs = @cs3[capacitance]/1p
let r = @r3[resistance]
echo "opnoise.ktc_cs_pf = $&cs"
echo "opnoise.ktc_r_ohm = $&r"
noise v(o3) vp3 dec 20 1k 1e13
let x = onoise_total/1u
echo "opnoise.ktc_uv = $&x"
.endc
.end
