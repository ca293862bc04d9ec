# tgate_s2 charge injection: three attempts at the row tgate_s2_qinj

## The row

| Row | Figure | Limit | Set by |
|---|---|---|---|
| tgate_s2_qinj | tgate.qinj_s2_fc: charge left on the 0.4 pF held capacitor as phi falls (100 ps edges, ideal source at a), at 5 levels 0.65 V to 2.65 V, tt/ss/ff at -40, 27 and 125 C | -0.2 fC to +0.2 fC | hand analysis, proc q_s2_limit, line `limit_qinj_s2_abs = 0.20 fC`: 0.5 x the 1 mV pedestal x 0.4 pF, the case where S2 opens while S1 still holds the top plate |

The limit stays as set. The plan asks for half-size dummies on every switch
(Nutcap architecture, section 2 "Circuit", and section 3, the tgate primitive:
"each with a half-size dummy"); a dummy of any other size is a plan change.

## How the runs were made

- Attempt 1, extracted: `signoff run signoff/primitives.toml` (the layout with
  the a/b met3 straps off the gate bars); figures from its spec table.
- Everything else: schematic-level ngspice 45 decks, one per variant and
  corner-temperature, 9 for each variant: tt, ss, ff at -40, 27, 125 C,
  written and run by `tclsh analysis/qinj_attempts.tcl VARIANT ...` into
  build/attempts/VARIANT/CORNER_TEMP/, at most 2 runs at once. Each deck is

  ```
  * title
  .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <tt|ss|ff>
  .temp <-40|27|125>
  .param vdd=3.3
  <benches/tgate.spice from "Vvdd" to ".endc", unchanged>
  <.subckt tgate_s2: netlist/tgate_s2.spice with the W and m of the table below>
  <.subckt tgate_min as expanded in benches/tgate.spice>
  .end
  ```

  run as `ngspice -b run.sp` in a folder whose .spiceinit holds the lines
  signoff writes (`set num_threads=1`, `set ng_nomodcheck`, `set norefvalue`,
  `set numdgt=10`, `set ngbehavior=hsa`). The .lib sections load the same FET
  parameter files as signoff's corner headers; signoff's res/cap high/low
  reach no device of this bench (its capacitors are ideal). The setup gives
  attempt 1's schematic figures (-0.7352 fC to +0.8408 fC, Ron 889.1 ohm;
  variant a1) and, with the extracted tgate_s2 from signoff's run in place of
  the schematic cell, signoff's extracted figures (-0.8952 fC to +0.6666 fC,
  Ron 867.8 ohm; variant x0, all 45 Ron and 45 qinj figures of signoff's
  table), each to the printed digit.
- The script re-runs the variants below (a1, a2, a3m, a3w, x0, x1), attempt
  2's width search (`width`, 11 runs) and attempt 3's ratio table (`grid`,
  10 pairs, 90 runs, 6.4 core-minutes measured); a variant is 9 runs, about
  0.6 core-minutes. The 42-pair grid is not in the script: 378 runs, about
  27 core-minutes. Nor are the runs of "Beyond the three" and "Analysis":
  their decks were not kept.
- The figure is 0.4 pF x dV with each voltage as `meas` gives it, to 7
  significant digits: a step of 0.00004 fC at 0.65 V and of 0.0004 fC at
  1.15 V to 2.65 V (read from the runs' logs); the bench
  gives the solver's error as under 0.002 fC (reltol 1e-5).
- Nothing here was run with mismatch samples.

Device lines (xschem's form, L = 0.5 um, nf=1 per instance, ad/as/pd/ps/nrd/nrs
as xschem writes them from W). XM1 n switch, XM2 p switch, XM3 n dummy, XM4 p
dummy. A non-integer m scales a dummy of the switch's finger width to an exact
ratio r = (dummy width)/(switch width): a model study, not a drawable cell.

| Variant | XM1 W, m | XM2 W, m | XM3 W, m | XM4 W, m | r_n, r_p |
|---|---|---|---|---|---|
| a1 (as drawn) | 2.5 um, 4 | 5.0 um, 4 | 2.5 um, 2 | 5.0 um, 2 | 0.5, 0.5 |
| a2 (wn 2.06) | 2.06 um, 4 | 4.12 um, 4 | 2.06 um, 2 | 4.12 um, 2 | 0.5, 0.5 |
| a3m (best) | 2.5 um, 4 | 5.0 um, 4 | 2.5 um, 1.885 | 5.0 um, 1.915 | 0.47125, 0.47875 |
| a3w (drawable) | 2.5 um, 4 | 5.0 um, 4 | 2.355 um, 2 | 4.79 um, 2 | 0.471, 0.479 |
| x1 (extracted a1, dummies scaled) | extracted | extracted | m = 0.947 on each of 2 | m = 0.951 on each of 2 | 0.4735, 0.4755 |

## The attempts

| # | What was changed | Run | Ron worst (limit 1085 ohm) | qinj range | Worst, where | Met |
|---|---|---|---|---|---|---|
| 1 | nothing: wn 2.5 um, wp 5 um, 4 fingers, half-size dummies | schematic, variant a1, 9 corner-temperatures; re-run by `tclsh analysis/qinj_attempts.tcl a1` | 889.1 ohm, ss 125 C, 2.15 V | -0.7352 to +0.8408 fC | +0.8408 fC, ff -40 C, 0.65 V | no (4.2 x) |
| 1 | same, extracted layout | `signoff run signoff/primitives.toml`; its netlist re-run by `tclsh analysis/qinj_attempts.tcl x0` | 867.84 ohm, ss 125 C | -0.8952 to +0.6666 fC | -0.8952 fC, ff -40 C, 2.65 V | no (4.5 x) |
| 2 | switch scaled to the Ron margin: wn 2.06 um, wp 4.12 um, 4 fingers, half-size dummies of the same widths | schematic, variant a2, 9 corner-temperatures; re-run by `tclsh analysis/qinj_attempts.tcl a2` | 1084.2 ohm, ss 125 C, 2.15 V | -0.5160 to +0.5950 fC | +0.5950 fC, ff -40 C, 0.65 V | no (3.0 x) |
| 3 | attempt 1's switch, dummies at the n and p ratios that minimise the worst case (a plan change) | schematic, variant a3m, 9 corner-temperatures; re-run by `tclsh analysis/qinj_attempts.tcl a3m` | 889.2 ohm, ss 125 C, 2.15 V | -0.2692 to +0.2728 fC | +0.2728 fC, ff -40 C, 0.65 V | no (1.36 x) |
| 3 | same ratios drawn as finger widths 2.355 um / 4.79 um, m = 2 | schematic, variant a3w; re-run by `tclsh analysis/qinj_attempts.tcl a3w` | 889.2 ohm | -0.2868 to +0.2577 fC | -0.2868 fC, ss 125 C, 1.15 V | no |
| 3 | extracted attempt-1 cell, its dummies scaled to 0.4735 / 0.4755 | extracted netlist of signoff's run, dummy m edited, variant x1; re-run by `tclsh analysis/qinj_attempts.tcl x1` | 867.8 ohm | -0.2784 to +0.2800 fC | +0.2800 fC, ss 125 C, 2.15 V | no |

Attempt 2, the width search at ss 125 C (schematic, half-size dummies, 4
fingers, wp = 2 wn): wn 2.05 um gives 1089.7 ohm (fails the Ron row), 2.06 um
1084.2 ohm, 2.10 um 1063.0 ohm (qinj -0.5348 to +0.6159 fC at the 9
corner-temperatures); re-run by `tclsh analysis/qinj_attempts.tcl width`.
2.06 um is the smallest on a 0.01 um step; it leaves 0.8 ohm on the
schematic. The track row prints 0 % at all 9 for wn 2.06 um.

Attempt 3, the ratio search (schematic, attempt 1's switch, worst |qinj| over
the 5 levels and 9 corner-temperatures, each a run of 9 decks; re-run by
`tclsh analysis/qinj_attempts.tcl grid`):

| r_n | r_p | worst | where |
|---|---|---|---|
| 0.40 | 0.40 | 3.610 fC | ff 125 C, 2.65 V |
| 0.40 | 0.50 | 3.502 fC | ff 125 C, 0.65 V |
| 0.50 | 0.40 | 5.459 fC | ff 125 C, 2.65 V |
| 0.44 | 0.44 | 1.890 fC | tt 125 C, 2.65 V |
| 0.46 | 0.46 | 1.081 fC | ss 125 C, 2.65 V |
| 0.47 | 0.47 | 0.678 fC | ss 125 C, 2.65 V |
| 0.475 | 0.475 | 0.514 fC | tt 125 C, 2.15 V |
| 0.48 | 0.48 | 0.578 fC | ff -40 C, 0.65 V |
| 0.50 | 0.50 | 0.841 fC | ff -40 C, 0.65 V |
| 0.47125 | 0.47875 | 0.273 fC | ff -40 C, 0.65 V |

The last row named ss 125 C, 1.15 V as a second place of the worst; the
re-run gives -0.2692 fC there (0.2692 fC, 0.0036 fC under the worst), so the
worst is at ff -40 C, 0.65 V alone.

A grid of 42 pairs (r_n 0.465 to 0.48, r_p 0.472 to 0.487) shows every one of
the 45 figures linear in r_n and r_p to within 0.0004 fC; the worst |qinj| is
then convex in (r_n, r_p), and its minimum over a 0.00025 step is
0.2728 fC at (0.47125, 0.47875), which the a3m run gives. The ratio range
0.40 to 0.46 is far off: dq/dr_n at 0.65 V (36 to 40 fC per unit ratio) is
the n switch's whole gate charge, channel and overlap (42.0 fC at tt 27 C,
below), so the ratio moves by the residual over that charge, about 0.02, not
by eps of the channel charge alone. No pair reaches 0.2 fC: the levels pull apart
(at the optimum +0.27 fC at 0.65 V, -0.27 fC at 1.15 V, +0.27 fC at 2.15 V),
and two ratios cannot fit a shape over five levels and nine corner-temperatures.

## Beyond the three: attempt 2's switch with tuned dummies

Not one of the three attempts; it combines both changes (a plan change).

| What | Run | Ron worst | Worst qinj, where |
|---|---|---|---|
| wn 2.06 um switch, dummies at r_n 0.476, r_p 0.4825 (m = 1.904 / 1.93) | schematic, 9 corner-temperatures | 1084.2 ohm | -0.1936 fC, ss 125 C, 1.15 V (range -0.1936 to +0.1926 fC) |
| same, drawn as 1.965 um / 3.985 um dummy fingers, m = 2 (best of 16 width pairs on a 0.005 um step) | schematic | 1084.2 ohm | +0.1999 fC, ff -40 C, 0.65 V |
| estimate of its extracted cell: signoff's extracted attempt-1 cell with every device's w, ad, as, pd, ps x 0.824, wiring capacitors kept, dummies at 0.479 / 0.47875 | extracted netlist, edited | 1058.1 ohm | -0.2028 fC, ss 125 C, 1.15 V (wiring capacitors x 0.824: 0.2033 fC at its own best ratios) |

The schematic meets by 0.006 fC with exact ratios and by 0.0001 fC with drawn
widths; both margins are at or under the solver's 0.002 fC and the print's
0.0004 fC, and the Ron margin is 0.8 ohm. The extracted estimate misses by
0.003 fC. The slope is steep: on attempt 1's switch dq/dr_n = 17 to 40 fC and
dq/dr_p = -24 to -61 fC per unit ratio (about 0.8 x that at wn 2.06 um), so a
ratio error of 0.001 moves a figure by up to 0.06 fC.

## Analysis: residual ~ eps x Q_ch

Runs at tt 27 C, schematic, attempt 1's devices, each device alone (the other
switch and both dummies removed, m = 0), with the charge into the ideal source
(`meas tran ... integ i(vq<k>) from=0.95n to=3n`) and onto 0.4 pF:

| Device, level | Q to a | Q to b | Q total | share to b | with its half-size dummy |
|---|---|---|---|---|---|
| n, 0.65 V (Ron_n 289 ohm) | -22.35 fC | -19.65 fC | -42.00 fC | 0.468 | +0.681 fC |
| p, 2.65 V (Ron_p 500 ohm) | +32.47 fC | +29.46 fC | +61.93 fC | 0.476 | -0.665 fC |

The off device gives the overlap part alone (n at 2.65 V: -19.64 fC total;
p at 0.65 V: +27.61 fC), so the channel charge is Q_ch,n about 22.4 fC and
Q_ch,p about 34.3 fC. The residual with a half-size dummy is then eps Q_ch
with eps about 3.0 % (n) and 1.9 % (p) at 100 ps. Q_ch Ron is 6.5 pC ohm (n)
and 17.2 pC ohm (p); with Q_ch = L^2/(mu Ron) and L = 0.5 um these give
mu_n about 390 cm2/Vs and mu_p about 146 cm2/Vs, against u0 = k'/Cox of
about 470 and 197 cm2/Vs from the hand analysis's k' (139.6 and 57.8 uA/V2);
Ron also holds the series resistance. The no-dummy share (0.5 - 0.468 = 3.2 % of the total) overstates
the residual about 2 x: with the dummy in place b moves less while the
channel still conducts.

Edge time, whole gate with half-size dummies, tt 27 C (phi and phib pwl edges
changed in the copy only; the row stays at 100 ps):

| Edge | 0.65 V | 1.15 V | 1.65 V | 2.15 V | 2.65 V |
|---|---|---|---|---|---|
| 50 ps | +0.312 fC | +0.088 fC | -0.005 fC | -0.044 fC | -0.298 fC |
| 100 ps | +0.607 fC | +0.175 fC | -0.013 fC | -0.095 fC | -0.610 fC |
| 200 ps | +1.134 fC | +0.342 fC | -0.028 fC | -0.196 fC | -1.198 fC |

Each device alone with its dummy: eps_n = 1.6, 3.0, 5.7 % and eps_p = 0.95,
1.9, 3.8 % at 50, 100, 200 ps. The residual grows about in proportion to the
edge time: the slower the edge, the more channel charge drains to the stiff
source while the channel still conducts.

Held capacitor (tt 27 C, 100 ps, the bench's three capacitors of a copy set
to 0.2 pF and 0.8 pF): at 0.65 V +0.973, +0.607, +0.342 fC for 0.2, 0.4,
0.8 pF, about C^-0.75.

Width and corner: q Ron^2 at one level is nearly the same for every process
corner and width at one temperature (0.65 V: 38 to 45 x 10^3 fC ohm^2 at
-40 C, 50 to 58 x 10^3 at 27 C, 69 to 84 x 10^3 at 125 C, over attempts 1, 2
and a wn 1.1 um run), so the half-dummy residual goes about as Ron^-2, W^1.8
here (0.841 fC at 10 um, 0.595 fC at 8.24 um). With half-size dummies it
reaches 0.2 fC only near wn 1.1 um: 0.1850 fC (ff -40 C, 0.65 V) at
2065.3 ohm (ss 125 C, 2.15 V), which fails the Ron row by 1.9 x.

## Conclusion

Out of reach with the plan's half-size dummies, 100 ps edges, the ideal
source and the limit of 0.2 fC: the residual goes as 1/Ron^2, and the width
that meets the Ron row leaves 0.595 fC (attempt 2, schematic); half-size
dummies meet 0.2 fC only at about 2000 ohm. Dummy ratios on attempt 1's switch
(a plan change) reach 0.273 fC at best (schematic) and 0.280 fC (extracted
netlist with scaled dummies). The best figure of the three attempts is
0.273 fC (attempt 3, schematic); the best within the plan is 0.595 fC
(attempt 2, schematic; its layout is not drawn, so there is no extracted
figure). Only both changes together touch the limit, 0.194 fC on the
schematic with exact ratios and about 0.203 fC on an extracted estimate, with
no margin on either row: not a result to sign off.
