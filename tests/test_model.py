import math
from pathlib import Path

import numpy as np
import pytest

from cayds.mean import ideal_loop
from cayds.spectrum import sndr
from model import fit, sim
from model.blocks import IDEAL, K_BOLTZMANN, Blocks
from model.loop import leak, run, settle_error
from model.noise import flicker, sampling1
from model.report import dc_means, tone

N = 2 ** 17


def test_ideal_blocks_reproduce_the_ideal_loop_bit_for_bit():
    u = tone()
    r = run(u, IDEAL)
    i = ideal_loop(u, N)
    assert np.array_equal(r.v, i.v)
    assert np.array_equal(r.x1, i.x1)
    assert np.array_equal(r.x2, i.x2)


def test_finite_gain_gives_the_analytic_leak():
    a, beta, gain = 0.25, 0.65, 300.0
    p, g = leak(gain, beta, a)
    # charge at the summing node: 1 - p = g a / A, g = 1 / (1 + 1/(A beta))
    assert g == pytest.approx(1 / (1 + 1 / (gain * beta)), rel=1e-12)
    assert 1 - p == pytest.approx(g * a / gain, rel=1e-9)
    b = IDEAL.with_(gain1=gain, beta1=beta)
    u = np.full(400, 0.3)
    r = run(u, b)
    x = 0.0
    for n in range(u.size):        # the recursion, with the run's own decisions
        x = p * x + g * a * (u[n] - r.v[n])
        assert r.x1[n + 1] == pytest.approx(x, abs=1e-12)


def test_ktc_alone_gives_the_analytic_inband_noise():
    c = 20e-15
    b = IDEAL.with_(cs1=c, ctop1=c, temp_k=300.0)
    var = 2 * K_BOLTZMANN * 300.0 * (c / c ** 2 + 1 / c)
    assert sampling1(b) == pytest.approx(var)
    v = run(tone(), b, seed=3).v
    signal = 0.5 ** 2 / 2 * b.vref ** 2
    expected = 10 * math.log10(signal / (var / 500))
    assert abs(sndr(v, 1e6, 37, 1e3) - expected) < 1.0


def test_the_same_seed_repeats_and_another_differs():
    b = IDEAL.with_(cs1=100e-15, ctop1=130e-15, ota1_kf=1e-11, ota1_fexp=1.2)
    u = tone(2 ** 12, 5)
    assert np.array_equal(run(u, b, 7).v, run(u, b, 7).v)
    assert not np.array_equal(run(u, b, 7).v, run(u, b, 8).v)


def test_flicker_follows_its_spectrum():
    rng = np.random.default_rng(1)
    n, kf = 2 ** 16, 1e-11
    x = np.mean([np.abs(np.fft.rfft(flicker(rng, n, kf, 1e6))) ** 2 for _ in range(8)], axis=0)
    f = np.arange(x.size) * 1e6 / n
    psd = 2 * x / (n * 1e6)            # one-sided, V^2/Hz
    band = (f > 100) & (f < 2000)
    assert np.median(psd[band] * f[band]) == pytest.approx(kf, rel=0.15)


def test_settling_slews_then_decays():
    assert settle_error(0.3, 500e-9, math.inf, 0.0, 0.0) == 0.0
    lin = settle_error(0.01, 100e-9, 1e7, 20e-9, 0.0)
    assert lin == pytest.approx(0.01 * math.exp(-5), rel=1e-9)
    big = settle_error(0.4, 100e-9, 1e7, 20e-9, 0.0)   # slews 20 ns, decays 80 ns
    assert big == pytest.approx(1e7 * 20e-9 * math.exp(-(100e-9 - 20e-9) / 20e-9), rel=1e-9)


def test_ideal_means_read_the_inputs():
    m = dc_means(IDEAL)
    assert m["m05"] == pytest.approx(-0.5, abs=1e-12)
    assert m["p03"] == pytest.approx(0.3, abs=1e-12)
    assert m["p05"] == pytest.approx(0.5, abs=1e-12)


def test_a_missing_block_figure_fails():
    fig = {"ota1_ac": {"gain_db": 76.0}}
    with pytest.raises(sim.SimError):
        fit.blocks(fig, 0.9, 1e6, 27.0)


def test_a_garbled_or_missing_block_output_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* empty header\n")
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = "tests/cases/model_block.sp"
    assert sim.run_deck(deck, tmp_path / "a", ["gain_db"])["gain_db"] == 70.5
    with pytest.raises(sim.SimError):      # 'beta = abc' is no figure
        sim.run_deck(deck, tmp_path / "b", ["gain_db", "beta"])
    with pytest.raises(sim.SimError):
        sim.run_deck(deck, tmp_path / "c", ["ugf_p2_mhz"])
    with pytest.raises(OSError):
        sim.run_deck("tests/cases/no_such_deck.sp", tmp_path / "d", ["gain_db"])


def test_figures_reads_only_name_number_lines():
    log = ("gain_db = 76.8\n# ota1: from x\nbeta = nan\nugf = 6.6e6 MHz\n  pm_deg =  61.0 \n"
           "slew = 1.2.3\nswing = e\n")
    assert sim.figures(log) == {"gain_db": 76.8, "pm_deg": 61.0}


def test_the_ideal_loop_reads_the_projects_sqnr_definition():
    # periodic Hann, bins 37 +- 2 as signal, bins 3..131 as band, 2^17 from reset
    v = run(tone(), IDEAL).v
    assert sndr(v, 1e6, 37, 1e3) == pytest.approx(114.12, abs=0.01)
    # numpy's symmetric hanning(N) is what gave the plan's 112.5 dB
    w = np.hanning(N)
    p = np.abs(np.fft.rfft(w * v)) ** 2
    sig = p[35:40].sum()
    assert 10 * np.log10(sig / (p[3:132].sum() - sig)) == pytest.approx(112.47, abs=0.01)
