* pedestal_normal: design review F4, the pedestal figure in the normal edge
* order, where both plates float and the Cp term of the charge figure matters.
* Test fixture of the measurement rules, ideal elements only (never a signed-off
* block).  Fully differential SHA of the plan's section 2: per side Cin and Cfb,
* each bottom plate on its own S2, Cp = 0.1 pF from each top plate to vss, S1,
* and in hold S3 from Cfb's bottom plate to the output and from Cin's to vcm.
* Two capacitor sets, one after the other (alter):
*   equal:    Cin = Cfb = 0.5 pF, Cs = 1.0 pF, Cp/Cs = 0.1     (prefixes normal.,
*             normal_bot., normal_top.)
*   unequal:  Cin = 0.3 pF, Cfb = 0.6 pF, Cs = 0.9 pF, Cp/Cs = 0.111
*             (prefixes normal_unequal., normal_bot_unequal., normal_top_unequal.)
* Op-amp: one pole, Cx d(vx)/dt = -gm vtop,d - vx/Rx, vout,d = vx, gm = 5 mS,
* Cx = 0.5 pF, Rx = 20 Mohm (A = gm Rx = 1e5).  Not the ideal vout,d = -A vtop,d
* of tests/cases/pedestal.spice: here the top plates move by up to 17.5 mV
* while the loop is open, which would put an ideal op-amp's outputs at 875 V,
* and 875 V across S1's 1e12 ohm off resistance leaks 0.4 fC in 0.5 ns, as much
* as the charge under test.  The integrator moves 0.17 V instead.  Hold settles
* with tau = Cx/(gm beta) = 0.22 ns / 0.17 ns, 36 tau and more before the read.
*
* Edge order as the plan's section 2: clk falls at 10.0 ns, phi1 falls at
* 10.3 ns (top plates float), phi2 at 12.0 ns (bottom plates float), phi3 rises
* at 13.8 ns and falls at 22.0 ns.  Three runs per capacitor set:
*   G run:   no injection; G = Vout,d/Vin,d at the end of hold, Vin,d = 0.5 V.
*   bot run: ideal current pulses onto the four floating bottom plates,
*            12.3 to 13.3 ns (after phi2 falls, before phi3 rises), 1.00 ns x I:
*            +-0.125 uA on Cin's (q_in,d = 0.25 fC), +-0.75 uA on Cfb's
*            (q_fb,d = 1.5 fC), as in tests/cases/pedestal.spice.
*   top run: ideal current pulses onto the two top plates, 10.5 to 11.5 ns
*            (between phi1's fall and phi2's fall, bottom plates held by S2):
*            +-0.5 uA, q_d = 1.0 fC differential.
*
* Hand values, d over the plan's window (clk fall to 13.7 ns, just before phi3
* rises), from charge conservation, equal set / unequal set.
* bot run: each island (top plate, its two bottom plates) reaches ground only
* through Cp, so Cp takes all the injected charge, and each bottom plate moves
* by the top's move plus its own charge over its own capacitor:
*   dVtop,d    = (q_in,d + q_fb,d)/Cp          = 17.5 mV    / 17.5 mV
*   dVbot_in,d = dVtop,d + q_in,d/Cin          = 18.0 mV    / 18.333 mV
*   dVbot_fb,d = dVtop,d + q_fb,d/Cfb          = 20.5 mV    / 20.0 mV
*   charge figure (1 + Cp/Cs) dVtop,d - (Cin dVbot_in,d + Cfb dVbot_fb,d)/Cs
*     = (q_in,d + q_fb,d)(1/Cp + 1/Cs) - (q_in,d + q_fb,d)(1/Cp + 1/Cs) = 0 mV / 0 mV
*     (no charge reaches the top-plate node: bottom-plate sampling)
*   without the Cp term, dVtop,d - (Cin dVbot_in,d + Cfb dVbot_fb,d)/Cs
*     = -(q_in,d + q_fb,d)/Cs                  = -1.75 mV   / -1.944 mV
*   output form Vout,d/G - Vin,d: the top-plate charge is that of the G run,
*     so Vout,d = G Vin,d                      = 0 mV       / 0 mV
* top run: the top plate moves the charge over all it sees, the bottom plates
* are held:
*   dVtop,d    = q_d/(Cs + Cp)                 = 0.909 mV   / 1.0 mV
*   dVbot_in,d = dVbot_fb,d                    = 0 mV       / 0 mV
*   charge figure (1 + Cp/Cs) q_d/(Cs + Cp) = q_d/Cs = 1.0 mV / 1.111 mV
*   without the Cp term: q_d/(Cs + Cp)         = 0.909 mV   / 1.0 mV
*     (9.1 % / 10 % low: the case the Cp term is needed for)
*   output form: hold's top-plate charge is the G run's plus q_d, and
*     (Cs + Cp) Vtop,d - Cfb Vout,d = -Cs Vin,d + q_d with Vtop,d = -Vout,d/A
*     gives Vout,d/G - Vin,d = -q_d/Cs         = -1.0 mV    / -1.111 mV,
*     minus the charge figure (a charge dQ left on the top plates comes out as
*     -dQ/Cs referred to the input).
* G = (1 + Cin/Cfb)/(1 + 1/(A beta)), beta = Cfb/(Cs + Cp) ("Sample and Hold
* Amplifiers for Pipelined A/D Converters", section 3.1, Eq. 11 and 12, with
* the finite gain)                            = 1.999956   / 1.499975,
* deficit (1 - G/(1 + Cin/Cfb)) x 1e6          = 22.00 ppm  / 16.67 ppm.

vcm vcm 0 1.65
* Differential input, DC 0.5 V: vinp,n = vcm +- 0.25 V
vd d 0 DC 0.5
einp inp vcm d 0 0.5
einn inn vcm d 0 -0.5

* One period from the sample phase (the operating point has every plate
* settled), 0 / 1.8 V, 100 ps edges, each time the middle of an edge.
vclk clk 0 PWL(0 1.8 9.95n 1.8 10.05n 0)
vphi1 phi1 0 PWL(0 1.8 10.25n 1.8 10.35n 0)
vphi2 phi2 0 PWL(0 1.8 11.95n 1.8 12.05n 0)
vphi3 phi3 0 PWL(0 0 13.75n 0 13.85n 1.8 21.95n 1.8 22.05n 0)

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
* one-pole op-amp: gx draws gm (vtopp - vtopn) out of x; the outputs are
* vcm +- vx/2 through ideal unity buffers
gx x 0 topp topn 5m
cx x 0 0.5p
rx x 0 20meg
eop outp vcm x 0 0.5
eon outn vcm x 0 -0.5
clp outp 0 0.5p
cln outn 0 0.5p

* injected charge: I from node 0 into each plate (all at 0 in the netlist;
* set per run in .control)
iqinp 0 binp PULSE(0 0 12.3n 10p 10p 0.99n 1)
iqinn 0 binn PULSE(0 0 12.3n 10p 10p 0.99n 1)
iqfbp 0 bfbp PULSE(0 0 12.3n 10p 10p 0.99n 1)
iqfbn 0 bfbn PULSE(0 0 12.3n 10p 10p 0.99n 1)
iqtp 0 topp PULSE(0 0 10.5n 10p 10p 0.99n 1)
iqtn 0 topn PULSE(0 0 10.5n 10p 10p 0.99n 1)

* every switch 10 ohm: the S1 loop's second pole (10 ohm x 1.1 pF, 11 ps) sits
* far above the op-amp's gm/Cx = 1.6 GHz
.model sw_on SW(vt=0.9 vh=0 ron=10 roff=1e12)

.control
set num_threads=1
set pre = ( normal normal_unequal )
set bot = ( normal_bot normal_bot_unequal )
set top = ( normal_top normal_top_unequal )
set cinl = ( 0.5p 0.3p )
set cfbl = ( 0.5p 0.6p )
foreach i 1 2
  alter cinp = $cinl[$i]
  alter cinn = $cinl[$i]
  alter cfbp = $cfbl[$i]
  alter cfbn = $cfbl[$i]

  * ---- G run: no injection; 2300 steps of 10 ps to 23 ns ----
  alter @iqinp[pulse] = [ 0 0 12.3n 10p 10p 0.99n 1 ]
  alter @iqinn[pulse] = [ 0 0 12.3n 10p 10p 0.99n 1 ]
  alter @iqfbp[pulse] = [ 0 0 12.3n 10p 10p 0.99n 1 ]
  alter @iqfbn[pulse] = [ 0 0 12.3n 10p 10p 0.99n 1 ]
  alter @iqtp[pulse] = [ 0 0 10.5n 10p 10p 0.99n 1 ]
  alter @iqtn[pulse] = [ 0 0 10.5n 10p 10p 0.99n 1 ]
  tran 10p 23n 0 10p
  * the capacitances the run used, read back from the devices after each run,
  * into that run's plot (before any run a vector lands in the const plot and
  * would be read in place of a later set's)
  let cin = @cinp[capacitance]
  let cfb = @cfbp[capacitance]
  let vod = v(outp) - v(outn)
  let vind = v(inp) - v(inn)
  * held output 0.1 ns before phi3 falls
  meas tran vo0 find vod at=21.9n
  meas tran vi0 find vind at=21.9n
  let gain = vo0/vi0
  let deficit = (1 - gain/(1 + cin/cfb))*1e6
  echo "{$pre[$i]}.gain = $&gain"
  echo "{$pre[$i]}.gain_deficit_ppm = $&deficit"
  * this run's plot keeps G for the next two runs
  set gplot = "$curplot"

  * ---- run 1 bot, run 2 top; 2300 steps of 10 ps to 23 ns each ----
  foreach run 1 2
    if $run = 1
      alter @iqinp[pulse] = [ 0 0.125u 12.3n 10p 10p 0.99n 1 ]
      alter @iqinn[pulse] = [ 0 -0.125u 12.3n 10p 10p 0.99n 1 ]
      alter @iqfbp[pulse] = [ 0 0.75u 12.3n 10p 10p 0.99n 1 ]
      alter @iqfbn[pulse] = [ 0 -0.75u 12.3n 10p 10p 0.99n 1 ]
      alter @iqtp[pulse] = [ 0 0 10.5n 10p 10p 0.99n 1 ]
      alter @iqtn[pulse] = [ 0 0 10.5n 10p 10p 0.99n 1 ]
      set name = $bot[$i]
    else
      alter @iqinp[pulse] = [ 0 0 12.3n 10p 10p 0.99n 1 ]
      alter @iqinn[pulse] = [ 0 0 12.3n 10p 10p 0.99n 1 ]
      alter @iqfbp[pulse] = [ 0 0 12.3n 10p 10p 0.99n 1 ]
      alter @iqfbn[pulse] = [ 0 0 12.3n 10p 10p 0.99n 1 ]
      alter @iqtp[pulse] = [ 0 0.5u 10.5n 10p 10p 0.99n 1 ]
      alter @iqtn[pulse] = [ 0 -0.5u 10.5n 10p 10p 0.99n 1 ]
      set name = $top[$i]
    end
    tran 10p 23n 0 10p
    let cin = @cinp[capacitance]
    let cfb = @cfbp[capacitance]
    let cp = @cpp[capacitance]
    let cs = cin + cfb
    let vtd = v(topp) - v(topn)
    let vbind = v(binp) - v(binn)
    let vbfbd = v(bfbp) - v(bfbn)
    let vod = v(outp) - v(outn)
    let vind = v(inp) - v(inn)
    * window: from clk's fall (the bench's own source) to 13.7 ns, just
    * before phi3 rises (13.75 ns its edge's start)
    meas tran vt_a find vtd when v(clk)=0.9 fall=1
    meas tran vbin_a find vbind when v(clk)=0.9 fall=1
    meas tran vbfb_a find vbfbd when v(clk)=0.9 fall=1
    meas tran vt_b find vtd at=13.7n
    meas tran vbin_b find vbind at=13.7n
    meas tran vbfb_b find vbfbd at=13.7n
    meas tran vo find vod at=21.9n
    meas tran vi find vind at=21.9n
    let dvt = vt_b - vt_a
    let dvbin = vbin_b - vbin_a
    let dvbfb = vbfb_b - vbfb_a
    let dvt_mv = dvt/1m
    let dvbin_mv = dvbin/1m
    let dvbfb_mv = dvbfb/1m
    echo "{$name}.dvtop_mv = $&dvt_mv"
    echo "{$name}.dvbot_in_mv = $&dvbin_mv"
    echo "{$name}.dvbot_fb_mv = $&dvbfb_mv"
    * the charge figure (section 1), and the same without its Cp term
    let ped_two = ((1 + cp/cs)*dvt - (cin*dvbin + cfb*dvbfb)/cs)/1m
    let ped_nocp = (dvt - (cin*dvbin + cfb*dvbfb)/cs)/1m
    echo "{$name}.two_plate_mv = $&ped_two"
    echo "{$name}.no_cp_mv = $&ped_nocp"
    * the output form at the end of hold, divided by the measured G
    let outg = (vo/{$gplot}.gain - vi)/1m
    echo "{$name}.output_g_mv = $&outg"
  end
end
.endc
.end
