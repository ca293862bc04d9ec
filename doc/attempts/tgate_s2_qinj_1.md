# tgate_s2_qinj, attempt 1: the cell as drawn

Row tgate_s2_qinj (signoff/primitives.toml): charge left on 0.4 pF by
tgate_s2 as phi falls, within +-0.2 fC at 5 levels and the 9
corner-temperatures; limit from analysis/sizing.tcl, proc q_s2_limit.

Design: wn 2.5 um, wp 5 um, 4 fingers, L 0.5 um, half-size dummies (2 fingers
of the same widths) on b; layout with the a and b met3 straps over the rings'
sides, off the gate bars (lib/nutcap/tgate.tcl).

| run | Ron worst | qinj range | worst, where | met |
|---|---|---|---|---|
| `signoff run signoff/primitives.toml` (extracted) | 867.84 ohm, ss 125 C | -0.8952 to +0.6666 fC | -0.8952 fC, ff -40 C, 2.65 V | no, 4.5 x |
| schematic decks, 9 corner-temperatures (method in doc/tgate_qinj.md), `tclsh analysis/qinj_attempts.tcl a1` | 889.1 ohm, ss 125 C, 2.15 V | -0.7352 to +0.8408 fC | +0.8408 fC, ff -40 C, 0.65 V | no, 4.2 x |

Both rows re-run the same to the printed digit;
`tclsh analysis/qinj_attempts.tcl x0` re-runs the extracted row from
signoff's extracted netlist. Before the straps were moved off the gate bars the
extracted worst was -1.062 fC (same command, the commit before).
