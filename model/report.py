"""The model's figures from a set of blocks: spectrum, dynamic range, means, noise terms.

The blocks' mode (chop) is the mode of sndr_db, sfdr_db, dr_db and the means;
sndr_nochop_db and dr_nochop_db run the same blocks unchopped.
"""

from __future__ import annotations

import dataclasses
import json
import math

import numpy as np

from cayds.mean import windows
from cayds.post.dcmean import CINT_OVER_CS
from cayds.spectrum import sfdr, sndr

from .blocks import Blocks
from .loop import run
from .noise import sampling1, thermal

SEED = 1
N_FFT = 2 ** 17
BIN = 37
LEVEL = 0.5            # -6 dBFS
BAND_HZ = 1e3
OSR = 500
DC_WINDOW = 100        # decisions a dcmean window
DC_INPUTS = {"m05": -0.5, "p03": 0.3, "p05": 0.5}
LEVELS_DBFS = tuple(range(-100, 1, 5))   # sine amplitude 10^(L/20) Vref
FIT_DBFS = (-80, -20)                    # the straight line's span


def tone(n: int = N_FFT, bin_: int = BIN, level: float = LEVEL) -> np.ndarray:
    return level * np.sin(2 * np.pi * bin_ * np.arange(n) / n)


def spectrum_figures(b: Blocks, n: int = N_FFT, bin_: int = BIN, level: float = LEVEL,
                     seed: int = SEED) -> tuple[float, float]:
    v = run(tone(n, bin_, level), b, seed).v
    return (sndr(v, b.fclk, bin_, BAND_HZ), sfdr(v, b.fclk, bin_, BAND_HZ))


def level_sweep(b: Blocks, levels=LEVELS_DBFS, n: int = N_FFT) -> list[float]:
    """SNDR (dB) at each level (dBFS), as sndr_db measures it."""
    return [spectrum_figures(b, n, BIN, 10 ** (lv / 20), SEED)[0] for lv in levels]


def dynamic_range(levels, sndrs, fit=FIT_DBFS) -> tuple[float, float, float]:
    """(DR, peak level, zero level) in dB and dBFS: the level of the largest SNDR
    less the level where the line fitted to SNDR against level over fit crosses 0 dB."""
    levels, sndrs = np.asarray(levels, float), np.asarray(sndrs, float)
    span = (levels >= fit[0]) & (levels <= fit[1])
    if np.count_nonzero(span) < 2:
        raise ValueError(f"fewer than two levels in {fit[0]}..{fit[1]} dBFS")
    slope, at0 = np.polyfit(levels[span], sndrs[span], 1)
    if not slope > 0:
        raise ValueError(f"SNDR against level falls over {fit[0]}..{fit[1]} dBFS")
    peak = float(levels[int(np.argmax(sndrs))])
    zero = float(-at0 / slope)
    return peak - zero, peak, zero


def dc_means(b: Blocks, seed: int = SEED) -> dict[str, float]:
    """The dcmean sequence from reset: -0.5, +0.3, +0.5 for 100 clocks each."""
    u = np.concatenate([np.full(DC_WINDOW, x) for x in DC_INPUTS.values()] + [[0.5]])
    r = run(u, b, seed)
    bounds = [(k * DC_WINDOW, DC_WINDOW) for k in range(len(DC_INPUTS))]
    means = windows(r.v[:-1], r.x1 * b.vref, bounds, CINT_OVER_CS, b.vref)
    return dict(zip(DC_INPUTS, means.tolist()))


def inband_terms(b: Blocks) -> dict[str, float]:
    """Analytic in-band noise (V^2, input-referred, differential) of the white terms."""
    return {"ktc_v2": sampling1(b) / OSR,
            "ota1_thermal_v2": thermal(b.ota1_white, b.ugf1_hz) / OSR}


def figures(b: Blocks) -> dict[str, float]:
    plain = b.with_(chop=False)
    s, f = spectrum_figures(b)
    s0 = spectrum_figures(plain)[0]
    dr, peak, zero = dynamic_range(LEVELS_DBFS, level_sweep(b))
    out = {"sndr_db": s, "sfdr_db": f, "sndr_nochop_db": s0, "chop_gain_db": s - s0,
           "dr_db": dr, "dr_peak_dbfs": peak, "dr_zero_dbfs": zero,
           "dr_nochop_db": dynamic_range(LEVELS_DBFS, level_sweep(plain))[0]}
    out.update({f"mean_{k}": m for k, m in dc_means(b).items()})
    out.update(inband_terms(b))
    return out


def blocks_json(b: Blocks) -> str:
    d = dataclasses.asdict(b)
    d = {k: (None if isinstance(v, float) and math.isinf(v) else v) for k, v in d.items()}
    return json.dumps(d, indent=1)


def blocks_from_json(text: str) -> Blocks:
    d = json.loads(text)
    d = {k: (math.inf if v is None else v) for k, v in d.items()}
    return Blocks(**d)
