* devices: gm/Id data of sky130_fd_pr__nfet_g5v0d10v5 and pfet_g5v0d10v5
* for the hand analysis (Nutcap architecture, section 2 and 7), at one
* corner and temperature a run.  `make devices` writes the run's first lines,
*   .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
*   .temp TEMP
* then includes this deck, and runs `ngspice -D data=build/devices/RUN.txt`;
* analysis/devices_post.tcl interpolates the sweeps and writes
* analysis/devices.tcl.
*   dc:    each type at L 0.5, 0.8 and 1.0 um, |Vds| 0.325 V (one cascode's
*          share of the swing, section 2) and 1.0 V, source at the body
*          (Vsb = 0 V), W 10 um in one finger with ad/as/pd/ps as xschem
*          writes them (netlist/tgate_s2.spice); |Vgs| 0 to 3.3 V in 1651
*          steps of 2 mV.  The pfet's source and body sit at 0 V with its
*          gate and drain below, so one sweep serves both types (gate
*          -|Vgs| through Egp).  Written: the BSIM4 instance's id, gm, gds,
*          vth, vdsat, the intrinsic cgg and cdd, the overlaps cgso and
*          cgdo (ngspice's cgg holds no overlap) and the drain junction
*          capbd.
*   noise: gamma of the L 0.5 um device at |Vds| 1 V and gm/Id 10 S/A,
*          gamma = S_id / (4 k T gm): the drain noise current density,
*          S_id in A^2/Hz, read as 1 ohm x the current in Vdnz (Vdpz) by
*          Hnz (Hpz), from 10 MHz to 100 GHz at 10 points a decade; the
*          post script takes the lowest frequency where the 1/f part is
*          under 1 % of S_id.  set sqrnoise keeps the densities squared,
*          so that a negative thermal noise (section 6) shows as a sign.
*          The gate bias is where the dc sweep of the same device crosses
*          gm/Id = 10 S/A (meas, the strong-inversion side).
* Printed: devices.NAME = value for the noise devices' operating point.

.subckt nhv d g s b l=0.5
XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 L={l} W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt phv d g s b l=0.5
XM1 d g s b sky130_fd_pr__pfet_g5v0d10v5 L={l} W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* ---- dc: x{n,p}_LLL_VVVV is type, L in 10 nm, |Vds| in mV ----
Vgs gn 0 dc 0
Egp gp 0 gn 0 -1
Vdn0325 dn0325 0 dc 0.325
Vdn1000 dn1000 0 dc 1.0
Vdp0325 dp0325 0 dc -0.325
Vdp1000 dp1000 0 dc -1.0
xn_050_0325 dn0325 gn 0 0 nhv l=0.5
xn_050_1000 dn1000 gn 0 0 nhv l=0.5
xn_080_0325 dn0325 gn 0 0 nhv l=0.8
xn_080_1000 dn1000 gn 0 0 nhv l=0.8
xn_100_0325 dn0325 gn 0 0 nhv l=1.0
xn_100_1000 dn1000 gn 0 0 nhv l=1.0
xp_050_0325 dp0325 gp 0 0 phv l=0.5
xp_050_1000 dp1000 gp 0 0 phv l=0.5
xp_080_0325 dp0325 gp 0 0 phv l=0.8
xp_080_1000 dp1000 gp 0 0 phv l=0.8
xp_100_0325 dp0325 gp 0 0 phv l=1.0
xp_100_1000 dp1000 gp 0 0 phv l=1.0

* ---- noise: L 0.5 um, |Vds| 1 V, the gate set after the sweep ----
Vgnz gnz 0 dc 0 ac 1
Vdnz dnz 0 dc 1.0
xnz dnz gnz 0 0 nhv l=0.5
Hnz nzo 0 Vdnz 1
Vgpz gpz 0 dc 0 ac 1
Vdpz dpz 0 dc -1.0
xpz dpz gpz 0 0 phv l=0.5
Hpz pzo 0 Vdpz 1

.control
set num_threads=1
foreach dev n_050_0325 n_050_1000 n_080_0325 n_080_1000 n_100_0325 n_100_1000
  foreach q id gm gds vth vdsat cgg cgso cgdo cdd capbd
    save @m.x{$dev}.xm1.msky130_fd_pr__nfet_g5v0d10v5[{$q}]
  end
end
foreach dev p_050_0325 p_050_1000 p_080_0325 p_080_1000 p_100_0325 p_100_1000
  foreach q id gm gds vth vdsat cgg cgso cgdo cdd capbd
    save @m.x{$dev}.xm1.msky130_fd_pr__pfet_g5v0d10v5[{$q}]
  end
end
dc vgs 0 3.3 2m

* One block a device in $data: a header of vector names, then the sweep.
set wr_singlescale
set wr_vecnames
set appendwrite
foreach dev n_050_0325 n_050_1000 n_080_0325 n_080_1000 n_100_0325 n_100_1000
  wrdata $data @m.x{$dev}.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x{$dev}.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x{$dev}.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.x{$dev}.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.x{$dev}.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.x{$dev}.xm1.msky130_fd_pr__nfet_g5v0d10v5[cgg] @m.x{$dev}.xm1.msky130_fd_pr__nfet_g5v0d10v5[cgso] @m.x{$dev}.xm1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] @m.x{$dev}.xm1.msky130_fd_pr__nfet_g5v0d10v5[cdd] @m.x{$dev}.xm1.msky130_fd_pr__nfet_g5v0d10v5[capbd]
end
foreach dev p_050_0325 p_050_1000 p_080_0325 p_080_1000 p_100_0325 p_100_1000
  wrdata $data @m.x{$dev}.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x{$dev}.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.x{$dev}.xm1.msky130_fd_pr__pfet_g5v0d10v5[gds] @m.x{$dev}.xm1.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.x{$dev}.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.x{$dev}.xm1.msky130_fd_pr__pfet_g5v0d10v5[cgg] @m.x{$dev}.xm1.msky130_fd_pr__pfet_g5v0d10v5[cgso] @m.x{$dev}.xm1.msky130_fd_pr__pfet_g5v0d10v5[cgdo] @m.x{$dev}.xm1.msky130_fd_pr__pfet_g5v0d10v5[cdd] @m.x{$dev}.xm1.msky130_fd_pr__pfet_g5v0d10v5[capbd]
end

* Gate bias of the noise devices: gm/Id = 10 S/A on the strong-inversion
* side of the same device's sweep (the last falling crossing).
let gmid_n = @m.xn_050_1000.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.xn_050_1000.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gmid_p = @m.xp_050_1000.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm]/@m.xp_050_1000.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
meas dc vgs_n10 when gmid_n=10 fall=last
meas dc vgs_p10 when gmid_p=10 fall=last
let vgs_p10m = -vgs_p10
alter vgnz dc = $&vgs_n10
alter vgpz dc = $&vgs_p10m

* The saves above hold only the sweep's vectors: drop them for what follows.
delete all
op
let gm = @m.xnz.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let id = @m.xnz.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let vds = @m.xnz.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds]
let vdsat = @m.xnz.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo "devices.noise_n_gm_s = $&gm"
echo "devices.noise_n_id_a = $&id"
echo "devices.noise_n_vds_v = $&vds"
echo "devices.noise_n_vdsat_v = $&vdsat"
let gm = @m.xpz.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let id = @m.xpz.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
let vds = @m.xpz.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds]
let vdsat = @m.xpz.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
echo "devices.noise_p_gm_s = $&gm"
echo "devices.noise_p_id_a = $&id"
echo "devices.noise_p_vds_v = $&vds"
echo "devices.noise_p_vdsat_v = $&vdsat"

* Densities in A^2/Hz: the total, the 1/f part and the channel's thermal
* part, as blocks in $data after the sweeps.
set sqrnoise
noise v(nzo) vgnz dec 10 10meg 100g 1
setplot previous
wrdata $data onoise_spectrum onoise.m.xnz.xm1.msky130_fd_pr__nfet_g5v0d10v5.1overf onoise.m.xnz.xm1.msky130_fd_pr__nfet_g5v0d10v5.id
noise v(pzo) vgpz dec 10 10meg 100g 1
setplot previous
wrdata $data onoise_spectrum onoise.m.xpz.xm1.msky130_fd_pr__pfet_g5v0d10v5.1overf onoise.m.xpz.xm1.msky130_fd_pr__pfet_g5v0d10v5.id
.endc
