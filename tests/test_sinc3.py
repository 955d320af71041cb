from math import comb

import numpy as np
import pytest

from cayds.records import InputError
from cayds.sinc3 import sinc3
from model.loop import modulate

R = 500


def float_sinc3(v, r=R):
    """v convolved with three length-r boxes / r^3, one word a frame: word m at clock m r - 3."""
    box = np.ones(r) / r
    h = np.convolve(np.convolve(box, box), box)
    assert h.size == 3 * r - 2
    y = np.convolve(np.asarray(v, float), h)
    m = np.arange(1, len(v) // r + 1)
    return y[m * r - 4]


def rtl_clock_model(d, r=R, w=28):
    """cayds_sinc3 clock by clock, every register on its old value."""
    mask = (1 << w) - 1
    i1 = i2 = i3 = c1 = c2 = c3 = cnt = 0
    words = []
    for bit in d:
        x = 1 if bit == 1 else -1
        y1 = (i3 - c1) & mask
        y2 = (y1 - c2) & mask
        y3 = (y2 - c3) & mask
        if cnt == r - 1:
            c1, c2, c3 = i3, y1, y2
            words.append(y3 - (1 << w) if y3 >> (w - 1) else y3)
        i1, i2, i3 = (i1 + x) & mask, (i2 + i1) & mask, (i3 + i2) & mask
        cnt = 0 if cnt == r - 1 else cnt + 1
    return words


@pytest.mark.parametrize("level, sign", [(1, 1), (0, -1), (-1, -1)])
def test_constant_settles_to_full_scale(level, sign):
    words = sinc3(np.full(8 * R, level))
    assert len(words) == 8
    assert words[3:] == [sign * R**3] * 5


def test_first_words_are_partial():
    # all +1: i3[n] = C(n, 3), so the first three words see a part of the kernel
    words = sinc3(np.ones(4 * R, int))
    s1, s2 = comb(R - 1, 3), comb(2 * R - 1, 3)
    assert words[0] == s1
    assert words[1] == s2 - 3 * s1
    assert words[2] == R**3 - 1     # the kernel's first tap lies before reset
    assert words[3] == R**3


def test_dc_pattern_of_mean_03():
    n = np.arange(10 * R)
    d = np.floor((n + 1) * 0.65) - np.floor(n * 0.65)      # 13 ones in 20: mean 0.3
    assert 2 * d[:20].sum() - 20 == 6
    words = sinc3(d.astype(int))
    assert words[3:] == [round(0.3 * R**3)] * 7


def test_sine_bitstream_against_float_sinc3():
    n = 1 << 15
    v = modulate(0.5 * np.sin(2 * np.pi * 9 * np.arange(n) / n))
    words = np.array(sinc3(v)) / R**3
    ref = float_sinc3(v)
    assert words.size == ref.size == n // R
    assert np.max(np.abs(words[3:] - ref[3:])) < 1e-12       # after the transient
    assert np.max(np.abs(words - ref)) < 1e-12               # zero before reset, so even the first
    assert 0.4 < np.max(words[3:]) < 0.55


def test_clock_by_clock_model_and_partial_frame():
    rng = np.random.default_rng(7)
    d = rng.integers(0, 2, 7 * R + 123)
    assert sinc3(d) == rtl_clock_model(d)
    assert len(sinc3(d)) == 7
    assert sinc3(d[: R - 1]) == []


def test_wraps_cancel_in_a_narrow_register():
    # R^3 = 343 < 2^10: an 11-bit decimator wraps its integrators every few clocks
    rng = np.random.default_rng(3)
    d = rng.integers(0, 2, 4000)
    words = sinc3(d, R=7, W=11)
    assert words == rtl_clock_model(d, r=7, w=11)
    assert np.allclose(np.array(words) / 343, float_sinc3(2 * d - 1, r=7), atol=1e-12)


def test_encodings_agree():
    rng = np.random.default_rng(5)
    d = rng.integers(0, 2, 3 * R + 10)
    assert sinc3(d) == sinc3(2 * d - 1) == sinc3(d.astype(bool)) == sinc3(d.astype(float))


@pytest.mark.parametrize("bad", [[], [0, 1, 2], [0, -1, 1], [0.5, 1], [1, np.nan],
                                 ["1", "0"], [[0, 1], [1, 0]], 1, [None, 1]])
def test_bad_input_fails(bad):
    with pytest.raises(InputError):
        sinc3(bad)


@pytest.mark.parametrize("r, w", [(3, 28), (500, 40), (500.0, 28)])
def test_bad_parameters_fail(r, w):
    with pytest.raises(InputError):
        sinc3([1] * 2000, R=r, W=w)
