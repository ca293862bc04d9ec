* pedestal: review case 3, the pedestal row probes one bottom plate per side,
* but the circuit has two.
* Test fixture of the measurement rules, ideal elements only (never a signed-off
* block).  Fully differential SHA of the plan's section 2: per side Cin = Cfb =
* 0.5 pF (Cs = 1 pF), each bottom plate on its own S2, Cp = 0.1 pF from each top
* plate to vss (Cp/Cs = 0.1), S1, and in hold S3 from Cfb's bottom plate to the
* output and from Cin's to vcm.  Op-amp: ideal, vout,d = -1e5 vtop,d.
* Edge order swapped as in the case: phi2 falls (S2 open) while S1 is still on,
* so the top plates stay at vcm and dVtop,d = 0.  Then charge is injected onto
* the four floating bottom plates, before phi1 falls, by ideal current pulses
* (0.99 ns flat plus two 10 ps edges: 1.00 ns x I):
*   Cin:  +-0.125 uA -> +-0.125 fC per side -> +-0.25 mV -> 0.5 mV differential
*   Cfb:  +-0.75 uA  -> +-0.75 fC per side  -> +-1.5 mV  -> 3 mV differential
* (each q/C on 0.5 pF; the top plate is pinned, so the bottom plate moves by q/C).
* Hand values, d over the plan's window (clk fall to just before phi3 rises):
*   one plate, bot on Cin:  (1 + Cp/Cs) 0 - 0.5 mV            = -0.5 mV
*   one plate, bot on Cfb:  (1 + Cp/Cs) 0 - 3 mV              = -3.0 mV
*   two plates:             0 - (Cin 0.5 mV + Cfb 3 mV)/Cs    = -1.75 mV
*   output form Vout,d/2 - Vin,d: Vout = (Cin (Vin + 0.5 mV) + Cfb (Vin + 3 mV))/Cfb
*     gives +1.75 mV, less Vin,d/(A beta) = 0.5 V x 2.2/1e5 = 0.011 mV: +1.739 mV.
*   The charge figure and the output form differ in sign: a charge dQ left on
*   the top plates comes out as -dQ/Cfb, i.e. -dQ/Cs referred to the input.

.param cin=0.5p cfb=0.5p cp=0.1p
.csparam cin={cin}
.csparam cfb={cfb}
.csparam cp={cp}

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

* p side
s2ip inp binp phi2 0 sw_on
s2fp inp bfbp phi2 0 sw_on
cinp binp topp {cin}
cfbp bfbp topp {cfb}
cpp topp 0 {cp}
s1p topp outp phi1 0 sw_on
s3ip binp vcm phi3 0 sw_on
s3fp bfbp outp phi3 0 sw_on
* n side
s2in inn binn phi2 0 sw_on
s2fn inn bfbn phi2 0 sw_on
cinn binn topn {cin}
cfbn bfbn topn {cfb}
cpn topn 0 {cp}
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
* ---- 2200 steps of 10 ps to 22 ns ----
tran 10p 22n 0 10p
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
let cs = cin + cfb
let dvt = vt_b - vt_a
let dvbin = vbin_b - vbin_a
let dvbfb = vbfb_b - vbfb_a
let dvt_mv = dvt/1m
let dvbin_mv = dvbin/1m
let dvbfb_mv = dvbfb/1m
echo "pedestal.dvtop_mv = $&dvt_mv"
echo "pedestal.dvbot_in_mv = $&dvbin_mv"
echo "pedestal.dvbot_fb_mv = $&dvbfb_mv"
* the plan's row, bot on one plate per side
let ped_in = ((1 + cp/cs)*dvt - dvbin)/1m
let ped_fb = ((1 + cp/cs)*dvt - dvbfb)/1m
echo "pedestal.one_plate_in_mv = $&ped_in"
echo "pedestal.one_plate_fb_mv = $&ped_fb"
* the case's figure, both plates weighted by their capacitance
let ped_two = ((1 + cp/cs)*dvt - (cin*dvbin + cfb*dvbfb)/cs)/1m
echo "pedestal.two_plate_mv = $&ped_two"
* the output form at the end of hold
let outf = (vo/2 - vi)/1m
echo "pedestal.output_form_mv = $&outf"
.endc
.end
