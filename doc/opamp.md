# The op-amp: schematic figures beside the hand analysis

The op-amp of doc/sizing.md (a recycling folded cascode, PMOS input, K = 3)
drawn as xschem/ota.sch, with the switched-capacitor CMFB xschem/cmfb.sch,
joined in xschem/opamp.sch. The drawn ota is the first cut (commit 4a2a616)
with the CMFB's reference cmref taken from a 1/8 replica of the half circuit
and the cmfb's Cs at 50 fF (mimcap_50f): attempt cm_rep of
doc/attempts/opamp.md, drawn. It has no gain boosting: the gain-boosted ota
was built and measured (attempt boost) and meets the gain rows, but its
common mode fails in full-scale operation, so it is not drawn. Figures:
`signoff run signoff/opamp.toml` on the schematic netlists of commit
39b7895 (no layout yet: every row is open in signoff/pending). Limits and
hand predictions: `tclsh analysis/sizing.tcl`, doc/sizing.md, section
"Op-amp rows" (the hand's design has gain boosting). The benches were then
named ac, swing, slew, cmfb, output_cm, ota_noise, power and offset; since
the files were named for their block (design review F8) they are opamp_ac,
opamp_swing, opamp_slew, opamp_cmfb, opamp_output_cm, opamp_noise,
opamp_power and opamp_offset, the same decks, and the figures below carry
the new names.

| row | figure | limit | hand prediction | schematic, worst | where | range over the 9 corner-temperatures |
|---|---|---|---|---|---|---|
| opamp_a0 | opamp_ac.a0_db | >= 67.8 dB | 76.6 dB | 59.0 dB | ff 125 C | 59.0 to 63.9 |
| opamp_ugf | opamp_ac.ugf_mhz | >= 270.9 MHz | 152.0 MHz | 126.2 MHz | ss 125 C | 126.2 to 180.3 |
| opamp_pm | opamp_ac.pm_deg | >= 65 deg | 83.9 deg | 71.5 deg (met) | ff 125 C | 71.5 to 73.5 |
| opamp_a_hi, opamp_a_lo | opamp_swing.a_hi_db, a_lo_db | >= 67.8 dB | 68.4 dB (boosted; 38.8 dB without) | 48.3 dB | ss 125 C | 48.3 to 58.4 |
| opamp_sr | opamp_slew.sr_v_us | >= 283.6 V/us | 210.9 V/us | 174.5 V/us | ss -40 C | 174.5 to 265.4 (36 values) |
| opamp_t01 | opamp_slew.t01_ns | <= 8.0 ns | 9.95 ns | 27.6 ns | ss 125 C | 22.1 to 27.6 (36 values) |
| cmfb_gain | opamp_cmfb.gain_db | >= 58.2 dB | - | 39.7 dB | ss -40 C | 39.7 to 51.2 |
| cmfb_ugf | opamp_cmfb.ugf_mhz | >= 38.2 MHz | - | 63.4 MHz (met) | ss 125 C | 63.4 to 77.6 |
| cmfb_pm | opamp_cmfb.pm_deg | >= 65.6 deg | - | 81.9 deg (met) | ff -40 C | 81.9 to 82.2 |
| opamp_output_cm | opamp_output_cm.err_mv | +-20 mV | - | -17.2 mV (met on the schematic with the bench's 9.4 ns hold only; it fails with the hand analysis's 8.00 ns hold, and at ss -40 C with the primitives extracted: below) | tt 125 C | -17.2 to +13.8 (36 values, 34 distinct) |
| opamp_noise | opamp_noise.total_uv | <= 137.7 uV | 135.0 uV | 235.4 uV | ff 125 C | 176.5 to 235.4 |
| opamp_power | opamp_power.total_mw | <= 1.587 mW | 1.584 mW | 1.920 mW | ss 125 C | 1.79 to 1.92 |
| opamp_offset | opamp_offset.vos_mv | +-18.65 mV | sigma 4.665 mV | +11.7 mV (met) | tt 27 C, sample 30 | -10.1 to +11.7 (40 samples) |

Against the first cut (commit 4740771, the same benches but for the noise
bench's bias, below): output_cm from -33.4 to +59.2 mV to -17.2 to +13.8 mV;
power from 1.829 to 1.920 mW (the replica's 25 uA tail and its mirror); the
other rows within 1 dB or 4 % (t01 26.7 to 27.6 ns, noise 232.5 to 235.4 uV).


## The noise bench's bias (a repair)

An ota's ibias pin is its bias diode (MB0). The noise bench holds two noise
otas beside the clocked one, and until commit 39b7895 all three sat on the
bench's one 10 uA source: each ran at a third of its bias (a tail of 65 uA,
not 190 uA, at tt 27 C). The integrated noise hardly moved (202.0 against
197.3 uV at tt 27 C on the test kit while designing: the noise density falls as gm rises and the bandwidth
it is integrated over grows with it), but at tt 125 C the starved noise
ota's operating point fell on the second DC solution below, which the
bench's check stopped. Each ota now has its own source; tests/opamp_bench.test
holds every op-amp bench to one bias source an ota (and one planted mistake
puts the noise otas back on one).

## The benches' second DC solution (a repair)

The loop has a second DC operating point: the inputs and outputs near vdd,
the tail off. After the clocked transient each small-signal bench computes
a fresh operating point, and at ss and ff 125 C the ac bench's second sweep
(the current injection) and the cmfb bench's landed there. The figures of
commit 4a2a616 at those corners were read from mixed operating points: the
loop's crossover 124.8 MHz and phase margin 79.6 deg at ss 125 C (126.3
MHz and 73.0 deg at commit 4740771, with the repair; the worst phase margin
71.5 deg at ff 125 C), and the common-mode loop gain of 9.3 and 14.1 dB at
ff and ss 125 C (52.8 and 44.6 dB at 4740771), which had been read as the
off switches' leakage. Every op-amp bench now gives Newton a start (`.nodeset` of the outputs, inputs and
control net at the servo's targets; it holds no node), and the ac, cmfb,
swing, offset and ota_noise benches stop with an error and no figure when
the operating point of their analysis lies more than 50 mV of output common
mode off the settled state (tests/opamp_bench.test: 55 mV stops the ac and
cmfb benches, 45 mV does not; one planted mistake, caught). The output_cm
and power benches run 22 periods instead of 12 (the gain-boosted ota still
moved 0.61 mV in two periods at period 11 at ff 125 C), and since commit
39b7895 the offset bench runs 16 (with Cs at 50 fF, 4 of its 40 mismatch
samples still moved 0.58 to 0.75 mV in the tenth).

## The probe against the opened loop

The plan asks that the cmfb bench's probe be checked at one corner against
the loop opened at the control port with its DC point held.
tests/opamp_bench.test (opampbench-cmfb-open-check, `tclsh tests/all.tcl`
at commit 3f6fe9b, tt 27 C on the test kit) opens it with a series 1e9 H
from the settled state on (a short at DC, so the loop itself holds the
operating point), drives the ota's control input through 1 F, and loads
the cmfb's output with a copy of the ota at the same DC point. The phase
margins agree (82.0 deg by the probe, 81.3 deg opened) and so do the
crossovers (70.8 and 71.3 MHz); the gain at 1 kHz reads 44.01 dB by the
probe and 41.90 dB opened, 2.11 dB apart against the 2 dB the plan allows:
a listed miss (signoff/pending), its cause not yet split. Runs while
designing (not kept) rule out the servo's 10 Gohm (counted on the cmfb
side of the opened loop: 41.90 dB unchanged; in the probe's current
injection: 43.99 dB), and freeing the load copy's outputs (0.53 pF each
instead of AC ground) moves the opened figure the other way, to 39.06 dB.

## What the figures say

- Gain. Without boosters the swing edges read 48 to 58 dB, as the hand
  predicted for no boosting (38.8 dB at ss 125 C by hand). The gain-boosted
  ota (attempt `boost`) reads 89 dB at vcm and 82 dB at the edges, but only
  with the output cascode's gate apart from the reference cascode's
  (mirror_nb): with mirror_n's one gate, the booster's swing on it moves the
  reference and with it the output current, and the edges stayed near
  55 dB at ss 125 C (a run while designing, not kept). Its common mode under
  full-scale input is off by up to 240 mV (doc/attempts/opamp.md), so it is
  not drawn; a clamp on the boosters' outputs (boost_clamp) halves that but
  costs the gain at ff 125 C.
- Speed. The loop's crossover (126 to 180 MHz) is where the hand put it
  (152 MHz at ss 125 C); the limit of 270.9 MHz needs about 1.6 x the
  transconductance that the power row leaves (doc/attempts/opamp.md). Each
  output rises slower than it falls: a rising output is pulled up by its p
  source alone, a falling one by K times the mirror's reference less that;
  and when a mirror turns off, its folding node rises and the a half's
  current moves to the b half of the same gate, the other mirror's
  reference, which drives the falling side harder still.
- Common mode. In the first cut cmref was a replica of one p source finger
  and its cascode, fed from ibias: at DC with an ideal loop it left -12.7 to
  +11.5 mV over the corners, because the p sources' current follows the tail
  and the mirror ratio, not ibias; the end of each sampling phase added the
  slewing's unrecovered kick. The drawn replica of the half circuit follows
  both, and Cs at half of Cc loads the outputs less in the sampling phase:
  the row is met on the schematic with the bench's 9.4 ns hold only (-17.2
  to +13.8 mV over the corner-temperatures, 2.8 mV of margin at tt 125 C);
  it fails with the hand analysis's 8.00 ns hold, and at ss -40 C with the
  primitives extracted. The bench's phi3 is high from its rising edge to
  T/2 - gap (gap 0.5 ns, 100 ps edges) and is read 9.2 ns after the step,
  where the common mode that the full-scale step pulled down is still
  recovering steeply (at ss -40 C it dips 201 mV 6.2 ns after the step and
  climbs 85 mV from 7.9 to 9.0 ns: the bench with those readings added, run
  while designing, not kept), so the hold's length decides the reading. With
  gap 1.9 ns (an 8.0 ns hold, read 0.2 ns before its end, the reading
  instants moved with it) it reads -100.8 mV at ss -40 C and -70.1 mV at tt
  125 C; with gap 0.5 ns and the extracted diffpair, mirror_n, mimcap_100f,
  mimcap_50f and tgate_min (the netlists of `signoff run
  signoff/primitives.toml --only pex`) in place of their schematics,
  -26.6 mV at ss -40 C (`signoff sim signoff/opamp.toml opamp_output_cm
  --schematic --corner ss --at temp=-40`, and tt at 125, on copies of commit
  c991730 so changed; runs while designing, not kept; the same command on
  the unchanged bench reads -11.1 mV and -17.2 mV). The common-mode loop
  gain at 1 kHz (39.7 to 51.2 dB against 58.2 dB) is limited by the ota's
  negative common-mode output resistance in the hold configuration: Cfb
  feeds about half of the output common mode back to the inputs, and the
  tail's low output resistance turns it into output current (a reading from
  the DC operating points while designing, not a bench).
- Noise. Split by device at ff 125 C with ngspice's per-device noise
  summary (`noise ... 1` on the noise bench of commit 39b7895, the test
  kit with the MIM nominal; while designing, not a bench), the mirror's
  reference source gives 40 % of the output noise power, the b input halves
  30 %, the mirror's output sources 16 %, the p sources 6 %, the n cascodes
  4 %: the b halves' and the reference's noise reach the output multiplied
  by K, so their power by K^2 = 9, where the signal gains K. The hand's
  excess factor (alpha 1.19) leaves that out: the simulated noise power per
  phase at ff 125 C is 2.8 and 3.3 times the hand's (165.3 and 167.5 uV
  against 99 and 92 uV).
- Power. 40 uA of bias branches (the hand's 40 uA), the replica's (about
  37 uA from vdd, in place of the first cut's 20 uA into cmref), and the
  full-scale slewing's extra current: the first cut drew
  435 uA at DC at ss 125 C and 542 uA in the power bench, where the CMFB
  raises the p sources from 89 to 141 uA to hold the common mode against
  the unequal rising and falling currents (the drawn ota: 582 uA there).

## The slew bench's anatomy at ss 125 C

Figures: `tclsh analysis/slew_anatomy.tcl` at commit cc6f596 (the tree had
uncommitted changes to other files; netlist/ota.spice, netlist/cmfb.spice,
benches/opamp_slew.spice and tests/kit.lib as committed). The script
generates one deck, build/anatomy/ss_125/run.sp. It holds the test kit's
section ss (the MIM at its nominal capacitance), .temp 125 and the drawn
netlists. After them comes the slew bench from its .param line on: its
stimulus, circuit and measures unchanged. Only `save` lines are added ahead
of its `tran`, and a `wrdata` of the probed vectors after its last measure.
The figures are read from those vectors. Each output's t01 read that way
agrees with the bench's own print of the same run within 0.02 ns; the
script fails if it does not. Times count
from each step (200.1 ns, outn up and outp down; 340.1 ns, back), and final
values are those at the end of the stretched hold (304 ns, 444 ns).
Slewing runs from the step to where d(vd)/dt, taken over 0.2 ns in the
step's direction from 0.2 ns on, falls below 80 % of its peak. The first
0.1 ns is the input's edge, which feeds through Cfb and kicks vd 0.49 V the
wrong way. A time constant is a least-squares fit of ln|v - final| over the
last stretch that approaches the final value from one side.

| figure | step 1 | step 2 | a study outside the project (schematic, ss 125 C) |
|---|---|---|---|
| vd = outp - outn, its step | -1.994 V | +1.995 V | 2 V |
| vd to within 0.1 % (2 mV) for good | 10.59 ns | 10.51 ns | 11.0 ns |
| slewing (slope under 80 % of its peak 436, 449 V/us) | 5.46 ns | 5.48 ns | 4.7 ns |
| the inn-side (step 1) or inp-side (step 2) input devices of both halves off | 0.05 to 3.74 ns | 0.05 to 3.74 ns | - |
| each output to 0.1 % (1 mV), t01 (outn, outp) | 27.27, 27.14 ns | 26.69, 26.69 ns | 27.6 ns (signoff, the MIM at the corner's capacitance) |
| output common mode: dip, when | -250.1 mV at 5.29 ns | -250.8 mV at 5.31 ns | 255 mV |
| output common mode back within 1 mV, 0.5 mV | 27.20, 31.55 ns | 26.69, 31.00 ns | t01 is the common mode |
| output common mode: overshoot after it crosses its final value, time constant | +2.9 mV at 17.5 ns, 6.28 ns | +3.3 mV at 16.3 ns, 6.28 ns | - |
| rising output: its p source at rest, greatest while slewing | 88.3, 187.8 uA | 87.6, 195.6 uA | 88 uA, 194 uA |
| rising output: its n sink | off 0.37 to 7.84 ns | off 2.73 to 7.64 ns | - |
| falling output: its n sink, greatest while slewing | 440.9 uA | 448.1 uA | up to 456 uA |
| net current into each output at the peak slope (rising, falling) | +176, -260 uA | +184, -267 uA | - |
| cmc (the CMFB's push): kick | -167.8 mV | -168.3 mV | - |
| vcn: kick, back within 1 mV, time constant | +181.6 mV, 37.22 ns, 5.44 ns | +168.5 mV, 35.73 ns, 5.31 ns | +176 mV, -, about 6 ns |
| vbt (tail gate): kick, back within 1 mV, time constant | -28.8 mV, 21.32 ns, 6.37 ns | -28.8 mV, 20.82 ns, 6.30 ns | - |
| tail current (XMT): rest, greatest, least | 194.3, 248.9, 187.6 uA | 194.6, 248.9, 187.4 uA | - |
| vcp: kick, back within 1 mV, time constant | +19.8 mV, 16.56 ns, 2.75 ns | +57.2 mV, 16.61 ns, 2.59 ns | - |
| folding node of the rising side (fa, fb): kick | +2268 mV | +2272 mV | - |

The nets tied to vcn (the folding nodes, the mirrors' xr nodes and the
replica's fr and xrr) recover with its time constant, 5.0 to 5.4 ns. The
nets tied to vbt (tailr, the p sources' drains, cmc and the output common
mode) recover with vbt's, 6.1 to 6.4 ns. Every probed net is back within
1 mV by 37.2 ns, inside the 104 ns hold.

The devices that leave saturation (|vds| < vdsat, BSIM4's vdsat) or turn
off (|id| under 1 % of its rest value), in ns from the step. The 18 dummies
(gate on their bulk) are not probed, nor the cmfb's switches. The other 17
of the ota's 33 active fets stay in saturation and on through both steps.

| device | what it is | step 1 | step 2 |
|---|---|---|---|
| xa.xm1 | half a, inp input, drain fa | out of saturation 2.32 to 5.95 | off 0.05 to 3.74 |
| xa.xm2 | half a, inn input, drain fb | off 0.05 to 3.74 | out of saturation 2.60 to 5.84 |
| xb.xm1 | half b, inp input, drain rb | - | off 0.05 to 3.74 |
| xb.xm2 | half b, inn input, drain ra | off 0.05 to 3.75 | - |
| xna.xm1 | mirror a, reference source | out of saturation 8.41 to 9.79 | out of saturation 0.11 to 5.81 |
| xna.xm2 | mirror a, folding-node source | - | out of saturation 0.13 to 5.71 |
| xna.xm3 | mirror a, reference cascode | out of saturation 3.54 to 4.68 | - |
| xna.xm4 | mirror a, output cascode (outn's n sink) | off 0.37 to 7.84; out of saturation 1.38 to 1.53, 6.07 to 6.18 | - |
| xnb.xm1 | mirror b, reference source | out of saturation 0.12 to 6.36 | out of saturation 8.36 to 9.32 |
| xnb.xm2 | mirror b, folding-node source | out of saturation 0.14 to 6.39 | - |
| xnb.xm3 | mirror b, reference cascode | - | out of saturation 3.39 to 4.90 |
| xnb.xm4 | mirror b, output cascode (outp's n sink) | out of saturation 5.79 to 7.10 | off 2.73 to 7.64; out of saturation 0.05 to 0.26, 6.73 to 6.82 |
| XMPA, XMPB | p sources of outn, outp | out of saturation 3.80 to 6.66, 4.57 to 5.75 | out of saturation 4.17 to 6.02, 4.76 to 5.93 |
| XMCA | p cascode of outn | out of saturation 8.01 ns to the end of the hold | out of saturation from rest to 1.19 |
| XMR1N | the replica's mirror, reference source | out of saturation 8.33 to 9.91 | out of saturation 8.51 to 9.02 |

XMCA stays out of saturation for the whole hold with outn at 2.65 V: at
304 ns its |vds| is 0.236 V against a vdsat of 0.273 V. The swing bench's
upper edge puts an output at that same 2.65 V.

What limits the settling. The differential output is within 0.1 % after
10.6 ns, and half of that time is slewing. For 3.7 ns the input devices of
one side are off, and the rising output has only its p source: 88 uA at
rest, 188 to 196 uA once the CMFB has pulled cmc down by 168 mV. Its own n
sink is off for 7.5 ns (step 1) and 4.9 ns (step 2). On the falling output,
the n sink pulls up to 441 to 448 uA. That imbalance of about 250 uA puts
the common mode 250 mV down at 5.3 ns. The CMFB brings the common mode
through its final value by 13.3 ns. Its last 3 mV then recover with the
tail gate vbt's time constant (6.28 against 6.3 ns). The tail node falls
360 mV and pulls vbt down 29 mV, by way of XMT's gate-drain capacitance, and
the tail current rises to 249 uA. It is then 7 uA short at about 9 ns. A
single diode at about 10 uA holds vbt. vcn's larger kick, +182 mV, rises
and falls with the rising side's folding node, which swings 2.27 V (through
the n cascodes' gate capacitance, it seems; not split here). vcn recovers
faster (5.4 ns), and by itself it does not set t01. Runs while designing
(not kept) added a 100 pF capacitor to the same deck. With vbt bypassed to
vdd, t01 fell from 27.3 to 20.2 and 19.4 ns (steps 1 and 2). With vbt and
vcn bypassed (vcn to ground) it fell to 17.4 and 16.7 ns. vcn alone
(27.7, 27.3 ns) or vcp alone (27.3, 26.9 ns) moved nothing. So about 10 ns
of t01's 27 ns is the bias nets' recovery. The other 17 ns are the slewing
(5.5 ns) and the common-mode dip's recovery through the CMFB. For the
re-planned op-amp this asks for three things. First, a pull-up as strong as
the pull-down while slewing, so that the common mode does not dip and the
CMFB has nothing to recover. Second, that pull-up from boost paths that
carry no current at rest, so that the rest current, the noise and the
already exceeded power row do not pay for it; the starved mirror's folding
node, which rises 2.27 V, could turn them on. Third, vbt and vcn bypassed or
stiffly driven: a diode at 10 uA cannot hold a gate that a 20-finger tail or
the n cascodes kick.
