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
of 25 December 2026 (commit c73e0a3, `.ci/run` with an empty HOME on this
8-core machine; "worst" is the worst of tt, ss_cold, ss_hot and ff_cold;
"extracted" means OTA1 with its choppers and its switched-capacitor network
simulated from their extracted layouts, the other blocks schematics; every
modulator figure with OTA1 chopped, CHOP = 1):

| row | limit | figure | view | status |
|---|---|---|---|---|
| mean_m05_typ / mean_p03_typ / mean_p05_typ | input +- 0.01, tt | -0.50018 / 0.30004 / 0.50012 | transistors, extracted core | met |
| mean_m05 / mean_p03 / mean_p05 | input +- 0.02 | worst -0.50043 (ff_cold) / 0.29988 / 0.50017 | transistors, extracted core | met |
| ota1_gain | >= 66 dB | worst 76.5 dB (ss_hot) | extracted | met |
| ota1_pm | >= 55 deg | worst 65.0 deg (ff_cold) | extracted, loop closed, the worse chopper state | met |
| int1_settle | <= 350 ns | worst 227.1 ns (ss_cold) | extracted | met |
| ota2_pm | >= 45 deg | worst 78.3 deg (ff_cold) | schematic | met |
| sndr | >= 74 dB | worst 89.8 dB (ss_hot); 90.2 tt, 91.2 ss_cold, 90.7 ff_cold | model | met |
| power | <= 400 uW, tt | 163.9 uW | transistors, extracted core | met |
| sndr_stretch, sfdr_stretch | >= 82 dB, >= 90 dB | worst 89.8 dB, 100.9 dB (ss_hot) | model | met |
| model_mean_m05 / _p03 / _p05 | input +- 0.01, tt | -0.50004 / 0.29990 / 0.49986 | model | met |
| goal model_agreement | <= 0.005 | 0.00026 | model against transistors, tt | met |
| decimator_exact, decimator_reset | 0, 0 | 0 words differ of 294, 0 unknown bits | RTL (Icarus) | met |
| flow_setup_slack, flow_hold_slack, flow_violations | >= 0 ns, >= 0 ns, 0 | 789.05 ns, 0.206 ns, 0 | sky130hd, routed, slow and fast, 5 % derate | met |

int1's input-referred offset under mismatch, 3 sigma about the mean of 30
fixed-seed samples at tt (`int1_offset` on the extracted core, `signoff sim signoff/modes.toml int1_offset --corner tt` of 25 December 2026, the design of commit c73e0a3):
3.07 mV (mean -202 uV, band -3268..+2865 uV) unchopped, 1.52 mV (mean -69 uV, band -1592..+1454 uV) chopped. Swapped (`dcmean_swap`, 3
samples, `signoff sim signoff/modes.toml dcmean_swap --corner tt` of 25 December 2026): a straight and a swapped reading at +0.3 paired read
0.300096..0.300106: the three samples agree within 1.0e-5 of full scale
(about 9 uV at int1's input) where their straight readings spread 1.1e-3,
and all read 1.0e-4 high, the modulator's gain error (1.0003 at tt in
`dcmean`, for the trim, later work). The runs' timeouts were raised in a
scratch copy; the decks are those of the commit.

The model in both modes at each corner (`model`, the same CI run):

| corner | SNDR chopped | SNDR unchopped | dynamic range chopped | unchopped |
|---|---|---|---|---|
| tt | 90.2 dB | 88.4 dB | 91.3 dB | 89.5 dB |
| ss_cold | 91.2 dB | 89.5 dB | 92.4 dB | 90.5 dB |
| ss_hot | 89.8 dB | 88.0 dB | 91.0 dB | 89.0 dB |
| ff_cold | 90.7 dB | 89.1 dB | 91.9 dB | 90.2 dB |

The dynamic range is the datasheet's: the level of the peak SNDR less the
level where the line fitted to SNDR against level over -80..-20 dBFS
crosses 0 dB.

All the project's own rows in CI (block budgets, stability, start-up, the
clock generator's mode phases, the design review's checks) are met in that
run but mod_ideal_p05 (it compares orbits of the loop, not its accuracy)
and mod_x1_step at ff_cold, both listed in `signoff/pending` with their
figures and analysis.
The modes' long rows (int1's offset over 30 samples, the modulator under
mismatch chopped and unchopped, the kick, the swap and overload) are in
`signoff/modes.toml`, outside CI: CI would not finish them within its two
hours on this machine (design notes). Their figures above come from
`signoff sim` runs of that file; swap_half_diff misses its bound by 1e-5
and is listed. Each review finding has its run and figure in the CAYDS
design review table; the crossing corners run once outside CI are in the
CAYDS crossing-corner table. `signoff run signoff/int1_core.toml` (the
drawn core alone: DRC, LVS, extraction and its settling row) ended SIGNOFF
PASS in the same CI run.

Run time: that CI run took 90.5 minutes (the modulator's spec check 80
minutes, its fault pass 6) and caught all five planted faults. It ended
SIGNOFF PASS for the drawn core and SIGNOFF FAIL for the modulator on
mod_x1_step at ff_cold alone (a numerical CH slip, see the datasheet's
Open), which the next commit lists in `signoff/pending`, so that the
modulator's verdict is SIGNOFF OPEN (mod_ideal_p05 and mod_x1_step open);
that commit was not run through CI again. This machine runs `dcmean` (303
cycles of the whole modulator, Gear) in 40 to 70 minutes a corner on one
thread, about three times slower than the machine the earlier runs were
timed on; the sign-off runs `dcmean` at the four corners with the bench
`model` (about 25 minutes a corner) beside them, then the short benches
and the fault pass.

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
others on this machine (dcmean about 40 minutes), then runs the benches
side by side, one ngspice a core, the longest first, and prints each
bench's rows as it ends, met or missed; it fails only where a bench cannot
run. It runs each bench nominally at tt (`--samples 0`), the modes'
benches from `signoff/modes.toml`: the mismatch rows, and the benches whose
every row has samples (they print their nominal figures), are `make
test`'s and `make modes`'. CI (`.ci/run`) installs what the machine lacks
and calls `make test`. `make modes` runs `signoff/modes.toml`, the modes'
long rows (int1's offset over 30 samples, the modulator under mismatch
chopped and unchopped, the kick, the swap, overload at four corners),
outside CI: about two hours more on 8 cores. The long records are make targets too: `make spectra` (2^20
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
| `benches/` | plain ngspice decks, one a bench, figures printed as `name = value` |
| `cayds/` | the measurement code (product code): records, corrected mean, settling, spectra, the decimator's bit-exact twin (`sinc3.py`); `cayds/post/` holds the benches' post scripts |
| `model/` | the error-and-noise model: `loop.py` (the loop with its block errors), `noise.py`, `blocks.py`, `fit.py` and `sim.py` (block simulations at the corner), `decks/` (its own two block decks), `report.py` (figures), `records.py` (long records); `python3 -m model` is the bench `model` |
| `rtl/` | `cayds_sinc3.sv` (the decimator), its self-checking bench `tb_cayds_sinc3.sv`, and `decimator.py`, the bench `decimator` |
| `flow/` | the decimator through the stock OpenROAD flow on sky130hd: `run.sh` (the bench `flow`), `config.mk`, `constraint.sdc`, `sta.tcl` |
| `sizing/` | `gmid.py` and `delay.py` sweep the kit; their tables in `sizing/tables/` are generated (each file says so); `make tables` remakes them |
| `signoff/` | `cayds.toml` (cells, benches, own rows, five planted faults), `int1_core.toml` (the drawn core, kind analog, with a planted layout fault), the locked limits' equal copies, `modes.toml` (the modes' long rows, outside CI: `make modes`), `crossings.toml` (a one-off configuration outside CI), `pending` |
| `tests/` | pytest cases of the measurement code; `cases/` inputs written here; `faults/` the planted-fault patches |
| `doc/` | the datasheet, the design review table, the design notes (each design failure: symptom, cause, fix), the crossing-corner table, the plots (`plots.py`, `make plots`) and the layout picture; `records/` the long model records (`make spectra`, `make linearity`) |
