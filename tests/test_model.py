import math
from pathlib import Path

import numpy as np
import pytest

from cayds.mean import ideal_loop
from cayds.spectrum import sndr
import model.__main__ as bench
from model import fit, sim
from model.blocks import IDEAL, K_BOLTZMANN, Blocks
from model.loop import leak, run, settle_error
from model.noise import chopped, flicker, sampling1
from model.report import LEVELS_DBFS, dc_means, dynamic_range, spectrum_figures, tone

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


def _inband(x, fs, lo, hi):
    """One-sided power (V^2) of x between lo and hi Hz, periodogram."""
    p = np.abs(np.fft.rfft(x)) ** 2 * 2 / x.size ** 2
    f = np.arange(p.size) * fs / x.size
    return p[(f >= lo) & (f <= hi)].sum()


def test_chopped_flicker_leaves_the_band_for_half_the_clock():
    fs, n, kf, slope, f0, band = 1e6, 2 ** 17, 1e-11, 1.2, 100.0, 1e3
    x = flicker(np.random.default_rng(4), n, kf, fs, slope, f0)
    lo = 3 * fs / n
    plain, chop = _inband(x, fs, lo, band), _inband(chopped(x), fs, lo, band)
    # kf/f (f0/f)^(slope-1): over lo..band, and over fs/2-band..fs/2 once chopped
    def integral(a, b):
        return kf * f0 ** (slope - 1) * (a ** (1 - slope) - b ** (1 - slope)) / (slope - 1)
    assert plain == pytest.approx(integral(lo, band), rel=0.3)
    assert chop == pytest.approx(integral(fs / 2 - band, fs / 2), rel=0.3)
    fall = 10 * np.log10(integral(lo, band) / integral(fs / 2 - band, fs / 2))   # 38.9 dB
    assert 10 * np.log10(plain / chop) == pytest.approx(fall, abs=1.5)
    assert np.array_equal(chopped(np.ones(4)), [1, -1, 1, -1])


def test_chop_mode_takes_the_flicker_out_of_the_loops_band():
    kf, slope, band, fs = 1e-9, 1.2, 1e3, 1e6          # flicker 3.6e-9 V^2 in band
    b = IDEAL.with_(ota1_kf=kf, ota1_fexp=slope)
    ideal = spectrum_figures(IDEAL)[0]
    plain = spectrum_figures(b)[0]
    chop = spectrum_figures(b.with_(chop=True))[0]
    # chopped, the band holds the flicker from fs/2 - 1 kHz to fs/2 (111.3 dB with
    # quantisation); any noise dithers the loop, whose quantisation then moves ~2 dB
    left = kf * (100.0 / (fs / 2)) ** (slope - 1) * band / (fs / 2)
    signal = 0.5 ** 2 / 2 * b.vref ** 2
    expect = -10 * np.log10(10 ** (-ideal / 10) + left / signal)
    assert plain < ideal - 20
    assert chop == pytest.approx(expect, abs=2.5)


def test_int1_offset_moves_the_corrected_means_one_for_one():
    vos = 450e-6                      # V, input-referred
    for b in (IDEAL.with_(int1_offset_nochop=vos, int1_offset_chop=-7.0),
              IDEAL.with_(chop=True, int1_offset_chop=vos, int1_offset_nochop=-7.0)):
        m = dc_means(b)
        for k, u in {"m05": -0.5, "p03": 0.3, "p05": 0.5}.items():
            assert m[k] - u == pytest.approx(vos / b.vref, abs=1e-12)


def test_dynamic_range_of_a_line_of_known_crossing():
    lv = np.array(LEVELS_DBFS, float)
    s = 0.98 * (lv + 96.0)                       # crosses 0 dB at -96 dBFS
    s[lv > -6] = [89.0, 86.0, 60.0][: np.count_nonzero(lv > -6)]
    s[lv < -80] = -2.0                           # off the line: not in the fit
    s[lv == -5] = 91.5                           # the peak
    dr, peak, zero = dynamic_range(lv, s)
    assert peak == -5.0
    assert zero == pytest.approx(-96.0, abs=1e-9)
    assert dr == pytest.approx(91.0, abs=1e-9)
    wobble = s + np.where(np.arange(lv.size) % 2 == 0, 0.2, -0.2) * (lv >= -80) * (lv <= -20)
    assert dynamic_range(lv, wobble)[0] == pytest.approx(91.0, abs=0.1)
    with pytest.raises(ValueError):
        dynamic_range([-5.0, -10.0], [80.0, 75.0])


def _block_figures():
    """A complete set of block figures, plausible at tt."""
    return {
        "ota1_ac": {"gain_db": 76.8, "beta": 0.65, "ugf_p2_mhz_ch0": 7.4, "ugf_p2_mhz_ch1": 7.3},
        "ota1_op": {"slew_vus": 13.6}, "ota2_ac": {"gain_db": 70.4, "beta": 0.44, "ugf_p2_mhz": 5.0},
        "ota2_step": {"slew_vus": 9.0}, "latency": {"clk_to_p2d_ns": 11.7},
        "switch_ron": {"ron_max_kohm": 1.0, "ron_sum_max_kohm": 0.8}, "dac": {"ron_max_kohm": 0.8},
        "comp": {"hysteresis_mv": 0.1}, "comp_offset": {"offset_mv": 0.1},
        "ota1_noise": {"white_v2hz": 1.5e-15, "kf_v2": 1.2e-11, "flicker_exp": 1.19},
        "caps": {"cs1_ff": 549.0, "ctop1_ff": 755.0, "c2a_ff": 403.0, "c2b_ff": 106.0},
        "swing": {"swing1_v": 1.5, "swing2_v": 1.5},
        "int1_offset": {"offset_chop_uv": -35.0, "offset_nochop_uv": 310.0,
                        "ch_miss_chop": 0, "ch_miss_nochop": 0},
    }


def test_the_fitted_blocks_are_chopped_with_each_modes_offset():
    b = fit.blocks(_block_figures(), 0.9, 1e6, 27.0)
    assert b.chop
    assert b.ugf1_hz == pytest.approx(7.3e6)            # the lower chopper state
    assert b.int1_offset == pytest.approx(-35e-6)
    assert b.with_(chop=False).int1_offset == pytest.approx(310e-6)


@pytest.mark.parametrize("drop", ["offset_chop_uv", "offset_nochop_uv", "ch_miss_chop"])
def test_a_missing_offset_figure_fails(drop):
    fig = _block_figures()
    del fig["int1_offset"][drop]
    with pytest.raises(sim.SimError):
        fit.blocks(fig, 0.9, 1e6, 27.0)
    fig = _block_figures()
    del fig["int1_offset"]
    with pytest.raises(sim.SimError):
        fit.blocks(fig, 0.9, 1e6, 27.0)


def test_a_chopper_that_missed_a_toggle_fails():
    fig = _block_figures()
    fig["int1_offset"]["ch_miss_chop"] = 2
    with pytest.raises(sim.SimError):
        fit.blocks(fig, 0.9, 1e6, 27.0)


def test_the_bench_exits_1_without_the_offset_deck(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(fit.DECKS, "int1_offset", ("benches/no_such_int1_offset.sp",
                                                   fit.DECKS["int1_offset"][1]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert bench.main() == 1                   # before any block runs
    assert "no_such_int1_offset.sp" in capsys.readouterr().err
    assert not (tmp_path / "blocks").exists()


def test_a_post_script_adds_figures_or_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* empty header\n")
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = "tests/cases/model_block.sp"
    says = "python3 -c \"print('offset_chop_uv = 12.5')\""
    got = sim.run_deck(deck, tmp_path / "a", ["gain_db", "offset_chop_uv"], says)
    assert got["offset_chop_uv"] == 12.5
    silent = "python3 -c \"print('offsets unknown')\""
    with pytest.raises(sim.SimError):          # the post printed no offset figure
        sim.run_deck(deck, tmp_path / "b", ["offset_chop_uv"], silent)
    with pytest.raises(sim.SimError):          # the post failed
        sim.run_deck(deck, tmp_path / "c", ["gain_db"], "python3 -c \"raise SystemExit(1)\"")
