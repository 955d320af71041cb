# CAYDS design notes

Each design failure met while building CAYDS: symptom, cause, fix. Figures
name the bench and corner that showed them (`signoff sim signoff/cayds.toml
BENCH --corner C`, December 2026).

## Switched-capacitor networks and the loop

**The comparator decided against x2.** Symptom: in the first `dcmean` run at
tt the corrected means were right, but decisions disagreed with the sign of
x2 (D = 0 with x2 = +0.06 V, D = 1 with x2 = -0.11 V) and |x2| reached 1.0 Vref.
Cause: `cayds_sc2`'s CMFB refresh capacitors, charged to VCM - VBC in phase
2, joined the outputs at the rise of P1, the instant the comparator
evaluates x2: they shorted x2 by about a third for 10 ns. Fix: int2's refresh
capacitors join the outputs in phase 2 (when int2 is settling anyway) and are
refreshed in phase 1. `cayds_sc1` keeps its refresh in phase 1, where x1 has
480 ns to recover before C2a samples it and phase 2 settling stays unloaded.
A dip of ~8 % of x2 at the rise of P1 remains (the comparator's kickback and
the top-plate switches), short of any sign change.

**The comparator still decided against x2, and the cause was numerical.**
Symptom: after that fix, the sign-off run's `dcmean` at tt still had 43 of 300
decisions against the sign of x2 (D = 0 with +57 mV at the comparator's
inputs), and |x2| reached 1.26 V. The comparator alone, fed the same input
and clock waveforms, decided right. Cause: the default trapezoidal
integration, at the default tolerances and with the large circuit's time
steps, resolved the StrongARM's regeneration wrongly. With Gear integration
(at the default reltol, or at 3e-4 or 1e-4) a 24-cycle run of the modulator
had no such decision, and x2 followed the ideal loop's 0.225, 0.056, -0.281
(0.25, 0.0625, -0.3125 ideal). Fix: `dcmean` integrates with Gear.

**x1 drifted during the stretched phase 2.** Symptom: `int1_step` read 633
ns at ss_hot and 877 ns at ff_cold, against 141 ns at tt: x1 crept by 0.3 to
0.5 mV/us long after the step. Two causes, found one after the other:
1. Leakage, at ss_hot. The off LVT switches beside the summing nodes (top
   plate to VCM, the reset switch across Cint1) had tens of mV (summing-node
   common mode off VCM) or up to 0.4 V (x1 across Cint1) across them; a p lvt
   8/0.35 leaks 1.2 nA with 20 mV across it at ss_hot, 52 pA at L = 1 um (a
   single-device sweep). In a private copy with every switch's PMOS at 1 um,
   `int1_step` at ss_hot (default tolerances) fell from 633 to 207 ns; at
   ff_cold, where leakage is small, it stayed at 363 ns. Fix: the reset across
   each Cint is a T-switch whose midpoint sits on VCM while off; the switches
   that stay off beside a holding node take a 1 um PMOS (`cayds_tg` parameter
   lp); the top-plate-to-summing-node switch, in series with Cs1, takes lp = 1
   at wn = 12 to stay at 4.8 kOhm at ss_cold (`switch_ron`). The switches onto
   CMC took lp = 1 for one run and are back at the default length, where the
   charge their PMOS and NMOS inject onto CMC is closer to balanced. Their
   return did not change int2's output common mode at the first window's
   start (+19.7 to +79.7 mV in the last sign-off run, pending): that offset
   appeared with the move of int2's CMFB refresh to phase 2; its cause was
   the CMFB switches' channel charge (below).
2. Numerics. With both fixes the drift remained: ngspice's default reltol of
   1e-3 lets the charge on the floating summing nodes wander by ~0.4 mV of x1,
   the whole 0.1 % band. reltol = 1e-4 with Gear integration removes it:
   `int1_step` then reads 79 ns (ff_cold) to 204 ns (ss_cold). `int1_step`
   and `int2_dac` set these options; `dcmean` took over 40 minutes a corner
   with them (the sign-off run's limit) and keeps the defaults, where a 1 mV
   error of x1 moves a corrected mean by only 4.4e-5.

**The int2 bench saw steps in phase 1.** Symptom: `int2_dac` reported a 138 mV
step error; x2 moved at the start of phase 1. Cause: the bench changed D at
the CLK rise, while P2D and P2 were still high, so the DAC flipped C2b's
plate into a closed integration. The comparator changes D only at the rise
of P1, after the non-overlap. Fix: the bench moves D a quarter cycle into
phase 1. Error now 0.36 mV at tt.

**`ota1_ac` found no or a false operating point.** Symptom: at ss_hot gmin
and source stepping failed; at ss_cold the phase-1 copy converged with VBC at
-0.9 V and a loop gain of -34 dB. Cause: the bench's ideal DC common-mode law
(CMC = VBC + Vout_cm - VCM through 1 GH) offers a path that the circuit does
not have: a VBC below ground turns on an off CMFB refresh switch and the ideal
source absorbs the bias current. Fix: a .nodeset of the outputs, summing
nodes, VBC and CMC, and VBC clamped at 0.3 V inside the law (the real VBC is
0.6 to 0.75 V).

**The integrators' output common mode jumped by phase.** Symptom: in `dcmean`
at ff_cold (schematic, 24 December 2026) int1's output common mode sat at
-2.5 mV at the end of every phase 1 and +36 mV at the end of every phase 2;
int2's at +80 mV at the end of every phase 1 and +3.7 mV at the end of
phase 2, from the first cycle after reset on (the rows at the first window's
start read -23 and +79 mV). Cause: CMC floats on its sense capacitors, and in
the phase when the refresh capacitors leave it, the channel charge of the
CMFB switches (LVT gates n 4/0.15, p 8/0.35: the PMOS half's charge
dominates) lands on CMC; the output stage then needs its old CMC, so the
output common mode moves by Q/Cc (Cc = 2 units a side in int1, 1 in int2,
hence the larger jump in int2). Fix: the nine CMFB and CMC-reset switches of
each network at n 0.5/0.15, p 1/0.35; a 40-cycle copy of `dcmean`
(build-local, schematic, ff_cold) then read int1 -6 mV / -2 mV and int2
+4 mV / -5 mV at the phase ends, and 13 mV at the first window's start.

## Bounds

**Per-step residuals of the loop (design review R10; rows mod_x1_step,
mod_x2_step).** `dcmean` fits each step to the loop's equations and prints
the largest residual in Vref. What a healthy loop leaves, at the plan's
budgets, in Vref = 0.9 V:
- x1: integrator leak from A0 >= 66 dB, (1 + Cs1/Cint1) |x1| / A0 <=
  1.25 x 0.69 / 2000 = 4.3e-4; settling to 0.1 % of the largest step
  (a1 x 1.5 = 0.375 Vref), 3.8e-4; OTA1 offset through Cs1 (about 1 mV on
  the schematic), a1 x 1 mV / 0.9 V = 2.8e-4; charge injection at the
  bottom-plate switches, taken as another 2.8e-4. Sum 1.4e-3: bound
  1.5e-3. A constant residual e moves a corrected mean by e / a1, so the
  bound keeps that share under 0.006, inside the 0.01 row.
- x2: leak from A0 >= 50 dB, (1 + 0.75) x 0.53 / 316 = 2.9e-3; settling to
  1 % of a step of up to 0.4 Vref, 4e-3; OTA2 offset (a few mV through a2),
  1e-3. Sum 7.9e-3: bound 8e-3. x2 errors reach the mean only through the
  first integrator's gain, so this bound guards the loop's shape, not the
  mean.

**A decision against 194 mV at ss_cold, once, and it was numerical.**
Symptom: `dcmean` at ss_cold (schematic, 24 December 2026, with OTA1 as it
was before its mend for ff 85 C) held D = 0 at cycle 250 with x2 =
+0.194 V; the comparator's hold latch set at the rise of P1 with RSTI low,
so the StrongARM never evaluated. Cause: one accepted 0.41 ns Gear step
whose end point was the latch's other stable state; no input of the latch
moved first (RSTI within 3.4 mV of ground, the clock generator's flip-flops
quiet, VDD ideal). The same window with the step capped at 20 ps, or the
whole run at reltol 1e-4, or the comparator alone fed the saved port
waveforms, all decided D = 1, with HOLD disturbed by at most 9 mV at the rise
of P1. Fix: none in the circuit. The row mod_sign catches such an event;
the sign-off runs after it read 0 at every corner.

## Benches and measurement code

- `clkgen_rst` first required RSTI to fall on exactly the second CLK rise
  after RST. At ff_cold an RST fall 1.3 ns after a CLK rise was still taken
  by the first stage (its local clock lags CLK), so RSTI fell one cycle
  sooner, clean and at a phase-1 start. The check now asks for a clean
  release at a phase-1 start one to three rises after RST, which is what a
  synchroniser promises for an edge inside its aperture.
- `startup` first counted decisions against the sign of x2 whatever x2 was:
  at ss_cold two decisions on x2 = -0.33 and -0.95 mV (u = 0 idles near zero)
  counted. Decisions on |x2| under the comparator's specified 1 mV resolution
  are now counted apart (near_zero).
- `int1_switch` (design review R3) times both copies into the 0.4 mV band,
  where the difference is ill-conditioned: the switches change the kick at
  P2D and with it the slow tail, so the real copy settled 7.1 ns sooner than
  the ideal one at ff_cold; with extraction-like capacitances added to both
  copies (a scratch variant) it read -29 ns at tt and +29 ns at ff_cold,
  while the difference at 10 % of the step stayed at 1.3..1.8 ns. The row
  bounds the 0.4 mV difference either way, as the review asks; the 10 %
  figure is printed beside it.
- `.param` values cannot be read in `.control` (`$&tstop` failed with "TSTOP
  is invalid"); `.tran` takes `{tstop}` as a dot-card, and other parameters
  reach `.control` as constant node voltages (`VPTB ptb 0 {tbeg}`).
- In `.control`, `>` and `<` are output and input redirections, also inside
  `if`: comparisons are written `gt` and `lt`.
- The `dcmean` post script first passed 303 decisions with 303 states to the
  window code, which (rightly) refused it: the windows take the decisions of
  cycles 0..301 and the states of cycles 0..302.
- The `int1_step` post script first read "x1 before the step" 1 ns before
  P2D rose, after P2 had already joined Cs1 to the summing node: the step
  read 0.383 V for 0.400 V. It now reads x1 at the CLK fall, the end of
  phase 1.
- Measurement code (`cayds/`): a white-noise SNDR check in the plan's band
  scatters 0.43 dB (1 sigma) a record, so the test uses a wide band, the mean
  of 16 seeded records and an exact comb; SFDR from one bin read a Hann-
  windowed harmonic 1.76 dB high, so spurs read three bins as the signal does;
  a garbled first wrdata row was once taken for a header, now a header is a
  line with no number in it.

## Clock generator, comparator, DAC

- First clock generator: non-overlap 2.69 ns and early-to-late 1.21 ns at
  ff_cold (under 3 and 1.5). Cause: the spread from ss_cold to ff_cold is 2.9,
  not the delay tables' 2.0 to 2.1, because the MIM corner moves with the
  process corner and the next gate's trip point adds to it. Fix: NOR load
  450 -> 558 fF, delay stages 98 -> 145 fF, NOR pull-down widened so the edge
  that ends a phase stays fast (CLK to P2D 22 ns at ss_cold).
- First comparator held its last decision at +-1 mV (hysteresis over 1 mV).
  Cause: the SR latch's gates loaded the StrongARM outputs with a
  state-dependent Miller capacitance. Fix: two equal inverter pairs between
  the StrongARM and the NAND latch; correct at 0.1 mV after a 500 mV opposite
  decision.
- The comparator's hold let the first decision after reset through in the
  modulator: `dcmean` read D = 1 in the first cycle at ss_cold, ss_hot and
  ff_cold (its own bench held). The hold was a master-slave flip-flop of
  transmission gates sampling RSTI on the fall of P1; at the rise of the
  first P1 after RSTI fell its state flipped within one time step, before
  its clocks had moved (a second clock pair for the master, delayed by two
  inverters, did not cure it). Fix: a static NAND SR latch, set by RSTI and
  reset by a pulse of three inverter delays (53 fF each) after each fall of
  P1 while RSTI is low; nothing acts on the rise of P1. A 3-cycle run of the
  modulator then held D = 0 through the first P1 at all four corners and
  decided at the second; `comp` kept its figures (first_d_after_reset 0,
  resolve 0.85..1.61 ns, 0.44..0.47 uA).
- A NAND latch with both inputs low gives D = DB = 1 (design review R8). Fix:
  output gating D = Q and not QB, DB = QB and not Q.
- The delay script stopped on a negative delay (a fast X8 inverter with a
  slow 2 ns input crosses 50 % before its input): accepted; only slews must
  be positive.

## OTAs and bias

- One 12 um output device mirrored 13 uA instead of 10 from a 1.2 um diode
  (narrow-width threshold). Fix: every ratio as separate unit instances.
- `nf = 10` came out 4 % low at ff_cold against ten separate units: the kit's
  finger model is not the separate devices. Fix: separate instances.
- A nulling resistor made of a triode PMOS with its gate on VSS spread from
  6.4 kOhm (ff_cold) to 269 kOhm (ss_cold), where GBW read 68 MHz and the
  phase margin -19 deg. Fix: n-well on the source and a gate bias that tracks
  the second stage (Rz gm6 = 1.25..1.43; 3.05 at ss_cold, where the zero is
  in the left half-plane and adds phase).
- Cascode compensation, first try: a stuck operating point (a positive
  feedback loop through the common-mode sense diode). Second try: +4.4 dB of
  peaking near 63 MHz (non-dominant poles with damping 0.23). Abandoned for
  Miller with the tracking Rz.
- Tail headroom 124 mV at tt and 72 mV for the common-mode tail at ss_cold.
  Fix: a denser NMOS unit (w 1.5 -> 2.5 um) and wider sense devices: >= 139 mV
  at every corner (`ota1_op`).
- OTA bench: 1 F coupling capacitors (C/h ~ 1e10 S) gave "timestep too small"
  depending on line order; 10 nF and Gear integration. A 2 V, 1 ns step kicked
  the output 1 V the wrong way (40 uA fed forward through Rz and Cc); the
  bench uses the plan's 0.4 V step with a 4 ns edge.
- OTA1's gain at ff, 85 C, 1.62 V (a crossing of the ranges, `signoff/crossings.toml`,
  24 December 2026) read 65.1 dB, and 60.0 dB at full swing. Cause: the loads'
  Vsd is M6's Vsg, only 0.39..0.41 V there, against a load vdsat of 0.35 V
  once the loads had gone to 1.5/6 for offset (review S5). Fix: loads 6/5
  (vdsat 0.18 V), M6's unit 8/1.25 (wider loads alone left 67.2 dB at full
  swing: M6 near triode at 0.33 V Vsd), MCY/MCX 4 units and MCT 2 units to
  keep the inner loop's pole at Y (6/6 loads gave 17..23 % overshoot of Y).
  The crossing is kept as the rows ota1_a0_ff_hot and ota1_swing_gain_ff_hot.
- The schematic read 1.8 dB more gain than the extraction at tt: the pair is
  drawn as four 2.75 um fingers a side, whose output conductance is higher
  than one 11 um device's. Fix: the schematic pair written as its fingers.
- Extracted GBW at tt 8.83 MHz (floor 9): about 42 fF between OUT and Z
  beside Cc, and wiring at A1. Fix: Cc 21.5 um square (9.21 MHz extracted).
- Benches: 1 GH DC-path inductors stalled transients ("timestep too small")
  under signoff's ngspice settings in `ota1_cm`, `ota1_op` and a combined
  `ota2_ac`; `ota1_cm` uses 1 GOhm, `ota1_op` turns its inductors into wires
  before the step, and OTA2's step has its own bench (`ota2_step`). 1 TOhm
  paths gave a false operating point (1e-12 S is no more than gmin). With the
  comparator clocked in `ota2_ac`'s phase-1 copy the operating point sat at
  the latch's balance point: the comparator is held in reset there.

**OTA1's device table (schematic only; design review S3).** Device probes do
not survive the flat extraction, so these stay a recorded table, not rows:
`signoff sim signoff/crossings.toml ota1_dev --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot_lowv`, 24 December 2026, OTA1 as mended.

| figure | tt | ss_cold | ss_hot | ff_cold | ff 85 C 1.62 V |
|---|---|---|---|---|---|
| smallest Vds - Vdsat, mV | 147.7 | 138.2 | 129.0 | 165.1 | 163.9 |
| pair gm/ID (<= 16, R11) | 12.8 | 15.6 | 11.5 | 15.2 | 11.5 |
| gm3/gm1 | 0.82 | 0.86 | 0.86 | 0.78 | 0.79 |
| load Vsd / Vdsat, V | 0.566 / 0.146 | 0.764 / 0.109 | 0.553 / 0.157 | 0.597 / 0.131 | 0.390 / 0.176 |
| pair Cgg a side, fF | 277.5 | 285.5 | 272.7 | 285.1 | 271.9 |
| gm6, uS | 158.8 | 190.0 | 145.1 | 184.7 | 140.5 |
| Rz gm6 | 1.52 | 3.26 | 1.66 | 1.44 | 1.41 |

## Drawn core

- Magic counts the metal4 over metal3 under a MIM's capm as wiring: a full
  metal4 top plate read 138 fF from SUMP to OUTP across Cint1 (3.5 fF a
  unit). The top plates are 1.3 um metal4 strips with three via columns:
  73 fF.
- `devices.cuts()` centred cuts off the 5 nm grid and drew 0.165/0.175 um
  cuts (licon.1..3 in both DRC decks): it now snaps the centre first.
- The two leaves' tap rings stopped li and metal1 0.04 um short of the
  abutting edge (li.3, met1.2 at the joint): the rings are drawn flush there.
- Widening OTA1's load rows put p-diffusion more than 15 um from an n-tap
  (Magic LU.3): an n-tap strip between the load rows.
- The pair's dummies sit on their own diffusion tied to VSS: ABBA puts drains
  at the row ends, where a shared-diffusion dummy would be a real device on
  A1P/A1N.
- signoff wants the assembly's switch subcircuit with cayds_sc1's schematic
  (a list of two files) and not as a listed cell in the core configuration:
  listed without a layout, the settle row fails for a cell with no layout.


## Model, decimator, flow

- The plan's ideal SQNR (112.5 dB at 2^17 clocks, 110.9 dB at 2^18) and the
  measurement code's (114.1 and 111.2 dB) are both reproduced by the window
  alone. With numpy's `hanning(N)`, the symmetric N-point window, the ideal
  loop reads 112.47 and 110.91 dB; with the periodic window of `cayds/spectrum.py`
  (w[n] = 0.5 - 0.5 cos(2 pi n / N)) 114.12 and 111.17 dB. The symmetric
  window is not periodic in N: a pure coherent tone at -6 dBFS then leaks
  into the band 117.4 dB below itself (123.4 dB at 2^18), which adds to the
  loop's own noise. The project's definition: periodic Hann, the tone's five
  bins (bin 37 +- 2) as signal, bins 3 to 1 kHz (bin 131 at 2^17) as band,
  2^17 clocks from reset with no settling-in. Read with a one-off script
  over `cayds.mean.ideal_loop`; the ideal-loop pytest case of the model
  reproduces that loop bit for bit.
- Planted circuit fault for the row sndr. First try: IB1's mirror cut to
  one unit of ten (1 uA for OTA1); the model at tt alone read 82.7 dB, which
  looked uncaught. Second: one half-width unit (about 0.5 uA): 62.0 dB at
  tt, but in the sign-off run's fault pass `ota2_ac`, which holds a copy of
  OTA1 as x1's driver, found no loop crossover at ff_cold; the model bench
  stopped there, as it must when a block simulation fails, and signoff
  counted the row as an error, not as a caught fault. Cause of the first
  reading: CAYDS is limited by noise, and at tt the starved OTA1 (73 dB,
  1.26 MHz crossover, 1.56 V/us) still slews and settles within the 488 ns
  of phase 2 (linear error ~2 %, a gain error the loop does not see); the
  slow corners slew less. With the tt blocks and OTA1's slew rate and
  crossover divided together, the model read 75.5 dB at a tenth (1.36 V/us)
  and 71.1 dB at a twentieth (0.68 V/us). Kept: the one-unit fault, which
  runs at every corner and reads 82.7 (tt), 61.1 (ss_cold), 66.0 (ss_hot)
  and 84.3 dB (ff_cold): the row's worst corner fails (`signoff sim` of the
  bench `model` with the patched bias cell, 24 December 2026).
- OTA1's flicker noise falls as f^-1.19 in the kit's models, not 1/f
  (`ota1_noise`, flicker_exp 1.18..1.19 at the four corners). A kf/f fit at
  100 Hz overstates the 23 Hz..1 kHz integral by about 5 %; the model shapes
  its flicker sequence to kf/f (100 Hz/f)^(x - 1) with the fitted slope x.
- ngspice 45 crashes on `meas ... integ` over a real vector; `ota1_noise`
  integrates a complex copy of the spectrum.
- kT/C of Cs1: the charge the summing node takes per volt on Cs1's bottom
  plate is 549 fF at tt (`model/decks/caps.sp`), but its top node holds
  755 fF as the phase-1 switch opens (the switches' junctions and wiring).
  The noise charge sampled there moves whole into Cint1, so the model takes
  2 kT Ctop / Cs1^2 + 2 kT / Cs1 (differential) a clock: 0.9 dB more than
  4 kT / Cs1.

## OTA1 chopped (stage 4)

- The input chopper's switches cannot be both small and fast at ss_cold.
  At 0.9 V, 1.62 V, -40 C the LVT NMOS of a gate is nearly off (n 8 p 1
  reads 10.8 kOhm, n 4 p 4 5.7 kOhm): the PMOS carries the current, so the
  3 kOhm budget needs p 8/0.35 (n 4/0.15 p 8/0.35: 2.95 kOhm, scratch
  sweep of `cayds_chop`). Its channel alone is about 24 fF; the four
  switches load each input with about 51 fF on the schematic (`ota1_ac` beta
  0.672 -> 0.661 at tt) and about 90 fF extracted with the longer gate wiring
  (0.667 -> 0.648), against a 30 fF budget. Kept: every loop row holds.
- The choppers cost 0.2 MHz of GBW (10.0 -> 9.8, tt, schematic) and 1.7 deg
  at ff_cold (68.3 -> 66.6), where the drawn core had only 2.4 deg to spare.
  Fix: Rz's device MRP/MRN w 2.8 -> 2.2 (Rz gm6 about 1.9 at tt, 4.2 at
  ss_cold): the zero moves into the left half-plane below p2; ff_cold
  66.6 -> 73.0 deg and tt GBW 9.8 -> 10.3 MHz (schematic); Cc unchanged, so
  the slew stays.
- `ota1_ac` printed pm_p1_deg = 432.8 in the crossed state (extracted, tt).
  Cause: cph unwraps from T's phase at 1 Hz, which rounds to +180 or -180 by
  state. Fix: margins brought into -180..180.
- Drawing the chopper rows broke DRC with LU.2 and LU.3 (diffusion over 15 um
  from a tap) and moved the mirror row's OUTN track off CCN's plate. Fix: a
  p-tap strip below the chopper NMOS, an n-tap strip above its PMOS, CCN
  placed from that track.
- `ota2_ac` found no operating point at ss_cold once OTA1 had its
  choppers (clean-clone CI run, 24 December 2026): gmin and source stepping
  failed, the transient op stopped at int2's CMFB refresh node, and the
  bench printed no margin, so the locked row ota2_pm and the model at
  ss_cold had no figure. Cause: the OTA1 copies that load int2 gained
  inner nodes (the pair's gates and drains inside the choppers) with no
  starting guess. Fix: nodesets for them (gates at VCM, drains at VDD -
  0.75 V): beta 0.5009, pm_deg 104.0 at ss_cold, as before the choppers.
- `ota1_cm` read 22 % at ss_cold on the first extraction (0.2 % at HEAD,
  0 % on the schematic). Cause: the automatic metal3 column order put D1N
  beside Y and IB (D1N-Y 11.8 fF against D1P-Y 5.4 fF, D1N-IB 5.3 fF), so the
  differential kick of the common-mode step reached the inner loop from one
  side. Fix: the differential columns mirrored about the pair's axis
  (`CENTRE` in `layout/ota1.py`), the CM-loop nets beyond the supplies:
  D1N-Y 6.9 / D1P-Y 5.5 fF, 3.2 % at ss_cold.

## Clock generator's gated phases and CH (stage 4)

- The gated phases rose too soon. Symptom: `clkgen` at ff_cold (schematic)
  read early_late_min 1.507 ns against the 1.5 ns row, P1 rise to P1DS rise
  (P1D 1.65 ns). Cause: P1DS and P1DX come from X4 drivers into about 160 fF
  of input switches, faster than P1D's X8 into 0.3 pF. Fix: P1's delay caps
  145 -> 162 fF (P2's unchanged); 1.675 ns at ff_cold, CLK to P2D 22.9 ns at
  ss_cold.
- Waiting for the gated phases lengthened the non-overlap. Symptom:
  nonoverlap_12 up to 9.95 ns at ss_cold (row <= 10). Cause: P2's NOR now
  waits for a NAND3 of P1DB, P1DSB and P1DXB, about 0.3 ns more at ss_cold.
  Fix: P2's non-overlap cap 558 -> 538 fF: 3.21..9.68 ns. The planted fault
  `clkgen_overlap.patch` named the old XNB/XCNB lines and needs its second
  hunk rewritten.
- `clkgen` first counted every CH toggle as a miss at 0.1 ns steps (none at
  1 ns). Cause: the crossings in a window were read as mean x length, which
  gives 0.99999... and failed an exact comparison. Fix: counts compared
  within 0.5.
- `clkgen` over 30 us took 5.3 minutes at tt; at 0.5 or 1 ns maximum step
  the edges read 0.91 and 1.28 ns for 0.67 ns (trapezoidal steps across the
  edges), so the step stays 0.1 ns and the run was cut to 20.5 us (three
  resets, 20 cycles), 3.6 to 4.0 minutes a corner.
- CH toggled at P1's rise, and int1 leaked. Symptom: the first chopped
  `dcmean` at tt (schematic, 24 December 2026) read -0.49379, 0.29646 and
  0.49388, all about 1.2 % short of the input, with mod_x1_step at 0.00514
  Vref (pairs of cycles); `dcmean_swap` and `overload` read short alike. A
  least-squares fit of x1's step over the run gave a leak of 0.65 % of x1 a
  cycle (OTA1's gain accounts for about 0.02 %). Cause: the chopper swapped
  1 to 2 ns after P1's rise, while P1D joined C2a to x1 and OTA1 was
  supplying C2a's charge: the swap of OTA1's state then carried a part of
  x1 into the summing nodes each cycle. Fix: CH's flip-flop is clocked by
  P2D's fall, where int1 holds and nothing loads it (the plan's edge): a
  62-cycle run at u = +0.5 (tt, schematic) fitted a leak of 0.016 % and read
  0.49986 corrected, against 0.6 % and 0.49390 with the P1 clock. `clkgen`
  at all four corners: CH moves 0.36 (ff_cold) to 0.91 ns (ss_cold) after
  P2D falls and toggles from the release cycle on.
- CH missed toggles in the modulator at the ss corners. Symptom: the
  chopped `dcmean` of the clean-clone CI run (24 December 2026, commit
  before this note) had CH standing still at 135 of 300 phase-1 ends at
  ss_cold and 4 at ss_hot (none at tt and ff_cold), where the `clkgen`
  bench, at a 0.1 ns step, had missed none. Cause: a toggle flip-flop on
  its own clock (two inverters from P2DB): its master and slave
  transmission gates overlap for an inverter's delay while the output feeds
  back into D, a race that the ss corners' slow edges (and `dcmean`'s 5 ns
  step) lose. Fix: a master-slave toggle on the generator's own phases,
  which are never high together: the master takes CH while P2 is high, the
  slave passes it on from P2D's fall to P1D's rise, so the gap between them
  is at least the early-to-late delay; CH still turns at P2D's fall, and the
  clear releases the same cycle whatever its order with P2D's fall.
  `clkgen` (0.1 ns step): no missed toggle at any corner. In a 62-cycle
  modulator run at ss_cold one toggle of 60 was still missed at the
  modulator benches' default reltol with a 5 ns step, another with a 2 ns
  step, none at reltol 3e-4: numerical, at the small latch nodes. The
  modulator benches keep their tolerances (time); their post scripts fit
  pairs of cycles while CH toggles at most phase-1 ends and print the
  missed toggles as ch_slips.
- `int1_offset` lost CH toggles at the default reltol (14 of 16 cycles
  missed at tt, schematic): the flip-flop's transmission-gate latches need
  a tighter tolerance. Gear at reltol 3e-4 reads within 1 uV of 1e-4 (-6.4
  against -7.3 uV chopped, tt) in 3.8 against 7.7 minutes.

## The model in chop mode (stage 4)

- The `model` bench took 15 minutes at tt, its limit. Cause: it ran the
  `clkgen` bench for one figure (CLK to P2D), and that bench grew to 20 us
  at a 0.1 ns step for the mode phases' cases. Fix: `model/decks/latency.sp`,
  the first 7.6 us of the same stimulus and loads (about 80 s; 11.927 ns at
  tt, as the bench's own figure).
- The `model` bench stopped: `ota1_ac` no longer printed ugf_p2_mhz. Cause:
  the bench now prints each chopper state apart. Fix: the fit takes the
  lower crossover of the two states.

## int1's chopped offset and CI time (stage 4)

- The chopped offset missed its row. Symptom: `int1_offset` (30 samples,
  tt, extracted core) read mean -165 uV, sigma 700 uV, so -2267 uV at
  mean - 3 sigma against 2000 (the top-plate switches as they were, P2's
  n 12/0.15 p 24/1 and P1's n 4/0.15 p 8/1; clean-clone CI run of 24
  December 2026, commit 1549d01). Cause: the top-plate switches sit
  outside the choppers; their channel charge, mismatched between the P and
  N sides, lands on Cint1 once a cycle. A PMOS's charge mismatch grows as
  the square root of its gate area, and the p 24/1 and 8/1 devices (lp = 1
  against leakage) had the largest areas beside the summing nodes. Fix: the
  same W/L on a quarter of the area (R unchanged: `switch_ron` and
  `int1_step` as before, settle 227 ns at ss_cold). Both switches so
  (p 12/0.5 and 4/0.5): -1260..+1441 uV, but `dcmean_swap` read
  0.30009..0.30014 against 0.3 +- 1e-4 (clean-clone CI run, commit
  3ecd2c4); P1's only: -2274..+1673 uV, missed, swap 0.30006..0.30007;
  P2's only (kept): 3 sigma 1.52 mV over 30 samples (band -1592..+1454 uV, unchopped 3.07 mV), swap 0.300096..0.300106 (`signoff sim` of `int1_offset` and
  `dcmean_swap`, 24 December 2026, and the CI run named in the README).
  P2's switch sets the offset and also the modulator's gain error, which
  the swap does not cancel: `dcmean` at tt reads a gain of 1.00030 with
  its 12/0.5 PMOS and 1.00013 with 24/1, the offset +0.7e-4 against
  -3.4e-4 (swap_half_diff stays listed). The layout's switch helper needed
  PMOS fingers as many as the NMOS ones (p 12 on three fingers of 4).
- CI did not finish within its two hours. Symptom: the clean-clone CI run
  of commit 1549d01 was stopped at 7200 s in the fault pass; the
  modulator's spec check alone took 4070 s. Cause: about 31,000 core-seconds
  of benches (the eleven 303-cycle `dcmean` runs about 1300 s each, 30
  `int1_offset` samples 130 s each, `clkgen` at a forced 0.1 ns step), and
  each planted fault reruns its row at every corner and sample on one
  core (`-j 1` in the fault's command line): ch_stuck the 30
  `int1_offset` samples, about an hour, bias_starved the model at four
  corners, about 25 minutes. signoff also starts the runs in the order of
  the rows, so the mode benches' long runs started last. Fix: KLU in the
  long transients (`dcmean`'s states within 3e-5 V of Sparse's over 20
  cycles, 58 against 77 s; the same means over 303 cycles), `clkgen` at a
  0.2 ns maximum step (times within 0.02 ns, edges within 0.03 ns, 123
  against 237 s), `clkgen_rst` at 2 ns (RSTI's release within 0.05 ns, 169
  against 434 s), the rows of the longest runs first, and ch_stuck caught
  by chop_toggles, a nominal row of `int1_offset`'s chopped half (15 missed
  toggles under the fault, 0 without), and bias_starved by bias_ib1, the
  bias bench's IB1 (1.02 uA under the fault at tt, `signoff sim` of `bias`
  on a patched copy; the model's sndr caught it in the earlier CI runs).
- CI was still going to miss its two hours, on this session's machine.
  Symptom: the clean-clone CI run of commit 4e9e6db (with the fixes above)
  had run 53 minutes and was not halfway: the four `dcmean` corners took
  2330 s each. Cause: this machine runs the same decks about three times
  slower than the one the fixes were timed on (`clkgen` at tt 453 against
  123 s, `int1_offset` 397 against 130 s, `dcmean` a 40-cycle piece 327 s
  alone; a Python loop runs as slowly on one core as on eight, so the cores
  are slow, not shared), and the modes had added 16 runs of 13 to 40
  minutes and 30 of 7: about 1,150 core-minutes, over two hours of
  benches on eight cores before the fault pass. A longer maximum step does
  not pay: at 20 ns, 14 % fewer Newton iterations over 40 cycles (x1
  within 0.03 mV); trtol 14 or reltol 2e-3 save 27 % but move x2 by 10 mV.
  Fix: the modes' long rows in a configuration of their own,
  `signoff/modes.toml` (`make modes`), outside CI and listed in
  `signoff/pending` with their figures; the clock faults on rows of
  `clkgen` at tt alone; timeouts for a 40-minute `dcmean` and a 25-minute
  model corner. The clean-clone CI run of commit c73e0a3 then took 90.5
  minutes (the modulator's spec check 4802 s, its `dcmean` corners about
  70 minutes each, the fault pass 371 s; `signoff sim` runs of the modes,
  niced and mostly stopped, ran beside it) and caught all five planted
  faults. It ended SIGNOFF FAIL on mod_x1_step alone (next note), which
  the next commit lists in `signoff/pending`; that commit was not run
  through CI again here.
- mod_x1_step missed at ff_cold in chop mode. Symptom: 2.36e-3 Vref
  against 1.5e-3 in the CI run above (3.8e-4 to 7.9e-4 at the other
  corners); the largest residual is the pair of cycles 20 to 22, and CH did
  not toggle at the phase-1 end of cycle 22 (ch_slips = 1; 2 at ss_cold,
  where the row holds). Cause: x1's step alternates by about 2.1 mV from
  cycle to cycle at ff_cold (OTA1's offset and the choppers' charge, both
  reversed by CH); a pair cancels that only if CH turns at both its ends.
  The missed toggle is the numerical one of the note on CH's flip-flop
  above, at the modulator benches' default reltol. No fix yet: listed in
  `signoff/pending` with this analysis; the whole deck at reltol 3e-4
  would about double its 40 to 70 minutes.

- The chopper toggle turned twice in one cycle (review D2). Symptom: in
  the clean-clone `dcmean` at ff_cold CH turned 3 ns into cycle 21 and again
  506 ns later, just before P2's rise; mod_x1_step read 2.36e-3 against
  1.5e-3 across that pair of cycles. A 26-cycle copy of `dcmean` at ff_cold
  (the same input and board, extracted core, default reltol, 5 ns step)
  reproduced it: 26 crossings of CH in 25 cycles. Cause: not the slave's
  enable. The charge that the NAND's series node took at P1D's fall moved
  SEBX by only 30 mV and SE stayed at 0 V; then, in one accepted 0.15 ns
  step with every input steady, the closed slave's loop (SA, the NOR to
  CHX, its keeper) jumped to its other state (SA 1.98 -> 0.38 V, CHX 0 ->
  1.39 V). At reltol 1e-4 the same run turned once: a closed latch of
  minimum, few-fF nodes that the step control let settle in its other
  state. Fix: the master opens on P2 and takes its data from an inverter of
  CHX; the slave opens on SE = NOR(P2D, an own CLK inverter), buffered by
  two inverters (CLK high and P2D low: 1.9 ns after P2 falls to 5.9 ns
  before it rises at ff_cold), with P2D's PMOS at the NOR's output so that
  the series node is at VDD before P2D falls. The slave takes the master's
  inverter output, never its storage node; each keeper is as large as the
  gate it holds; CHX sits outside every loop; both storage nodes carry
  20 fF of MIM, so a one-step flip would need about 0.3 mA (a reasoned
  hardening: no tolerance tried made either design flip on demand). The
  26-cycle copy at ff_cold and ss_cold, and 60 cycles at u = +0.15 at both,
  then crossed exactly once in every cycle; `clkgen` holds every row at the
  four corners (CH 0.51..1.39 ns after P2D's fall). The notes above that
  call the slips numerical at the benches' tolerance describe the toggle
  before this one.
- `clkgen` at reltol 1e-4 and a 5 ns maximum step runs in about a quarter
  of the time of the default reltol at a 0.2 ns step (27 against 99 s at
  tt), and reads every time and edge within 0.02 ns of a 0.05 ns-step
  reference; the 0.2 ns step had read the gated edges 0.09 ns slow.

- int1 turned the input's common mode into offset (review D8). Symptom:
  with the input common mode at 0.6 and 1.2 V, `int1_cm` read +2.25 and
  -2.42 mV at tt (cm_move 4.7 mV; 5.5 mV at ff_cold), the schematics 6 uV.
  Cause 1: after reset the summing nodes settle at 2 VCM - Vin_cm, so each
  phase 2 moves (Vin_cm - VCM) times any top-plate parasitic that differs
  between the sides; in `cayds_sc1` TOPP's metal2 track was twice TOPN's
  and every Cs1 feeder sat on one side of its column: 47.7 against 42.6 fF
  of wiring. Cause 2: in `cayds_ota1` the CH column sat nearer INP and
  CHB's nearer INN (1.09 and 0.53 fF against 0.54 and 1.04), so every chop
  edge pushed the summing nodes apart; evening those four couplings in the
  netlist alone took the 332 uV left after the first fix to 34 uV. Fix: SC1
  drawn as a mirror about its middle (Cs1's P columns left, N right; the N
  switches the P ones flipped; TOPP and TOPN two halves of one track; every
  P and N riser and feeder as long as its twin): TOPP 43.400, TOPN 43.392
  fF. OTA1's clock columns outermost in the centre group, each
  differential column as long as its twin. cm_move then 41, 43, 22 and
  63 uV at tt, ss_cold, ss_hot and ff_cold. Its cost: the clock columns
  beside A1P and A1N (CH 1.03 against CHB 0.29 fF, mirrored on the N side)
  move the chopped offset at 0.9 V, no mismatch, from -36 to -218 uV at tt
  (two other placements, with VSS shields, read +356 and -214 uV and a
  larger cm_move).

## Overload recovery (stage 4)

- `overload` recovered in 31 to 33 cycles at ff_cold against 30 (17 to 30
  at the other corners; clean-clone CI runs of 24 December 2026). Cause:
  x2 clipped at OTA2's rails, 2.18 Vref at ff_cold, and came down only once
  x1 had fallen below b2 = 0.5 Vref, so x1 overshot to -0.7 Vref and the
  loop took a wide orbit before it was inside its bounds. The ideal loop
  with x1 clipped at 2.16 Vref recovers in 28 cycles with x2 free to 2.18
  Vref and in 17 to 21 with x2 held near 1.3 Vref, over a1, a2 +-4 %
  (scratch sweep of the loop's equations). Fix (attempt 1): a clamp across
  OTA2's outputs, two PMOS diodes each way with their bodies on their
  sources (7/1): x2 stops at 1.90 Vref at ff_cold and 1.67 at tt, and the
  loop recovers in 21 (ff_cold), 19 (tt), 17 (ss_cold) and 16 cycles
  (ss_hot), `signoff sim` of `overload`, 24 December 2026. The clamp
  conducts 31 nA (tt) at the loop's bound of 0.53 Vref; `dcmean` at tt read
  -0.500082, 0.300141, 0.500214 with it and -0.500084, 0.300141, 0.500214
  without. OTA2's phase margin fell by 1 deg (81.2 tt, 78.3 ff_cold).
- `ota2_ac` found no operating point at tt and ss_hot once int1's
  top-plate switches shrank (clean-clone CI run, 24 December 2026): gmin,
  source and transient steps failed (singular matrix at the DAC's ENHB),
  and the model stopped at those corners with it. KLU found one without
  the clamp but a false one (outputs at VDD) with it, whose midpoints float
  at DC. Fix: nodesets on the clamp's midpoints and rshunt 1 TOhm a node:
  out_cm 0.894 V at every corner, gain and margin as before but the
  clamp's 1 deg.

## Verification budget (stage 4b)

- The corrected mean's numerical floor. One 24-cycle window at +0.3
  (chopped, tt, the modulator with the extracted core) was run at the
  modulator benches' default reltol and again at reltol 1e-4
  (`signoff sim` of scratch copies of the board, 25 December 2026). The
  decisions were the same; x1 at the phase-1 ends drifted apart by 0.75 uV a
  cycle (18 uV after 26 cycles) with 1.2 uV rms about that trend, and the
  corrected means differed by 2.4e-6..3.6e-6 for windows of 8 to 24
  decisions. So a mean's floor is about 3.6e-6 plus 4 x 1.2 uV / (0.9 V N)
  = 5.3e-6 / N an edge. Within the 100-cycle windows of `dcmean` at tt the
  means of shorter windows scatter more than that, from the loop's
  state-dependent errors: 8e-5 rms at N = 10, 5e-5 at 16 to 20, 2e-5 at 32
  (the same run, each window's sub-windows). The benches' windows are sized
  from the larger of the two (the header of `dcmean_modes` in
  `signoff/cayds.toml`).
- Device bypass moved the figures past their floor. With `.options
  bypass=1` the same window ran in two thirds of the time, but x1 moved by
  up to 1.3 mV and the corrected mean by 2.6e-4 against reltol 1e-4 (the
  default moves it 3.6e-6): not kept in any bench.
- A reset asserted in phase 2 connected both references. Symptom: the first
  two-part `dcmean_kick` read both_on_max = 0.71 (the product of the DAC's
  two enables, over VDD squared), against 0.003 in `dcmean`. Cause: RSTI
  resets the comparator's latch at once, so D falls while P2D is high, and
  for the delay of the DAC's inverter ENH and ENL are both partly on. In a
  bench RST rose in phase 2; `dcmean` asserts it only at the start. Fix in
  the benches: RST rises in phase 1 (after the part's last state), where P2D
  is low. The DAC decodes D alone and is not gated by RSTI; an asynchronous
  RST in phase 2 still overlaps the enables for about an inverter delay
  (listed in `signoff/pending`).
- `int1_offset` at the default reltol. Three parts (chopped straight,
  chopped swapped, unchopped), 8 cycles each, read at reltol 3e-4 and at the
  default (Gear, KLU, tt, extracted core, the old toggle): offset_chop -86.4
  against -88.7 uV, offset_nochop -116.8 against -120.0 uV, offset_swap 32.7
  against 34.0 uV, in 51 against 71 s side by side. Three of those
  differences are at most a seventh of each row's half margin; the bench
  runs at the default. A reset of 1.25 cycles between parts (RST high for
  0.15 cycle) read within 0.3 uV of one of 3.25 cycles; the parts then start
  on D = 0, 1, 1, 0 or 1, 0, 0, 1, both of mean zero.
- A 20 ns maximum step in `int1_offset` saved nothing (68 against 71 s) and
  is not kept. In the modulator it does: the floor's window at a 20 ns step
  read x1 within 8.7 uV and the corrected mean within 1.3e-7 of the 5 ns
  step, the same decisions, in 94 against 120 s side by side; the project's
  modulator benches (`dcmean_modes`, `dcmean_kick`, `overload`) run at
  20 ns, `dcmean`, the specification's run and the budget's unit, at 5 ns.
- `flow` failed under `make run` and `make -j 2 run-flow` with "No rule to
  make target .../2_1_floorplan.sdc", and ran alone. Cause: `flow/run.sh`
  passed the calling make's `-j` and job server down to the stock flow's
  Makefile, whose `2_floorplan.sdc` depends on a file that only the
  floorplan step makes and that has no rule of its own: it runs only
  serially. Fix: `run.sh` clears the make variables before it calls the
  flow; `make -j 2 run-flow` then read 789.05 ns, 0.2056 ns and 0
  violations, as alone.
- `ota1_op`'s step at tt, 85 C, 1.62 V ran over 20 minutes (770 MB) under
  `signoff sim`, about 1188 timepoints in its first 10 ns, and 3.5 s with
  ngspice's own defaults. Cause: the bench, not OTA1. Copies A (unity gain)
  and E (held swing) stayed powered through the step, closed through 1 pH
  wires and an ideal CMFB source; their currents chattered at about 1e-10 A
  and held the step at 4 to 16 ps, only with `ngbehavior=hs` and only with
  all three copies present. Fix: A and E on supplies of their own, switched
  off before the step: 5.7 s there, every corner's figures as before; the
  point keeps the row ota1_slew_tt_hot_lowv.
- `clkgen_rst`'s sweep, a `compose` vector indexed in a `while` loop across
  `reset` and `tran`, ended after 7 of 15 runs with no error (the post
  script's run count caught it); not pinned down. Fix: `foreach` over
  literal offsets. The sweep now covers -0.7..+0.3 ns in 100 ps steps and
  +-1, +-1.5 ns (the aperture sits at -0.3..-0.1 ns at tt, ss_cold and
  ff_cold), 15 runs of 3.8 us at a 10 ns step: 36 against 185 s at tt, the
  same verdicts, release and margins within 0.07 ns.
- `startup` at a 20 ns maximum step (the ramp, the release at 20 us and the
  50 judged cycles fixed by the plan): 172 against 187 s at tt, every figure
  within 6 uV; device bypass saved 17 % more but moved x1's common mode by
  84 uV against a floor of about 6 uV, and is not kept.
- `dcmean`'s sign check counted a decision on x2 = -6 uV. Symptom: with the
  new toggle, `dcmean` at ss_cold read sign_miss = 1: D = 1 at cycle 293
  with x2 = -6.0 uV (25 December 2026). Cause: the check, not the loop: the
  comparator is specified to resolve 1 mV (row comp_resolve), and `startup`
  already leaves decisions inside that out. Fix: `dcmean` counts sign
  misses where |x2| >= 1 mV and prints the rest as near_zero.
- `int1_cm` at the default reltol read 60 uV of move at tt against 33 uV at
  reltol 3e-4: its 1.2 V part was 23 uV off (0.6 V 4 uV, 0.9 V 1 uV; ff_cold
  58.7 uV at 3e-4). Three such floors exceed half the row's 90 uV, so
  `int1_cm` runs at reltol 3e-4; `int1_offset`, all at 0.9 V, stays at the
  default.
- RSTI fell at a CLK fall at ff_cold. Symptom: the clean-clone CI run of
  commit fafbe8b read clk_rst_sweep 7 of 15 at ff_cold: for every RST
  release before the first stage's aperture, RSTI fell 500 ns after a CLK
  rise, at its fall (tt, ss_cold and ss_hot clean). Cause: at CLK's fall
  the flip-flops' master opens on FCB an inverter before the slave closes
  on FCK, and in that overlap the second stage's new master value passed
  through its still-open slave (M1 1.98 -> 0.29 V and S1 up while FCK was
  still at 1.99 V). It showed with the new toggle at the bench's 10 ns step,
  at 2 ns, and at reltol 1e-4 with either; at a 0.1 ns step and reltol 1e-4
  it did not (0 of 15, ten minutes a corner): a race the real skew leaves
  narrow and the step control widens. Fix: two X1 inverters between each
  flip-flop's master and slave, so that a new master value reaches the
  slave at least two gate delays after the master opens: clk_rst_sweep 0 at
  every corner (release within 0.51..1.15 ns of the CLK rise), and every
  `clkgen` row as before (`signoff sim` of both, 25 December 2026).
