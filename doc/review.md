# Review table

One row for each finding of the plan's design review (R1 to R13) and of the
review of the first cells (F1 to F5), naming what shows it in the project, or
what will and in which step, and its state now.
The cases of the second review of the plan are in doc/design_review.rst.

| R | finding | where | shown by | state |
|---|---|---|---|---|
| R1 | pedestal window hangs on the edges the fault swaps | sha.toml bench transfer (window: clk fall to just before phi3 rises); labels top_p, top_n, the four bottom plates, phi1 to phi3 in the SHA's top cell | spec:pedestal under fault phi_edges_swapped; phi1-before-phi2 row over 40 samples (bench clocks) | rule written in signoff/sha.toml; bench, clocks row and fault not built (SHA step); pending rows sha:spec:pedestal, nutcap:bench:clocks, nutcap:fault:phi_edges_swapped |
| R2 | the voltage across the capacitors is not the conserved quantity | sha.toml bench transfer: pedestal as top-plate charge, with both bottom plates of each side (second review, case 3) | tests/cases.test (ideal model: the charge formula against the output form); later the transfer bench's one-point check | rule written; transfer bench not built |
| R3 | switched-capacitor CMFB has no DC operating point | op-amp benches (signoff/opamp.toml, not written): control net a port of the ota, held from a clocked transient | output-CM row in every bench | not built (op-amp step); pending rows nutcap:cell:ota, nutcap:bench:output_cm |
| R4 | slewing and the real hold time break the settling budget | analysis/sizing.tcl (step 1: hand analysis) | slew and time-to-0.1 % rows at ss 125 C (not written); of the hand analysis's figures only the switch figures (kT/C, Ron, f3dB, Eq. 5, feedthrough) are held against ngspice so far (tests/sizing.test) | not built (step 1); pending nutcap:analysis:sizing, nutcap:bench:slew |
| R5 | switch-driver power was guessed | analysis/sizing.tcl power from the sized switches; tgate sizes in signoff/primitives.toml | power row on the schematic before layout | tgate_s2 drawn and extracted; the power budget is step 1 |
| R6 | gain-error shares do not add up; folded cascode lacks gain | analysis/sizing.tcl; bench swing | DC gain at the swing edges at ss 125 C | not built (step 1, op-amp step) |
| R7 | noise budget has no margin at 125 C | analysis/sizing.tcl (op-amp noise in both phases before Cs is fixed) | noise row; ota noise bench | not built (step 1) |
| R8 | the trnoise second simulation confirmed itself | tests (trrandom sources at 4kT/Ron on the extracted sampling network) | 600 held samples against kT/Cs within 15 % | not built; pending nutcap:bench:trnoise |
| R9 | two inputs of the noise figure read wrong at corners | every capacitance simulated from the extracted cells at its corner | mimcap cells are extracted by signoff's pex now; caparray bench (next issue) | mimcap extracted; caparray not built |
| R10 | planted faults never reach what signoff simulates | each [[fault]] with a build line; a test on a clean copy that the build changes the extracted netlist | signoff faults check | no fault written yet; pending nutcap:fault:* |
| R11 | the structure check can be fooled | checks/structure.tcl, checks/intent/ | its tests; fault guard_ring_deleted | not built (caparray issue); pending nutcap:check:structure |
| R12 | the tgate's injection test against Eq. 5 means nothing with dummies | signoff/primitives.toml tgate rows: tgate_s2 with its dummies against an absolute residual bound set in analysis/sizing.tcl | spec rows of bench tgate at the 9 corner-temperatures | bound and bench in place; the row is unmet and out of reach with half-size dummies (doc/tgate_qinj.md, three attempts); Eq. 5 on one device without dummies is held against ngspice within 30 % and of the same sign (tests/sizing.test, sizing-eq5-ngspice); the ngspice case with the dummies removed comes with step 1 |
| R13 | compute budget not measured | doc/budget.md | measured core-time of every check and bench run | measured for what this step runs |

## Review of the first cells

| F | finding | where | shown by | state |
|---|---|---|---|---|
| F1 | a gate length on an odd multiple of the grid opens a gate strap; an off-grid argument is rounded silently | lib/nutcap/rules.tcl (`steps`, `mid`, `span`; `paint` refuses an edge off the grid), every primitive refuses an off-grid argument | tests/lib.test: tgate-l515-magic (the 0.515 um tgate, Magic full DRC on the .mag: 0 errors; its GDS extracted: all 12 gates on phi or phib), tgate-l515-ongrid, grid-steps, grid-off, grid-mid-odd, grid-span-full, grid-span-inverse, paint-offgrid, mosrow-offgrid, tgate-offgrid, tgate-offgrid-place, mimcap-offgrid, ring-offgrid; cell tgate_l515 in signoff/primitives.toml (signoff's DRC, LVS, PEX); mutants lib_grid_rounded (the mistake itself: tgate-l515-magic reads drc=6 and phi split in two), lib_grid_refusal_dropped, lib_span_rounds_width | fixed; the layouts of the four earlier cells came out the same (.mag equal but for timestamps) |
| F2 | the tests let 21 of 25 planted mistakes through | tests/sizing.test, tests/lib.test; tests/mutants/ and `make mutants` (in `make test`) | every printed figure of analysis/sizing.tcl against a hand value or ngspice (sizing-ktc-noise, sizing-ron-ngspice, sizing-vt-ngspice, sizing-f3db-ngspice, sizing-eq5-ngspice, sizing-feedthrough-ngspice, sizing-track-hand, sizing-nodummy-hand, sizing-separation-hand, sizing-limits-hand, sizing-mimcap-hand, sizing-formulas, sizing-kp-card); sizing.tcl exits 1 on a figure outside its printed limit (sizing-exits-on-limit); each check and pick as a proc with cases just inside and outside and both orders (sizing-check-max, sizing-check-range, sizing-check-separation, sizing-in-bin, sizing-picks); library limits at each edge (mosrow-width-edge, mosrow-length-edge, mosrow-dummies-edge, tgate-nf-edge, mimcap-width-edge, mimcap-length-edge, ring-size-edge, paint-empty-y, paint-negative-y, bbox-orders) | 21 mutants (14 of the analysis, 7 of the library), 21 caught, 0 survived (`make mutants`) |
| F3 | a 30 % Ron tolerance passes a swapped body terminal | tests/sizing.test | sizing-ron-ngspice: 10 % at each level (tgate_s2 within 6.5 %, tgate_min within 7.7 %); mutants sizing_body_n_vdd and sizing_body_p_none | caught |
| F4 | the pedestal fixture cannot see the terms it exists for | tests/cases/pedestal.spice (swapped edges, equal and unequal capacitors), tests/cases/pedestal_normal.spice (normal edge order, both plates floating; injection onto the bottom and onto the top plates), acquisition_unequal.spice, longhold_unequal.spice | tests/cases.test cases-3.4 to 3.13 (the output form divided by the measured G against minus the charge figure; divided by 2 it reads -123.5 mV in cases-3.6; without the Cp term -1.75 mV for a true 0 in cases-3.10), cases-1.4 to 1.6, cases-2.4 to 2.6 | fixtures in place; the transfer bench itself is not built (SHA step) |
| F5 | the primitives are only 0.87 to 0.94 of the generators' area | none forced (compactness is a goal); the gain is expected from the array, the pair and the mirrors | area beside Magic's generators (doc/area.md, with the pair and mirrors) | not built (step 2) |

