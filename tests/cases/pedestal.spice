* pedestal: review case 3, the pedestal row probes one bottom plate per side,
* but the circuit has two; and design review F4, the same case with unequal
* capacitors, where the output form divided by 2 is far off.
* Test fixture of the measurement rules, ideal elements only (never a signed-off
* block).  Fully differential SHA of the plan's section 2: per side Cin and Cfb,
* each bottom plate on its own S2, Cp = 0.1 pF from each top plate to vss, S1,
* and in hold S3 from Cfb's bottom plate to the output and from Cin's to vcm.
* Op-amp: ideal, vout,d = -A vtop,d, A = 1e5.  Two capacitor sets, one after
* the other (alter):
*   equal:    Cin = Cfb = 0.5 pF, Cs = 1.0 pF, Cp/Cs = 0.1     (prefix pedestal.)
*   unequal:  Cin = 0.3 pF, Cfb = 0.6 pF, Cs = 0.9 pF, Cp/Cs = 0.111
*                                                      (prefix pedestal_unequal.)
* Edge order swapped as in the case: phi2 falls (S2 open) while S1 is still on,
* so the top plates stay at vcm and dVtop,d = 0.  Then charge is injected onto
* the four floating bottom plates, before phi1 falls, by ideal current pulses
* (0.99 ns flat plus two 10 ps edges: 1.00 ns x I), the same in both sets:
*   Cin:  +-0.125 uA -> +-0.125 fC per side -> q_in,d = 0.25 fC differential
*   Cfb:  +-0.75 uA  -> +-0.75 fC per side  -> q_fb,d = 1.5 fC differential
* (the top plate is pinned, so each bottom plate moves by q/C).
*
* Hand values, d over the plan's window (clk fall to just before phi3 rises),
* equal set / unequal set:
*   dVtop,d                                         0 mV       / 0 mV
*   dVbot_in,d = q_in,d/Cin                         0.5 mV     / 0.833 mV
*   dVbot_fb,d = q_fb,d/Cfb                         3.0 mV     / 2.5 mV
*   one plate, bot on Cin: (1 + Cp/Cs) 0 - dVbot_in,d   -0.5 mV / -0.833 mV
*   one plate, bot on Cfb: (1 + Cp/Cs) 0 - dVbot_fb,d   -3.0 mV / -2.5 mV
*   two plates (the charge figure, section 1):
*     (1 + Cp/Cs) dVtop,d - (Cin dVbot_in,d + Cfb dVbot_fb,d)/Cs
*     = -(0.5 x 0.5 + 0.5 x 3)/1.0  = -1.75 mV
*     / -(0.3 x 0.833 + 0.6 x 2.5)/0.9 = -1.944 mV
* DC gain G, measured (a first run of the same period with the four injection
* sources at 0, G = Vout,d/Vin,d at the end of hold): charge on the top plates
* in hold, (Cs + Cp) Vtop,d - Cfb Vout,d = -Cs Vin,d with Vtop,d = -Vout,d/A,
* gives G = (1 + Cin/Cfb)/(1 + 1/(A beta)), beta = Cfb/(Cs + Cp) ("Sample and
* Hold Amplifiers for Pipelined A/D Converters", section 3.1, Eq. 11 and 12,
* with the finite gain):
*   equal:   beta = 0.4545, 1/(A beta) = 22.0 ppm, G = 1.999956
*   unequal: beta = 0.6,    1/(A beta) = 16.7 ppm, G = 1.499975
*   printed also as the deficit (1 - G/(1 + Cin/Cfb)) x 1e6 = 22.00 / 16.67 ppm.
* Output at the end of hold with the injection, Vin,d = 0.5 V: the top-plate
* charge carries the injected q_in,d + q_fb,d = 1.75 fC,
*   Vout,d = (Cs Vin,d + q_in,d + q_fb,d)/(Cfb (1 + 1/(A beta)))
*          = 1.003478 V / 0.752904 V, so
*   output form divided by G, Vout,d/G - Vin,d = (q_in,d + q_fb,d)/Cs
*          = +1.75 mV / +1.944 mV, minus the charge figure;
*   output form divided by 2, Vout,d/2 - Vin,d
*          = +1.739 mV (equal: 1.75 mV less Vin,d/(A beta) = 0.011 mV)
*          / -123.548 mV (unequal: G = 1.5, so it reads (G/2 - 1) Vin,d = -125 mV
*            plus G/2 x 1.944 mV: far off, the reason the check divides by G).
*   The charge figure and the output form differ in sign: a charge dQ left on
*   the top plates comes out as -dQ/Cfb, i.e. -dQ/Cs referred to the input.

vcm vcm 0 1.65
* Differential input, DC 0.5 V: vinp,n = vcm +- 0.25 V
vd d 0 DC 0.5
einp inp vcm d 0 0.5
einn inn vcm d 0 -0.5

* One period from the sample phase (the operating point has every plate
* settled), 0 / 1.8 V, 100 ps edges, each time the middle of an edge:
* clk falls at 10.0 ns, phi2 falls at 10.3 ns (first: the swapped order),
* charge is injected 10.6 to 11.6 ns, phi1 falls at 12.0 ns, phi3 rises at
* 12.5 ns and falls at 21.0 ns (the end of hold).
vclk clk 0 PWL(0 1.8 9.95n 1.8 10.05n 0)
vphi2 phi2 0 PWL(0 1.8 10.25n 1.8 10.35n 0)
vphi1 phi1 0 PWL(0 1.8 11.95n 1.8 12.05n 0)
vphi3 phi3 0 PWL(0 0 12.45n 0 12.55n 1.8 20.95n 1.8 21.05n 0)

* p side (Cin, Cfb set per capacitor set in .control)
s2ip inp binp phi2 0 sw_on
s2fp inp bfbp phi2 0 sw_on
cinp binp topp 0.5p
cfbp bfbp topp 0.5p
cpp topp 0 0.1p
s1p topp outp phi1 0 sw_on
s3ip binp vcm phi3 0 sw_on
s3fp bfbp outp phi3 0 sw_on
* n side
s2in inn binn phi2 0 sw_on
s2fn inn bfbn phi2 0 sw_on
cinn binn topn 0.5p
cfbn bfbn topn 0.5p
cpn topn 0 0.1p
s1n topn outn phi1 0 sw_on
s3in binn vcm phi3 0 sw_on
s3fn bfbn outn phi3 0 sw_on
* ideal op-amp: vout,d = -1e5 vtop,d, each output vcm -+ half of it
eop outp vcm topn topp 0.5e5
eon outn vcm topp topn 0.5e5
clp outp 0 0.5p
cln outn 0 0.5p

* injected charge: I from node 0 into each bottom plate
iqinp 0 binp PULSE(0 0.125u 10.6n 10p 10p 0.99n 1)
iqinn 0 binn PULSE(0 -0.125u 10.6n 10p 10p 0.99n 1)
iqfbp 0 bfbp PULSE(0 0.75u 10.6n 10p 10p 0.99n 1)
iqfbn 0 bfbn PULSE(0 -0.75u 10.6n 10p 10p 0.99n 1)

.model sw_on SW(vt=0.9 vh=0 ron=100 roff=1e12)

.control
set num_threads=1
set pre = ( pedestal pedestal_unequal )
set cinl = ( 0.5p 0.3p )
set cfbl = ( 0.5p 0.6p )
foreach i 1 2
  alter cinp = $cinl[$i]
  alter cinn = $cinl[$i]
  alter cfbp = $cfbl[$i]
  alter cfbn = $cfbl[$i]

  * ---- G: the injection sources at 0; 2200 steps of 10 ps to 22 ns ----
  alter @iqinp[pulse] = [ 0 0 10.6n 10p 10p 0.99n 1 ]
  alter @iqinn[pulse] = [ 0 0 10.6n 10p 10p 0.99n 1 ]
  alter @iqfbp[pulse] = [ 0 0 10.6n 10p 10p 0.99n 1 ]
  alter @iqfbn[pulse] = [ 0 0 10.6n 10p 10p 0.99n 1 ]
  tran 10p 22n 0 10p
  * the capacitances the run used, read back from the devices after each run,
  * into that run's plot (before any run a vector lands in the const plot and
  * would be read in place of a later set's)
  let cin = @cinp[capacitance]
  let cfb = @cfbp[capacitance]
  let cp = @cpp[capacitance]
  let cs = cin + cfb
  let vod = v(outp) - v(outn)
  let vind = v(inp) - v(inn)
  * held output 0.1 ns before phi3 falls
  meas tran vo0 find vod at=20.9n
  meas tran vi0 find vind at=20.9n
  let gain = vo0/vi0
  let deficit = (1 - gain/(1 + cin/cfb))*1e6
  echo "{$pre[$i]}.gain = $&gain"
  echo "{$pre[$i]}.gain_deficit_ppm = $&deficit"
  * this run's plot keeps G for the next run
  set gplot = "$curplot"

  * ---- the case: charge injected; 2200 steps of 10 ps to 22 ns ----
  alter @iqinp[pulse] = [ 0 0.125u 10.6n 10p 10p 0.99n 1 ]
  alter @iqinn[pulse] = [ 0 -0.125u 10.6n 10p 10p 0.99n 1 ]
  alter @iqfbp[pulse] = [ 0 0.75u 10.6n 10p 10p 0.99n 1 ]
  alter @iqfbn[pulse] = [ 0 -0.75u 10.6n 10p 10p 0.99n 1 ]
  tran 10p 22n 0 10p
  * the capacitances the run used, read back from the devices after each run,
  * into that run's plot (before any run a vector lands in the const plot and
  * would be read in place of a later set's)
  let cin = @cinp[capacitance]
  let cfb = @cfbp[capacitance]
  let cp = @cpp[capacitance]
  let cs = cin + cfb
  let vtd = v(topp) - v(topn)
  let vbind = v(binp) - v(binn)
  let vbfbd = v(bfbp) - v(bfbn)
  let vod = v(outp) - v(outn)
  let vind = v(inp) - v(inn)
  * window: from clk's fall (the bench's own source) to 12.4 ns, just before
  * phi3 rises (12.45 ns its edge's start)
  meas tran vt_a find vtd when v(clk)=0.9 fall=1
  meas tran vbin_a find vbind when v(clk)=0.9 fall=1
  meas tran vbfb_a find vbfbd when v(clk)=0.9 fall=1
  meas tran vt_b find vtd at=12.4n
  meas tran vbin_b find vbind at=12.4n
  meas tran vbfb_b find vbfbd at=12.4n
  * held output 0.1 ns before phi3 falls
  meas tran vo find vod at=20.9n
  meas tran vi find vind at=20.9n
  let dvt = vt_b - vt_a
  let dvbin = vbin_b - vbin_a
  let dvbfb = vbfb_b - vbfb_a
  let dvt_mv = dvt/1m
  let dvbin_mv = dvbin/1m
  let dvbfb_mv = dvbfb/1m
  echo "{$pre[$i]}.dvtop_mv = $&dvt_mv"
  echo "{$pre[$i]}.dvbot_in_mv = $&dvbin_mv"
  echo "{$pre[$i]}.dvbot_fb_mv = $&dvbfb_mv"
  * the plan's row, bot on one plate per side
  let ped_in = ((1 + cp/cs)*dvt - dvbin)/1m
  let ped_fb = ((1 + cp/cs)*dvt - dvbfb)/1m
  echo "{$pre[$i]}.one_plate_in_mv = $&ped_in"
  echo "{$pre[$i]}.one_plate_fb_mv = $&ped_fb"
  * the charge figure, both plates weighted by their capacitance
  let ped_two = ((1 + cp/cs)*dvt - (cin*dvbin + cfb*dvbfb)/cs)/1m
  echo "{$pre[$i]}.two_plate_mv = $&ped_two"
  * the output form at the end of hold, divided by 2 and by the measured G
  let outf = (vo/2 - vi)/1m
  echo "{$pre[$i]}.output_form_mv = $&outf"
  let outg = (vo/{$gplot}.gain - vi)/1m
  echo "{$pre[$i]}.output_g_mv = $&outg"
end
.endc
.end
