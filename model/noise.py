"""Seeded noise sequences of the loop, input-referred, in units of Vref a clock.

    kT/C:     int1: 2 kT Ctop / Cs^2 (the top node as its switch opens) plus
              2 kT / Cs (phase 2), differential; int2: 4 kT / C a clock
    thermal:  S_w (pi/2) beta GBW, the OTA's white density through the closed
              loop's noise bandwidth (design review S6); an estimate
    flicker:  white noise shaped to the .noise spectrum's power law,
              S(f) = kf/f (f0/f)^(x - 1) with f0 = 100 Hz, one-sided;
              chopped (CHOP = 1) it is multiplied by (-1)^n, which moves it
              to fs/2: an estimate, since no transistor bench can show
              chopped flicker
"""

from __future__ import annotations

import math

import numpy as np

from .blocks import K_BOLTZMANN, Blocks


def ktc(temp_k: float, c: float) -> float:
    """Differential variance (V^2) a clock of one side-pair of capacitors C."""
    return 0.0 if math.isinf(c) else 4.0 * K_BOLTZMANN * temp_k / c


def thermal(white: float, ugf_hz: float) -> float:
    """Sampled variance (V^2) of a white density through (pi/2) beta GBW."""
    return 0.0 if white == 0.0 else white * math.pi / 2.0 * ugf_hz


def flicker(rng, n: int, kf: float, fs: float, slope: float = 1.0, f0: float = 100.0) -> np.ndarray:
    """n samples (V) whose one-sided spectrum is kf/f (f0/f)^(slope - 1)."""
    if kf == 0.0:
        return np.zeros(n)
    spec = np.fft.rfft(rng.standard_normal(n))
    f = np.arange(spec.size) * fs / n
    shape = np.zeros(spec.size)
    shape[1:] = np.sqrt(kf / f[1:] * (f0 / f[1:]) ** (slope - 1.0) * fs / 2.0)
    return np.fft.irfft(spec * shape, n)


def chopped(x: np.ndarray) -> np.ndarray:
    """x[n] (-1)^n: straight in the first cycle after reset, crossed in the next."""
    return x * np.where(np.arange(x.size) % 2 == 0, 1.0, -1.0)


def sampling1(b: Blocks) -> float:
    """Differential kT/C variance (V^2) a clock of Cs1, input-referred."""
    if math.isinf(b.cs1):
        return 0.0
    return 2.0 * K_BOLTZMANN * b.temp_k * (b.ctop1 / b.cs1 ** 2 + 1.0 / b.cs1)


def int1_noise(b: Blocks, n: int, rng) -> np.ndarray:
    var = sampling1(b) + thermal(b.ota1_white, b.ugf1_hz)
    white = rng.standard_normal(n) * math.sqrt(var)
    pink = flicker(rng, n, b.ota1_kf, b.fclk, b.ota1_fexp)
    return (white + (chopped(pink) if b.chop else pink)) / b.vref


def int2_noise(b: Blocks, n: int, rng) -> np.ndarray:
    # C2b's charge noise referred to int2's x1 input through C2a
    var = ktc(b.temp_k, b.c2a)
    if not math.isinf(b.c2b):
        var += ktc(b.temp_k, b.c2b) * (b.c2b / b.c2a) ** 2
    return rng.standard_normal(n) * math.sqrt(var) / b.vref
