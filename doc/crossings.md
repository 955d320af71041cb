# CAYDS crossing corners

The CAYDS architecture (Mismatch, last paragraph) asks each block's shortest
bench to run once outside CI at the crossings that the ranges allow before
the corners count as closed. On 2026-12-24 (01:08 to 01:13 UTC) the eleven
short block benches ran on the schematic at three crossing corners of
`signoff/crossings.toml`, a one-off configuration that does not include the
locked limits, with

    signoff sim signoff/crossings.toml BENCH --corner ff_hot_lowv,ss_passive_low,ff_passive_high -j 3 --out build/h5/BENCH

for BENCH in bias, ota1_ac, ota1_op, ota1_cm, ota2_ac, ota2_step, comp,
clkgen, dac, switch_ron, int2_dac (int2_dac again at 01:12 UTC, after its
`as_printed` line was added; its figures did not change). The tree was HEAD
d520e24 with the uncommitted cells and benches of that morning; none of the
files these benches read changed during the runs (last change 01:01 UTC).
`signoff run` was not used for the figures: it would run every corner,
including the skipped one; `signoff run signoff/crossings.toml --only lock`
passes with "note: this configuration includes no locked *.limits.toml, so
its limits are its own".

| corner | process | vdd | temp | res, cap | run |
|---|---|---|---|---|---|
| ss_cold_low | ss | 1.62 V | -40 C | high | no: it is the main corner ss_cold, which CI holds |
| ff_hot_lowv | ff | 1.62 V | 85 C | low | yes |
| ss_passive_low | ss | 1.62 V | 85 C | low | yes |
| ff_passive_high | ff | 1.98 V | -40 C | high | yes |

ss_passive_low is at 85 C, the harder side for the two OTA loop benches (the
others were not tried at -40 C):
`signoff sim signoff/crossings.toml ota1_ac ota2_ac --corner ss_passive_low --at temp=-40,85 -j 3`
(2026-12-24) gave OTA1 gain 78.2 dB at -40 C against 75.9 dB at 85 C, OTA1
phase margin 99.8 against 72.0 deg, OTA2 phase margin 101.4 against 84.7 deg.

## Rows

Schematic, every figure from the command above, 2026-12-24. The three
`cross_*` rows carry the locked bars (ota1_gain, ota1_pm, ota2_pm of
`signoff/cayds.limits.toml`); the others are the project's own rows of
`signoff/cayds.toml` with their names and limits (ota1_a0_tt and ota1_gbw_tt
hold at tt only and are left out).

| bench | row | limit | ff_hot_lowv | ss_passive_low | ff_passive_high | result |
|---|---|---|---|---|---|---|
| bias | bias_ib1 | >= 9.5, <= 10.5 uA | 10.19 | 10.11 | 10.29 | met |
| bias | bias_ib2 | >= 4.75, <= 5.25 uA | 5.098 | 5.058 | 5.148 | met |
| bias | bias_current | <= 8 uA | 0 | 0 | 0 | met |
| ota1_ac | cross_ota1_gain | >= 66 dB | 65.14 **missed** | 75.91 | 78.09 | **missed** |
| ota1_ac | cross_ota1_pm | >= 55 deg | 67.39 | 71.98 | 69.63 | met |
| ota1_ac | ota1_a0 | >= 68 dB | 65.14 **missed** | 75.91 | 78.09 | **missed** |
| ota1_ac | ota1_pm_budget | >= 60 deg | 67.39 | 71.98 | 69.63 | met |
| ota1_ac | ota1_out_cm | >= 0.88, <= 0.92 V | 0.8952 | 0.8951 | 0.8946 | met |
| ota1_op | ota1_current | <= 60 uA | 54.66 | 52.32 | 55.02 | met |
| ota1_op | ota1_slew | >= 6 V/us | 13.71 | 14.7 | 12.76 | met |
| ota1_op | ota1_swing_gain | >= 68 dB | 59.97 **missed** | 71.25 | 77.68 | **missed** |
| ota1_cm | ota1_cm_overshoot | <= 20 % | 12.87 | 12.13 | 10.6 | met |
| ota2_ac | cross_ota2_pm | >= 45 deg | 80.37 | 84.73 | 78.7 | met |
| ota2_ac | ota2_pm_budget | >= 55 deg | 80.37 | 84.73 | 78.7 | met |
| ota2_ac | ota2_a0 | >= 50 dB | 65.66 | 69.77 | 70.76 | met |
| ota2_ac | ota2_current | <= 30 uA | 27.24 | 25.98 | 27.36 | met |
| ota2_step | ota2_settle | <= 350 ns | 109.9 | 123.9 | 117.9 | met |
| comp | comp_resolve | <= 50 ns | 1.11 | 1.556 | 0.847 | met |
| comp | comp_current | <= 3 uA | 0.6814 | 0.3919 | 0.5565 | met |
| comp | comp_hysteresis | <= 5 mV | 0.1 | 0.1 | 0.1 | met |
| comp | comp_first_decision | <= 0 | 0 | 0 | 0 | met |
| comp | comp_both_high | <= 0 | 0 | 0 | 0 | met |
| clkgen | clk_nonoverlap_12 | >= 3, <= 10 ns | 4.398 | 5.959 | 3.986 | met |
| clkgen | clk_nonoverlap_21 | >= 3, <= 10 ns | 4.415 | 5.981 | 4.002 | met |
| clkgen | clk_early_late | >= 1.5 ns | 2.269 | 3.592 | 2.099 | met |
| clkgen | clk_to_p2d | <= 25 ns | 10.41 | 15.22 | 9.658 | met |
| clkgen | clk_edges | <= 2 ns | 0.7291 | 0.8189 | 0.578 | met |
| clkgen | clk_current | <= 15 uA | 7.95 | 6.875 | 9.44 | met |
| dac | dac_ron | <= 4 kOhm | 0.7014 | 0.8709 | 0.5601 | met |
| dac | dac_both_on | <= 0 | 0 | 0 | 0 | met |
| dac | dac_current | <= 5 uA | 0.224 | 0.1186 | 0.1339 | met |
| switch_ron | switch_ron_top | <= 4 kOhm | 0.9967 | 1.679 | 0.5789 | met |
| int2_dac | int2_dac_step | <= 5 mV | 0.4261 | 0.2351 | 0.5404 | met |
| int2_dac | int2_dac_bp2 | <= 1 mV | 0.00046 | 8.6e-06 | 7e-07 | met |

3 misses in 34 rows, all at ff_hot_lowv and all OTA1 gain; every other row is
met at every crossing. No bench failed to run and no ngspice run was voided.

## Misses, for the lead

1. **cross_ota1_gain (locked bar 66 dB) and ota1_a0 (68 dB): ota1_ac.gain_db
   = 65.14 dB at ff_hot_lowv.** It is the temperature, not the supply: at
   ff_hot_lowv's process and passives,
   `signoff sim signoff/crossings.toml ota1_ac ota1_op --corner ff_hot_lowv --at temp=-40,27,85 -j 3`
   gave 77.4, 74.0, 65.1 dB, and `... --at vdd=1.62,1.8,1.98` gave 65.1, 65.3,
   65.2 dB (2026-12-24). So ff at 85 C misses at any supply, a case that none
   of the main corners (tt, ss_cold, ss_hot, ff_cold) has.
   Guess: OTA1's loads M3/M4 leave saturation. A scratch device probe
   (`signoff sim build/h5/probe.toml ota1_dev --corner ff_hot_lowv,ff_passive_high,ss_passive_low --schematic -j 3`,
   the deck build/h3/ota1_dev.sp, 2026-12-24) reads the loads' Vsd - Vdsat
   as 69 mV at ff_hot_lowv (Vsd 0.415 V, Vdsat 0.346 V) against 174 mV at
   ff_passive_high and 142 mV at ss_passive_low; the cell's comment sizes
   this margin at ss_hot only (>= 0.26 V). The loads' Vsd is M6's Vsg, which
   is least for ff lvt at 85 C, while the long loads' Vdsat is largest there.
2. **ota1_swing_gain (68 dB): ota1_op.gain_swing_db = 59.97 dB at
   ff_hot_lowv.** The same cause as 1, worse at full swing: the probe reads
   the worse load (M4) 59 mV from its Vdsat with the outputs at 0.9 +- 0.4 V;
   the figure is 64.6 dB at 1.98 V (`--at vdd=1.62,1.8,1.98`: 60.0, 63.9,
   64.6 dB), so it misses at every supply at ff 85 C.

## Other things seen

- int2_dac_bp2: with the bench as in `signoff/cayds.toml`, signoff did not
  judge the row: "row int2_dac_bp2, not measured: bp2_p1_mv is 0.00046262
  against at most 1 mV, so it seems not to be printed in mV; if it is right,
  give the [[bench]] as_printed = ["bp2_p1_mv"]". The figure is in mV (the
  deck's BP2 - VCM is 4.6e-7 V), so `signoff/crossings.toml` gives int2_dac
  `as_printed = ["bp2_p1_mv"]`; `signoff/cayds.toml` has no such line and may
  meet the same message at a main corner with figures this small.
- bias_current reads 0 uA at every crossing: cayds_bias draws nothing from
  VDD by design (its header), so the row is met trivially.
- Figures with no row that are low at ff_hot_lowv: ota2_ac.gain_swing_db =
  59.7 dB (64.4 ss_passive_low, 70.2 ff_passive_high); int2_dac.x2_cm_mv =
  30.4, 45.3, 62.2 mV at the three corners (x2's common mode less VCM at the
  last sample; cf. the pending mod_x2_cm_start).

## After the mend of OTA1

OTA1 was mended for the miss at ff_hot_lowv (loads 6/5, M6 unit 8/1.25,
MCY/MCX 4 units, MCT 2 units; design notes, OTAs and bias), and `ota1_op`
now turns its DC-path inductors into wires before its step. The three OTA1
benches ran again on the schematic at the three crossing corners, 24
December 2026, with

    signoff sim signoff/crossings.toml BENCH --corner ff_hot_lowv,ss_passive_low,ff_passive_high -j 3 --out build/h5b/BENCH

| row | limit | worst | at | range over the three corners |
|---|---|---|---|---|
| cross_ota1_gain, ota1_a0 | >= 66 dB, >= 68 dB | 73.81 dB | ff_hot_lowv | 73.81 .. 77.24 |
| cross_ota1_pm, ota1_pm_budget | >= 55 deg, >= 60 deg | 67.55 deg | ff_hot_lowv | 67.55 .. 72.96 |
| ota1_out_cm | 0.88 .. 0.92 V | 0.8935 V | ff_hot_lowv | 0.8935 .. 0.8942 |
| ota1_current | <= 60 uA | 57.42 uA | ff_passive_high | 54.68 .. 57.42 |
| ota1_slew | >= 6 V/us | 13.93 V/us | ff_passive_high | 13.93 .. 15.70 |
| ota1_swing_gain | >= 68 dB | 70.93 dB | ff_hot_lowv | 70.93 .. 76.96 |
| ota1_cm_overshoot | <= 20 % | 9.31 % | ff_hot_lowv | 5.11 .. 9.31 |

All met. The crossing is kept in `signoff/cayds.toml` as the rows
ota1_a0_ff_hot and ota1_swing_gain_ff_hot (ff_cold with temp 85 C and
1.62 V), which CI runs on the extracted OTA.
