# mirror_n_ratio_265, attempt 1: the cell as first drawn

Row mirror_n_ratio_265 (signoff/primitives.toml): Iout/(3 Iref) - 1 of
mirror_n with out at 2.65 V, within +-4.37 % at the 9 corner-temperatures
(limit from analysis/parts.tcl, line limit_mirror_ratio_pct); bench mirror
(benches/mirror.spice: 50 uA reference, vc from a diode-connected 7.265 um x
0.5 um device whose source sits at 0.325 V).

Design: wide-swing cascode mirror, 1 : 3, both rows unit fingers 7.265 um x
0.5 um (bottom: the n source of doc/sizing.md, 21.8 um; cascode row the same).

| run | err 0.65 V | rout 0.65 V | err 2.65 V | rout 2.65 V | met |
|---|---|---|---|---|---|
| `signoff run signoff/primitives.toml` (extracted, the run before attempt 3 was drawn) | -1.7976 to -1.2914 % | 80.72 kohm min, ff 125 C | +2.4102 to +4.5165 %, worst ff 125 C | 371.58 kohm min, ff 125 C | no: 2.65 V row by 0.147 % |
| schematic, 9 corner-temperatures, `tclsh analysis/mirror_n_attempts.tcl a1` | -1.8089 to -1.2924 % | 80.34 kohm min, ff 125 C | +2.4055 to +4.5209 %, worst ff 125 C | 371.28 kohm min, ff 125 C | no: 2.65 V row by 0.151 % |

`tclsh analysis/mirror_n_attempts.tcl x0` re-runs the same decks on the
mirror_n that signoff last extracted (build/signoff/primitives/netlists/);
on the extraction of this layout it printed signoff's figures to the
printed digit (4.5165 % at ff 125 C).

Why (schematic, ff 125 C, measured with ngspice 45 on tests/kit.lib; the
script prints the drains): the two bottom devices share Vgs, so the ratio
error is the bottom devices' Vds difference times their gds/Id.
- The reference's bottom drain xr sits at 0.309 V, the output's xo at
  0.294 V with out at 0.65 V and at 0.361 V with out at 2.65 V: the output
  cascode lets xo follow out by 67 mV over 2 V, a voltage gain of about 30:
  its (gm + gmb) ro, gm/gds being 24 at gm/Id 6 S/A, L 0.5 um, |Vds| 1 V
  (the device table, ss 125 C).
- The bottom devices sit at the edge of saturation (gm/Id 6 S/A, Vds
  0.31 V): (1/Id) dId/dVds = (4.52 + 1.46) % / 67 mV = 0.89 /V, an Early
  voltage of only 1.1 V. With 52 mV between xo and xr at 2.65 V that is
  +4.6 %, the figure read.
- The reference's own cascode has Vds = iref - xr = 0.894 - 0.309 = 0.585 V:
  the two branches match only near out = 0.9 V, 0.25 V above the low edge
  and 1.75 V below the high one, so 2.65 V is the tight edge and
  its error is the larger (rout 371 kohm: 2 V / 371 kohm = 5.4 uA, 3.6 % of
  150 uA, the growth from 0.9 V to 2.65 V).
- ff 125 C is worst: xo moves 67 mV there against 48 mV at ss -40 C, and
  rout is least there (371 kohm).

What helps: a larger gm ro of the cascode (longer L), or a smaller gds/Id
of the bottom device (longer L, or more Vds). The bench fixes the bottom's
Vds (vc from its own diode); a longer bottom device changes the n source
that doc/sizing.md sized. Attempts 2 and 3 lengthen the cascode only.
