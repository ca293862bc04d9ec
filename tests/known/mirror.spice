* Known-answer fixture of the mirror bench (ideal mirrors; the bench's XMvc diodes stay the kit's fets, tests/kit.lib tt): err % at own edge / other edge and rout kohm at own / other edge: n 0.8 / 4.966667, 200 / 800; p -1.1 / 8.9, 500 / 125; n2 2.3 / 7.215254, 2000 / 12500; p2 -0.45 / 5.337037, 16000 / 4000.
* The reference flows through Rref 10 kohm (to vss for n, from vdd for p),
* so Iref = v/10 kohm is the current the bench feeds in.  Output current,
* with x the output's |Vds| (v(out) - v(vss) for n, v(vdd) - v(out) for p):
*   I = K (1 + e) Iref + ga (x - 0.65) + (gb - ga)/4 (x - 0.65)^2,
* so at x = 0.65 V (its own edge) the ratio error is e and rout 1/ga; at
* x = 2.65 V the slope is gb (rout 1/gb) and the error e + (ga + gb)/(K Iref).
* n  (K 3, 50 uA):   e +0.8 %,  1/ga 200 kohm,  1/gb 800 kohm
* p  (K 4, 25 uA):   e -1.1 %,  1/ga 500 kohm,  1/gb 125 kohm
* n2 (K 2, 5.9 uA):  e +2.3 %,  1/ga 2 Mohm,    1/gb 12.5 Mohm
* p2 (K 2, 2.7 uA):  e -0.45 %, 1/ga 16 Mohm,   1/gb 4 Mohm
* The vc pins are left open inside (the bench's diode sets them; no figure
* reads them); fold, a net of its own in the bench, goes to vss through 1 Mohm.
* The XMvc diodes are not replaced: they only set vc, which no figure here
* reads, so their answer needs no knowing.
.subckt mirror_n iref out fold vc vss
Rref iref vss 10k
Rfold fold vss 1meg
Bout out vss I = 3*(1 + 0.008)*v(iref,vss)/10k + 5u*(v(out,vss) - 0.65) + (1.25u - 5u)/4*(v(out,vss) - 0.65)^2
.ends
.subckt mirror_p iref out vc vdd
Rref vdd iref 10k
Bout vdd out I = 4*(1 - 0.011)*v(vdd,iref)/10k + 2u*(v(vdd,out) - 0.65) + (8u - 2u)/4*(v(vdd,out) - 0.65)^2
.ends
.subckt mirror_n2 iref out vc vss
Rref iref vss 10k
Bout out vss I = 2*(1 + 0.023)*v(iref,vss)/10k + 0.5u*(v(out,vss) - 0.65) + (0.08u - 0.5u)/4*(v(out,vss) - 0.65)^2
.ends
.subckt mirror_p2 iref out vc vdd
Rref vdd iref 10k
Bout vdd out I = 2*(1 - 0.0045)*v(vdd,iref)/10k + 62.5n*(v(vdd,out) - 0.65) + (250n - 62.5n)/4*(v(vdd,out) - 0.65)^2
.ends
