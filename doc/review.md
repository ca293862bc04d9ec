# Review table

One row for each finding of the plan's design review (R1 to R13), naming what
shows it in the project, or what will and in which step, and its state now.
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
