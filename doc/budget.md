# Run budget: measured cost of every check and bench run so far

Architecture, section 5 (and design review R13): each bench's cost is
budgeted from its device count and time points, and the measured cost goes
here with the command that measured it. Times are wall and core seconds
(user + system) from `/usr/bin/time -f %e,%U,%S`, on the 8-core machine of
the session that wrote this file, at the commit that added it, with other
simulations running beside them (so the core time is the figure to use).

| step | command | wall s | core s | size |
|---|---|---|---|---|
| netlists (4 cells, 2 benches) | `make views` | 0.35 | 0.34 | xschem batch, 6 runs |
| layouts (4 cells) | `make layout` | 1.72 | 1.72 | Magic, 4 runs |
| own tests | `tclsh tests/all.tcl` (49 tests) | 6.88 | 6.88 | 3 ideal-element decks, 1 Magic run, sizing.tcl 8 times, 1 ngspice Ron run with the kit's models (about 4 s of model loading) |
| DRC, 4 cells | `signoff run signoff/primitives.toml --only drc` | 5.64 | 7.23 | KLayout deck and Magic full rules |
| LVS, 4 cells | `signoff run signoff/primitives.toml --only lvs` | 1.35 | 3.65 | Magic extraction, netgen |
| PEX, 4 cells | `signoff run signoff/primitives.toml --only pex` | 1.33 | 3.46 | Magic, parasitics "c" |
| bench tgate, 9 corner-temperatures | `signoff sim signoff/primitives.toml tgate` | 5.14 | 19.06 | 8 tgate instances (32 devices on the schematic), 5 DC points and about 2 050 transient points a run (10 ps step to 20 ns), about 2.1 core s a run |
| bench mimcap, 9 corner-temperatures | `signoff sim signoff/primitives.toml mimcap` | 2.03 | 4.52 | 4 MIM instances, 1 operating point and 1 AC point a run, about 0.5 core s a run |
| all of primitives.toml | `signoff run signoff/primitives.toml` | 6.47 | 27.63 | the above together |
| all of sha.toml | `signoff run signoff/sha.toml` | 1.05 | 1.81 | no bench written yet: only the lock check and the row listing run |
| the whole CI step from a clean build | `make test` (after `rm -rf build`) | 16.93 | 41.82 | everything above |

Against the plan's targets (section 5): DRC, LVS and PEX of these 4 cells
take about 14 core s of the 15 core-minute target for about 14 cells;
the primitive benches take about 24 core s of their 10 core-minute target.
A `.ci/run` on a clean clone took 10.2 s wall (28.9 + 2.9 core s).

Calibration: the tgate bench's transient is about 5.8 us of analysis per
device per time point (0.38 s for about 32 devices and 2 050 points), close
to the design review's 4.8 us; loading the kit's models is what dominates a
standalone run (about 4 s with `.lib sky130.lib.spice`), while signoff's own
runs load them in well under a second.
