# CAYDS

CAYDS is a fully differential, second-order, 1-bit switched-capacitor
delta-sigma modulator on SKY130: the diagnostics ADC of an optical-link
transceiver, digitising received optical power, laser bias and die
temperature. Target: 74 dB SNDR in a 1 kHz band at OSR 500 from a 1 MHz
clock, 1.62 to 1.98 V, -40 to 85 C. Every capacitor is `cap_mim_m3_1`; the
switched-capacitor networks use bottom-plate sampling with early and late
phases. The blocks are hand-written ngspice SPICE, sized from gm/ID and
delay tables swept from the kit; the first integrator is drawn by a gdstk
script and simulated from its extracted layout.

```
 VINP/VINN ─► INT1 ──x1──► INT2 ──x2──► COMP ──► D ──► sinc3 /500 ─► 28-bit word
  (Cs1 bottom  ▲  OTA1+SC CMFB  ▲  OTA2+SC CMFB        StrongARM+SR latch
   plate BP1)  │  (drawn)      │
               └──── DAC ◄─────┴──── D            VREFP/VREFN/VCM: bench
 CLK, RST ─► CLKGEN ─► P1 P1D P2 P2D RSTI (+ complements)   IBIAS 1 uA ─► BIAS ─► IB1, IB2
 CHOP, SW ─►   └─► CH (OTA1's two choppers, fs/2), P1DS/P1DX (straight or crossed input)
```

Two modes remove int1's offset, which limits a DC reading at the low end:
CHOP = 1 chops OTA1 at fs/2 (an input chopper before the pair's gates, an
output chopper between the first stage's drains and the second stage);
SW = 1 samples the input crossed (VINN onto the P side), so that a straight
and a swapped word, paired, cancel what the chopper leaves. CHOP is taken
while the inner reset is high; SW at the start of each phase 1. Every
modulator bench runs with CHOP = 1 unless it says otherwise.

Loop: x1[n+1] = x1[n] + a1 (u[n] - v[n]), x2[n+1] = x2[n] + a2 (x1[n] - b2 v[n]),
v[n] = sign(x2[n]), a1 = 1/4, a2 = 1/2, b2 = 1/2; u = Vin_diff / Vref,
Vref = VREFP - VREFN = 0.9 V.

![The drawn first integrator: the switched-capacitor network with its unit-MIM array (left) and OTA1 (right), 296 x 102 um](doc/int1_layout.png)

## Results

The datasheet (`doc/datasheet.md`) gives every figure of the specification
with its view, corner and run, the model's fitted parameters at each corner,
the noise budget and the main curves. In short, from the clean-clone CI run
of 25 December 2026 (commit 1f42270, `.ci/run` with an empty HOME on this
8-core machine, exit 0; "worst" is the worst of tt, ss_cold, ss_hot and
ff_cold; "extracted" means OTA1 with its choppers and its switched-capacitor
network simulated from their extracted layouts, the other blocks
schematics; every modulator figure with OTA1 chopped, CHOP = 1):

| row | limit | figure | view | status |
|---|---|---|---|---|
| mean_m05_typ / mean_p03_typ / mean_p05_typ | input +- 0.01, tt | -0.50048 / 0.29987 / 0.49996 | transistors, extracted core | met |
| mean_m05 / mean_p03 / mean_p05 | input +- 0.02 | worst -0.50062 (ff_cold) / 0.29978 (ss_cold) / 0.49980 (ss_cold) | transistors, extracted core | met |
| ota1_gain | >= 66 dB | worst 76.5 dB (ss_hot) | extracted | met |
| ota1_pm | >= 55 deg | worst 64.9 deg (ff_cold) | extracted, loop closed, the worse chopper state | met |
| int1_settle | <= 350 ns | worst 228.8 ns (ss_cold) | extracted | met |
| ota2_pm | >= 45 deg | worst 78.3 deg (ff_cold) | schematic | met |
| sndr | >= 74 dB | worst 89.8 dB (ss_hot); 90.2 tt, 91.2 ss_cold, 90.8 ff_cold | model | met |
| power | <= 400 uW, tt | 164.0 uW | transistors, extracted core | met |
| sndr_stretch, sfdr_stretch | >= 82 dB, >= 90 dB | worst 89.8 dB, 101.0 dB (ss_hot) | model | met |
| model_mean_m05 / _p03 / _p05 | input +- 0.01, tt | -0.50022 / 0.29971 / 0.49968 | model | met |
| goal model_agreement | <= 0.005 | 0.00028 | model against transistors, tt | met |
| decimator_exact, decimator_reset | 0, 0 | 0 words differ, 0 unknown bits | RTL (Icarus) | met |
| flow_setup_slack, flow_hold_slack, flow_violations | >= 0 ns, >= 0 ns, 0 | 789.05 ns, 0.206 ns, 0 | sky130hd, routed, slow and fast, 5 % derate | met |

The verdicts: SIGNOFF PASS for the drawn core (`signoff/int1_core.toml`:
DRC, LVS, extraction and its settling row), SIGNOFF OPEN for the modulator
(110 of 111 rows met; mod_ideal_p05 open, listed), all five planted faults
caught.

The DC offset a user sees in each mode, int1's input-referred offset under
mismatch, 3 sigma about the mean of 30 fixed-seed samples at tt
(`int1_offset` on the extracted core, one run a sample through three
resets, the bench's 2 mV input taken out; the same CI run):

| mode | offset, 3 sigma | mean | band |
|---|---|---|---|
| unchopped (CHOP = 0) | 5.45 mV | +279 uV | -5176..+5733 uV |
| chopped (CHOP = 1) | 1.50 mV | -70 uV | -1572..+1431 uV |
| chopped and swapped (a straight and a swapped reading paired) | 8.6 uV (1e-5 of full scale) | -3.0 uV | -11.6..+5.6 uV |

Swapped, the modulator converts -u (mean_swapped -0.30008..-0.29961 at +0.3 over the
3 samples of `dcmean_modes`), and half the straight-less-swapped difference
reads 0.29994..0.30009 (swap_half_diff, within 1e-4 of 0.3): the modulator's gain,
which the gain trim (later work) will set. Over input common modes of 0.6
to 1.2 V int1's offset moves by at most 56.6 uV (ff_cold; 31.5 tt, 41.3 ss_cold, 16.7 ss_hot) (`int1_cm`, every corner,
nominal; row 90 uV, 1e-4 of full scale).

The model in both modes at each corner (`model`, the same CI run):

| corner | SNDR chopped | SNDR unchopped | dynamic range chopped | unchopped |
|---|---|---|---|---|
| tt | 90.2 dB | 88.4 dB | 91.3 dB | 89.4 dB |
| ss_cold | 91.2 dB | 89.5 dB | 92.3 dB | 90.6 dB |
| ss_hot | 89.8 dB | 88.0 dB | 91.0 dB | 89.1 dB |
| ff_cold | 90.8 dB | 89.1 dB | 91.9 dB | 90.2 dB |

The dynamic range is the datasheet's: the level of the peak SNDR less the
level where the line fitted to SNDR against level over -80..-20 dBFS
crosses 0 dB.

All the project's own rows (block budgets, stability, start-up, the clock
generator's mode phases, the modes' rows under mismatch, overload, the
design review's checks) are met in that run but mod_ideal_p05 (it compares
orbits of the loop, not its accuracy), listed in `signoff/pending` with its
figures and analysis; offset_nochop, a stretch row, reads 5.45 mV
against OTA1's own 4.5 mV budget. CH turns exactly once a cycle at every
corner (ch_wrong 0 in every modulator and int1 bench). Each review finding
has its run and figure in the CAYDS design review table; the crossing
corners run once outside CI are in the CAYDS crossing-corner table.

Run time and cost, from that clean-clone CI run (`.ci/run` with an empty
HOME on this 8-core machine; `python3 -m doc.cost build/signoff/cayds` in
the clone, each run's time the span of its folder's files, one ngspice a
core, so about its CPU; the unit is the mean of that run's four `dcmean`
corners, 20.4 minutes (18.3 to 22.6) with eight runs side by side):

| bench | cycles a run | corners | samples | runs | CPU, units | a run | cap a run |
|---|---|---|---|---|---|---|---|
| dcmean | 303 | 4 | 0 | 4 | 4.00 | 1.000 |  |
| int1_offset | 30.5 | 1 | 30 | 31 | 1.70 | 0.055 | 0.05 |
| overload | 123 | 4 | 0 | 4 | 1.45 | 0.363 | 0.35 |
| dcmean_modes | 166 | 1 | 3 | 3 | 1.37 | 0.456 |  |
| model |  | 4 | 0 | 4 | 0.85 | 0.212 | 0.25 |
| startup | 71 | 4 | 0 | 4 | 0.78 | 0.196 | 0.1 |
| int1_cm | 42.5 | 4 | 0 | 4 | 0.48 | 0.119 |  |
| int1_step |  | 4 | 0 | 4 | 0.26 | 0.066 |  |
| comp_offset |  | 1 | 30 | 30 | 0.26 | 0.009 |  |
| int2_dac |  | 4 | 0 | 4 | 0.24 | 0.060 |  |
| clkgen_rst |  | 4 | 0 | 4 | 0.17 | 0.042 | 0.1 |
| flow |  | 1 | 0 | 1 | 0.16 | 0.163 |  |
| dac |  | 4 | 0 | 4 | 0.16 | 0.040 |  |
| clkgen |  | 4 | 0 | 4 | 0.12 | 0.030 | 0.1 |
| comp |  | 4 | 0 | 4 | 0.12 | 0.030 |  |
| ota2_ac |  | 4 | 0 | 4 | 0.10 | 0.026 |  |
| int1_switch |  | 4 | 0 | 4 | 0.10 | 0.024 |  |
| dcmean_kick | 38 | 1 | 0 | 1 | 0.08 | 0.078 |  |
| ota1_op |  | 6 | 0 | 6 | 0.03 | 0.006 |  |
| ota1_ac |  | 5 | 0 | 5 | 0.03 | 0.006 |  |
| ota1_cm |  | 4 | 0 | 4 | 0.02 | 0.006 |  |
| ota2_offset |  | 1 | 30 | 30 | 0.01 | 0.000 |  |
| ota1_offset |  | 1 | 30 | 30 | 0.01 | 0.000 |  |
| ota2_step |  | 4 | 0 | 4 | 0.00 | 0.001 |  |
| ota1_noise |  | 4 | 0 | 4 | 0.00 | 0.001 |  |
| decimator |  | 1 | 0 | 1 | 0.00 | 0.001 |  |
| switch_ron |  | 4 | 0 | 4 | 0.00 | 0.000 |  |
| bias |  | 4 | 0 | 4 | 0.00 | 0.000 |  |
| fault bias_starved | | | | 1 | 0.00 | 0.001 | 0.1 |
| fault ch_stuck | | | | 1 | 0.04 | 0.045 | 0.1 |
| fault clkgen_overlap | | | | 1 | 0.02 | 0.021 | 0.1 |
| fault decimator_comb | | | | 1 | 0.00 | 0.002 | 0.1 |
| fault p1d_both | | | | 1 | 0.02 | 0.024 | 0.1 |
| all | | | | | 12.61 | | 12 |

The whole CI run took 35.4 minutes (2122 s): pytest and the layout,
the drawn core's sign-off (2 minutes), the modulator's spec check 1976 s
(1.61 units of wall) and its fault pass 55 s: 1.66 units of wall, 12.61
units (257 core-minutes) of CPU. Against the Verification budget's caps:
met for the model (0.21 a corner, cap 0.25), the clock benches (0.03 and
0.04, cap 0.1) and each planted fault (0.045 at most, cap 0.1); missed for
the total CPU (12.61 against 12), the wall (1.66 against 1.5),
`int1_offset` (0.055 a sample against 0.05), `overload` (0.363 a corner
against 0.35, the plan's 120 cycles) and `startup` (0.196 against 0.1, the
plan's 10 us ramp, release at 20 us and 50 cycles: 71 cycles), listed in
`signoff/pending` as ci_budget with the attempts made. A machine three
times slower would take about 105 minutes; on 2 cores of this machine's
speed the 257 core-minutes alone take 128 minutes, over CI's 120 (the four
`dcmean` corners alone take 2 units, 41 minutes, there).

## What you need

- **`signoff`**, the project's sign-off tool, on PATH. It judges every row of
  the specification against the locked limits. Its last line is the verdict:
  only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed
  stands on the pending list (`signoff/pending`).
- ngspice 45 (or newer), make, Python 3.11 with pip (numpy, pytest, gdstk
  and matplotlib come from `requirements.txt`), and the SKY130 kit in
  `$PDK_ROOT/sky130A`; Magic and netgen for the drawn core; Icarus Verilog
  for the decimator's bench; Yosys (with its built-in `read_slang`) and
  OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` for the decimator's
  flow (whose `make lvs` fails as installed and is not used). `make png`
  also needs the klayout Python module.

## The two commands

    make run     # every bench at tt, nominal, side by side on the cores; misses marked; the tables
    make test    # pytest, the layout, `signoff run` of both configurations, the pending list

Both install the Python packages they need first. `make run` says first
what each bench runs and about how long it takes on one core beside
others on this machine (dcmean about 15 minutes), then runs the benches
side by side, one ngspice a core, the longest first, and prints each
bench's rows as it ends, met or missed. It runs each bench nominally at tt
(`--samples 0`); the benches whose every row has samples (the OTAs' and
the comparator's offsets) are `make test`'s alone. At the end it lists the
benches it ran, those that could not run and those it leaves out, and its
time in units of its own `dcmean` (budget 1.2); it fails only where a bench
cannot run. In a clean clone of commit 3d0567d with an empty HOME on this
8-core machine (25 December 2026) it ran all 25 of its benches in 17.5
minutes, 1.00 unit, with no bench that could not run. CI (`.ci/run`) installs what the machine lacks and calls `make
test`, which runs every row of both configurations, the modes' included.
The long records are make targets too: `make spectra` (2^20
decisions at -6 dBFS at every corner) and `make linearity` (SNDR against
level, the dynamic range, the corrected mean against DC input) write CSV and
PNG into `doc/records/`, each with its command and date; `make plots`
remakes the datasheet's curves. Each fits the model's blocks afresh by a
`signoff sim` of the bench `model` (about 25 minutes on 4 cores).

## Layout

| folder | what |
|---|---|
| `cells/` | one block a file: `cayds_tg` (switch), `cayds_chop` (chopper), `cayds_inv`, `cayds_nor2`, `cayds_nand2`, `cayds_nand3` (gates), `cayds_bias`, `cayds_ota1`, `cayds_sc1`, `cayds_ota2`, `cayds_sc2`, `cayds_comp`, `cayds_dac`, `cayds_clkgen` (leaves); `cayds_int1`, `cayds_int2`, `cayds_mod` (parents, `.include`d by the decks) |
| `layout/` | `int1.py` draws `cayds_ota1`, `cayds_sc1` and their assembly `cayds_int1` into `build/gds/` (`make layout`); `devices.py` its device helpers; `capsum.py` prints extracted capacitance; `png.py` the picture |
| `benches/` | plain ngspice decks, one a bench, figures printed as `name = value`; `mod_board.inc` and `int1_board.inc` the modulator's and the drawn integrator's boards that the decks share |
| `cayds/` | the measurement code (product code): records, corrected mean, settling, spectra, the decimator's bit-exact twin (`sinc3.py`), the chopper toggle's check from CH's raw vector (`chop.py`); `cayds/post/` holds the benches' post scripts |
| `model/` | the error-and-noise model: `loop.py` (the loop with its block errors), `noise.py`, `blocks.py`, `fit.py` and `sim.py` (block simulations at the corner), `decks/` (its own two block decks), `report.py` (figures), `records.py` (long records); `python3 -m model` is the bench `model` |
| `rtl/` | `cayds_sinc3.sv` (the decimator), its self-checking bench `tb_cayds_sinc3.sv`, and `decimator.py`, the bench `decimator` |
| `flow/` | the decimator through the stock OpenROAD flow on sky130hd: `run.sh` (the bench `flow`), `config.mk`, `constraint.sdc`, `sta.tcl` |
| `sizing/` | `gmid.py` and `delay.py` sweep the kit; their tables in `sizing/tables/` are generated (each file says so); `make tables` remakes them |
| `signoff/` | `cayds.toml` (cells, benches, own rows, the modes' rows, five planted faults), `int1_core.toml` (the drawn core, kind analog, with a planted layout fault), the locked limits' equal copies, `crossings.toml` (the plan's one-off run of the short block benches at the crossing corners, recorded in `doc/crossings.md`; no row of CI's), `pending` |
| `tests/` | pytest cases of the measurement code; `cases/` inputs written here; `faults/` the planted-fault patches |
| `doc/` | the datasheet, the design review table, the design notes (each design failure: symptom, cause, fix), the crossing-corner table, the plots (`plots.py`, `make plots`), the layout picture and `cost.py` (the cost table from a run's folder); `records/` the long model records (`make spectra`, `make linearity`) |
