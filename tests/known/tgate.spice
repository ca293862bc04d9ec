* Known-answer fixture of the tgate bench (ideal elements): Ron_s2 2400 2460 2520 2580 2640 ohm and Ron_min 30000 31500 33000 34500 36000 ohm at 0.65 to 2.65 V; qinj_s2 -1.995012 fC/V x the level (-1.29676 -2.29426 -3.29177 -4.28927 -5.28678 fC); track_s2 0.05472 % up, 0.02590 % down; track_time_s2 9.7993 ns up, 8.9159 ns down (tests/bench_known.test works each out from the elements here).
* Ron: a B element conducting v(a,b)/R, R = R0 + s (v(a) - 0.65 V), so the
* 1 mV across it at each DC level reads R at that level (tgate_s2: R0 2400
* ohm, s 120 ohm/V, 60 ohm a level; tgate_min: 30000 ohm, 3000 ohm/V).
* On while phi - phib > 3.1 V (a tanh 10 mV wide); off, 1e-9 of the on
* conductance (Roff = 1e9 Ron, a DC path for b): with 100 ps edges the gate
* opens 3 ps into phi's fall, before b takes any charge back.
* Injection: x = (v(phi) - v(vdd)) v(a)/1.65 V, 0 while phi = vdd, falls by
* 2 v(a) as phi falls; Cx 1 fF from x to b leaves on the 0.4 pF hold
* capacitor q = 0.4 pF x 1 fF x (-2 v(a))/(0.4 pF + 1 fF) (charge kept on b
* once the gate is open).  With phi = vdd (Ron, tracking) Cx is 1 fF from b
* to a still node: the tracking capacitance is 0.401 pF.
.subckt tgate_s2 a b phi phib vdd vss
Bsw a b I = v(a,b)*(1e-9 + 0.5*(1 + tanh((v(phi,phib) - 3.1)/0.01)))/(2400 + 120*(v(a,vss) - 0.65))
Bx x vss V = v(phi,vdd)*v(a,vss)/1.65
Cx x b 1f
.ends
.subckt tgate_min a b phi phib vdd vss
Bsw a b I = v(a,b)*(1e-9 + 0.5*(1 + tanh((v(phi,phib) - 3.1)/0.01)))/(30000 + 3000*(v(a,vss) - 0.65))
Bx x vss V = v(phi,vdd)*v(a,vss)/1.65
Cx x b 1f
.ends
