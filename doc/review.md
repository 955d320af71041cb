# CAYDS review table

One row for each finding of the design review of the plan (R1 to R12) and of
the second review of the plan (cases 1 and 2): the test or run that shows it
fixed, its figure and its status. Figures come from `signoff run
signoff/cayds.toml` of 23 December 2026 (the run before the commit that
added them; the clean-clone CI run repeated it) on the schematic (no block is drawn
yet), at the corner named; "run" names the bench. Where a finding is to be
shown on the extracted core (the next stage: corners, mismatch and the drawn core),
the row says so.

| id | finding (short) | test or run | figure | status |
|---|---|---|---|---|
| R1 | settling budgeted at tt only | `int1_step` at every corner (row int1_settle, and int1_settle_target at ss_hot); `ota1_ac` prints gbw_mhz and beta at every corner | settle 120.4 ns tt, 160.1 ns ss_hot, 203.5 ns ss_cold, 77.1 ns ff_cold; GBW 9.57 MHz tt, beta 0.668 tt; beta GBW at ss_hot 0.681 x 7.54 = 5.1 MHz | met on the schematic; to be shown again on the extracted core |
| R2 | pair Cgg lowers beta | `ota1_ac` beta (|T|/|A| at 100 kHz, the pair's Cgg and the wiring included); `ota1_op` cgg_pair_ff | beta 0.654 (ff_cold) .. 0.702 (ss_cold); pair 11/5 um (55 um^2), Cgg 285 fF at tt | met; the `.noise` flicker integral is not yet a bench (a scratch run gave 5.4e-11 V^2 at ss_hot, against 1.5e-10; not a project run) |
| R3 | switch resistance in series with Cs1 | `switch_ron` (ron_sum_mid_kohm, the top-plate switch to the summing node at VCM) and `dac` (ron_max_kohm), every corner | 4.78 + 0.73 = 5.5 kOhm at ss_cold, 1.25 + 0.87 kOhm at ss_hot (bound 8) | met; the run of `int1_step` with ideal against real switches is not built yet |
| R4 | clock latency eats phase 2 | `clkgen` (rows clk_nonoverlap_12/21, clk_early_late, clk_to_p2d) and `int1_step` clk_to_p2d_ns, settle timed from P2D | non-overlap 3.23 ns ff_cold .. 9.45 ns ss_cold; early-late >= 1.67 ns; CLK to P2D 22.1 ns ss_cold (clkgen), 21.4 ns (int1_step) | met |
| R5 | standard gates do not conduct at mid-rail | `switch_ron` at every corner; `int1_step` and `dcmean` at ss_cold | LVT gate 3.41 kOhm worst over 0.45..1.35 V at ss_cold | met; `dcmean` at ss_cold: means -0.499997 / 0.300002 / 0.500005 |
| R6 | OTA headroom at ss_cold | `ota1_op` min_sat_margin_mv (row ota1_saturation) | 138.9 mV at ss_cold (worst device MCT), >= 138.9 mV at every corner | met |
| R7 | SC CMFB without a DC state | `ota1_ac` out_cm (row ota1_out_cm) at every corner; `dcmean` x1_cm_start_mv, x2_cm_start_mv (rows mod_x1_cm_start, mod_x2_cm_start) | out_cm 0.8946..0.8977 V; dcmean at the first window's start: x1 -8.6 (ss_cold) .. -22.9 mV (ff_cold), x2 +19.7 (ss_hot) .. +79.7 mV (ff_cold) | ota1_ac met; the start of the first window open (pending: mod_x1_cm_start, mod_x2_cm_start) |
| R8 | reset leaves x2 at zero; both references on | `dcmean` both_on_count and first_d (rows mod_both_on, mod_first_decision); `comp` first_d_after_reset and both_high_count; `dcmean_kick` (x2 moved by 1 mV through the first input sample) against `dcmean`, goal r8_kick | comp and dac: 0 and 0 at every corner; dcmean: no phase with both on and first decision 0 at every corner; r8_kick 1.3e-5 (bound 0.001): kick means -0.49998 / 0.30003 / 0.50007 against -0.50006 / 0.30002 / 0.50006 | met (the 1 mV reaches x2 through the input, see the bench) |
| R9 | N + 1 states for N decisions | pytest `tests/test_mean.py` (the bitstream with known mean and states on both window edges; N states refused); `dcmean` runs cycle 302 | corrected means equal the input to 1e-12; raw means -0.48, 0.28, 0.48 | met |
| R10 | C2b's bottom plate floated in phase 1 | `int2_dac` (rows int2_dac_step, int2_dac_bp2); `dcmean` ideal_miss_p05 (row mod_ideal_p05) with sign_miss, x1_step_err, x2_step_err | step error 0.23..0.59 mV, BP2 at VCM within 2e-6 mV at every corner; dcmean: 0 of 100 decisions differ from the ideal loop at tt, ss_cold, ss_hot, 20 at ff_cold (first at decision 23); sign_miss 0; step residuals <= 0.0005 (x1) and 0.001 (x2) of Vref | int2 met; the ideal-loop row open at ff_cold (pending: mod_ideal_p05) |
| R11 | OTA1's load changes by phase; slew follows GBW | `ota1_ac` pm_p1_deg and pm_p2_deg, pm_deg the lower (rows ota1_pm, ota1_pm_budget); `ota1_op` pair_gm_id, slew_tail_vus | pm 70.4 deg tt, 66.5 deg ff_cold (phase 1 the lower); pair gm/ID 11.5..15.9; slew 8.9 V/us (ss_cold) .. 12.9 | met on the schematic |
| R12 | OTA rows on the extracted OTA with its drawn network | `ota1_ac` once cayds_ota1 and cayds_sc1 carry layout keys | not drawn yet | open: drawn core (pending) |
| 2.1 | first decision forced in the DAC but not in D | `comp` first_d_after_reset (row comp_first_decision), `dcmean` first_d (row mod_first_decision) | 0 at every corner (comp) | fixed: the force is in cayds_comp, the DAC follows D |
| 2.2 | breaking the loop at SUMP/SUMN flatters the margin | `ota1_ac` by Tian's method with the loop closed, cayds_int1_wires included | pm as in R11 | fixed |

## Second review of the plan

Two cases from a second reading of the plan and the specification, entered
here in our own words.

1. The plan forced the first decision after reset inside the DAC only, so
   the DAC could feed back v = -1 while the output D, which the bench and
   the decimator read, said +1: the first window's mean would be off by 0.02.
   The comparator now owns the force: it stays in precharge with D = 0 from
   RSTI until the end of the first P1 after RSTI falls, and the DAC follows D.
2. Opening the loop at the summing nodes removes the pair's input
   capacitance from the returned side, which raises the second pole more than
   the crossover and can read 60 degrees for a true 50. `ota1_ac` now keeps
   the loop closed and measures the return ratio by Tian's double injection
   at the OTA's input pins, with cayds_int1's joining-wire estimates
   (`cayds_int1_wires`) in place; the formula was checked against a circuit
   with a known return ratio before use.
