# Run budget: measured cost of every check and bench run so far

Architecture, section 5 (and design review R13): each bench's cost is
budgeted from its device count and time points, and the measured cost goes
here with the command that measured it. Times are wall and core seconds
(user + system) from `/usr/bin/time -f %e,%U,%S`, measured on an 8-core
machine at commit c1726fb plus the working changes that added this table
(the SHA sizing's tests and fixes, the listed misses), each command alone
unless the row says otherwise.

| step | command | wall s | core s | size |
|---|---|---|---|---|
| netlists (5 cells, 2 benches) and the hand analysis's doc/sizing.md | `make views` (from a clean build) | 11.16 | 11.16 | xschem batch, 7 runs; `tclsh analysis/sizing.tcl --md`, its exploration of 108 op-amp choices about 9 s |
| layouts (5 cells) | `make layout` | 1.42 | 1.42 | Magic, 5 runs |
| own tests | `tclsh tests/all.tcl` (158 tests, 2 of them listed misses) | 5.94 | 5.92 | 12 ideal-element decks; 5 decks with the kit's models, each loading only the fet and MIM files through tests/kit.lib (about 0.1 s a load instead of about 3.5 s with the kit's whole section); 3 Magic runs; sizing.tcl about 12 times |
| planted mistakes, 29 | `make mutants` (JOBS=2) | 87.00 | 169.78 | the suite once a mutant in its own copy, about 5.9 core s each |
| all of primitives.toml | `signoff run signoff/primitives.toml` | 4.23 | 24.10 | DRC, LVS, PEX of 5 cells, benches tgate and mimcap at 9 corner-temperatures |
| all of sha.toml | `signoff run signoff/sha.toml` | 0.61 | 1.37 | the lock, the rebuilt check of doc/sizing.md and the row listing; no bench written yet |
| the whole CI step from a clean build | `make test` (after `rm -rf build`) | 114.52 | 224.05 | everything above |

`make mutants` stays inside the 3 core-minutes set for it in `make test`
(2.83 core-minutes); each new mutant adds about 6 core s, and each second
added to the suite adds 29 core s: past 3 core-minutes `make test` must stop
running it and CI must say that it was not run.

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
