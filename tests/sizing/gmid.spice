* gmid: gm/Id of the SHA's input device as analysis/sha.tcl sizes it, from
* an .op in ngspice (tests/sha_design.test reads every 'gmid.NAME = value'
* line).  ss, 125 C, the kit's models; one run.
* One sky130_fd_pr__pfet_g5v0d10v5 of the width w_in (um) that
* analysis/sizing.tcl prints first in sha_w_um (the input device, from the
* Id/W of analysis/devices.tcl at gm/Id = gmid_in = 10 S/A, |Vds| 1 V, ss
* 125 C) and sha.tcl's l_in = 0.5 um, nf = 1, with ad/as/pd/ps as xschem
* writes them (netlist/tgate_s2.spice); it carries id_in, half the tail
* current sha_it_ua.  tests/sha_design.test runs a copy of this deck with
* the two .param lines below replaced by sizing.tcl's printed figures; as
* written, they hold the figures of the design when the deck was made.
* The kit's ss section through tests/kit.lib (the fet and MIM files of
* $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice's ss section); the
* test's copy takes that file by its full path.
* Source and body at 3.3 V, drain at 2.3 V (|Vds| = 1 V, as the table).
* The gate is swept 0 to 3.3 V in 3301 steps of 1 mV; meas finds the gate
* where |Id| = id_in; at that gate an .op gives the BSIM4 instance's gm and
* id.  Printed: W (um) and L (um) as the instance holds them, the gate
* voltage (V), |Id| (uA), |Vds| (V), gm (mS) and gm/Id (S/A).
.lib ../kit.lib ss
.temp 125

.param w_in = 90.7
.param id_in = 100u
.csparam id_in = {id_in}

Vs s 0 3.3
Vd d 0 2.3
Vg g 0 dc 2.3
XM1 d g s s sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={w_in} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
dc vg 0 3.3 1m
let idabs = abs(i(vd))
meas dc vg_at when idabs=id_in
set vgset = $&vg_at
alter vg dc = $vgset
op
let w = @m.xm1.msky130_fd_pr__pfet_g5v0d10v5[w]/1u
let l = @m.xm1.msky130_fd_pr__pfet_g5v0d10v5[l]/1u
let gm = @m.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let id = abs(@m.xm1.msky130_fd_pr__pfet_g5v0d10v5[id])
let vds = abs(@m.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds])
let gmid = gm/id
let id_ua = id/1u
let gm_ms = gm/1m
echo "gmid.w_um = $&w"
echo "gmid.l_um = $&l"
echo "gmid.vg_v = $vgset"
echo "gmid.id_ua = $&id_ua"
echo "gmid.vds_v = $&vds"
echo "gmid.gm_ms = $&gm_ms"
echo "gmid.gmid = $&gmid"
.endc
.end
