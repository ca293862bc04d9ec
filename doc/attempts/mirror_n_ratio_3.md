# mirror_n_ratio_265, attempt 3 (drawn): cascode at L 0.8 um, gm/Id kept

Design: bottom row as attempt 1 (7.265 um x 0.5 um, the n source of
doc/sizing.md, unchanged); cascode row fingers 13.70 um x 0.8 um: the width
that keeps the unit's gm/Id of 6 S/A at 50 uA a finger, W = 7.265 um x
id_w(L 0.5) / id_w(L 0.8) = 7.265 x 8.861 / 4.699 = 13.70 um (the device
table, ss 125 C, |Vds| 1 V), so the cascode's Vgs stays near the bench
diode's and the bottom devices keep more of their Vds than in attempt 2.
lib/nutcap/mirror.tcl takes the cascode row's size as wc, lc (default w, l);
with lc not l the rows' gate pitches differ, so the two rows meet only on
the xr bus and a met3 jumper joins their xo buses (its header).

| run | err 0.65 V | rout 0.65 V | err 2.65 V | rout 2.65 V | met |
|---|---|---|---|---|---|
| schematic, 9 corner-temperatures, `tclsh analysis/mirror_n_attempts.tcl a3` | -0.9186 to -0.5956 %, worst ss 125 C | 135.92 kohm min, ff 125 C (limit 54.3) | +0.7357 to +1.8399 %, worst ff 125 C | 1077.40 kohm min, ff 125 C (limit 118.6) | yes, every row; 2.53 % margin on the 2.65 V row |
| `signoff run signoff/primitives.toml` (extracted; `tclsh analysis/mirror_n_attempts.tcl x0` prints the same) | -0.9134 to -0.5950 %, worst ss 125 C | 136.61 kohm min, ff 125 C | +0.7368 to +1.8350 %, worst ff 125 C | 1081.01 kohm min, ff 125 C | yes, every row; 2.53 % margin on the 2.65 V row |

At ff 125 C: xo follows out by 20.8 mV over 2 V (attempt 1: 67 mV); the
bottom devices sit at 0.255 to 0.276 V (xr 0.262 V), their (1/Id) dId/dVds
about 1.3 /V; 1.3 /V x 14.7 mV = +1.9 %, the figure read.

DRC (KLayout and Magic) and LVS pass in the same signoff run; the row's
pending entry (signoff/pending) now has nothing failing under it.

Costs: the cascode's gate area a finger 3.02 x (13.70 x 0.8 against
7.265 x 0.5 um2); the cell's bounding box 13.730 um x 26.895 um = 369.3 um2
against 10.430 um x 19.540 um = 203.8 um2 (signoff's area figure 386.5 um2). Where this cascode row stands at the
op-amp's folding node its gate capacitance there rises from about 31 fF to
86 fF (cgg_w 1.428 and 2.100 fF/um, the device table, ss 125 C, |Vds| 1 V,
times 21.8 and 41.1 um): doc/sizing.md's folding-node pole (sha.tcl, which
takes one l_out for sources and cascodes) does not yet see it.

Why not L 1.0 um (c10g, attempt 2's table: +0.65 % worst): 1.7 x this
gate area again for 1.2 % more margin on a row already met by 2.5 %.
