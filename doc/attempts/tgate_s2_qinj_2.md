# tgate_s2_qinj, attempt 2: the switch scaled down to the Ron margin

Channel charge goes as 1/Ron at a level (Q_ch = L^2/(mu Ron)), so the
smallest switch that still meets the Ron row (1085 ohm at every
corner-temperature) leaves the least residual with half-size dummies.

Design: wn 2.06 um, wp 4.12 um (wp = 2 wn), 4 fingers, half-size dummies of
the same widths. Width search at ss 125 C on the schematic: wn 2.05 um gives
1089.7 ohm (fails the Ron row), 2.06 um 1084.2 ohm, 2.10 um 1063.0 ohm
(`tclsh analysis/qinj_attempts.tcl width`).

| run | Ron worst | qinj range | worst, where | met |
|---|---|---|---|---|
| schematic decks, 9 corner-temperatures (method in doc/tgate_qinj.md), `tclsh analysis/qinj_attempts.tcl a2` | 1084.2 ohm, ss 125 C, 2.15 V | -0.5160 to +0.5950 fC | +0.5950 fC, ff -40 C, 0.65 V | no, 3.0 x |

Not drawn: it would leave 0.8 ohm of margin on the Ron row (schematic), so
the drawn cell stays at attempt 1's size.
