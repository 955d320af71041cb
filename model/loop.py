"""The CAYDS loop with the errors of its blocks (the CAYDS architecture, Loop).

Per clock n, both integrators integrate in phase 2 of cycle n:

    v[n]     = +1 if x2[n] + Vos/Vref + (h/2Vref) v[n-1] > 0, else -1
    x1*      = p1 x1[n] + g1 a1 (u[n] + o1 + e1[n] - v[n])
    x2*      = p2 x2[n] + g2 a2 (x1[n] + e2[n] - b2 v[n])
    x[n+1]   = clip(x* - settling error, +-swing)

with, for an OTA of DC gain A and phase-2 feedback factor beta
(Cint over everything at the summing node),

    g = 1 / (1 + 1/(A beta)),   p = g (1 + (1/beta - a)/A),

so p = g = 1 for A infinite.  The settling error of a step dx left after the
time T of phase 2: slewing at SR while |dx| > SR tau, then linear decay with
tau = 1/(2 pi beta GBW) and the switches' R Cs in series (two real poles).
o1 is int1's input-referred offset in the mode (chopped or not), e1 the
input-referred noise of int1 (kT/C of Cs1, OTA1 thermal and flicker, the
flicker times (-1)^n when chopped), e2 that of int2 (kT/C of C2a and C2b);
all in units of Vref.
"""

from __future__ import annotations

import math
from typing import NamedTuple

import numpy as np

from .blocks import IDEAL, Blocks
from .noise import int1_noise, int2_noise


class Run(NamedTuple):
    """Decisions v[0..n-1] (+-1) and states x1, x2[0..n] in units of Vref."""

    v: np.ndarray
    x1: np.ndarray
    x2: np.ndarray


def leak(gain: float, beta: float, a: float) -> tuple[float, float]:
    """(p, g): pole and gain error of an SC integrator with a finite-gain OTA."""
    if math.isinf(gain):
        return 1.0, 1.0
    g = 1.0 / (1.0 + 1.0 / (gain * beta))
    return g * (1.0 + (1.0 / beta - a) / gain), g


def settle_error(dx: float, t: float, slew: float, tau: float, tau_rc: float) -> float:
    """What is left of an output step dx (V) after time t: slewing, then two poles."""
    if dx == 0.0 or math.isinf(t):
        return 0.0
    big = abs(dx)
    if tau > 0.0 and big > slew * tau:            # slews until |left| = SR tau
        t_slew = big / slew - tau
        if t >= t_slew:
            return math.copysign(slew * tau, dx) * math.exp(-(t - t_slew) / tau)
        return dx - math.copysign(slew * t, dx)
    if tau == 0.0 and tau_rc == 0.0:
        return 0.0
    if tau_rc == 0.0 or tau == 0.0:
        return dx * math.exp(-t / max(tau, tau_rc))
    if tau == tau_rc:
        return dx * (1.0 + t / tau) * math.exp(-t / tau)
    return dx * (tau * math.exp(-t / tau) - tau_rc * math.exp(-t / tau_rc)) / (tau - tau_rc)


def _tau(ugf_hz: float) -> float:
    return 0.0 if math.isinf(ugf_hz) else 1.0 / (2.0 * math.pi * ugf_hz)


def run(u, blocks: Blocks = IDEAL, seed: int = 1) -> Run:
    """The loop from reset (x1 = x2 = 0, v[-1] = -1) for the inputs u (Vref units)."""
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
        raise ValueError("the loop needs a finite 1-D input")
    b = blocks
    n = u.size
    rng = np.random.default_rng(seed)
    e1 = int1_noise(b, n, rng).tolist()
    e2 = int2_noise(b, n, rng).tolist()
    p1, g1 = leak(b.gain1, b.beta1, b.a1)
    p2, g2 = leak(b.gain2, b.beta2, b.a2)
    tau1, tau2 = _tau(b.ugf1_hz), _tau(b.ugf2_hz)
    o1 = b.int1_offset / b.vref
    lim1, lim2 = b.swing1 / b.vref, b.swing2 / b.vref
    th_off, th_hyst = b.comp_offset / b.vref, 0.5 * b.comp_hyst / b.vref
    ideal1 = math.isinf(b.t_settle) or (tau1 == 0.0 and b.tau_rc1 == 0.0)
    ideal2 = math.isinf(b.t_settle) or (tau2 == 0.0 and b.tau_rc2 == 0.0)
    v = np.empty(n)
    x1 = np.empty(n + 1)
    x2 = np.empty(n + 1)
    s1 = s2 = 0.0
    x1[0] = x2[0] = 0.0
    vp = -1.0
    for i, ui in enumerate(u.tolist()):
        vi = 1.0 if s2 + th_off + th_hyst * vp > 0 else -1.0
        t1 = p1 * s1 + g1 * b.a1 * (ui + o1 + e1[i] - vi)
        t2 = p2 * s2 + g2 * b.a2 * (s1 + e2[i] - b.b2 * vi)
        if not ideal1:
            t1 -= settle_error((t1 - s1) * b.vref, b.t_settle, b.slew1, tau1, b.tau_rc1) / b.vref
        if not ideal2:
            t2 -= settle_error((t2 - s2) * b.vref, b.t_settle, b.slew2, tau2, b.tau_rc2) / b.vref
        s1 = min(max(t1, -lim1), lim1)
        s2 = min(max(t2, -lim2), lim2)
        v[i], x1[i + 1], x2[i + 1], vp = vi, s1, s2, vi
    return Run(v, x1, x2)


def modulate(u, blocks: Blocks = None, seed: int = 1) -> np.ndarray:
    """Decisions v = +-1 (int8) for the inputs u (units of Vref), one per clock."""
    return run(u, IDEAL if blocks is None else blocks, seed).v.astype(np.int8)
