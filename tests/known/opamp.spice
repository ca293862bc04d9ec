* Known-answer fixture of the op-amp benches (ideal ota and cmfb): opamp_ac a0_db 73.983, t0_db 67.355, ugf_mhz 765.3, pm_deg 64.35; opamp_swing a_hi_db 72.399, a_lo_db 75.921; opamp_slew sr_v_us 239.32 204.98 287.27 275.82 V/us (outn up, outp down, outn down, outp up), t01_ns 6.296 6.841 5.023 5.248 ns (same order, from a second transient, tests/known/opamp_step.spice); opamp_cmfb gain_db 66.024, ugf_mhz 669.4, pm_deg 62.41; opamp_output_cm err_mv 8.298 7.298 6.299 7.298; opamp_noise samp_uv 165.75, hold_uv 162.08, total_uv 231.82; opamp_power idd_ua 458.0, total_mw 1.57245; opamp_offset vos_mv 3.6993 (0 with vos = 0) (tests/opamp_known.test works each out from the elements here).
* The cells' pins, of ideal elements only (B, E, G and I sources, R, C);
* every resistor but the noise resistor Rn is noiseless.  The benches' own
* capacitors stay the kit's MIM: Cin = Cfb = 4 units of 8.14 um, 2 fF/um2 x
* (8.14 + 0.15 um)^2 x 4 = 549.7928 fF at the kit's nominal cap.
*
* ota: a fully differential transconductor.
*   vd = v(inp) + en - v(inn) - vos (vos 3.7 mV, the input offset; en the
*   noise of Rn = 1 kohm in series with inp, 4kTRn = 1.657e-17 V^2/Hz at
*   27 C), through a pole at 1/(2 pi x 1 kohm x 100 fF) = 1.5915 GHz (the
*   second pole) to vd2.  Output currents (into the pin):
*     outp: +gm vd2/2 - gcm (v(cmc) - v(cmref)), clamped to +240 uA (rising)
*           and -180 uA (falling)
*     outn: -gm vd2/2 - gcm (v(cmc) - v(cmref)), clamped to +210 uA and -250 uA
*   gm 10 mS, gcm 0.1 mS: outp follows inp, and cmc above cmref lowers both
*   outputs (as the drawn ota's p sources do).  The clamp is on the whole
*   output current, so while an output slews its current is the clamp and
*   nothing else: slew rate = I/C.
*   Output resistance, to a copy of vcm (no current from the vcm pin), with
*   d = v(out) - vcm:  i = (d + k d^2/2)/r0 out of outp, (d - k d^2/2)/r0
*   out of outn, r0 500 kohm, k 0.2 /V: small-signal g = (1 + k d)/r0 at
*   outp and (1 - k d)/r0 at outn.  With outp at vcm + 1 V and outn at
*   vcm - 1 V both read 1.2/r0; the other way both read 0.8/r0: the gain at
*   the swing edges is gm r0/1.2 and gm r0/0.8, and the two sides' d^2 terms
*   cancel in the common mode of a symmetric swing.
*   Own capacitance: 50 fF on each output, 50 fF on each input (the load a
*   loop-gain probe at the inputs needs), 200 fF on cmc.
*   cmref = 0.4 vdd (1.32 V).  ibias: 50 kohm to vss (the bench's 10 uA
*   gives 0.5 V); from vdd, 43.1 times the ibias current (431 uA).
* cmfb: the switched-capacitor network replaced by a continuous one, the
*   clock pins unused: cmc = cmref + kcm ((0.5 + a) v(outp) + (0.5 - a)
*   v(outn) - vcm - voff), kcm 40, through a pole at 1/(2 pi x 1 kohm x
*   100 fF) = 1.5915 GHz, a buffer and 100 ohm into cmc.  voff = 7.3 mV is
*   the common-mode error put in on purpose; a = 0.5e-3 weighs outp 0.2 %
*   above outn (a sensing mismatch), so the output common mode moves by
*   -a vod: -1 mV with vod = +2 V, +1 mV with vod = -2 V.  Static loop gain
*   T0 = kcm gcm r0 = 2000.  Currents: 17 uA from vdd, 37 uA from vcm.
.subckt ota inp inn outp outn cmc cmref vcm ibias vdd vss
+ gm=10m r0=500k k=0.2 cout=50f cpin=50f ccmc=200f rp2=1k cp2=100f gcm=0.1m
+ ipup=240u ipdn=180u inup=210u indn=250u vos=3.7m rn=1k kdd=43.1 rbias=50k
Cinp inp vss 'cpin'
Cinn inn vss 'cpin'
Rn inp ni 'rn'
Bd d vss V = v(ni) - v(inn) - vos
Rp2 d d2 'rp2' noisy=0
Cp2 d2 vss 'cp2'
Ccmc cmc vss 'ccmc'
Ecr cmref vss vdd vss 0.4
Evr vr vss vcm vss 1
Bop vss outp I = min(ipup, max(-ipdn, gm*v(d2)/2 - gcm*v(cmc,cmref)))
Bon vss outn I = min(inup, max(-indn, -gm*v(d2)/2 - gcm*v(cmc,cmref)))
Brp outp vr I = (v(outp,vr) + k/2*v(outp,vr)^2)/r0
Brn outn vr I = (v(outn,vr) - k/2*v(outn,vr)^2)/r0
Coutp outp vss 'cout'
Coutn outn vss 'cout'
Rbias ibias vss 'rbias' noisy=0
Gdd vdd vss ibias vss 'kdd/rbias'
.ends
.subckt cmfb outp outn cmc cmref vcm phi1 phi1b phi3 phi3b vdd vss
+ kcm=40 voff=7.3m a=0.5m rc=1k cc=100f rout=100
Be e vss V = v(cmref) + kcm*((0.5 + a)*v(outp) + (0.5 - a)*v(outn) - v(vcm) - voff)
Rc e m 'rc' noisy=0
Cc m vss 'cc'
Eb b vss m vss 1
Rout b cmc 'rout' noisy=0
Idd vdd vss 17u
Ivcm vcm vss 37u
.ends
