# Run budget: measured cost of every check and bench run so far

Architecture, section 5 (and design review R13): each bench's cost is
budgeted from its device count and time points, and the measured cost goes
here with the command that measured it. Times are wall and core seconds
(user + system) from `/usr/bin/time -f %e,%U,%S`, measured on an 8-core
machine at commit ddc5a7f (the diffpair and mirror cells and their benches;
mirror_n's longer cascode row came after and is not in these times), each
command alone unless the row says otherwise.

| step | command | wall s | core s | size |
|---|---|---|---|---|
| netlists (12 cells, 5 benches) and the hand analysis's doc/sizing.md | `make views` (from a clean build) | 11.00 | 11.00 | xschem batch, 17 runs; `tclsh analysis/sizing.tcl --md`, its exploration of 108 op-amp choices about 9 s |
| layouts (12 cells) | `make layout` | 4.29 | 4.31 | Magic, 12 runs (caparray about 1.3 s) |
| own tests | `tclsh tests/all.tcl` (248 tests, 2 of them listed misses) | 11.88 | 11.86 | ideal-element decks; decks with the kit's models, each loading only the fet and MIM files through tests/kit.lib (about 0.1 s a load instead of about 3.5 s with the kit's whole section); 6 Magic runs; the structure check on edited copies of the layouts' text; sizing.tcl about 12 times |
| the structure check, 12 cells | `make check-structure` | 0.52 | 0.52 | plain Tcl on the .mag text |
| planted mistakes, 43 | `make mutants` (JOBS=2) | 54.80 | 109.76 | each in its own copy, the suite stopping at its first failing file, the files that name the patched file first (about 2.6 core s each) |
| all of primitives.toml | `signoff run signoff/primitives.toml` | 39.91 | 293.84 | DRC, LVS, PEX of 12 cells; benches tgate, mimcap, caparray, diffpair and mirror at 9 corner-temperatures; caparray's ratio and the pairs' offset over 40 mismatch samples each |
| all of sha.toml | `signoff run signoff/sha.toml` | 0.59 | 1.35 | the lock, the rebuilt check of doc/sizing.md and the row listing; no bench written yet |
| the whole CI step from a clean build | `make test` (after `rm -rf build`) | 124.58 | 444.50 | everything above |
| the area comparison (not in CI) | `make area` | 2.72 | 2.72 | Magic's generators, 182 device cells (both drawings of every instance) |

`make mutants` stays inside the 3 core-minutes set for it in `make test`
(1.8 core-minutes); a mutant that survives runs the whole suite (about 12
core s), so a survivor costs more than a catch.

The primitive benches take about 4.7 core-minutes of the plan's 10 (section
5). The diffpair bench's offset was first read from one DC sweep of 1201
points, about 20 s a run on the extracted cells (about 17 core-minutes for
its 49 runs); a coarse sweep that brackets the balance point and a fine one
that reads it give the same figures in about 3 s a run.

The device table (`make devices`, not in CI: tests/devices.test holds two of
its points against ngspice) took 26.65 s wall, 43.39 core s: 9 ngspice runs
of the kit's whole sections, two at once.

On demand only, not in CI (the out-of-reach study of tgate_s2_qinj,
`tclsh analysis/qinj_attempts.tcl MODE`, two ngspice runs at once, measured
by its own runs): a1 19.7 s wall, 36.0 core s; a2 18.6, 33.8; a3m 20.6, 37.6;
a3w 20.2, 36.9; x1 25.5, 46.7 (each 9 runs); width 29.2, 45.6 (11 runs); grid
208.9, 382.1 (90 runs, 6.4 core-minutes).

Against the plan's targets (section 5): DRC, LVS and PEX of these 5 cells
and the two primitive benches take about 24 core s of their 15 + 10
core-minute targets.

Calibration: the tgate bench's transient is about 5.8 us of analysis per
device per time point (0.38 s for about 32 devices and 2 050 points, measured
at commit b8db563), close to the design review's 4.8 us; loading the kit's
models is what dominates a standalone run (about 4 s with
`.lib sky130.lib.spice`), while signoff's own runs load them in well under a
second.

## The op-amp's benches (signoff/opamp.toml, schematic netlists)

Measured with `signoff run signoff/opamp.toml` on the 8-core machine at
commit 4a2a616, which adds the op-amp's schematic and benches (the schematic netlists
of ota and cmfb; no layout yet): 77 s wall, 554 core s (user + system from
`time`), 8 benches at 9 corner-temperatures and the offset over 40 samples,
113 ngspice runs. Each bench's own cost, one run at tt 27 C on the same
netlists (ngspice alone, `time ngspice -b`, while designing), times its runs:

| bench | one run, core s | runs | core s | what a run is |
|---|---|---|---|---|
| ac | 4.5 | 9 | 41 | 10 clocked periods (20 ps steps), .op, two .ac of 281 points |
| swing | 4.0 | 9 | 36 | 10 clocked periods, two .op and .ac at 1 kHz |
| slew | 9.0 | 9 | 81 | 23 clocked periods, two of them stretched to 5 periods of hold |
| cmfb | 4.5 | 9 | 41 | 10 clocked periods, two .ac of 281 points |
| output_cm | 12.5 | 9 | 112 | 22 clocked periods, full-scale input (12 until commit 4740771) |
| ota_noise | 10.2 | 9 | 92 | 10 clocked periods, then two .noise of 201 points on two more otas |
| power | 11.3 | 9 | 102 | as output_cm |
| offset | 9.9 | 40 | 396 | 16 clocked periods, one .op, under mismatch (10 until commit 39b7895) |
| total | | 113 | 901 | 15.0 core-minutes (the rows' own figures; signoff's whole run measured 1122 core s, below) |

Each run is about 60 transistors of the ota and 32 of the cmfb (the ota_noise
bench 180 and 32). The extracted op-amp (the next step) adds every end
dummy and separator of its rows (about 40 more devices) and the wiring's
capacitances (C only); at the plan's calibration, about 4.8 us a device a
time point, the transient benches scale with the device count: projected
about 1.5 x, 14 core-minutes for the same 113 runs. With the primitives'
4.7 core-minutes this passes the plan's 10 core-minutes for the primitive
and op-amp benches (section 5): the offset bench's 40 runs are a third of
it and are the first to shorten (its 10 clocked periods could start from a
shorter run once the settled state is known to be reached in fewer).
`make test` grows by the 77 s wall of this configuration (on 2 cores about
4.6 minutes)

At commit 4740771 (the benches' operating-point check, output_cm and power
at 22 periods; output_cm and power timed again at tt 27 C with `time
ngspice -b` on the test kit, their rows above) the same `signoff run
signoff/opamp.toml` took 101 s wall and 777 core s (12.9 core-minutes) on
the 8-core machine with nothing else running; the projection for the
extracted op-amp scales to about 19 core-minutes, and with the primitives'
4.7 the plan's 10 core-minutes for these benches (section 5) is passed by
about 2.4 x. `tclsh analysis/opamp_attempts.tcl all` (9 attempts, 18 runs
each at the corners doc/attempts/opamp.md names) took about 15 minutes
wall on 4 cores; it is a study, not part of `make test`.

At commit 39b7895 (the replica cmref, Cs 50 fF, the noise bench's own bias
sources, the offset bench at 16 periods; the offset bench timed again at
tt 27 C, its row above) the same run took 142 s wall and 1122 core s
(18.7 core-minutes) with nothing else running. The offset bench's 40 runs
are now 35 % of it. With the primitives' 4.7 core-minutes the op-amp's and
primitives' benches take 23 core-minutes on the schematic, 2.3 x the plan's
10; the extracted op-amp's projection (1.5 x) is about 33. The offset
bench's start is the first to shorten: each sample could start from the
nominal's settled state instead of the servo's guess.
`.ci/run` on a clean clone of commit 5b411b1 (all of `make test`: the own
tests, 53 planted mistakes, the three sign-off configurations) took 14.1
minutes wall and 44 core-minutes on the 8-core machine. The op-amp's own
tests (tests/opamp_bench.test) then took about 17 core s in 7 ngspice runs.

## Against 60 minutes on 2 cores (design review R18)

CI must end within 60 minutes on 2 cores: 120 core-minutes at the most, and
the plan (section 5) budgets about 100 in all, so that the SHA's benches,
its faults' remakes and the stretched settling period fit. Each step of
`make test`, measured one after the other in a clean clone of commit
28a5b6d on the 8-core machine while two other ngspice jobs shared it
(`/usr/bin/time -f %e,%U,%S` around each make target and each `signoff
run`; core s = user + system):

| step | command | wall s | core s | plan's target, core-minutes |
|---|---|---|---|---|
| netlists and doc/sizing.md | `make views` | 13.2 | 13.2 | |
| layouts, 13 cells | `make layout` | 5.5 | 5.5 | 6 (DRC, LVS, PEX and layouts) |
| own tests, 303 | `make tests` | 100.2 | 100.2 | 6 (own tests and planted mistakes) |
| structure check | `make check-structure` | 0.8 | 0.8 | |
| planted mistakes, 58 | `make mutants` (JOBS=2), each timed from its own logs | about 1 130 | about 2 250 | (in the 6 above) |
| primitives.toml | `signoff run` (commit 39b7895, doc above) | 40 | 294 | 25 (primitive and op-amp benches) |
| opamp.toml, schematic | `signoff run` (commit 39b7895, above) | 142 | 1 122 | (in the 25 above) |

The planted mistakes are now the largest step: about 37 core-minutes,
against 1.8 core-minutes for 43 of them at commit ddc5a7f. The suite grew
from 12 to 100 core s, most of it tests/opamp_bench.test's ngspice runs
(about 95 core s), and tests/mutants/run.sh runs first every test file
that names the patched file: the fifteen mistakes in analysis/sizing.tcl
each run tests/opamp_bench.test (which runs sizing.tcl) before
tests/sizing.test catches them, 105 to 126 s each, where a mistake caught
in its own file takes about 5 s. Ordering the files that name the patch by
their cost would bring the step back near 5 core-minutes without changing
whether any mistake is caught; it is listed in signoff/pending
(nutcap:budget:mutants).

Sum now: about 37 + 1.7 + 0.3 + 5 + 19 = 63 core-minutes, about 32
minutes on 2 cores, inside the 60. Projection (plan section 5's table,
calibrated at about 4.8 us a device a time point): the extracted op-amp's
benches about 1.5 x the schematic's, 28 core-minutes; the SHA's benches
(settling 8, transfer 20, noise 3, power, droop and clocks 6, fft 14, the
faults 8, trnoise and CACE 4) about 63 core-minutes; with the primitives'
5 and the own tests' 2 that is about 98 core-minutes, plus the planted
mistakes: at 37 the total passes 120, so the mutants' order is to be fixed
before the SHA's benches land; at 5 it is about 103 core-minutes, about
52 minutes on 2 cores.

`make mutants` held 58 planted mistakes at commit 28a5b6d and holds 75 at commit ec1d371. `.ci/run` on a clean clone of ec1d371 (empty HOME; 351 tests, 75 planted mistakes, the three configurations) took 31.9 minutes wall and 75 core-minutes on the 8-core machine, two other clean-clone runs sharing it for most of that time: inside the 120 core-minutes, above the 63 summed here, most of the difference the planted mistakes added since.
