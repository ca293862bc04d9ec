* Second transient of the slew bench's two steps on the known-answer cells (tests/known/opamp.spice): the hold configuration written again from its elements, to read each output's settling time t01 from the samples (tests/opamp_known.test), not by the bench's meas lines.
* The ota and cmfb placed as the op-amp joins them; Cin = Cfb = 549.7928 fF
* (the kit's MIM of 4 units of 8.14 um at its nominal 2 fF/um2, with its
* 0.15 um edge: 2 fF x 8.29^2 x 4), 30 fF on each top plate, 0.5 pF + 30 fF
* on each output, the 10 Gohm DC paths from each output to its top plate.
* Cin's bottom plates step by -1 V (inp's side) and +1 V (inn's side) in
* 0.1 ns from 200.1 ns (10 periods at 50 MS/s and one 0.1 ns edge), and
* back from 340.1 ns (17 periods and one edge): outn rises, outp falls,
* then the other way.  The cmfb's clock pins are tied off (the fixture's
* cmfb is continuous).  Left out: the bench's servo on cmc (10 Gohm into
* a net the cmfb drives through 100 ohm: it moves cmc by nanovolts).
Vvdd vdd 0 3.3
Vvcm vcm 0 1.65
Iib vdd ibias 10u
xota ya yb outp outn cmc cmref vcm ibias vdd 0 ota
xcmfb outp outn cmc cmref vcm 0 vdd vdd 0 vdd 0 cmfb
Cfa ya outn 549.7928f
Cia ya bota 549.7928f
Cfb yb outp 549.7928f
Cib yb botb 549.7928f
Cta ya 0 30f
Ctb yb 0 30f
Clp outp 0 530f
Cln outn 0 530f
Ra ya outn 1e10
Rb yb outp 1e10
Vba bota 0 pwl(0 1.65 200.1n 1.65 200.2n 0.65 340.1n 0.65 340.2n 1.65)
Vbb botb 0 pwl(0 1.65 200.1n 1.65 200.2n 2.65 340.1n 2.65 340.2n 1.65)
