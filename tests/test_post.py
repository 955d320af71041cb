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
