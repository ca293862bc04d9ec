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
| opamp_output_cm | opamp_output_cm.err_mv | +-20 mV | - | -17.2 mV (met) | tt 125 C | -17.2 to +13.8 (36 values, 34 distinct) |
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
  and its cascode, fed from ibias: at DC with an ideal loop it left -12.7
  to +11.5 mV over the corners, because the p sources' current follows the
  tail and the mirror ratio, not ibias; the end of each sampling phase added
  the slewing's unrecovered kick. The drawn replica of the half circuit
  follows both, and Cs at half of Cc loads the outputs less in the sampling
  phase: the row is met at every corner-temperature (-17.2 to +13.8 mV,
  2.8 mV of margin at tt 125 C). The common-mode loop gain at 1 kHz (39.7 to
  51.2 dB against 58.2 dB) is limited by the ota's negative common-mode
  output resistance in the hold configuration: Cfb feeds about half of the
  output common mode back to the inputs, and the tail's low output
  resistance turns it into output current (a reading from the DC operating
  points while designing, not a bench).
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
