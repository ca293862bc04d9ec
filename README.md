# Nutcap

Nutcap is a Magic Tcl library of compact layout primitives for SKY130 3.3 V
analog design (sky130_fd_pr__nfet_g5v0d10v5 and pfet_g5v0d10v5 at a 3.3 V
supply, sky130_fd_pr__cap_mim_m3_1). Magic's device generators draw one device
at a time; Nutcap draws multi-device primitives with shared diffusion, dummies
and one guard ring around a whole group. The library is to be proved by the
smallest clean fully differential gain-of-two sample-and-hold amplifier (SHA)
for the front stage of a pipelined ADC, signed off over tt, ss and ff at -40,
27 and 125 C and 40 mismatch samples, after extraction. The specification is
`signoff/sha.limits.toml`, a locked copy that is never edited.

## Two commands, on a fresh machine

    make          # builds every view: netlists from xschem, layouts from Magic
    make test     # runs tests/all.tcl, make check-structure, make mutants and every sign-off configuration, then prints signoff/pending

`.ci/run` installs what these use and runs `make test`.

    make mutants  # plants each mistake of tests/mutants/ in a copy; tests/all.tcl must fail on each
    make check-structure  # every guard ring and dummy of each cell against checks/intent/CELL.tcl

A mistake the tests let through (a survivor) stands in `signoff/pending` as
`nutcap:mutant:NAME`.

## What the project needs

- The SKY130 kit at `$PDK_ROOT/sky130A` (default `/opt/pdk`).
- Magic, Netgen, KLayout, ngspice, xschem, Tcl 8.6 with tcltest, GNU make
  (`.ci/run` installs the Debian packages that are missing).
- `signoff`, the sign-off command. It is the project's sign-off: it runs DRC
  (the kit's KLayout deck and Magic's full rules), LVS, extraction and every
  specification row over corners and mismatch. The project writes no check of
  its own for what signoff checks. Only a last line `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`
  with its reason.

## Layout of the project

| folder | what |
|---|---|
| `lib/nutcap/` | the primitives, one proc a file in namespace `nutcap`; every rule value in `rules.tcl` |
| `layout/` | one Magic build script a cell, writing `build/layout/CELL.mag` and `.gds` |
| `xschem/`, `xschem/bench/` | schematics and symbols; testbenches |
| `netlist/`, `benches/` | netlists and decks written by `make netlist` (generated, committed) |
| `checks/` | the layout structure check (`checks/structure.tcl`) and each cell's intent (`checks/intent/`): rings and dummies that LVS cannot see |
| `analysis/` | hand analysis (`tclsh analysis/sizing.tcl`; the SHA's sizing in `sha.tcl`, written to `doc/sizing.md` by `make sizing`); the gm/Id table of the 5 V devices (`devices.tcl`, written by `make devices` with ngspice) |
| `signoff/` | sign-off configurations, the locked table, `pending` |
| `tests/` | tcltest suite, `tclsh tests/all.tcl` (its decks load the kit's fet and MIM models through `tests/kit.lib`); planted mistakes in `tests/mutants/` |
| `doc/` | run budget, review table, injection attempts, the second review's cases |

## Library

| primitive | arguments | draws |
|---|---|---|
| `nutcap::mosrow` | type, w, l, gates, sd, buses, gside, dummies, tie | one shared-diffusion finger row, contact columns, gate bars, met2 buses, tied-off end dummies |
| `nutcap::guardring` | type (p/n), box or cell, net | closed tap ring on diffusion, li1 and met1 (n ring in nwell) |
| `nutcap::tgate` | wn, wp, l, nf, sides | n and p switch, each with a half-size dummy on the held side, each row in its own ring |
| `nutcap::mimcap` | w, l | one cap_mim_m3_1, bottom on met3, top on met4 |
| `nutcap::caparray` | w, l (the unit), units (4), x, y | Cin and Cfb of both sides, four units each, in a 4 x 4 common-centroid pattern with a ring of 20 dummy units on vss; top plates on met4, bottom plates to met3 buses through met2 tracks of equal length |
| `nutcap::diffpair` | type, w, l, nf (a side), dummies, x, y | a common-centroid pair on one row of two shared-diffusion segments (ABBA, then the same with A and B swapped), equal gate and drain routing, tied-off end dummies, one ring |
| `nutcap::mirror` | type, w, l, ratio k, cascode, wc, lc (the cascode row's finger, default w, l), dummies, x, y | a 1 : k wide-swing cascode mirror, the output's fingers centred on the reference's, a cascode row above, tied-off end dummies and off separators, one ring |

Each proc paints into Magic's edit cell and returns a dict of its pins
(net -> layer and box, in um) and its bounding box. Every box lies on the
5 nm grid: it is placed by its start edge or by its centre on the grid
(`nutcap::mid`, `nutcap::span`) and then given its full rule width, and
`nutcap::paint` refuses an edge off the grid instead of rounding it. An
argument off the grid (a width of 1.0025 um) is refused with a message.

## Cells signed off now

`signoff/primitives.toml`: `tgate_min` (0.42/0.42 um, 2 fingers),
`tgate_s2` (2.5/5 um, 4 fingers), `tgate_l515` (tgate_s2 at L = 0.515 um,
gate centres off the grid; DRC, LVS and PEX only), `caparray` (Cin and Cfb of
both sides, 0.55 pF each, common centroid with 20 dummy units; its bench:
C, Cin/Cfb over corners and 40 mismatch samples, plate parasitics;
doc/caparray.md), `diffpair` (one half of the op-amp's PMOS input pair: the
recycling folded cascode splits each input device in two equal halves and
places two diffpairs; 4 fingers of 11.335 um a side, 45.34 um, an even count
as the common-centroid pattern needs) and `diffpair_n` (bench: gm at the bias
current, offset over corners and 40 samples), `mirror_n` (1 : 3; ports iref
out fold vc vss, fold the node between the output's bottom devices and their
cascode, where the op-amp's input half joins the n source's drain),
`mirror_p` (1 : 4), `mirror_n2` and
`mirror_p2` (1 : 2; bench: ratio error and output resistance at the swing
edges; mirror_n's cascode row 13.70 x 0.8 um: doc/attempts/mirror_n_ratio_3.md), `mimcap_50f` (4.88 x 4.88 um, the CMFB's Cs),
`mimcap_100f` (6.9 x 6.9 um) and `mimcap_400f` (14 x 14 um), with the tgate bench (Ron over 0.65 to 2.65 V,
charge left on 0.4 pF, tracking) and the mimcap bench (C and plate
parasitics), at tt, ss and ff, each at -40, 27 and 125 C. Its limits come from
`tclsh analysis/sizing.tcl`. One row, the tgate_s2 injection residual, is
unmet and recorded as out of reach (doc/tgate_qinj.md), so the run ends
SIGNOFF OPEN. `signoff/opamp.toml` holds the op-amp (below). `signoff/sha.toml` prints every row of the table; nothing of
the SHA is built yet, and each row is open in `signoff/pending`.

## The op-amp's schematic and benches

`signoff/opamp.toml`: `ota` (the recycling folded cascode of doc/sizing.md,
PMOS input split into two `diffpair` halves, two `mirror_n` recycling
mirrors, p sources on the CMFB control net `cmc`, a port; bias from `ibias`;
the CMFB's reference `cmref` from a 1/8 replica of the half circuit, its inputs at `vcm`),
`cmfb` (the switched-capacitor CMFB: Cc two `mimcap_100f`, Cs two `mimcap_50f`, eight
`tgate_min`, on phi1 and phi3) and `opamp` (the two joined), schematic netlists only, no
layout yet. Eight benches at the 9 corner-temperatures in the SHA's hold
configuration, each file named for its block: opamp_ac (DC gain, the
loop's crossover and phase margin, by Middlebrook's two injections),
opamp_swing (DC gain with the outputs at 0.65 V and 2.65 V), opamp_slew
(slew rate and time to 0.1 % of a 1 V step per side), opamp_cmfb (the
common-mode loop with a probe at the control port), opamp_output_cm,
opamp_noise, opamp_power and opamp_offset (40 samples). The SC CMFB has no DC operating
point: each bench starts from an operating point held by a bench-only servo
on `cmc`, runs a clocked transient and stops with an error, printing no
figure, if the output common mode has not settled; the small-signal benches
also stop if their operating point is not the settled state (the loop has a
second DC solution, with the inputs and outputs near vdd). Every limit comes
from `tclsh analysis/sizing.tcl` (doc/sizing.md, "Op-amp rows"). The drawn
ota is the first cut with the replica cmref of attempt cm_rep, without gain
boosting: its figures against the limits
and the hand's predictions are in doc/opamp.md; every miss is listed in
signoff/pending. `tclsh analysis/opamp_attempts.tcl ATTEMPT` runs the
benches again on the attempts at the unmet rows (analysis/attempts/opamp/:
gain boosting, slew and speed levers, noise levers, a replica cmref);
doc/attempts/opamp.md sets them beside the limits and says, row by row,
what was tried and what is left; no op-amp row is out of reach (design
review F6: the first reading took the switch set at the hand's 1.19 mW).

## Step 1: the hand analysis

`make sizing` writes `doc/sizing.md`: the SHA solved at ss 125 C from the
device table (a recycling folded cascode with gain boosting, Cin = Cfb =
0.55 pF, 400 uA in the op-amp), each row of the locked table with its
predicted figure. By this first cut the noise, power, area, mismatch and
pedestal rows close by hand (the noise row only by hand: the drawn op-amp's
own noise, 176.5 to 235.4 uV in opamp_noise, already exceeds the row's
200 uV at ff 125 C; `signoff run signoff/opamp.toml` at commit 39b7895)
and the settling and gain rows do not: by hand the switches and
their drivers take 1.2 mW of the 3 mW (a transistor-level study measured 0.47 to
0.66 mW with the dummies dropped where architecture section 14 drops them), and what is left for the op-amp settles
to 0.05 % in 10.75 ns against an 8 ns hold (`doc/attempts/sha_settling_1.md`,
attempt 1 of 3). The op-amp's benches replace these predictions.

