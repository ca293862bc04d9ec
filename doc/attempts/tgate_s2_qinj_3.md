# tgate_s2_qinj, attempt 3: dummies sized to the measured charge split

A study of whether any dummy size reaches the limit (the plan asks for
half-size dummies; another ratio is a plan change). Attempt 1's switch; the n
and p dummy widths as ratios r_n, r_p of the switch width.

| run | r_n, r_p | Ron worst | qinj range | worst, where | met |
|---|---|---|---|---|---|
| schematic decks, 9 corner-temperatures, ratio grid (method and grid in doc/tgate_qinj.md), `tclsh analysis/qinj_attempts.tcl a3m` (ratio table: `... grid`) | 0.47125, 0.47875 (the minimum of the worst case) | 889.2 ohm | -0.2692 to +0.2728 fC | +0.2728 fC, ff -40 C, 0.65 V | no, 1.36 x |
| same ratios drawn as 2.355 um / 4.79 um fingers, `tclsh analysis/qinj_attempts.tcl a3w` | 0.471, 0.479 | 889.2 ohm | -0.2868 to +0.2577 fC | -0.2868 fC, ss 125 C, 1.15 V | no |
| extracted attempt-1 netlist, dummy m edited, `tclsh analysis/qinj_attempts.tcl x1` | 0.4735, 0.4755 | 867.8 ohm | -0.2784 to +0.2800 fC | +0.2800 fC, ss 125 C, 2.15 V | no |

Every figure is linear in r_n and r_p (a 42-pair grid, within 0.0004 fC;
not in the script), so the worst case is convex in the two ratios and
0.273 fC is the least any dummy ratio gives this switch: two ratios cannot
null five levels at nine corner-temperatures.
