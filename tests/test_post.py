"""Post-script helpers: the first free cycle from RSTI, the reset-release judge."""
import numpy as np
import pytest

from cayds.post.clkgen_rst import judge
from cayds.post.dcmean import first_free_cycle
from cayds.records import InputError, Record

T = np.arange(0, 5e-6, 1e-9)


def square(t0, period=1e-6, vdd=1.8):
    """A 50 % clock rising at t0 + k period."""
    return np.where(((T - t0) % period) < period / 2, vdd, 0.0) * (T >= t0)


def step_down(t_fall, vdd=1.8):
    return np.where(T < t_fall, vdd, 0.0)


def test_first_free_cycle_counts_phase1_ends_before_the_release():
    clk = square(10e-9)
    falls = T[1:][(clk[:-1] > 0.9) & (clk[1:] <= 0.9)]
    rsti = step_down(2.011e-6)              # just after the third rise
    assert first_free_cycle(T, rsti, falls, 0.9, "case") == 2


def test_first_free_cycle_takes_the_last_fall_after_a_ramp_glitch():
    clk = square(10e-9)
    falls = T[1:][(clk[:-1] > 0.9) & (clk[1:] <= 0.9)]
    rsti = step_down(3.011e-6)
    rsti[300:305] = 0.0                     # a dip while held, 2 us before release
    assert first_free_cycle(T, rsti, falls, 0.9, "case") == 3


def test_first_free_cycle_refuses_a_release_that_comes_back():
    clk = square(10e-9)
    falls = T[1:][(clk[:-1] > 0.9) & (clk[1:] <= 0.9)]
    rsti = step_down(2.011e-6)
    rsti[3000:3010] = 1.8                   # high again after the release
    with pytest.raises(InputError):
        first_free_cycle(T, rsti, falls, 0.9, "case")
    with pytest.raises(InputError):
        first_free_cycle(T, np.full(T.size, 1.8), falls, 0.9, "case")


def rec(rst, clk, p1, rsti):
    return Record("tt", ["t", "rstv", "clkv", "p1v", "rstiv"],
                  np.column_stack([T, rst, clk, p1, rsti]), {}, "case")


def test_judge_accepts_a_clean_release_at_a_phase1_start():
    clk = square(0.5e-6)
    p1 = square(0.508e-6)
    ok, delay, margin = judge(rec(step_down(2.4e-6), clk, p1, step_down(3.5012e-6)), 1.8)
    assert ok and delay == pytest.approx(1.2e-9, abs=2e-9) and margin > 0


def test_judge_refuses_a_glitch_and_an_asynchronous_release():
    clk = square(0.5e-6)
    p1 = square(0.508e-6)
    rsti = step_down(3.5012e-6)
    rsti[2000:2003] = 0.0                   # a dip while held
    assert not judge(rec(step_down(2.4e-6), clk, p1, rsti), 1.8)[0]
    # released with no CLK rise after RST fell
    assert not judge(rec(step_down(3.2e-6), clk, p1, step_down(3.3e-6)), 1.8)[0]


def test_step_settling_of_a_known_exponential():
    """x1 held at 0 until t0, then 0.4 (1 - exp(-(t - t0)/tau)): settles into
    +-0.4 mV after tau ln(1000), into 10 % after tau ln(10)."""
    from cayds.post.int1_step import step_settling
    t = np.arange(0, 3e-6, 0.1e-9)
    t0, tau = 0.5e-6, 40e-9
    x1 = np.where(t < t0, 0.0, 0.4 * (1 - np.exp(-(t - t0) / tau)))
    step, settle, slew = step_settling(t, x1, t0 - 5e-9, t0, 2.9e-6)
    assert step == pytest.approx(0.4, abs=1e-9)
    assert settle == pytest.approx(tau * np.log(1000), rel=1e-3)
    assert slew == pytest.approx(tau * np.log(10), rel=1e-3)


def test_x1_residual_in_pairs_ignores_the_chop_square_wave():
    """An ideal loop whose x1 carries +-1 mV at fs/2 (a chopped offset): the
    per-cycle residual sees 2 mV steps, the residual over pairs sees none."""
    from cayds.mean import ideal_loop
    from cayds.post.dcmean import x1_residual
    loop = ideal_loop(0.3, 100)
    square = 1e-3 * (-1.0) ** np.arange(101)
    x1 = loop.x1 + square
    u = np.full(100, 0.3)
    assert np.max(np.abs(x1_residual(x1, loop.v, u, chopped=False))) == pytest.approx(2e-3)
    assert np.max(np.abs(x1_residual(x1, loop.v, u, chopped=True))) < 1e-12
    # an error of 1e-4 in one step shows in both
    x1[51:] += 1e-4
    assert np.max(np.abs(x1_residual(x1, loop.v, u, chopped=True))) == pytest.approx(1e-4)


def offset_record(drifts, ch_stuck=False, period=1e-6, vdd=1.8, dead_swap=False):
    """Three resets (RSTI falls at cycles 2, 14 and 26), D = 0, 1, 1, 0 from
    each, x1 ramping by drift V a cycle plus the pattern's steps; CHOP high
    and CH toggling in the first two parts, SW high in the second, CHOP low
    and CH low in the third; P1D high in the middle of phase 1, P2D in the
    middle of phase 2 (CH turns after P2D falls); u0 = 2 mV."""
    t = np.arange(0, 40e-6, 5e-9)
    cyc = np.floor(t / period + 1e-9).astype(int)
    ph = t / period - cyc
    clk = np.where(ph < 0.5, vdd, 0.0)
    p1d = np.where((ph > 0.02) & (ph < 0.48), vdd, 0.0)
    p2d = np.where((ph > 0.52) & (ph < 0.96), vdd, 0.0)
    rsti = np.where((cyc < 2) | ((cyc >= 11) & (cyc < 14)) | ((cyc >= 23) & (cyc < 26)), vdd, 0.0)
    rsti[(cyc == 10) & (ph > 0.75)] = vdd
    rsti[(cyc == 22) & (ph > 0.75)] = vdd
    start = np.where(cyc >= 26, 26, np.where(cyc >= 14, 14, 2))
    part = np.where(cyc >= 23, 2, np.where(cyc >= 11, 1, 0))
    chop = np.where(t < 23.5e-6, vdd, 0.0)
    sw = np.where((t > 11.5e-6) & (t < 23.5e-6), vdd, 0.0)
    pattern = np.array([0, 1, 1, 0])
    d = np.where(rsti > 0, 0.0, vdd * pattern[(cyc - start) % 4])
    turned = cyc - start + (ph > 0.97)          # CH turns at 0.97, after P2D's fall
    ch = np.where((rsti == 0) & (part < 2) & (not ch_stuck), vdd * (turned % 2 == 1), 0.0)
    ideal = {0: 0.0, 1: 0.225, 2: 0.0, 3: -0.225}
    k = cyc - start
    drift = np.choose(part, drifts)
    x1 = np.where(rsti > 0, 0.0, np.vectorize(ideal.get)(k % 4) + drift * k)
    u0 = np.full(t.size, 2e-3)
    vincm = np.full(t.size, 0.9)
    return Record("tt", ["t", "clkv", "dv", "x1", "rstiv", "chv", "p1dv", "p2dv", "chopv",
                         "swv", "uv", "vincm"],
                  np.column_stack([t, clk, d, x1, rsti, ch, p1d, p2d, chop, sw, u0, vincm]), {},
                  "case")


def test_int1_offset_reads_drift_over_a1_and_cycles():
    from cayds.post.int1_offset import part_drifts
    out = part_drifts(offset_record((25e-6, -100e-6, 50e-6)), 0.9)
    assert out["chop"].drift == pytest.approx(100e-6, rel=1e-9)
    assert out["swap"].drift == pytest.approx(-400e-6, rel=1e-9)
    assert out["nochop"].drift == pytest.approx(200e-6, rel=1e-9)
    assert all(out[k].ch_miss == 0 for k in out) and out["chop"].vincm == pytest.approx(0.9)
    stuck = part_drifts(offset_record((0, 0, 0), ch_stuck=True), 0.9)
    assert stuck["chop"].ch_miss == 7 and stuck["swap"].ch_miss == 7
    # int1_cm's reading, cycles left out after each reset: too few left here
    with pytest.raises(InputError):
        part_drifts(offset_record((0, 0, 0)), 0.9, settle=4)


def test_int1_offset_takes_u0_out_and_reads_a_dead_swap():
    from cayds.post.int1_offset import mode_offsets
    u0 = 2e-3
    fig = mode_offsets({"chop": u0 + 30e-6, "swap": -u0 + 10e-6, "nochop": u0 - 1e-3}, u0)
    assert fig["offset_chop_uv"] == pytest.approx(30)
    assert fig["offset_swapped_uv"] == pytest.approx(10)
    assert fig["offset_swap_uv"] == pytest.approx(10)
    assert fig["offset_nochop_uv"] == pytest.approx(-1000)
    # crossed pair wired straight: the swapped part reads what the straight one does
    dead = mode_offsets({"chop": u0 + 30e-6, "swap": u0 + 30e-6, "nochop": u0}, u0)
    assert dead["offset_swap_uv"] == pytest.approx(-2000)


def test_int1_offset_refuses_a_wrong_pattern_and_a_missing_reset():
    from cayds.post.int1_offset import part_drifts
    rec = offset_record((0, 0, 0))
    data = rec.data.copy()
    col = rec.columns.index("dv")
    data[:, col] = 0.0                      # D stuck low: no pattern
    with pytest.raises(InputError):
        part_drifts(Record("tt", rec.columns, data, {}, "case"), 0.9)
    data = rec.data.copy()
    data[:, rec.columns.index("rstiv")] = np.where(rec.data[:, 0] < 2e-6, 1.8, 0.0)
    with pytest.raises(InputError):
        part_drifts(Record("tt", rec.columns, data, {}, "case"), 0.9)


def test_ch_wrong_counts_a_missed_and_a_double_turn():
    from cayds.chop import ch_wrong
    rec = offset_record((0, 0, 0))
    args = [rec[c] for c in ("chv", "p2dv", "p1dv", "rstiv", "chopv")]
    assert ch_wrong(rec["t"], *args, 0.9, "case") == 0
    ch = rec["chv"].copy()
    t = rec["t"]
    ch[(t > 5.97e-6) & (t < 6.97e-6)] = 1.8 - ch[(t > 5.97e-6) & (t < 6.97e-6)]   # one missed turn
    assert ch_wrong(t, ch, *args[1:], 0.9, "case") == 2
    ch = rec["chv"].copy()
    ch[(t > 7.9745e-6) & (t < 7.9855e-6)] = 1.8 - ch[(t > 7.9745e-6) & (t < 7.9855e-6)]   # a pulse: two more crossings
    assert ch_wrong(t, ch, *args[1:], 0.9, "case") == 1
    ch = rec["chv"].copy()
    ch[(t > 8.5e-6) & (t < 8.6e-6)] = 1.8 - ch[(t > 8.5e-6) & (t < 8.6e-6)]       # a glitch in phase 1
    assert ch_wrong(t, ch, *args[1:], 0.9, "case") == 1
    stuck = offset_record((0, 0, 0), ch_stuck=True)
    assert ch_wrong(t, stuck["chv"], *args[1:], 0.9, "case") == 16
