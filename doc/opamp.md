# The op-amp: schematic figures beside the hand analysis

The op-amp of doc/sizing.md (a recycling folded cascode, PMOS input, K = 3)
drawn as xschem/ota.sch, with the switched-capacitor CMFB xschem/cmfb.sch,
joined in xschem/opamp.sch. Figures: `signoff run signoff/opamp.toml` on the
schematic netlists of commit 4a2a616 (no layout yet: every
row is open in signoff/pending). Limits and hand predictions: `tclsh
analysis/sizing.tcl`, doc/sizing.md, section "Op-amp rows" (the hand's
design has gain boosting; this first cut has none).

| row | figure | limit | hand prediction | schematic, worst | where | range over the 9 corner-temperatures |
|---|---|---|---|---|---|---|
| opamp_a0 | ac.a0_db | >= 67.8 dB | 76.6 dB | 59.0 dB | ff 125 C | 59.0 to 63.9 |
| opamp_ugf | ac.ugf_mhz | >= 270.9 MHz | 152.0 MHz | 124.8 MHz | ss 125 C | 124.8 to 180.4 |
| opamp_pm | ac.pm_deg | >= 65 deg | 83.9 deg | 71.9 deg (met) | ff 27 C | 71.9 to 79.8 |
| opamp_a_hi, opamp_a_lo | swing.a_hi_db, a_lo_db | >= 67.8 dB | 68.4 dB (boosted; 38.8 dB without) | 48.9 dB | ss 125 C | 48.9 to 58.4 |
| opamp_sr | slew.sr_v_us | >= 283.6 V/us | 210.9 V/us | 174.0 V/us | ss -40 C | 174 to 269 (36 values) |
| opamp_t01 | slew.t01_ns | <= 8.0 ns | 9.95 ns | 26.7 ns | ss 125 C | 21.7 to 26.7 (36 values) |
| cmfb_gain | cmfb.gain_db | >= 58.2 dB | - | 9.3 dB | ff 125 C | 9.3 to 47.6 |
| cmfb_ugf | cmfb.ugf_mhz | >= 38.2 MHz | - | 51.6 MHz (met) | ff 125 C | 51.6 to 77.8 |
| cmfb_pm | cmfb.pm_deg | >= 65.6 deg | - | 81.6 deg (met) | ff -40 C | 81.6 to 111.7 |
| opamp_output_cm | output_cm.err_mv | +-20 mV | - | +59.1 mV | ss -40 C | -33.4 to +59.1 (36 values, 18 outside) |
| opamp_noise | ota_noise.total_uv | <= 137.7 uV | 135.0 uV | 232.5 uV | ff 125 C | 170.6 to 232.5 |
| opamp_power | power.total_mw | <= 1.587 mW | 1.584 mW | 1.829 mW | ss 125 C | 1.71 to 1.83 |
| opamp_offset | offset.vos_mv | +-18.65 mV | sigma 4.665 mV | +11.7 mV (met) | tt 27 C, sample 30 | -10.2 to +11.7 (40 samples) |

What the figures say:
- Gain. Without boosters the swing edges read 49 to 58 dB, as the hand
  predicted for no boosting (38.8 dB at ss 125 C by hand, 48.9 simulated);
  the gain boosters of doc/sizing.md are the next change (nutcap:cell:ota_boost
  in signoff/pending). With ideal boosters of gain 30 on the four cascodes the
  edges read about 81 dB at ss 125 C (an exploration while designing, not a row).
- Speed. The loop's crossover (125 to 180 MHz) is where the hand put it
  (152 MHz at ss 125 C); the limit of 270.9 MHz is what the settling row
  needs, which the hand analysis already showed out of reach at this power
  (doc/attempts/sha_settling_1.md). Each output rises slower than it falls
  (174 against 240 V/us at ss -40 C), so a differential step throws the
  output common mode by about 240 mV, and each output's time to 1 mV is set
  by the CM loop's recovery (22 to 27 ns) rather than by the differential
  settling (12.1 ns to 0.1 % at tt 27 C).
- Common mode. cmref, the CMFB's reference, is a replica of one p source
  finger and its cascode; at DC with an ideal loop it leaves -12 to +12 mV
  over the corners, and the end of each sampling phase adds the slewing's
  unrecovered kick. The CM loop gain at 1 kHz with phi3 held falls to 9 to
  14 dB at 125 C, probably where the off switches' leakage shunts the control net (not yet split by device).
- Noise. 1.6 x the hand's figure per phase at ff 125 C (157 and 160 uV against 99 and 92 uV); the composition of the SHA's
  noise takes the simulated figure.
- Power. 60 uA of bias branches (the hand allows 40 uA) and the extra
  current of full-scale slewing.
