# The op-amp: schematic figures beside the hand analysis

The op-amp of doc/sizing.md (a recycling folded cascode, PMOS input, K = 3)
drawn as xschem/ota.sch, with the switched-capacitor CMFB xschem/cmfb.sch,
joined in xschem/opamp.sch. The drawn ota is still the first cut, without
gain boosting: the gain-boosted ota was built and measured (attempt `boost`,
doc/attempts/opamp.md) and meets the gain rows, but its common mode fails
in full-scale operation, so it is not drawn yet. Figures: `signoff run
signoff/opamp.toml` on the schematic netlists of commit 4740771 (no layout
yet: every row is open in signoff/pending). Limits and hand predictions:
`tclsh analysis/sizing.tcl`, doc/sizing.md, section "Op-amp rows" (the
hand's design has gain boosting).

| row | figure | limit | hand prediction | schematic, worst | where | range over the 9 corner-temperatures |
|---|---|---|---|---|---|---|
| opamp_a0 | ac.a0_db | >= 67.8 dB | 76.6 dB | 59.0 dB | ff 125 C | 59.0 to 63.9 |
| opamp_ugf | ac.ugf_mhz | >= 270.9 MHz | 152.0 MHz | 126.3 MHz | ss 125 C | 126.3 to 180.4 |
| opamp_pm | ac.pm_deg | >= 65 deg | 83.9 deg | 71.5 deg (met) | ff 125 C | 71.5 to 73.6 |
| opamp_a_hi, opamp_a_lo | swing.a_hi_db, a_lo_db | >= 67.8 dB | 68.4 dB (boosted; 38.8 dB without) | 48.9 dB | ss 125 C | 48.9 to 58.4 |
| opamp_sr | slew.sr_v_us | >= 283.6 V/us | 210.9 V/us | 174.0 V/us | ss -40 C | 174 to 269 (36 values) |
| opamp_t01 | slew.t01_ns | <= 8.0 ns | 9.95 ns | 26.7 ns | ss 125 C | 21.7 to 26.7 (36 values) |
| cmfb_gain | cmfb.gain_db | >= 58.2 dB | - | 39.4 dB | ss -40 C | 39.4 to 52.8 |
| cmfb_ugf | cmfb.ugf_mhz | >= 38.2 MHz | - | 63.6 MHz (met) | ss 125 C | 63.6 to 77.8 |
| cmfb_pm | cmfb.pm_deg | >= 65.6 deg | - | 81.6 deg (met) | ff -40 C | 81.6 to 81.9 |
| opamp_output_cm | output_cm.err_mv | +-20 mV | - | +59.2 mV | ss -40 C | -33.4 to +59.2 (36 values; signoff counts 21 distinct, 11 outside) |
| opamp_noise | ota_noise.total_uv | <= 137.7 uV | 135.0 uV | 232.5 uV | ff 125 C | 170.6 to 232.5 |
| opamp_power | power.total_mw | <= 1.587 mW | 1.584 mW | 1.829 mW | ss 125 C | 1.71 to 1.83 |
| opamp_offset | offset.vos_mv | +-18.65 mV | sigma 4.665 mV | +11.7 mV (met) | tt 27 C, sample 30 | -10.2 to +11.7 (40 samples) |

## The benches' second DC solution (a repair)

The loop has a second DC operating point: the inputs and outputs near vdd,
the tail off. After the clocked transient each small-signal bench computes
a fresh operating point, and at ss and ff 125 C the ac bench's second sweep
(the current injection) and the cmfb bench's landed there. The figures of
commit 4a2a616 at those corners were read from mixed operating points: the
loop's crossover 124.8 MHz and phase margin 79.6 deg at ss 125 C (now 126.3
MHz and 73.0 deg at ss 125 C; the worst phase margin 71.5 deg at ff 125 C),
and the common-mode loop gain of 9.3 and 14.1 dB at ff and ss 125 C (now
52.8 and 44.6 dB), which had been read as the off switches' leakage. Every
op-amp bench now gives Newton a start (`.nodeset` of the outputs, inputs and
control net at the servo's targets; it holds no node), and the ac, cmfb,
swing, offset and ota_noise benches stop with an error and no figure when
the operating point of their analysis lies more than 50 mV of output common
mode off the settled state (tests/opamp_bench.test: 55 mV stops the ac and
cmfb benches, 45 mV does not; one planted mistake, caught). The output_cm
and power benches run 22 periods instead of 12 (the gain-boosted ota still
moved 0.61 mV in two periods at period 11 at ff 125 C).

## What the figures say

- Gain. Without boosters the swing edges read 49 to 58 dB, as the hand
  predicted for no boosting (38.8 dB at ss 125 C by hand). The gain-boosted
  ota (attempt `boost`) reads 89 dB at vcm and 82 dB at the edges, but only
  with the output cascode's gate apart from the reference cascode's
  (mirror_nb): with mirror_n's one gate, the booster's swing on it moves the
  reference and with it the output current, and the edges stayed near
  55 dB at ss 125 C (a run while designing, not kept). Its common mode under
  full-scale input is off by up to 240 mV (doc/attempts/opamp.md), so it is
  not drawn.
- Speed. The loop's crossover (126 to 180 MHz) is where the hand put it
  (152 MHz at ss 125 C); the limit of 270.9 MHz needs about 1.6 x the
  transconductance that the power row leaves (doc/attempts/opamp.md). Each
  output rises slower than it falls: a rising output is pulled up by its p
  source alone, a falling one by K times the mirror's reference less that;
  and when a mirror turns off, its folding node rises and the a half's
  current moves to the b half of the same gate, the other mirror's
  reference, which drives the falling side harder still.
- Common mode. cmref, the CMFB's reference, is a replica of one p source
  finger and its cascode; at DC with an ideal loop it leaves -12.7 to
  +11.5 mV over the corners, and the end of each sampling phase adds the
  slewing's unrecovered kick. A replica of the half circuit with Cs 50 fF
  (attempt `cm_rep`) meets the row; it needs vcm at the ota and a new
  capacitor cell, so it is the next change. The common-mode loop gain at
  1 kHz (39 to 53 dB against 58.2 dB) is limited by the ota's negative
  common-mode output resistance in the hold configuration: Cfb feeds about
  half of the output common mode back to the inputs, and the tail's low
  output resistance turns it into output current (a reading from the DC
  operating points while designing, not a bench).
- Noise. Split by device at ff 125 C with ngspice's per-device noise
  summary (`noise ... 1`, while designing; not a bench), the mirror's
  reference source gives 43 % of the output noise power, the b input halves
  27 %, the mirror's output sources 17 %, the p sources 6 %: the b halves'
  and the reference's noise reach the output multiplied by K, so their power
  by K^2 = 9, where the signal gains K. The hand's excess factor (alpha 1.19)
  leaves that out; the simulated excess factor is 3.0 (sampling) and 3.6
  (hold) at ff 125 C.
- Power. 60 uA of bias branches (the hand allows 40 uA) and the full-scale
  slewing's extra current: the op-amp draws 435 uA at DC at ss 125 C and
  542 uA in the power bench, where the CMFB raises the p sources from 89 to
  141 uA to hold the common mode against the unequal rising and falling
  currents.
