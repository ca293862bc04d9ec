# The op-amp's attempts at its unmet rows

Every figure below: `tclsh analysis/opamp_attempts.tcl ATTEMPT` at commit
76cbd0e (drawn and cm_rep at 39b7895, whose files for those two are the
same; boost_clamp at 490eed5): the op-amp's own benches, benches/*.spice, unchanged; the test kit's
fet corners, tests/kit.lib, with the MIM at its nominal capacitance, where
signoff takes the corner's; at the corner-temperatures the script names,
the worst of each row on the first cut. A cell reads the worst of those
corners; ERROR is a run that stopped with the bench's own error. The
attempts' netlists are in analysis/attempts/opamp/, each saying in its
first line what it changes; the attempts on the first cut run with its
cmfb (Cs 100 fF). drawn is netlist/ota.spice and netlist/cmfb.spice: cm_rep
drawn; its figures here differ from signoff's (doc/opamp.md) by the MIM's
corner and the test kit. The benches were then named ac, swing, slew,
cmfb, output_cm, ota_noise and power; they are the same decks as
benches/opamp_*.spice now (named for their block, design review F8).

| attempt | what it tries |
|---|---|
| drawn | the drawn ota and cmfb: the first cut with cm_rep's replica cmref and Cs 50 fF |
| cut1 | the first cut (commit 4a2a616) |
| boost | gain boosting on all four cascodes: mirror_nb (the output cascode's gate apart from the reference's, cascodes 7.265 x 0.5 um), boost_n (PMOS-input folded cascode, tail 3 uA) on the n cascodes, boost_p (NMOS-input folded cascode) on the p cascodes, vrn and vrp from self-cascodes, diode clamps on the folding nodes |
| boost_nok | boost without the folding-node clamps |
| boost_clamp | boost with each n booster's output clamped from below by an NMOS follower whose gate sits at vcn + 0.7 V (an ideal source: an exploration fixture), so the cascode gate stays within about 0.3 V of vcn while its mirror is off (commit 490eed5) |
| speed_a1 | a slew booster: each folding node clamped by two stacked NMOS diodes, their current mirrored into the other side's p source drain |
| speed_b2 | speed_a1, the dummies off the signal nodes, K = 4, the tail at 16 fingers |
| speed_b3 | speed_b2, the tail-gate and n-cascode-gate diodes at 20 uA |
| noise_a4 | the n sources at W 4.0 um (L 0.5 um) |
| noise_g4 | the n sources at W 5.0 um, L 1.0 um; the reference cascode at W 20.55 um; vcn raised (MDCN W 0.5 um); the input halves at 8 fingers a side |
| cm_rep | cmref from a 1/8 replica of the half circuit (tail, an a and a b input finger at vcm, a 1:3 mirror, a p source and cascode), Cs 50 fF |

| attempt | a0 dB | a_edge dB | ugf MHz | pm deg | sr V/us | t01 ns | cmfb_gain dB | output_cm mV | noise uV | power mW |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | >= 67.8 | >= 67.8 | >= 270.9 | >= 65 | >= 283.6 | <= 8.0 | >= 58.2 | +-20 | <= 137.7 | <= 1.587 |
| drawn | 59.1 | 48.3 | 130.3 | 72.0 | 176.9 | 27.3 | 39.4 | -19.7 | 232.3 | 1.929 |
| cut1 | 59.1 | 48.9 | 130.8 | 72.0 | 176.5 | 26.3 | 39.1 | +55.7 | 232.1 | 1.834 |
| boost | 88.9 | 81.8 | 121.6 | 67.5 | 133.6 | 29.7 | 35.6 | -237.2 | 309.3 | 1.690 (one side stuck) |
| boost_nok | 88.9 | 81.8 | 121.1 | 67.9 | 139.5 | 27.9 | 35.6 | -445.4 | 307.3 | 1.890 |
| boost_clamp | 65.1 | 60.0 | 122.8 | 68.6 | 136.2 | 29.5 | 35.5 | -101.4 | 290.8 | 1.916 |
| speed_a1 | 59.1 | 48.9 | 130.8 | 72.0 | 187.3 | 27.1 | 39.1 | +65.5 | ERROR | 1.828 |
| speed_b2 | 58.3 | 48.5 | 145.2 | 70.9 | 163.2 | 25.5 | 39.5 | +54.1 | 271.0 (ss 125 C ERROR) | 1.721 |
| speed_b3 | 58.3 | 48.5 | 145.2 | 70.9 | 151.8 | 20.2 | 39.5 | +40.4 | 271.0 (ss 125 C ERROR) | 1.796 |
| noise_a4 | 58.6 | 48.4 | 126.2 | 70.7 | 176.3 | 25.8 | 39.3 | +43.9 | 209.3 | 1.840 |
| noise_g4 | 62.8 | 47.2 | 115.9 | 61.7 | 144.4 | 30.8 | 43.3 | +50.2 | 173.0 | 1.736 |
| cm_rep | 59.1 | 48.3 | 130.4 | 72.0 | 176.9 | 27.3 | 39.4 | -19.8 | 232.3 | 1.929 |

Corners run (each row's worst above): ac at ss 125, ss -40 and ff 125 C;
swing at ss 125 and ff 125 C; slew at ss 125 and
ss -40 C; power at ss 125 and ff 125 C; ota_noise at ff 125 and ss 125 C;
output_cm at ss -40, ss 125, ff 125 and tt 27 C (the four values of each);
cmfb at ss -40, ss 125 and ff 125 C. The speed attempts' ota_noise runs stop at some corners: the clocked
op-amp of that bench does not settle at 125 C (its output common mode
moves 15 to 17 mV in the last period), or a noise ota's operating point
lies on the second DC solution. speed_a1, b2 and b3 carry a .nodeset of
their own settled state at ss 125 C (a Newton start that holds no node);
without it their transients start at 125 C on the second DC solution.

## Row by row

- opamp_a0, opamp_a_hi, opamp_a_lo: **met by boost** (88.9 dB and
  81.8 dB at the edges) and not drawn: in full-scale operation one side's
  booster drives its cascode off and the output common mode sits 200 to
  240 mV off (boost, output_cm; without the clamps, boost_nok, 390 to
  450 mV). While the mirror is off the folding node rises, the booster
  pulls the cascode gate to its rail, and its few uA bring the gate back
  only after the phase has ended. A clamp on the booster's output
  (boost_clamp) halves the common-mode error (-101.4 mV) but conducts at
  ff 125 C, where the gain falls to 65.1 dB at vcm and 60.0 dB at the
  edges: a clamp from a fixed offset to vcn does not track the cascode
  gate over the corners. Three attempts; not shown out of reach: a clamp
  referred to the booster's own operating point, a booster that slews
  faster (more current), and an answer for the a half's current when its
  mirror turns off (as speed_a1 does) are the repairs left.
- opamp_ugf: best 145.2 MHz (speed_b2) against 270.9 MHz. **Unmet, not
  out of reach** (design review F6). This entry first read "out of reach
  at the power row"; that power row was the 481 uA left by the hand's
  1.19 mW for the switches, level shifters and drivers, which the study
  behind architecture section 14 measured at 0.47 to 0.66 mW once the
  dummies go where that section drops them, leaving the op-amp about
  2.2 mW (about 667 uA from 3.3 V), where the same sum below gives
  10.5 S/A x (667 - 60) uA / 2 = 3.19 mS, 0.90 of the need, before any
  gain in gm/Id or any change of architecture; the re-planned op-amp's
  attempts are not recorded yet. The limit needs Gm = 2 pi 270.9 MHz x 0.948 pF /
  0.453 = 3.56 mS (doc/sizing.md's beta and CL,eff). The recycling folded
  cascode's static current is 2 I_T for K = 3 (I_T + 2 x I_T/2) and
  (1 + (K - 1)/2) I_T in general, its Gm (1 + K) gm of a half at I_T/4, so
  for any K with the a and b halves equal Gm = (gm/Id) x I_static / 2: the
  power row's 481 uA less about 60 uA of bias gives, at the pair's 10.5 S/A,
  2.2 mS, 0.62 of the need. Three attempts at it (speed_b2's K = 4, the
  dummies off the signal nodes, speed_a1's slew booster) move it from 130.8
  to 145.2 MHz.
- opamp_sr: best 187.3 V/us (speed_a1, the rising and falling rates made
  near equal) against 283.6 V/us. **Unmet, not out of reach** (design
  review F6; first read "out of reach at the power row"): a class-A
  output slews at I_p / CL,eff; 283.6 V/us on 0.948 pF needs I_p = 269 uA
  a side, 538 uA of p sources alone against the 481 uA that the hand's
  switch share left for the whole op-amp, but against about 667 uA at the
  measured share, and a slewing current drawn through paths idle at rest
  (architecture, section 14, decision 2) needs no standing current at all.
  Three attempts on the first cut (speed_a1, speed_b2, speed_b3).
- opamp_t01: best 20.2 ns at ss 125 C (speed_b3) against 8.0 ns. **Unmet,
  not out of reach** (design review F6; first read "out of reach" with the
  slew rate and crossover above, whose ground was the hand's switch
  share). Each output's t01 is its common mode's recovery, not the
  differential's settling: doc/opamp.md, "The slew bench's anatomy at
  ss 125 C". Three attempts on the first cut (speed_a1, speed_b2,
  speed_b3).
- opamp_noise: best 173.0 uV (noise_g4, whose phase margin falls to
  61.7 deg) against 137.7 uV. **Unmet, not out of reach** (design review
  F6): it first read "out of reach at K = 3 with the folding node's
  headroom", which holds for the recycling folded cascode at K = 3 only;
  a plain folded cascode read 190 uV in the study behind architecture
  section 14, and the noise designed in there (input devices at high
  gm/Id, folding and p sources at low gm/Id on long L) at the measured
  2.2 mW share is untried. The b halves' and the mirror reference's noise reach
  the output multiplied by K, their power by K^2 = 9, where the signal gains
  K. Split by device at ff 125 C (ngspice's per-device noise summary on the
  noise bench while designing, not a bench): in noise_g4 everything but the
  n sources gives 132.4 uV (the input pair alone 111.8 uV), so the n sources
  may add at most 37.9 uV of the 137.7 uV against their 104.5 uV now: 7.6
  times less noise power at the same current, so a gm/Id 7.6 times lower
  (a source's noise current power goes as its gm), and an overdrive about
  that many times larger, where the folding node leaves 0.25 to 0.35 V
  across the source. Three attempts (noise_a4, noise_g4, and boost, whose n
  boosters add their own: 309.3 uV).
- cmfb_gain: best 43.3 dB (noise_g4) against 58.2 dB; the drawn ota
  39.4 dB. In the hold configuration Cfb feeds about half of the output common mode back to the
  inputs, and the tail's low output resistance (0.37 to 0.67 V across it)
  turns that into output current: the ota's common-mode output resistance
  with its control net held is negative, and boosting, which raises the
  cascodes' resistance, lowers the loop gain (boost, 35.6 dB). Not shown out
  of reach: the levers left are a cascoded tail (no headroom at ss -40 C
  as drawn) and equal drain voltages for the a and b halves.
- opamp_output_cm: **met by cm_rep** on the schematic with the bench's
  9.4 ns hold only, and drawn (commit 39b7895): -17.2 to +13.8 mV over the
  9 corner-temperatures in signoff; it fails with the hand analysis's
  8.00 ns hold, and at ss -40 C with the primitives extracted (doc/opamp.md,
  "What the figures say").
- opamp_power: best 1.721 mW (speed_b2, ff 125 C) against 1.587 mW; the
  drawn ota 1.929 mW (its replica adds about 37 uA). Not out of reach: the
  first cut draws 435 uA at DC at ss 125 C (1.44 mW) and 542 uA in the
  power bench, where the CMFB raises the p sources from 89 to 141 uA against
  the unequal rising and falling currents; speed_b2's balance and a smaller
  replica are the levers left. boost's 1.690 mW is read with one side's
  cascode off.
