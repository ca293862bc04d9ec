# caparray: the extracted array against its rows

The cell caparray (lib/nutcap/caparray.tcl, layout/caparray.tcl): Cin and Cfb
of both sides of the SHA, 0.55 pF each from four cap_mim_m3_1 units of
8.14 x 8.14 um (doc/sizing.md), in a 4 x 4 common-centroid pattern with a
ring of 20 dummy units on vss; 4120.9 um2. Its rows' limits are set by
analysis/caparray.tcl (`tclsh analysis/caparray.tcl`). Figures from
`signoff run signoff/primitives.toml` (bench caparray on the extracted
netlist at tt, ss, ff and -40, 27, 125 C; the 40-sample rows at tt 27 C) at
the commit that adds this file; DRC (both decks), LVS and PEX pass.

| row | limit | worst | where | least | greatest | met |
|---|---|---|---|---|---|---|
| Cin of the p side, top_p to bot_in_p (4 units of 8.14 x 8.14 um), AC at 1 MHz, every other net at AC ground | at least 473.3, at most 696.1 | 503.71 fF | ff temp=-40 | 503.71 | 652.7 | met |
| Cfb of the p side, top_p to bot_fb_p (4 units of 8.14 x 8.14 um), AC at 1 MHz, every other net at AC ground | at least 473.3, at most 696.1 | 503.71 fF | ff temp=-40 | 503.71 | 652.7 | met |
| Cin of the n side, top_n to bot_in_n (4 units of 8.14 x 8.14 um), AC at 1 MHz, every other net at AC ground | at least 473.3, at most 696.1 | 503.72 fF | ff temp=-40 | 503.72 | 652.71 | met |
| Cfb of the n side, top_n to bot_fb_n (4 units of 8.14 x 8.14 um), AC at 1 MHz, every other net at AC ground | at least 473.3, at most 696.1 | 503.72 fF | ff temp=-40 | 503.72 | 652.71 | met |
| Cin/Cfb of the p side (the hold gain is 1 + Cin/Cfb), no mismatch: the routing's systematic part | at least 0.999803, at most 1.000197 | 1  | tt temp=-40 | 1 | 1 | met |
| Cin/Cfb of the n side (the hold gain is 1 + Cin/Cfb), no mismatch: the routing's systematic part | at least 0.999803, at most 1.000197 | 0.99999  | ff temp=-40 | 0.99999 | 1 | met |
| Cin/Cfb of the p side over 40 mismatch samples (the kit's MIM mismatch, one draw a unit) | at least 0.9988, at most 1.0012 | 0.99913  | tt sample 9 | 0.99913 | 1.0009 | met |
| Cin/Cfb of the n side over 40 mismatch samples (the kit's MIM mismatch, one draw a unit) | at least 0.9988, at most 1.0012 | 1.0011  | tt sample 9 | 0.99921 | 1.0011 | met |
| parasitic of top_p to every net but its own bottom plates (driven alike), the Cp of the hold feedback factor | at least 0, at most 30 | 10.467 fF | tt temp=-40 | 10.467 | 10.467 | met |
| parasitic of top_n to every net but its own bottom plates (driven alike), the Cp of the hold feedback factor | at least 0, at most 30 | 10.452 fF | tt temp=-40 | 10.452 | 10.452 | met |
| parasitic of bot_in_p to every net but its own top plate (driven alike) | at least 3.5, at most 144.34 | 58.645 fF | tt temp=-40 | 58.645 | 58.645 | met |
| parasitic of bot_fb_p to every net but its own top plate (driven alike) | at least 3.5, at most 144.34 | 67.254 fF | tt temp=-40 | 67.254 | 67.254 | met |
| parasitic of bot_in_n to every net but its own top plate (driven alike) | at least 3.5, at most 144.34 | 59.402 fF | tt temp=-40 | 59.402 | 59.402 | met |
| parasitic of bot_fb_n to every net but its own top plate (driven alike) | at least 3.5, at most 144.34 | 67.285 fF | tt temp=-40 | 67.285 | 67.285 | met |

The n side's ratio reads 0.99999: Cfb_n takes 0.0028 fF more wiring than Cin_n
from the one crossing of top_n under top_p. Before the vias were put at the
head or the foot of each tab by the unit's place and the spines started level
with the array, the same run read 0.99967 to 0.99974 (Cin_n 0.167 fF under
Cfb_n), outside the row; tests/caparray.test (caparray-vias, caparray-spines,
caparray-track-neighbours, caparray-magic-wiring) hold the fix.
