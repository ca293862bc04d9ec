* loopgain: Middlebrook's two injections (the ac and cmfb benches' method,
* "Measurement of loop gain in feedback systems", Middlebrook, 1975) on a
* loop whose gain is known in closed form: an inverting transconductor gm
* into ro || cl, fed back through cf onto ci + cg (cg: the load at the
* break, the amplifier's input).  T = gm Zo beta, beta = cf/(cf + ci + cg),
* Zo = ro || 1/(s (cl + cf (ci + cg)/(cf + ci + cg))).  The break sits
* where the source (the divider, 2.2 pF) and the load (cg, 0.2 pF) differ
* by 11: the voltage injection alone reads 0.85 dB high at low frequency.
.param gm=1m ro=100k cl=1p cf=1p ci=1p cg=0.2p
Cg xin 0 'cg'
Vmx x xin 0
G1 o 0 xin 0 'gm'
Ro o 0 'ro'
Cl o 0 'cl'
Cf o y 'cf'
Ci y 0 'ci'
Rdc y 0 1e12
Vz x y dc 0 ac 1
Iz 0 x dc 0 ac 0
.control
set num_threads=1
ac dec 10 1k 10g
let tv = -v(y)/v(x)
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 10 1k 10g
let ti = i(vz)/i(vmx)
let tvv = ac1.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let s = 2*pi*frequency*j(1)
let ct = 1p + 1p*1.2p/2.2p
let zo = 1/(1/100k + s*ct)
let tt = 1m*zo/2.2
let lf_db = db(t[0])
let lf_true_db = db(tt[0])
let lf_tv_db = db(tvv[0])
let hf_mag = abs(t[50])
let hf_true_mag = abs(tt[50])
let hf_ph = 180/pi*ph(t[50])
let hf_true_ph = 180/pi*ph(tt[50])
print lf_db lf_true_db lf_tv_db hf_mag hf_true_mag hf_ph hf_true_ph
.endc
.end
