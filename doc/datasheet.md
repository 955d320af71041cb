# CAYDS datasheet

CAYDS is a fully differential, second-order, 1-bit switched-capacitor
delta-sigma modulator on SKY130 with a sinc3 decimator by 500: the
diagnostics ADC of an optical-link transceiver, which digitises received
optical power, laser bias and die temperature. From a 1 MHz clock it gives
a 28-bit word at 2 kHz with a 1 kHz band. Received power spans decades, so
the headline figure is the dynamic range.

| headline | figure | view | run |
|---|---|---|---|
| dynamic range, 1 kHz band, OTA1 chopped | 91.3 dB at tt, 91.0 dB worst (ss_hot); unchopped 89.4 dB at tt, 89.1 dB worst | model | clean-clone CI run of 25 December 2026 (commit 1f42270) |
| SNDR at -6 dBFS, 1 kHz band, chopped | 89.8 dB worst (ss_hot); unchopped 88.0 dB worst | model | clean-clone CI run of 25 December 2026 (commit 1f42270) |
| DC offset, unchopped (CHOP = 0): int1's input-referred offset under mismatch, 3 sigma about the mean | 5.45 mV (mean +279 uV, band -5176..+5733 uV) | transistors, extracted core, 30 samples, tt | clean-clone CI run of 25 December 2026 (commit 1f42270) |
| DC offset, chopped (CHOP = 1) | 1.50 mV (mean -70 uV, band -1572..+1431 uV) | transistors, extracted core, 30 samples, tt | clean-clone CI run of 25 December 2026 (commit 1f42270) |
| DC offset, chopped and swapped (CHOP = 1, a straight and a swapped reading paired): (os_s - os_x)/2 | 8.6 uV, 1e-5 of full scale (mean -3.0 uV, band -11.6..+5.6 uV); swapped alone the modulator converts -u (mean_swapped -0.30008..-0.29961 at +0.3, 3 samples) | transistors, extracted core, 30 samples, tt | clean-clone CI run of 25 December 2026 (commit 1f42270) |
| offset's move over input common modes 0.6 to 1.2 V, chopped | at most 56.6 uV (ff_cold; 31.5 tt, 41.3 ss_cold, 16.7 ss_hot) | transistors, extracted core, nominal, every corner | clean-clone CI run of 25 December 2026 (commit 1f42270) |
| supply power | 164.0 uW at 1.8 V, 27 C | transistors, extracted core | clean-clone CI run of 25 December 2026 (commit 1f42270) |

## What it is

```
 VINP/VINN ─► INT1 ──x1──► INT2 ──x2──► COMP ──► D ──► sinc3 /500 ─► WORD[27:0], VALID
  (Cs1 bottom  ▲  OTA1+SC CMFB  ▲  OTA2+SC CMFB        StrongARM+SR latch
   plate BP1)  │  (drawn)      │
               └──── DAC ◄─────┴──── D            VREFP/VREFN/VCM: from the chip
 CLK, RST ─► CLKGEN ─► P1 P1D P2 P2D RSTI (+ complements)   IBIAS 1 uA ─► BIAS ─► IB1, IB2
 CHOP, SW ─►   └─► CH (OTA1's two choppers, fs/2), P1DS/P1DX (straight or crossed input)
```

Two delaying switched-capacitor integrators (Boser-Wooley), a1 = Cs1/Cint1 =
1/4, a2 = 1/2, b2 = 1/2; NTF = (1 - z^-1)^2, STF = z^-2. Bottom-plate
sampling with early (P1, P2) and late (P1D, P2D) phases; every switch an LVT
transmission gate, every capacitor `cap_mim_m3_1`. Each integrator is a
two-stage Miller OTA with switched-capacitor common-mode feedback; OTA1 is
chopped (below), and OTA2's outputs carry a clamp, two PMOS diodes each way,
that holds x2 under about 1.9 Vref in overload (at the loop's bound of
0.53 Vref it conducts 31 nA at tt and 53 nA at ss_hot, a DC sweep of the
clamp alone). The
comparator is a StrongARM with a NAND SR latch; the DAC switches the bottom
plates of Cs1 and C2b to VREFP or VREFN by D. RST is resampled by two
flip-flops to the start of a phase 1; while the inner reset is high, both
integrators are shorted, the comparator is held in precharge and D = 0, and
the first decision after it is forced to D = 0. The first integrator (OTA1
and its switched-capacitor network) is drawn and simulated from its
extracted layout; the other blocks are schematics.

The decimator (`rtl/cayds_sinc3.sv`) takes D at each rising edge of CLK
(the decision latched in the cycle before), integrates +-1 three times at
1 MHz and differentiates three times at 2 kHz in 28-bit two's complement:
WORD = 500^3 x the weighted mean of the last 1498 decisions, full scale
+-125,000,000, with VALID high for one clock per word. The first two words
after reset are partial.

## Ports

| port | direction | what |
|---|---|---|
| VINP, VINN | in | differential input; u = (VINP - VINN) / (VREFP - VREFN), full scale u = +-1 |
| VREFP, VREFN | in | references, VCM +- 0.45 V (0.9 V differential); the DAC draws 0.29 uA average from each (dac bench, tt) |
| VCM | in | common mode, 0.9 V |
| IBIAS | in | 1 uA into the bias block's NMOS diode |
| CLK | in | 1 MHz, 50 %; CLK high is phase 1 |
| RST | in | active high; released at any time, the inner reset ends at the start of a phase 1 |
| CHOP | in | static; 1 chops OTA1 at fs/2; taken while the inner reset is high, so a change acts after the next RST |
| SW | in | 1 samples the input crossed (the modulator converts -u); taken at each CLK rise, changed by the logic at a word boundary |
| D | out | the decision, 1 is v = +1, held from the rise of P1 to the next |
| VDD, VSS | supply | 1.62 to 1.98 V |
| clk, rst_n, d | in | decimator: CLK, reset (active low, asynchronous), D |
| word[27:0], valid | out | decimator: the word, two's complement, and its strobe |

## Modes

int1's input-referred offset enters the corrected mean one for one, and a
DC reading that spans decades is limited at its low end by that offset,
not by noise. Two modes remove it.

- **CHOP = 1** (every figure below unless a row says otherwise): OTA1 is
  chopped at fs/2 by two choppers (`cayds_chop`, four LVT transmission gates
  each): one between the input pins and the pair's gates, one between the
  first stage's drains and the second stage's gates (where Rz and Cc join).
  The pair's and the loads' offset and flicker are inside; CH toggles once a
  cycle at P2D's fall, the edge that starts phase 1, where int1 holds and
  neither Cs1 nor C2a loads OTA1. x1 then carries a square wave of about
  2 Vos at fs/2, which even windows and the sinc3's zeros at fs/2 cancel.
  CH is low while the inner reset is high and toggles from the first phase 1
  after it. What chopping leaves: the switches outside the choppers (the
  top-plate switches' channel charge, the clock's coupling into the summing
  nodes), as a systematic offset of the drawn layout and a random part.
- **SW = 1**: the crossed input switches (VINN onto the P side's Cs1, VINP
  onto the N side's) sample in place of the straight ones (P1DX in place of
  P1DS, gated from P1D by SW taken at the CLK rise). The modulator then
  converts -u with the same offset, so half the difference of a straight
  and a swapped reading holds u without the offset. The logic that drives
  SW and pairs the words is later work; a bench drives SW here.

## Operating conditions

| condition | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| die temperature | -40 to 85 C |
| clock | 1 MHz (OSR 500 for a 1 kHz band) |
| reference | 0.9 V differential about VCM = 0.9 V |
| bias | 1 uA |
| input | up to -5 dBFS for the peak SNDR; 0 dBFS overloads the loop (SNDR about 60 dB) |
| input common mode | 0.6 to 1.2 V: int1's offset moves by at most 56.6 uV (ff_cold; 31.5 tt, 41.3 ss_cold, 16.7 ss_hot) over it (row int1_cm_move, at most 90 uV, 1e-4 of full scale) |

The sign-off corners: tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, resistors
and capacitors high), ss_hot (1.62 V, 85 C, high), ff_cold (1.98 V, -40 C,
low).

## Figures

Every row of the specification. "extracted": OTA1 and its switched-capacitor
network from their extracted layouts (Magic, capacitance only), the other
blocks schematics; "model": the error-and-noise model (`model/`), whose
parameters come from block simulations at the same corner (below); "worst"
is the worst of the four corners; every modulator figure with OTA1 chopped. The run: the clean-clone CI run of 25 December 2026 (commit 1f42270), `.ci/run` from a clean clone on this 8-core machine.

| row | limit | figure | view | corner |
|---|---|---|---|---|
| mean_m05_typ, mean_p03_typ, mean_p05_typ | input +- 0.01 | -0.50048, 0.29987, 0.49996 (dcmean) | transistors, extracted core | tt |
| mean_m05, mean_p03, mean_p05 | input +- 0.02 | worst -0.50062 (ff_cold), 0.29978 (ss_cold), 0.49980 (ss_cold) | transistors, extracted core | all four |
| ota1_gain | >= 66 dB | worst 76.51 dB (ss_hot), either chopper state; 73.8 dB at ff, 85 C, 1.62 V (row ota1_a0_ff_hot) | extracted | all four |
| ota1_pm | >= 55 deg | worst 64.9 deg (ff_cold, the worse chopper state) | extracted, in its network, loop closed (Tian) | all four |
| int1_settle | <= 350 ns | worst 228.8 ns (ss_cold); 62.1 to 228.8 ns | extracted | all four |
| ota2_pm | >= 45 deg | worst 78.3 deg (ff_cold) | schematic | all four |
| sndr | >= 74 dB | worst 89.84 dB (ss_hot); 90.21 tt, 91.20 ss_cold, 90.77 ff_cold | model | all four |
| power | <= 400 uW | 164.0 uW | transistors, extracted core | tt |
| sndr_stretch | >= 82 dB | worst 89.84 dB (ss_hot) | model | all four |
| sfdr_stretch | >= 90 dB | worst 101.0 dB (ss_hot); 101.4 tt, 102.3 ss_cold, 101.9 ff_cold | model | all four |
| model_mean_m05, model_mean_p03, model_mean_p05 | input +- 0.01 | -0.50022, 0.29971, 0.49968 | model | tt |
| goal model_agreement | <= 0.005 | 0.00028 (at +0.5: 0.49968 against 0.49996) | model against transistors | tt |
| decimator_exact | 0 | 0 words differ | RTL (Icarus) against the Python twin | none bears on it |
| decimator_reset | 0 | 0 unknown output bits after reset | RTL (Icarus) | none bears on it |
| flow_setup_slack | >= 0 ns | 789.05 ns (the slow corner) | routed, sky130hd, 5 % derate | slow and fast Liberty |
| flow_hold_slack | >= 0 ns | 0.206 ns (the fast corner) | routed, sky130hd, 5 % derate | slow and fast Liberty |
| flow_violations | 0 | 0 (routing DRC, antenna, placement, KLayout DRC) | routed, sky130hd | |

Offsets under mismatch (30 fixed-seed samples at tt, 3 sigma about the
mean, the same CI run): OTA1 3.92 mV, OTA2 13.90 mV, comparator 13.66 mV. The modes under
mismatch (`dcmean_modes`, 3 samples, one run a sample through a reset):
chopped means within 5.5e-4 of -0.5, +0.3 and +0.5 (rows within 0.003),
unchopped within 7.3e-3 (rows within 0.01), swapped -0.30008..-0.29961.
Overload (`overload`, every corner): back inside the loop's bounds 16
(ss_hot) to 21 cycles (ff_cold) after 40 cycles at +1.25 (row 30), the
last 40 cycles' mean 0.49984..0.50006. CH turns exactly once a cycle, at
P2D's fall, in every modulator and int1 run (ch_wrong 0).
int1's offset in each mode is in the headline. OTA1's noise in its phase-2
network, unchopped (`ota1_noise`): 23 Hz to 1 kHz integral 3.39e-11 to
5.24e-11 V^2 (ss_hot the most), budget 1.5e-10. The project's other rows
(block budgets, clock and its mode phases, comparator, DAC, start-up,
common mode, the modes' rows under mismatch, overload) are in
`signoff/cayds.toml`, all in CI; all are met in the same run but
mod_ideal_p05, a listed miss (see Open).

## Curves

![Spectrum at -6 dBFS at the worst corner, model](spectrum.png)

The model's spectrum at -6 dBFS at ss_hot, the corner of the lowest SNDR:
2^17 decisions, periodic Hann, as the row sndr measures it (`make plots`,
24 December 2026, 05:33 UTC; the blocks were fitted by a `signoff sim` of the bench
`model` at that corner in the same make run). That run came before OTA1's
choppers: its loop is unchopped; the curves in chop mode are not remade yet.

![SNDR against input level, model](sndr_level.png)

SNDR against input level at tt and ss_hot (`make linearity`, 24 December 2026, 05:32 UTC,
unchopped, before the choppers; records in `records/linearity.csv`). Dynamic range: the peak level less the
level where the SNDR crosses 0 dB.

![The first integrator's step on the extracted core](int1_step.png)

The first integrator's 0.4 V differential step on the extracted core at tt
and ss_cold, timed from the rise of P2D (`make plots`, 24 December 2026, 05:33 UTC, bench
`int1_step`, on the core drawn before the choppers and the smaller P2 switches).

![The drawn first integrator](int1_layout.png)

The drawn first integrator: the switched-capacitor network with its 106
unit MIMs in common centroid (left) and OTA1 with its common-centroid input
pair (right), 296 x 102 um; zero DRC errors in Magic and KLayout, LVS match
in netgen.

Long spectra at 2^20 decisions at every corner are in
`records/spectra.csv` and `records/spectra.png` (`make spectra`,
24 December 2026, 05:32 UTC, unchopped, before the choppers): SNDR 86.7 (tt), 88.1 (ss_cold), 86.3 (ss_hot) and 87.5 dB (ff_cold), SFDR 93.8 dB or more. At 2^20 the band reaches down to 2.9 Hz and takes
in more of OTA1's flicker noise; from 23 Hz, as at 2^17, the SNDR is
87.7 to 89.5 dB and the SFDR 104.0 dB or more.

## The model's parameters

Fitted in the clean-clone CI run of 25 December 2026 (commit c73e0a3, the
bench `model` at each corner), each from the bench named (the model runs
its own copy of each bench at the corner; benches share no results); the
int1 offset row from the CI run of commit 1f42270, on the mirrored core.
The other rows were not remade from that run: OTA1's gain reads as here
there; the rest were not compared.

| parameter | unit | tt | ss_cold | ss_hot | ff_cold | from |
|---|---|---|---|---|---|---|
| OTA1 DC gain | dB | 76.80 | 76.66 | 76.51 | 77.24 | ota1_ac.gain_db |
| OTA1 feedback factor beta, phase 2 |  | 0.6547 | 0.6745 | 0.6703 | 0.6366 | ota1_ac.beta |
| OTA1 loop crossover, beta GBW | MHz | 6.815 | 10.45 | 5.524 | 9 | ota1_ac.ugf_p2_mhz |
| OTA1 slew rate | V/us | 13.41 | 13.9 | 11.65 | 15.71 | ota1_op.slew_vus |
| OTA1 swing (gain within 20 dB of its peak) | V diff. | 1.51 | 1.25 | 1.23 | 1.60 | model/decks/swing.sp |
| int1 R Cs1 (DAC and top-plate switches) | ns | 0.90 | 3.52 | 1.58 | 0.51 | dac.ron_max_kohm, switch_ron.ron_sum_max_kohm, caps |
| OTA2 DC gain | dB | 70.40 | 69.86 | 69.74 | 70.76 | ota2_ac.gain_db |
| OTA2 beta, phase 2 |  | 0.4388 | 0.5009 | 0.4472 | 0.4364 | ota2_ac.beta |
| OTA2 loop crossover | MHz | 4.931 | 5.908 | 3.903 | 6.676 | ota2_ac.ugf_p2_mhz |
| OTA2 slew rate | V/us | 9.214 | 7.778 | 7.245 | 11.68 | ota2_step.slew_vus |
| OTA2 swing (with its clamp) | V diff. | 0.94 | 1.18 | 0.88 | 1.02 | model/decks/swing.sp |
| int2 R C2a | ns | 0.76 | 2.72 | 1.48 | 0.38 | switch_ron, caps |
| phase-2 time after the clock latency | ns | 487.9 | 477.1 | 480.5 | 491.9 | half period less clkgen.clk_to_p2d_ns |
| Cs1, charge into Cint1 per volt | fF | 549.3 | 632.3 | 632.3 | 473.7 | model/decks/caps.sp |
| Cs1's top node as its switch opens | fF | 641.8 | 698.9 | 726.5 | 562.7 | model/decks/caps.sp |
| C2a (top node), C2b | fF | 403, 106 | 329, 123 | 447, 123 | 349, 91 | model/decks/caps.sp |
| OTA1 white noise, input-referred | V^2/Hz | 1.58e-15 | 1.08e-15 | 2.27e-15 | 9.73e-16 | ota1_noise.white_v2hz |
| OTA1 flicker at 100 Hz x 100 Hz, slope | V^2, - | 1.23e-11, 1.187 | 9.17e-12, 1.183 | 1.4e-11, 1.186 | 9.67e-12, 1.188 | ota1_noise.kf_v2, flicker_exp |
| comparator offset | mV | 0.103 | -0.015 | 0.015 | 0.015 | comp_offset.offset_mv (no mismatch) |
| comparator hysteresis | mV | 0.1 | 0.1 | 0.1 | 0.1 | comp.hysteresis_mv (a bound: the smallest step tried) |
| int1 offset, chopped and unchopped | uV | -219, +5 | -208, +5 | -192, -3 | -248, +50 | int1_offset.offset_chop_uv, offset_nochop_uv (no mismatch) |

The model's own figures at each corner (tt, ss_cold, ss_hot, ff_cold; CI
run of commit 1f42270), OTA1 chopped: SNDR 90.21, 91.20, 89.84 and 90.77
dB; unchopped 88.39, 89.54, 87.97 and 89.13 dB (row chop_gain: 1.64 dB or
more); dynamic range 91.32, 92.29, 91.02 and 91.93 dB, unchopped 89.44,
90.57, 89.06 and 90.22 dB (row model_dr); SFDR 101.0 dB or more; means at
-0.5, +0.3, +0.5 within 0.00035 of the input at every corner, with int1's
nominal offset of each mode from its own `int1_offset` run.

In-band noise, input-referred (V^2; the signal at -6 dBFS is 0.101 V^2):

| term | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| kT/C of Cs1 (model) | 6.54e-11 | 4.29e-11 | 6.72e-11 | 5.95e-11 |
| OTA1 thermal (model, estimate) | 3.39e-11 | 3.56e-11 | 3.94e-11 | 2.75e-11 |
| OTA1 flicker and white, 23 Hz to 1 kHz, unchopped (ota1_noise.inband_v2) | 4.57e-11 | 3.39e-11 | 5.24e-11 | 3.55e-11 |
| sum, chopped (kT/C and thermal) | 9.94e-11 | 7.84e-11 | 1.07e-10 | 8.70e-11 |
| signal over the sum, chopped | 90.1 dB | 91.1 dB | 89.8 dB | 90.6 dB |
| sum, unchopped | 1.45e-10 | 1.12e-10 | 1.59e-10 | 1.22e-10 |
| signal over the sum, unchopped | 88.4 dB | 89.5 dB | 88.0 dB | 89.2 dB |

Each ratio matches the model's SNDR in its mode within 0.1 dB: chopping
moves OTA1's flicker out of the band, and int2, the comparator and
quantisation add little.

kT/C is exact for the model's sampling law; OTA1's thermal term folds its
`.noise` density through (pi/2) beta GBW and its flicker term is shaped to
the `.noise` spectrum: both are estimates (design review S6).

## Decimator and its layout

Yosys synthesises `cayds_sinc3` to 206 flip-flops (7 x 28 bits, a 9-bit
counter and VALID). The kit's stock OpenROAD flow (sky130hd, `flow/`) places
and routes it at the 1 MHz clock with a 5 % derate at the slow (ss, 100 C,
1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners: worst setup slack 789.05 ns (slow), worst hold slack 0.206 ns (fast), no routing, antenna, placement or DRC violation; 1,986 cells (455 of them taps), 15,758 um^2 of cells on a 189 x 189 um die, 46 % full (the bench `flow`, 2.6 minutes on 3 cores). The flow's
`make lvs` fails as installed, so the decimator has no LVS here.

## Open

- mod_ideal_p05 stays a listed miss (signoff/pending): 0 to 27 of the
  100 decisions of the +0.5 window differ from the ideal loop started from
  the same measured states. The per-step residuals are within their rows
  (mod_x1_step, mod_x2_step); a decision taken with x2 within such a residual
  of zero moves the loop onto a neighbouring orbit with the same mean. The
  row compares orbits, not accuracy.
- An RST asserted while P2D is high turns both reference switches partly on
  for about an inverter's delay: the comparator's latch reset moves D under
  P2D and the DAC decodes D alone (both_on_max 0.71 in a bench that did so;
  design notes). Listed as dac_reset_gate; the benches assert RST in phase 1.
- offset_nochop, a stretch row, reads 5.45 mV 3 sigma against OTA1's own
  4.5 mV budget (the mirrored core; 3.07 mV on the core before it, with 16
  cycles a part); not investigated further in this stage.
- The cost table's caps that the run misses, if any, are in the README
  beside it.
- What chopping leaves: a systematic offset of the drawn core, about
  -218 uV chopped at tt without mismatch (the chopper's clock columns beside
  A1P and A1N since the core was mirrored; +9 uV unchopped), and a random
  part, the top-plate switches' charge (the headline). The swap removes
  both: (os_s - os_x)/2 in the headline.
- The input chopper loads each summing node with about 90 fF against the
  review's 30 fF budget; settling holds (int1_settle) with the switches as
  drawn.
- The curves (spectrum, SNDR against level, the long spectra) were made
  before OTA1's choppers and are not remade in chop mode yet; the figures
  above are.
- Thin margins on the extraction: OTA1's GBW at tt, 9.30 MHz against the
  9 MHz budget; its phase margin 65.0 deg at ff_cold against the 60 deg
  budget (55 deg the limit).
- The noise model's OTA terms are estimates (design review S6); OTA2's and
  the comparator's noise are not modelled, and OTA1's flicker in chop mode
  is its sequence times (-1)^n, an estimate.
- Later work in the specification: the two-point gain trim (gain_trim) and
  the logic that drives SW and pairs the words.
