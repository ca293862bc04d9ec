# SHA settling, attempt 1: the hand analysis's first cut

Rows settling (settling.error_pct within +-0.1 %) and gain
(transfer.gain_error_pct within +-0.2 %) of the locked table, at ss 125 C; the
gain row takes the settling residual as one of its shares (at most 0.05 %,
Nutcap architecture section 2). No SHA is built yet: these are predictions of
the hand model of analysis/sha.tcl, not simulated figures.

Design (doc/sizing.md, written by `make sizing`, at the commit that adds this
record): recycling folded cascode, PMOS input, K = 3, gain boosting;
Cin = Cfb = 0.55 pF (the least C that keeps the noise row 10 % under its
limit: 177.9 uV at ff 125 C); tail current 200 uA, 400 uA in the op-amp;
switches sized from their Ron limits; the whole SHA at 2.85 mW against the
3 mW row (5 % kept as margin).

| run | figure | limit | met |
|---|---|---|---|
| `tclsh analysis/sizing.tcl`, row sha_row_settling | 0.539 % residual at the end of an 8.00 ns hold (10.75 ns to 0.05 %) | +-0.1 % | no |
| same, row sha_row_gain | 0.659 % (settling 0.539 + 1/(A beta) 0.084 + mismatch 0.035) | +-0.2 % | no |
| same, row sha_t_track_ns | 9.70 ns for the sampling phase to 0.1 mV, against 8.50 ns | (acquisition, a project row) | no |

What holds it (`tclsh doc/attempts/sha_settling_1.tcl`, which solves the
same design with one group of inputs changed):

| case | tail current | residual | to 0.05 % | power (switches) |
|---|---|---|---|---|
| as drawn | 200 uA | 0.539 % | 10.75 ns | 2.85 mW (1.19 mW) |
| switch gates, drivers and wiring at no power | 290 uA | 0.047 % | 7.95 ns | 2.31 mW (0) |
| power row at 5 mW instead of 3 mW (a what-if, not a limit) | 290 uA | 0.047 % | 7.95 ns | 3.69 mW (1.38 mW) |
| hold of 9.2 ns (t12, gap 0.3 ns, no skew, 0.2 ns edge) | 205 uA | 0.162 % | 10.53 ns | 2.83 mW (1.14 mW) |

The switches with their half-size dummies, their drivers and wiring take
1.2 mW at C V^2 f (design review R5): what is left for the op-amp settles a
1 V step per side to 0.05 % in 10.75 ns, not 8 ns. The op-amp alone would
settle in time at 580 uA (1.9 mW; 2.2 mW with its bias and boosters), so
the table closes by this model only if the switch power falls from 1.19 mW
to about 0.54 mW (the 2.85 mW kept under the row less the other 2.31 mW).
A longer hold from a tighter clock generator is not enough on its own.

Next attempts, each to be recorded as attempt 2 and 3: the switches sized
against simulated settling of the hold loop (the S3 limit of 0.2 tau/C is
a hand margin) and the drivers' share measured; the op-amp's own benches
(signoff/opamp.toml) in place of the hand model.
