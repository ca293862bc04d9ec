* holdgain: the hold gain of analysis/sha.tcl's hold_gain from ngspice
* (tests/sha_sizing.test reads every 'holdgain.NAME = value' line).  One side
* of the plan's SHA (section 2), ideal elements only, no models: Cin and Cfb
* from the top plate x to their own bottom plates, Cp from x to vcm (the
* top-plate parasitic); S1 from x to the output, S2 from each bottom plate to
* vin, and in hold S3 from Cfb's bottom plate to the output and from Cin's to
* vcm.  The op-amp is a VCVS, vout = -A vx, its + input at vcm.  vcm is 0 V
* here: the side's own small-signal ground, so that the sampling phase's
* unity-gain loop leaves x at exactly 0 V (with vcm at 1.65 V it would leave
* x at A/(1 + A) vcm, an offset of vcm/A on top of the gain).
*
* Charge on x, sampling (x = 0 V): -(Cin + Cfb) vin.  Hold (Cin's plate at
* 0 V, Cfb's at vout, x = -vout/A): (Cin + Cfb + Cp) x - Cfb vout.  Equal:
*   G = vout/vin = (1 + Cin/Cfb)/(1 + 1/(A beta)), beta = Cfb/(Cin + Cfb + Cp),
* "Sample and Hold Amplifiers for Pipelined A/D Converters", section 3.1,
* Eq. 11 and 12, with the finite gain.  Three cases, one stage each:
*   equal  Cin = Cfb = 0.5 pF, Cp = 0.1 pF, A = 300: beta = 0.4545,
*          1/(A beta) = 0.733 %, G = 1.98544
*   unequal Cin = 0.3 pF, Cfb = 0.6 pF, Cp = 0.1 pF, A = 300: beta = 0.6,
*          1/(A beta) = 0.556 %, G = 1.49171
*   cp     Cin = Cfb = 0.5 pF, Cp = 1.0 pF, A = 100: beta = 0.25,
*          1/(A beta) = 4.0 %, G = 1.92308 (Cp dropped: beta = 0.5, G = 1.96078)
* vin = 0.5 V.  Each stage prints its Cin, Cfb, Cp (read back from the
* devices, pF), A (from the VCVS) and G = vout/vin at the end of hold.
*
* Edges (0/1 V controls, SW threshold 0.5 V, 10 ps edges, centres at):
* phi1 (S1) falls at 10 ns, phi2 (S2) falls at 11 ns, phi3 (S3) rises at
* 12 ns; the read is at 29 ns.  Every switch 10 ohm on, 1e12 ohm off: the
* off switches leak at most 1 V / 1e12 ohm = 1 pA, 17 aC in 17 ns of hold,
* 7e-8 of the 0.25 pC sampled.

vin in 0 dc 0.5
vphi1 phi1 0 pwl(0 1 9.995n 1 10.005n 0)
vphi2 phi2 0 pwl(0 1 10.995n 1 11.005n 0)
vphi3 phi3 0 pwl(0 0 11.995n 0 12.005n 1)
.model sw_on SW(vt=0.5 vh=0 ron=10 roff=1e12)

* equal: stage 1
s2i1 in bi1 phi2 0 sw_on
s2f1 in bf1 phi2 0 sw_on
cin1 bi1 x1 0.5p
cfb1 bf1 x1 0.5p
cp1 x1 0 0.1p
s11 x1 out1 phi1 0 sw_on
s3i1 bi1 0 phi3 0 sw_on
s3f1 bf1 out1 phi3 0 sw_on
ea1 out1 0 0 x1 300

* unequal: stage 2
s2i2 in bi2 phi2 0 sw_on
s2f2 in bf2 phi2 0 sw_on
cin2 bi2 x2 0.3p
cfb2 bf2 x2 0.6p
cp2 x2 0 0.1p
s12 x2 out2 phi1 0 sw_on
s3i2 bi2 0 phi3 0 sw_on
s3f2 bf2 out2 phi3 0 sw_on
ea2 out2 0 0 x2 300

* cp: stage 3
s2i3 in bi3 phi2 0 sw_on
s2f3 in bf3 phi2 0 sw_on
cin3 bi3 x3 0.5p
cfb3 bf3 x3 0.5p
cp3 x3 0 1.0p
s13 x3 out3 phi1 0 sw_on
s3i3 bi3 0 phi3 0 sw_on
s3f3 bf3 out3 phi3 0 sw_on
ea3 out3 0 0 x3 100

.control
set num_threads=1
* 3000 steps of 10 ps to 30 ns
tran 10p 30n 0 10p
set names = ( equal unequal cp )
foreach k 1 2 3
  let cin = @cin{$k}[capacitance]/1p
  let cfb = @cfb{$k}[capacitance]/1p
  let cp = @cp{$k}[capacitance]/1p
  let a = @ea{$k}[gain]
  meas tran vo find v(out$k) at=29n
  meas tran vi find v(in) at=29n
  let g = vo/vi
  echo "holdgain.{$names[$k]}_cin_pf = $&cin"
  echo "holdgain.{$names[$k]}_cfb_pf = $&cfb"
  echo "holdgain.{$names[$k]}_cp_pf = $&cp"
  echo "holdgain.{$names[$k]}_a = $&a"
  echo "holdgain.{$names[$k]}_gain = $&g"
end
.endc
.end
