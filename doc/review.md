# Review table

One row for each finding of the plan's design review (R1 to R13), of the
review of the first cells (F1 to F5) and of the review of the op-amp's
first cut and of plan section 14 (F6 to F8, R14 to R18), naming what shows it in the project, or
what will and in which step, and its state now.
The cases of the second review of the plan are in doc/design_review.rst.

| R | finding | where | shown by | state |
|---|---|---|---|---|
| R1 | pedestal window hangs on the edges the fault swaps | sha.toml bench transfer (window: clk fall to just before phi3 rises); labels top_p, top_n, the four bottom plates, phi1 to phi3 in the SHA's top cell | spec:pedestal under fault phi_edges_swapped; phi1-before-phi2 row over 40 samples (bench clocks) | rule written in signoff/sha.toml; bench, clocks row and fault not built (SHA step); pending rows sha:spec:pedestal, nutcap:bench:clocks, nutcap:fault:phi_edges_swapped |
| R2 | the voltage across the capacitors is not the conserved quantity | sha.toml bench transfer: pedestal as top-plate charge, with both bottom plates of each side (second review, case 3) | tests/cases.test (ideal model: the charge formula against the output form); later the transfer bench's one-point check | rule written; transfer bench not built |
| R3 | switched-capacitor CMFB has no DC operating point | op-amp benches (signoff/opamp.toml, not written): control net a port of the ota, held from a clocked transient | output-CM row in every bench | not built (op-amp step); pending rows nutcap:cell:ota, nutcap:bench:output_cm |
| R4 | slewing and the real hold time break the settling budget | analysis/sha.tcl: slew per side I_T/2 x 2 (recycling) into CL,eff, slew then linear settling (settle_time), the hold left after t12, gap, skew and edges at ss (t_hold); doc/sizing.md | tests/sha_design.test: shad-settle-slew, shad-settle-lin, shad-settle-hard, shad-settle-cases-tell, shad-residual, shad-settle-branches, shad-residual-slew-end, shad-settle-time-in-slew, shad-timing; tests/sha_sizing.test: sha-slew-ngspice (Eq. 2 on a pfet pair); slew and time-to-0.1 % rows of the op-amp not written | predicted: 10.75 ns to 0.05 % against an 8.00 ns hold at ss 125 C: does not close (attempt 1, doc/attempts/sha_settling_1.md); the tanh-limited case reads 35 % over the model's residual (listed miss shad-residual-tanh) |
| R5 | switch-driver power was guessed | analysis/sha.tcl: every switch sized from its Ron limit, its gate capacitance with half-size dummies, drivers and wiring, C vdd^2 fs (procs switches, power); NMOS-only at vcm nodes where smaller | tests/sha_design.test: shad-power-switches (C V^2 f by hand), shad-switch-limits | predicted 1.19 mW of the 2.85 mW: the share that keeps the settling row from closing; the power row on the schematic is not run (no SHA schematic) |
| R6 | gain-error shares do not add up; folded cascode lacks gain | analysis/sha.tcl: shares settling 0.05 %, 1/(A beta) 0.09 % at the swing edges, mismatch the rest; DC gain at each edge from the device table at |Vds| 0.325 V; gain boosting taken | tests/sha_sizing.test: sha-holdgain-ngspice, sha-holdgain-cases-tell (Eq. 11, 12 with finite gain and Cp); tests/sha_design.test: shad-gain-mismatch, shad-mim-kit; tests/devices.test (gm/gds at 0.325 V against ngspice); the swing bench at ss 125 C not written | predicted 68.4 dB at the worse edge against 67.8 dB needed; gain row 0.659 % by hand (its settling share) |
| R7 | noise budget has no margin at 125 C | analysis/sha.tcl proc noise: kT/Cs, the op-amp in both phases from the sized devices' gm and gamma (device table), the hold switches; C fixed by it before the current | tests/sha_design.test: shad-noise-hold, shad-noise-samp, shad-noise-ktc (ngspice .noise of a transconductor and noise resistor, within 10 %); tests/sizing.test: sizing-ktc-noise | predicted 177.9 uV at ff 125 C (cap low) with Cin = Cfb = 0.55 pF, 11 % under the row; the ota noise bench not written |
| R8 | the trnoise second simulation confirmed itself | tests (trrandom sources at 4kT/Ron on the extracted sampling network) | 600 held samples against kT/Cs within 15 % | not built; pending nutcap:bench:trnoise |
| R9 | two inputs of the noise figure read wrong at corners | every capacitance simulated from the extracted cells at its corner | the caparray bench (benches/caparray.spice, signoff/primitives.toml rows caparray_*): Cin, Cfb, their ratio, each top plate's parasitic (the Cp of beta) and each bottom plate's, from the extracted array at the 9 corner-temperatures; the ratio over 40 mismatch samples; the mimcap cells likewise | the noise bench that takes Cs and Cp from these is not written (SHA step); its .noise on the ota alone with switches as Ron is not built |
| R10 | planted faults never reach what signoff simulates | each [[fault]] with a build line; a test on a clean copy that the build changes the extracted netlist | signoff faults check | no fault written yet; pending nutcap:fault:* |
| R11 | the structure check can be fooled | checks/structure.tcl (rings matched to checks/intent/CELL.tcl one to one by name, tap type, net and the devices they must be the innermost ring of; dummy counts), `make check-structure` in `make test` | tests/structure.test: structure-ring-deleted (only case that prints MISSING ring, with structure-outer-ring), structure-outer-ring (an outer ring cannot stand in), structure-not-innermost, structure-gap, structure-gap-met1, structure-dummy-deleted, structure-caparray-dummy, structure-net, structure-type, structure-no-intent, structure-garbled, structure-no-layout, structure-layout-cut, structure-layout-garbled; mutants struct_* (5, caught); fault guard_ring_deleted comes with the op-amp's layout | check and its tests in place; the fault is not written (pending nutcap:fault:guard_ring_deleted) |
| R12 | the tgate's injection test against Eq. 5 means nothing with dummies | signoff/primitives.toml tgate rows: tgate_s2 with its dummies against an absolute residual bound set in analysis/sizing.tcl | spec rows of bench tgate at the 9 corner-temperatures; tests/sizing.test sizing-eq5-ngspice (Eq. 5 on one device without dummies, 30 %, same sign); tests/sha_sizing.test sha-nodummy-bound (the tgate with its dummies removed fails the bound 99 x), sha-nodummy-hand (the hand's no-dummy charge against ngspice: a listed miss, 2.02 x at 1.65 V) | the row with dummies is unmet and out of reach (doc/tgate_qinj.md, three attempts) |
| R13 | compute budget not measured | doc/budget.md | measured core-time of every check and bench run | measured for what this step runs |

## Review of the first cells

| F | finding | where | shown by | state |
|---|---|---|---|---|
| F1 | a gate length on an odd multiple of the grid opens a gate strap; an off-grid argument is rounded silently | lib/nutcap/rules.tcl (`steps`, `mid`, `span`; `paint` refuses an edge off the grid), every primitive refuses an off-grid argument | tests/lib.test: tgate-l515-magic (the 0.515 um tgate, Magic full DRC on the .mag: 0 errors; its GDS extracted: all 12 gates on phi or phib), tgate-l515-ongrid, grid-steps, grid-off, grid-mid-odd, grid-span-full, grid-span-inverse, paint-offgrid, mosrow-offgrid, tgate-offgrid, tgate-offgrid-place, mimcap-offgrid, ring-offgrid; cell tgate_l515 in signoff/primitives.toml (signoff's DRC, LVS, PEX); mutants lib_grid_rounded (the mistake itself: tgate-l515-magic reads drc=6 and phi split in two), lib_grid_refusal_dropped, lib_span_rounds_width | fixed; the layouts of the four earlier cells came out the same (.mag equal but for timestamps) |
| F2 | the tests let 21 of 25 planted mistakes through | tests/sizing.test, tests/lib.test; tests/mutants/ and `make mutants` (in `make test`) | every printed figure of analysis/sizing.tcl against a hand value or ngspice (sizing-ktc-noise, sizing-ron-ngspice, sizing-vt-ngspice, sizing-f3db-ngspice, sizing-eq5-ngspice, sizing-feedthrough-ngspice, sizing-track-hand, sizing-nodummy-hand, sizing-separation-hand, sizing-limits-hand, sizing-mimcap-hand, sizing-formulas, sizing-kp-card); sizing.tcl exits 1 on a figure outside its printed limit (sizing-exits-on-limit); each check and pick as a proc with cases just inside and outside and both orders (sizing-check-max, sizing-check-range, sizing-check-separation, sizing-in-bin, sizing-picks); library limits at each edge (mosrow-width-edge, mosrow-length-edge, mosrow-dummies-edge, tgate-nf-edge, mimcap-width-edge, mimcap-length-edge, ring-size-edge, paint-empty-y, paint-negative-y, bbox-orders) | 21 mutants (14 of the analysis, 7 of the library), 21 caught, 0 survived (`make mutants`) |
| F3 | a 30 % Ron tolerance passes a swapped body terminal | tests/sizing.test | sizing-ron-ngspice: 10 % at each level (tgate_s2 within 6.5 %, tgate_min within 7.7 %); mutants sizing_body_n_vdd and sizing_body_p_none | caught |
| F4 | the pedestal fixture cannot see the terms it exists for | tests/cases/pedestal.spice (swapped edges, equal and unequal capacitors), tests/cases/pedestal_normal.spice (normal edge order, both plates floating; injection onto the bottom and onto the top plates), acquisition_unequal.spice, longhold_unequal.spice | tests/cases.test cases-3.4 to 3.13 (the output form divided by the measured G against minus the charge figure; divided by 2 it reads -123.5 mV in cases-3.6; without the Cp term -1.75 mV for a true 0 in cases-3.10), cases-1.4 to 1.6, cases-2.4 to 2.6 | fixtures in place; the transfer bench itself is not built (SHA step) |
| F5 | the primitives are only 0.87 to 0.94 of the generators' area | none forced (compactness is a goal) | doc/area.md (`make area`: analysis/area_generators.tcl draws each device of every cell with the kit's generator, default options, checks each in Magic's full DRC) and tests/area.test (its arithmetic and its Nutcap areas against signoff's figures) | with m drawn as the generators' fingers: tgate_s2 0.894, mirrors 0.63 to 0.80, diffpair 0.78 (4 fingers of 11.335 um a side, since the op-amp step), diffpair_n 1.11 (its end dummies and the equal routing of a 4-finger pair); caparray 1.34 (its 20 dummy units and routing), larger than its loose units |


## Review of the op-amp's first cut, and of plan section 14

| F/R | finding | where | shown by | state |
|---|---|---|---|---|
| F6 | four op-amp rows listed out of reach on an estimate and a misread bench | signoff/pending rows opamp_ugf, opamp_sr, opamp_t01, opamp_noise; doc/attempts/opamp.md | the rows' reasons now say unmet, not out of reach, with the commits of their runs (signoff at 39b7895, the attempts at 76cbd0e); no test reads a pending reason | reasons corrected; the slew bench's anatomy on the drawn op-amp in doc/opamp.md (`tclsh analysis/slew_anatomy.tcl`, its measuring procs held by tests/slew_anatomy.test and three planted mistakes): the differential within 0.1 % in 10.59 ns, t01 the common mode's recovery |
| F7 | the hand model miscounts the switches and the hold load | analysis/sha.tcl (switches, power, CL,eff) | none yet: the switch-set fixture that is to hold the hand to a transistor run (architecture, section 14, decision 1) is not built | open: pending nutcap:analysis:sizing names the three figures (gate charge, drivers, S3a's capacitance) |
| F8 | two configurations share one bench name | every bench file named for its block: benches/opamp_*.spice (bench names opamp_*), sha.toml's decks benches/sha_*.spice | tests/configs.test: configs-bench-files (every deck, post script and bench name in one configuration and named for its block), configs-bench-clash (the old clash, found in either order), configs-bench-garbled | fixed (commit 1ced25b) |
| R14 | S3a's resistance sits inside the hold loop (noise and a pole in beta) | the re-planned op-amp's hold loop, with S3a and S3b at their .op on-resistances | none yet: the op-amp benches take beta from capacitors only | open: no bench includes the hold switches' Ron; the switch-set fixture is not built |
| R15 | nothing makes the hold outlast the read | the clocks bench's row: phi3 falls at least t12 after the read instant | none yet | open: pending nutcap:cell:clockgen, nutcap:bench:clocks |
| R16 | a class-AB input stage cannot speed a folded cascode's output | the re-planned op-amp (boost to the p sources and n sinks of both outputs through paths idle at rest) | none yet | open: opamp_sr and opamp_t01 stay unmet in signoff/pending |
| R17 | a row once met fails CI when missed, which voids a later power priority | the architecture chosen by attempts in study fixtures (analysis/attempts/) before the SHA's rows are held | the SHA's rows are all still open (sha.toml holds no bench yet); the op-amp's attempts in doc/attempts/opamp.md | in force: no SHA row is met, so none is held yet |
| R18 | the run budget passes the 60 minutes CI is allowed | doc/budget.md, section "Against 60 minutes on 2 cores" | the measured cost of each step of `make test` | restated; the extracted op-amp and the SHA's benches are projections |

## The same review's draw of planted mistakes

A new draw of 21 planted mistakes (a score, never a gate) caught 12. Each
of the nine that got through now has its planted mistake in
tests/mutants/, caught or listed in signoff/pending:

| mistake | patch | caught by | a gap? |
|---|---|---|---|
| the Vdsat check of analysis/sizing.tcl skipping ss 125 C | sizing_vdsat_no_ss125.patch | tests/sizing_checks.test (szcheck-vdsat-corner: Vdsat 0.3251 V at one corner of one source type fails naming it; 0.325 V passes) | yes: a corner of the analysis's own checks was untested |
| the DC-gain check's lower limit with its sign flipped | sizing_gain_check_sign.patch | tests/sizing_checks.test (szcheck-gain: 0.01 dB under the lower limit fails, 0.01 dB over passes) | yes |
| tgate_s2_ron at -40 and 27 C only | rows_tgate_ron_two_temps.patch | tests/rows.test (rows-at: every row of primitives.toml at -40, 27 and 125 C or over its declared samples) | yes: the tgate rows' corner-temperatures were untested |
| the diffpair bench printing offset_mv in volts | bench_diffpair_offset_volts.patch | tests/bench_known.test (benchknown-diffpair) | yes: the row would read 1000 x small |
| the output_cm bench printing err_mv in volts | bench_output_cm_volts.patch | tests/opamp_known.test (opampknown-output-cm: the bench on ideal ota and cmfb cells with a 7.3 mV common-mode error put in) and tests/opamp_bench.test (opampbench-output-cm-known: vcm 10 mV higher moves each err_mv by +10 mV) | yes |
| the tgate bench's injection devices with phi and phib swapped | bench_tgate_qinj_phib.patch | tests/bench_known.test (benchknown-tgate) | yes: the row is pending (tgate_s2_qinj), so signoff would not show it |
| the caparray bench's ratio written as Cfb/Cin | bench_caparray_ratio_inverted.patch | tests/bench_known.test (benchknown-caparray), Cin unequal to Cfb in the fixture | yes: limits symmetric about 1 hid it |

The two draws that changed nothing:
- a seed line in the diffpair bench (`set rndseed=1` in its .control):
  not a gap. ngspice draws the kit's mismatch while it reads the circuit,
  under signoff's own seed, before .control runs, so no figure moves; kept
  as bench_diffpair_rndseed.patch, a listed survivor
  (nutcap:mutant:bench_diffpair_rndseed).
- the tgate bench's Ron loop one level short: a gap. Its worst is not at
  2.65 V on the kit's devices, so the row's verdict did not move, but a
  level left out of a row is a level no longer judged; the known-answer
  fixture's Ron is largest at 2.65 V and the test counts five values
  (bench_tgate_ron_loop_short.patch, caught).

Every figure of the eight op-amp benches is held to a known answer by
tests/opamp_known.test: the benches unchanged on ideal-element `ota` and
`cmfb` cells of the same pins (tests/known/opamp.spice: a fully
differential transconductor with a second pole, four unequal current
limits, a level-dependent output resistance, a 3.7 mV offset, a 1 kohm
noise resistor, known supply currents; a continuous CMFB with a 7.3 mV
error put in), each answer in closed form but t01, which a second
transient of the step network written apart (tests/known/opamp_step.spice)
gives. Ten more planted mistakes in those benches' measuring lines
(bench_ac_ad_one_side, bench_swing_edge_twice, bench_slew_20_80_swapped,
bench_slew_t01_start, bench_cmfb_ti_inverted,
bench_output_cm_sampling_at_hold, bench_noise_total_sum,
bench_noise_hold_output, bench_power_vdd_only, bench_offset_at_outputs):
all caught. Not seen by it: the output_cm bench's two sampling-phase
readings are equal on the fixture, so swapping them would not show; the
power and output_cm benches use the literal 3.3 V and 1.65 V, right at
every corner of the table, wrong at another supply.

## The documents against the drawn op-amp

| claim | state |
|---|---|
| noise, settling and output common mode | restated: the op-amp alone misses noise (235.4 uV against 200) and settling (10.59 ns to 0.1 % against an 8.00 ns hold); opamp_output_cm is met only with its bench's 9.4 ns hold |
