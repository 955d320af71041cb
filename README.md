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
 VINP/VINN ─► INT1 ──x1──► INT2 ──x2──► COMP ──► D ──► (sinc3 /500 ─► 28-bit word: not built yet)
  (Cs1 bottom  ▲  OTA1+SC CMFB  ▲  OTA2+SC CMFB        StrongARM+SR latch
   plate BP1)  │  (drawn)      │
               └──── DAC ◄─────┴──── D            VREFP/VREFN/VCM: bench
 CLK, RST ─► CLKGEN ─► P1 P1D P2 P2D RSTI (+ complements)   IBIAS 1 uA ─► BIAS ─► IB1, IB2
```

Loop: x1[n+1] = x1[n] + a1 (u[n] - v[n]), x2[n+1] = x2[n] + a2 (x1[n] - b2 v[n]),
v[n] = sign(x2[n]), a1 = 1/4, a2 = 1/2, b2 = 1/2; u = Vin_diff / Vref,
Vref = VREFP - VREFN = 0.9 V.

![The drawn first integrator: the switched-capacitor network with its unit-MIM array (left) and OTA1 (right), 296 x 102 um](doc/int1_layout.png)

## Results

Figures of the sign-off run of 24 December 2026 (`signoff run
signoff/cayds.toml` and `signoff run signoff/int1_core.toml` in the work
tree at commit 5ebb6b5, 02:18 to 02:41 UTC; the drawn core alone by `signoff run signoff/int1_core.toml` on the same layout). "extracted" means OTA1 and its switched-capacitor network
simulated from their extracted layouts (Magic, capacitance only) with the
other blocks as schematics; "worst" is the worst of tt, ss_cold, ss_hot and
ff_cold.

| row | limit | figure | view | status |
|---|---|---|---|---|
| mean_m05_typ / mean_p03_typ / mean_p05_typ | input +- 0.01, tt | -0.50040 / 0.29968 / 0.49970 (dcmean, tt) | extracted core | met |
| mean_m05 / mean_p03 / mean_p05 | input +- 0.02, every corner | worst -0.50063 (ff_cold) / 0.29968 (tt) / 0.49970 (ss_hot) | extracted core | met |
| ota1_gain | >= 66 dB | worst 76.5 dB (ota1_ac, ss_hot); 73.8 dB at ff, 85 C, 1.62 V (row ota1_a0_ff_hot) | extracted | met |
| ota1_pm | >= 55 deg | worst 62.4 deg (ota1_ac, ff_cold, phase 1); 66.6 deg at tt | extracted, loop closed (Tian) | met |
| int1_settle | <= 350 ns | worst 207.9 ns (int1_step, ss_cold); 99.4 tt, 149.5 ss_hot, 90.4 ff_cold; step 0.3995 V | extracted | met |
| int1_settle_core (drawn core configuration) | <= 350 ns | worst 207.9 ns (ss_cold); DRC, LVS, extraction passed; SIGNOFF PASS | extracted assembly | met |
| ota2_pm | >= 45 deg | worst 79.4 deg (ota2_ac, ff_cold) | schematic (OTA2 is not drawn) | met |
| power | <= 400 uW, tt | 162.8 uW (dcmean, tt, 1.8 V, 27 C) | extracted core | met |
| sndr, sndr_stretch, sfdr_stretch, model_mean_* | model | not built (the model and decimator stage) | model | pending |
| decimator_exact, decimator_reset, flow_* | 0, 0, >= 0 ns, 0 | not built (the model and decimator stage) | RTL, flow | pending |
| goal model_agreement | <= 0.005 | needs the model | | pending |

The project's own rows (the plan's block budgets, stability, start-up,
mismatch and the design review's checks) are in `signoff/cayds.toml`; all
are met in that run but mod_ideal_p05, which stays listed in
`signoff/pending` with its figures and analysis (it compares orbits of the
loop, not its accuracy). Among them: offsets under mismatch (30 fixed-seed
samples at tt, 3 sigma about the mean) 4.41 mV for OTA1 (budget 4.5), 14.5 mV
for OTA2 (20), 13.9 mV for the comparator (30); the corrected means of three
mismatch samples within 0.0038 of the input (bound 0.01); the integrators'
output common mode within 15.9 mV of VCM at the end of every phase from the
first window on; start-up with bias currents 10.04..10.29 and 5.02..5.15 uA
at 15 us and no decision against x2 over 50 cycles; RSTI clean at 31 reset
releases across a CLK rise at every corner; int1's settling with real
against ideal switches within 7.1 ns (row int1_switch_share, from a run of
`signoff sim signoff/cayds.toml int1_switch` at the four corners, added
after that sign-off run). Each review finding has its run and figure in the CAYDS design
review table; the crossing corners run once outside CI are in the CAYDS
crossing-corner table.

Drawn core: OTA1 112 x 68 um, the switched-capacitor network 185 x 102 um,
abutted into a 296 x 102 um assembly; zero DRC errors in Magic and KLayout
and an LVS match in netgen for all three (`signoff run
signoff/int1_core.toml`, SIGNOFF PASS). Extracted wiring on the assembly's
joining nets, from `python3 layout/capsum.py`: SUMP 154.6 fF, OUTP 264.5 fF,
CMC 75.0 fF, VBC 71.0 fF; the abutment itself adds -0.1 fF a net.

Run time: `.ci/run` from a clean clone (empty HOME, this 8-core machine,
24 December 2026, commit 9e48e2e) took 25.9 minutes and ended SIGNOFF PASS
for the drawn core and SIGNOFF OPEN for the modulator, exit 0: `dcmean` (303
cycles of the whole modulator, Gear) takes about 10 minutes a corner on one
thread and runs at the four corners, three mismatch samples and once more
for `dcmean_kick`; the drawn core's configuration takes under a minute.

## What you need

- **`signoff`**, the project's sign-off tool, on PATH. It judges every row of
  the specification against the locked limits. Its last line is the verdict:
  only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed
  stands on the pending list (`signoff/pending`).
- ngspice 45 (or newer), make, Python 3.11 with pip (numpy, pytest and gdstk
  come from `requirements.txt`), and the SKY130 kit in `$PDK_ROOT/sky130A`.
  `make png` also needs the klayout Python module.

## The two commands

    make run     # every bench at tt, one after another, misses marked; the tables
    make test    # pytest, the layout, `signoff run` of both configurations, the pending list

Both install the Python packages they need first. `make run` says before
each bench what it runs and about how long it takes (dcmean about 10
minutes), prints each row as met or missed, and fails only where a bench
cannot run. CI (`.ci/run`) installs what the machine lacks and calls
`make test`.

## Layout

| folder | what |
|---|---|
| `cells/` | one block a file: `cayds_tg` (switch), `cayds_inv`, `cayds_nor2`, `cayds_nand2`, `cayds_nand3` (gates), `cayds_bias`, `cayds_ota1`, `cayds_sc1`, `cayds_ota2`, `cayds_sc2`, `cayds_comp`, `cayds_dac`, `cayds_clkgen` (leaves); `cayds_int1`, `cayds_int2`, `cayds_mod` (parents, `.include`d by the decks) |
| `layout/` | `int1.py` draws `cayds_ota1`, `cayds_sc1` and their assembly `cayds_int1` into `build/gds/` (`make layout`); `devices.py` its device helpers; `capsum.py` prints extracted capacitance; `png.py` the picture |
| `benches/` | plain ngspice decks, one a bench, figures printed as `name = value` |
| `cayds/` | the measurement code (product code): records, corrected mean, settling, spectra; `cayds/post/` holds the benches' post scripts |
| `sizing/` | `gmid.py` and `delay.py` sweep the kit; their tables in `sizing/tables/` are generated (each file says so); `make tables` remakes them |
| `signoff/` | `cayds.toml` (cells, benches, own rows, a planted fault), `int1_core.toml` (the drawn core, kind analog, with a planted layout fault), the locked limits' equal copies, `crossings.toml` (a one-off configuration outside CI), `pending` |
| `tests/` | pytest cases of the measurement code; `cases/` inputs written here; `faults/` the planted-fault patches |
| `doc/` | the design review table, the design notes (each design failure: symptom, cause, fix), the crossing-corner table, the layout picture |
