* ktc: kT/C of analysis/sizing.tcl from ngspice (tests/sizing.test reads
* every 'ktc.NAME = value' line).  An ideal 1 kohm resistor charging 1 pF
* and 0.1 pF: the output noise integrated over all frequencies is kT/C,
* whatever the resistor.  The hand takes T = 300 K, as the reference does
* ("Sample and Hold Amplifiers for Pipelined A/D Converters", section 2.1):
* the deck runs at 26.85 C, that temperature.  No device models are loaded.
* Range 1 kHz to 1e14 Hz, 20 points a decade: the poles are 159 MHz (1 pF)
* and 1.59 GHz (0.1 pF), so the parts below 1 kHz and above 1e14 Hz are each
* under 2e-5 of the total noise power.
.temp 26.85
V1 i1 0 dc 0 ac 1
R1 i1 o1 1k
C1 o1 0 1p
V2 i2 0 dc 0 ac 1
R2 i2 o2 1k
C2 o2 0 0.1p
.control
set num_threads=1
noise v(o1) v1 dec 20 1k 1e14
let x1 = onoise_total/1u
echo "ktc.ktc_1p_uv = $&x1"
noise v(o2) v2 dec 20 1k 1e14
let x2 = onoise_total/1u
echo "ktc.ktc_100f_uv = $&x2"
.endc
.end
