* Known-answer fixture of the diffpair bench (ideal pairs): diffpair offset_mv +1.7, gm_ms 0.5, gmid 10; diffpair_n offset_n_mv -3.1, gm_n_ms 0.2834, gmid_n 13 (at the deck's default tails, 100 uA and 43.6 uA).
* Each pair shares the tail current It forced by the bench as
* I1,2 = It/2 (1 -+ tanh(a (vid - vos))), vid = v(g1) - v(g2): the p pair's
* I1 falls as g1 rises, the n pair's rises.  It is read back from the tail:
* the two currents sum to (v(vdd) - v(tail))/10 kohm (p; (v(tail) - v(vss))/10
* kohm for n), which the bench's current source fixes.  At vid = vos the
* drain currents are equal (offset vos); d(I1 - I2)/d(vid) = -+It a there, so
* one device's gm = It a and gm/Id = It a/(It/2) = 2 a.
* p: vos +1.7 mV, a 5 /V: gm 100 uA x 5 /V = 0.5 mS, gm/Id 10 S/A.
* n: vos -3.1 mV, a 6.5 /V: gm 43.6 uA x 6.5 /V = 0.2834 mS, gm/Id 13 S/A.
.subckt diffpair d1 d2 g1 g2 tail vdd
B1 tail d1 I = 0.5*v(vdd,tail)/10k*(1 - tanh(5*(v(g1,g2) - 1.7m)))
B2 tail d2 I = 0.5*v(vdd,tail)/10k*(1 + tanh(5*(v(g1,g2) - 1.7m)))
.ends
.subckt diffpair_n d1 d2 g1 g2 tail vss
B1 d1 tail I = 0.5*v(tail,vss)/10k*(1 + tanh(6.5*(v(g1,g2) + 3.1m)))
B2 d2 tail I = 0.5*v(tail,vss)/10k*(1 - tanh(6.5*(v(g1,g2) + 3.1m)))
.ends
