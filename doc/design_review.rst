CAYDS design review table
=========================

One row for each finding of the design review of the plan (R1 to R12), of
the review of the plan for the corners, mismatch, drawn core and model (S1
to S6), of the second review cases (2.1, 2.2), of the repairs asked for
after the schematic modulator landed (L1 to L9), of what the model stage
found (M1), of the review of the chopping and swap plan (C1 to C5), of
the repairs and faults of that stage (L10, L11, F1, CI1) and of the review
of stage 4 as built and its verification budget (D1 to D8). The figures of
rows R1 to M1 come from the sign-off run of 24 December 2026
(``signoff run signoff/cayds.toml`` and ``signoff run
signoff/int1_core.toml``, at commit 5ebb6b5, 02:18 to 02:41 UTC), before
OTA1's choppers; those of rows C1 to CI1 from the clean-clone CI run of 25
December 2026 (commit c73e0a3) and the ``signoff sim`` runs each row names;
those of rows D1 to D8 from the clean-clone CI run of 25 December 2026 (commit 1f42270) and the ``signoff sim`` runs the design notes name.
OTA1 and its switched-capacitor network are simulated from their
extracted layouts; "worst" is the worst of tt, ss_cold, ss_hot and
ff_cold. Severity: high (a specification row or the loop fails), medium (a
budget or a check is lost), low (a measurement or a bench is weaker than
stated).

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - R1
     - settling budgeted at tt only: at ss_hot GBW falls to about 4.2 MHz
       and settling to about 380 ns against 350
     - high
     - budget at ss_hot: GBW >= 9 MHz at tt, beta GBW >= 3.5 MHz, slew
       >= 6 V/us; target 280 ns at ss_hot on the schematic
     - ``int1_step`` at every corner on the extraction (rows int1_settle,
       int1_settle_target; int1_settle_core in the core configuration):
       worst 207.9 ns (ss_cold), 149.5 ns at ss_hot (target 280); ``ota1_ac`` gbw at tt 9.21 MHz, beta 0.651; at ss_hot 7.36 MHz x 0.665 = 4.9 MHz
   * - R2
     - the pair's gate capacitance lowers beta to 0.54..0.67
     - high
     - pair 50..100 um^2 a device (55 um^2, four fingers a side); beta
       from the real network
     - ``ota1_ac`` beta, extracted: 0.623..0.685. ``ota1_noise`` (``.noise``
       in the phase-2 network, extracted): 23 Hz to 1 kHz integral
       3.25e-11..4.99e-11 V^2 (ss_hot the most) against 1.5e-10, row
       ota1_flicker; sign-off run of 24 December 2026 at commit 370420c
   * - R3
     - switch resistance in series with Cs1 is a pole of the step
     - medium
     - R_DAC + R_top <= 8 kOhm at the ss corners
     - ``switch_ron`` (row switch_ron_top) 3.41 kOhm worst (ss_cold) and ``dac`` (row dac_ron)
       0.87 kOhm worst (ss_hot); ``int1_switch`` (row int1_switch_share):
       settling with real against ideal switches differs by 1.8..7.1 ns
       (``signoff sim signoff/cayds.toml int1_switch``, 24 December 2026;
       a network copy of bench capacitors, OTA1 extracted)
   * - R4
     - the clock's latency eats phase 2
     - medium
     - settling timed from the rise of P2D; non-overlap 3..10 ns; CLK to
       P2D <= 25 ns
     - ``clkgen`` rows clk_nonoverlap_12/21, clk_early_late, clk_to_p2d:
       non-overlap 3.23 ns (ff_cold) .. 9.45 ns (ss_cold), early-late >= 1.67 ns, CLK to P2D 22.1 ns (ss_cold); ``int1_step`` clk_to_p2d 21.5 ns (ss_cold)
   * - R5
     - standard transmission gates do not conduct at mid-rail at ss_cold
     - high
     - every switch an LVT transmission gate
     - ``switch_ron`` at every corner 3.41 kOhm worst (ss_cold); ``dcmean`` and ``int1_step``
       at ss_cold met
   * - R6
     - OTA headroom at ss_cold with standard devices
     - high
     - LVT pair and loads; headroom read as the gain at full swing
     - ``ota1_op`` gain_swing_db (row ota1_swing_gain), extracted:
       74.0 dB worst (ss_hot); 70.9 dB at ff, 85 C, 1.62 V; device margins in the recorded schematic table of the
       design notes
   * - R7
     - the SC CMFB has no DC state; the output common mode starts off
     - high
     - RSTI ties outputs and summing nodes to VCM and CMC to VBC; the CMFB
       and CMC-reset switches made small (their channel charge moved the
       output common mode by Q/Cc: +36 mV int1, +80 mV int2 at ff_cold)
     - ``ota1_ac`` out_cm 0.8938..0.8972 V; ``dcmean`` rows mod_x1_cm_start,
       mod_x2_cm_start, mod_x1_cm, mod_x2_cm (every phase end from the
       first window on): start -10.1 mV (x1, ff_cold) and -11.5 mV (x2, ss_hot); every phase end within 15.9 mV (x1) and 11.5 mV (x2); ``startup`` x1/x2 at the release STstart -10.1 mV (x1, ff_cold) and -11.5 mV (x2, ss_hot); every phase end within 15.9 mV (x1) and 11.5 mV (x2)
   * - R8
     - reset leaves x2 at zero; both references on at once
     - high
     - RSTI at the start of a phase 1; comparator held, first decision
       forced to D = 0; the DAC decodes D alone
     - rows mod_both_on, mod_first_decision, comp_first_decision,
       comp_both_high, dac_both_on: 0 at every corner; goal r8_kick
       1.6e-5 (bound 0.001)
   * - R9
     - a window needs N + 1 integrator states
     - medium
     - ``dcmean`` runs one cycle more; the window code takes N decisions
       and N + 1 states
     - pytest (the case of a bitstream with known mean and states): means exact to 1e-12
   * - R10
     - C2b's bottom plate floated in phase 1
     - high
     - ``cayds_sc2`` owns P1D switches from BP2 to VCM
     - ``int2_dac`` rows int2_dac_step, int2_dac_bp2: step error 0.61 mV worst, BP2 at VCM within 1e-5 mV; ``dcmean``
       rows mod_x1_step, mod_x2_step (per-step residuals, bounds derived in
       the design notes, Bounds): x1 1.8e-4..3.4e-4 Vref (bound 1.5e-3), x2 2.0e-4..3.9e-4 Vref (bound 8e-3); mod_sign 0 at every corner.
       mod_ideal_p05 stays a listed miss (18..25 of 100): it compares orbits
       (pending, with the analysis)
   * - R11
     - OTA1's load changes by phase; slew follows GBW
     - medium
     - ``ota1_ac`` judges the lower margin of phase 1 and phase 2; pair
       gm/ID <= 16
     - ``ota1_ac`` pm_deg, extracted: 62.4 deg worst (ff_cold, phase 1), 66.6 deg at tt; ``ota1_op`` slew from a step
       11.8 V/us worst (ss_hot)
   * - R12
     - the OTA rows must be judged on the extracted OTA with its network
     - high
     - both leaves carry layout keys in ``signoff/cayds.toml``
     - ``ota1_ac``, ``int1_step`` and ``dcmean`` ran on the extractions in the
       sign-off run; ``ota1_ac`` pm at ff_cold: schematic 68.3 deg (``signoff sim signoff/cayds.toml ota1_ac --schematic``, 24 December 2026, before the ratio trim), extracted
       62.4 deg
   * - S1
     - a two-flip-flop reset moves RSTI a cycle later; a run with no step
       would pass as settled
     - high
     - benches release RST at 0.75 cycle; post scripts place the windows
       from RSTI's own fall; the step held to 0.400 V +- 1 %
     - row int1_step_size: 0.39945..0.39957 V; ``dcmean`` first_cycle 2 at every
       corner
   * - S2
     - the assembly's LVS cannot pass with ideal wire capacitors in
       ``cayds_int1``
     - high
     - the leaves join by abutment; ``cayds_int1`` holds only its two
       leaves; the estimates moved to ``benches/int1_wires.inc``
     - ``signoff run signoff/int1_core.toml``: LVS passed (216 devices,
       20 ports); the assembly adds -0.1 fF a net beyond its leaves
       (``layout/capsum.py``)
   * - S3
     - benches that read device internals are void on a flat extraction
     - medium
     - signed rows read ports, named nets and transients; device figures
       kept as a recorded schematic table
     - ``ota1_op`` (slew from a step, gain at full swing, supply current)
       and ``ota1_cm`` (overshoot of Y) passed on the extraction
   * - S4
     - one n-well for OTA1's PMOS contradicts MRP, MRN and MQ's bulks
     - high
     - three n-wells of their own on A1P, A1N and R
     - LVS of ``cayds_ota1`` passed (core configuration)
   * - S5
     - OTA1 as first built misses its 4.5 mV offset budget by the kit's
       matching constants (5.0 mV)
     - medium
     - loads re-sized (now 6/5, 8 units a side); estimate by the constants
       3.97 mV
     - row ota1_offset, 30 samples at tt: 4.41 mV (3 sigma about the mean; budget 4.5)
   * - S6
     - the model's OTA thermal noise must be folded through
       (pi/2) beta GBW
     - low
     - the model's white term is S (pi/2) beta GBW a clock, S from
       ``ota1_noise`` and beta GBW from ``ota1_ac`` at the same corner;
       stated as an estimate in the model and the datasheet
     - pytest ``test_ktc_alone_gives_the_analytic_inband_noise`` (kT/C
       against its analytic in-band noise within 1 dB); the model's
       in-band terms (kT/C, OTA1 thermal, ``ota1_noise`` flicker) add to
       within 0.1 dB of its SNDR at every corner; row ota1_thermal
       2.54e-11..3.54e-11 V^2 against 7.9e-11 (sign-off run at commit
       370420c)
   * - 2.1
     - first decision forced in the DAC but not in D
     - high
     - the comparator owns the force; the DAC follows D
     - rows comp_first_decision, mod_first_decision: 0
   * - 2.2
     - opening the loop at SUMP/SUMN flatters the margin
     - medium
     - Tian's double injection with the loop closed
     - ``ota1_ac`` as in R11
   * - L1
     - benches drove the modulator and integrators from ideal sources
     - medium
     - inputs through 1 kOhm, references and VCM 100 Ohm, CLK and RST
       1 ns edges through 100 Ohm, D into 20 fF
     - ``dcmean``, ``dcmean_kick``, ``int1_step``, ``int2_dac``,
       ``startup`` as in at commit 5ebb6b5, 02:18 to 02:41 UTC
   * - L2
     - int2's output common mode moved by up to 130 mV within each cycle
       at ff_cold; both integrators missed R7 at the first window's start
     - high
     - see R7: the CMFB switches' channel charge; small switches
     - rows mod_x1_cm, mod_x2_cm, mod_x1_cm_start, mod_x2_cm_start: start -10.1 mV (x1, ff_cold) and -11.5 mV (x2, ss_hot); every phase end within 15.9 mV (x1) and 11.5 mV (x2)
   * - L3
     - mod_ideal_p05 compares orbits
     - low
     - kept as a listed miss with its analysis; R10 covered by the
       per-step residual rows
     - x1 1.8e-4..3.4e-4 Vref (bound 1.5e-3), x2 2.0e-4..3.9e-4 Vref (bound 8e-3)
   * - L4
     - no rows for OTA1's inner common-mode loop and OTA2's loop
     - high
     - ``ota1_cm`` (overshoot of Y after a common-mode step, <= 20 %);
       ``ota2_ac`` by Tian's method in both phases with its real network
       (>= 55 deg; locked ota2_pm >= 45)
     - ``ota1_cm`` 2.1 % worst (ff_cold, extracted); ``ota2_ac`` 79.4 deg worst (ff_cold)
   * - L5
     - no start-up check
     - high
     - ``startup``: VDD ramped in 10 us, RST released at 20 us
     - rows startup_ib1, startup_ib2, startup_x1_cm, startup_x2_cm,
       startup_sign: IB1 10.04..10.29 uA, IB2 5.02..5.15 uA, x1 and x2 within 1.8 mV of VCM at the release, no decision against the sign of x2 where x2 exceeds 1 mV in size
   * - L6
     - one flip-flop could leave RSTI metastable
     - medium
     - two flip-flops, set at once, released on a CLK rise
     - ``clkgen_rst`` (31 RST releases in 100 ps steps across a CLK rise,
       row clk_rst_sweep): 0 bad releases at every corner; RSTI falls 0.48..1.12 ns after the CLK rise, 5.7 ns or more before P1
   * - L7
     - documents in two folders; test inputs in ``tests/data``
     - low
     - one ``doc/`` folder; ``tests/cases/`` and ``tests/faults/``
     - this table
   * - L8
     - ``make run`` stopped at the first missed row and said nothing for
       nine minutes
     - medium
     - every bench runs, each announced with its time; misses printed;
       only a bench that cannot run fails
     - ``make run`` (README)
   * - L9
     - long headers; logic gates written three times; loop margins in
       two benches
     - low
     - one file a gate (``cayds_inv``, ``cayds_nor2``, ``cayds_nand2``,
       ``cayds_nand3``); ``ota1_op`` keeps no margins
     - the cells and benches
   * - X1
     - OTA1's gain fell to 65.1 dB at ff, 85 C, 1.62 V (a crossing of the
       ranges)
     - high
     - loads 6/5, M6 unit 8/1.25 (design notes)
     - rows ota1_a0_ff_hot, ota1_swing_gain_ff_hot: 73.8 dB and 70.9 dB (extracted); the
       CAYDS crossing-corner table
   * - X2
     - the drawn network's parasitics put Cs1/Cint1 0.57 % low
     - medium
     - the metal4 top-plate strips over the Cs1 units widened (0.55 um P side, 0.35 um N side, whose wiring already coupled 1.3 fF more): extracted ratio 0.25001 / 0.25002
     - row mod_x1_step; ``int1_step`` step_v 0.39945..0.39957 V
   * - M1
     - the plan gives the ideal loop 112.5 dB SQNR at 2^17 clocks, the
       measurement code 114.1 dB
     - low
     - the plan's figures (112.5 and 110.9 dB) are what the symmetric
       window ``numpy.hanning(N)`` gives at both lengths (112.47 and 110.91
       dB); it is not periodic in N and leaks a coherent tone into the band
       117 dB below itself; the project's definition is the periodic Hann of
       ``cayds/spectrum.py``, the tone's five bins as signal, bins 3 to
       1 kHz as band, 2^17 clocks from reset (design notes)
     - pytest ``test_the_ideal_loop_reads_the_projects_sqnr_definition``:
       114.12 dB periodic, 112.47 dB symmetric
   * - C1
     - chopping OTA1 cannot remove int1's offset: the top-plate switches
       sit outside the choppers (about 1.6..2 mV 3 sigma chopped)
     - high
     - chopped budget 2 mV 3 sigma: P2's top-plate switches on a quarter
       of their area (n 12/0.15, p 12/0.5); the input swap (crossed input
       switches on P1DX, SW from the logic) for what is left
     - ``int1_offset`` offset_chop 1.50 mV (mean -70 uV, band -1572..+1431
       uV), offset_swap 8.6 uV, offset_nochop 5.45 mV (a stretch row), 30
       samples; ``dcmean_modes`` swap_half_diff 0.29994..0.30009, 3 samples
       (the clean-clone CI run of 25 December 2026, commit 1f42270)
   * - C2
     - overload recovery within 10 cycles is out of reach for clipped
       integrators without an overload reset
     - medium
     - bound 30 cycles; a clamp across OTA2's outputs (two PMOS diodes each
       way) holds x2 near 1.7..1.9 Vref, so the loop comes back in time
     - ``overload`` recover_cycles 16 (ss_hot) to 21 (ff_cold), the last
       40 cycles' mean 0.49984..0.50006 (the clean-clone CI run of 25
       December 2026, commit 1f42270)
   * - C3
     - the trim rows sat on their own measurement floors
     - medium
     - the trim's rows from the unchopped windows of ``dcmean_modes`` (<= 2e-4) and from 32 model
       words a point (<= 1e-5)
     - later work (gain_trim in ``signoff/pending``); the unchopped windows
       of ``dcmean_modes`` are 32 decisions, sized for the trim row (its
       header in ``signoff/cayds.toml``)
   * - C4
     - the benches' x1 arithmetic ignored the chop
     - high
     - chopped, the residual over pairs of cycles; ``int1_offset`` with D
       as 0, 1, 1, 0 and offset = drift / (a1 16)
     - ``dcmean`` mod_x1_step chopped, 4.6e-4..8.4e-4 Vref at every corner
       (the clean-clone CI run of 25 December 2026, commit 1f42270);
       ``int1_offset`` chop_toggles 0 (nominal, tt)
   * - C5
     - the dynamic-range row could not fail
     - medium
     - dr_db as the datasheet defines it (peak-SNDR level less the 0 dB
       crossing of the line fitted over -80..-20 dBFS) >= 90; chopped SNDR
       at least 1 dB over unchopped
     - ``model`` rows model_dr and chop_gain at every corner: dr_db 91.0 (ss_hot) to 92.4 dB (ss_cold), unchopped 89.0 to 90.5; chop_gain 1.65 (ff_cold) to 1.84 dB
       (clean-clone CI run of 25 December 2026, commit c73e0a3)
   * - L10
     - ``make run`` ran its benches one after another, about 40 minutes
     - medium
     - the benches side by side, one ngspice a core, the longest first,
       each announced with its time, the table at the end
     - ``make run`` (README)
   * - L11
     - the datasheet's headline gave the DC mean without mismatch
     - medium
     - the headline gives int1's offset under mismatch (3 sigma) unchopped,
       chopped and swapped, each with its run
     - the CAYDS datasheet, headline
   * - F1
     - the modes had no planted faults
     - medium
     - ch_stuck (CH held low with CHOP = 1) and p1d_both (P1DS and P1DX in
       the same phase 1), each a patch on a copy
     - caught by chop_toggles and clk_p1d_both_tt in the fault pass of the clean-clone CI run of 25 December 2026 (commit c73e0a3)
   * - CI1
     - CI could not finish within its two hours on this session's machine
       (about 1,150 core-minutes of benches)
     - high
     - then: the modes' long rows in a second configuration outside CI;
       now every row is back in CI (D1)
     - the clean-clone CI run of 25 December 2026 (commit c73e0a3): 90.5 minutes (the modulator's spec check 80), all five faults caught; SIGNOFF FAIL on mod_x1_step alone, listed in the next commit, which was not run through CI again
   * - D1
     - the modes' evidence ran outside CI (a second configuration)
     - high
     - every mode's row back in ``signoff/cayds.toml``; ``signoff/modes.toml``
       gone; project benches only as long as their figures' precision
       needs; one run a mismatch sample (``dcmean_modes``)
     - ``signoff/cayds.toml`` holds every row; the clean-clone CI run of 25 December 2026 (commit 1f42270): SIGNOFF OPEN for the modulator with mod_ideal_p05 alone, 35.4 minutes, 12.61 units of CPU (README cost table; the caps it misses are listed as ci_budget)
   * - D2
     - the chopper toggle turned twice in one cycle at ff_cold
     - high
     - the closed slave flipped in one solver step (no enable moved); new
       toggle: master on P2 from an inverter of CHX, slave on CLK high and
       P2D low, restored enables, keepers as large as what they hold,
       20 fF storage, CHX outside every loop (design notes)
     - ``dcmean`` mod_ch_wrong 0 and mod_x1_step 4.6e-4..8.4e-4 Vref at every corner (the clean-clone CI run of 25 December 2026 (commit 1f42270); 2.36e-3 at ff_cold before); a 26-cycle copy at ff_cold read 26 crossings in 25 cycles with the old toggle and 25 with the new; ``clkgen`` every row at every corner
   * - D3
     - the swap's row measured gain, not offset
     - high
     - ``int1_offset`` in three parts through resets: offset_swap =
       (straight - swapped)/2 - u0, <= 27 uV 3 sigma; swap_half_diff kept
       as a gain row
     - ``int1_offset`` offset_swap 8.6 uV 3 sigma (band -11.6..+5.6 uV, 30 samples; the clean-clone CI run of 25 December 2026 (commit 1f42270)); swap_half_diff 0.29994..0.30009 (``dcmean_modes``, 3 samples), met
   * - D4
     - the first budget could not be met and in units alone could not fail
     - medium
     - a cost table from one clean-clone CI run, each bench's CPU in units
       of that run's ``dcmean`` corner, minutes and a 2-core estimate
       beside them (``python3 -m doc.cost``)
     - README cost table from the clean-clone CI run of 25 December 2026 (commit 1f42270): unit 20.4 minutes; CPU 12.61 units (cap 12), wall 1.66 (cap 1.5); model 0.21 a corner, int1_offset 0.055 a sample, overload 0.363, startup 0.196; 2 cores about 128 minutes
   * - D5
     - shortened windows could put rows on their numerical floor
     - medium
     - the floor measured (a window at reltol 1e-4 against the default:
       3.6e-6 plus 5.3e-6 / N an edge) and the loop's own window scatter
       (5e-5 at N = 16, 2e-5 at N = 32); windows sized from both, the
       arithmetic in ``signoff/cayds.toml``
     - the floor and scatter in the design notes (Verification budget); windows 16 chopped, 32 unchopped, 16 a kick part, 8 an int1_offset part; bypass rejected (a mean moved 2.6e-4), a 20 ns step kept (1.3e-7)
   * - D6
     - a dead swap would pass
     - high
     - ``int1_offset`` drives u0 = 2 mV and takes it out of every figure
       (a dead swap reads -2000 uV, pytest); mean_swapped within 0.003 of
       -0.3
     - pytest ``test_int1_offset_takes_u0_out_and_reads_a_dead_swap`` (a dead swap reads -2000 uV); ``dcmean_modes`` mean_swapped -0.30008..-0.29961 (the clean-clone CI run of 25 December 2026 (commit 1f42270))
   * - D7
     - a once-a-cycle sample of CH cannot show two turns a cycle
     - medium
     - ch_wrong from CH's raw vector (before any linearize): exactly one
       crossing between P2D's fall and P1D's rise, none elsewhere, in every
       modulator and int1 bench (``cayds/chop.py``, pytest)
     - pytest ``test_ch_wrong_counts_a_missed_and_a_double_turn``; ch_wrong 0 in every run of the clean-clone CI run of 25 December 2026 (commit 1f42270) (dcmean and overload at every corner, dcmean_modes' 3 and int1_offset's 30 samples, int1_cm, dcmean_kick)
   * - D8
     - the drawn core turned the input's common mode into offset (7.9 mV
       per volt)
     - high
     - SC1 drawn as a mirror about its middle (TOPP 47.7 against TOPN 42.6
       fF of wiring before, 43.400 against 43.392 after); OTA1's CH and CHB
       columns moved so that each couples alike to INP and INN
     - ``int1_cm`` (row int1_cm_move <= 90 uV) 31.5 (tt), 41.3 (ss_cold), 16.7 (ss_hot), 56.6 uV (ff_cold), 4.1..5.5 mV before the mirroring (the clean-clone CI run of 25 December 2026 (commit 1f42270)); ``int1_core`` SIGNOFF PASS
