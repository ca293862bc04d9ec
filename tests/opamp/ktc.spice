* ktc: the ota_noise bench's integration (onoise_total of .noise, read as an
* rms voltage, not squared) on an RC whose answer is kT/C: 1 kohm on 1 pF
* at 27 C, sqrt(kT/C) = 64.4 uV; 1 MHz to 10 GHz as the bench integrates
* leaves out the part below 1 MHz (the RC's pole is at 159 MHz: 0.6 %).
V1 a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
noise v(b) v1 dec 20 1meg 10g
let ktc_uv = onoise_total/1u
print ktc_uv
.endc
.end
