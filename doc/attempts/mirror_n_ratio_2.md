# mirror_n_ratio_265, attempt 2: cascode at L 0.8 um, W/L kept

Design: bottom row as attempt 1 (7.265 um x 0.5 um, the n source); cascode
row fingers 11.625 um x 0.8 um (W scaled with L: the same W/L, 1.6 x the
gate length). The cascode's gm/gds at gm/Id 6 S/A rises from 24 to 57 (the
device table, ss 125 C, |Vds| 1 V).

| run | err 0.65 V | rout 0.65 V | err 2.65 V | rout 2.65 V | met |
|---|---|---|---|---|---|
| schematic, 9 corner-temperatures, `tclsh analysis/mirror_n_attempts.tcl a2` | -1.1002 to -0.6708 %, worst ss 125 C | 114.69 kohm min, ff 125 C (limit 54.3) | +0.8128 to +2.1573 %, worst ff 125 C | 926.84 kohm min, ff 125 C (limit 118.6) | yes, every row; 2.21 % margin on the 2.65 V row |

At ff 125 C xo follows out by only 21 mV over 2 V (gain about 95). But
at the same W/L the 0.8 um device needs more Vov than the bench's 0.5 um
diode that sets vc (id_w at gm/Id 6 S/A: 4.699 uA/um against 8.861 x
0.5/0.8 = 5.538 uA/um): the bottom devices fall to 0.24 to 0.27 V of Vds,
deeper towards triode, where their gds/Id is higher (1.5 /V at ff 125 C).
That costs part of the gain; attempt 3 keeps gm/Id instead.

Other points of the study (same command with their names; every mirror_n
row met by each at the 9 corner-temperatures unless said):
| variant | bottom W/L | cascode W/L | worst err 2.65 V | worst err 0.65 V | rout 0.65 V min |
|---|---|---|---|---|---|
| c10 | 7.265/0.5 | 14.53/1.0 | +0.8514 % | -0.6448 % | 155.20 kohm |
| c10g | 7.265/0.5 | 18.40/1.0 (gm/Id kept) | +0.6461 % | -0.4922 % | 195.15 kohm |
| c10w | 7.265/0.5 | 7.265/1.0 (W kept) | +3.2797 % | -2.3142 % | 60.63 kohm (6.3 kohm margin; bottom Vds 0.13 V) |
| b10 | 14.53/1.0 | 7.265/0.5 | +2.5703 % | -1.4192 % | 102.61 kohm |
| bc10 | 14.53/1.0 | 14.53/1.0 | +0.7929 % | -0.6326 % | 162.40 kohm |
| b08c10 | 11.625/0.8 | 14.53/1.0 | +0.7472 % | -0.5867 % | 172.98 kohm |
