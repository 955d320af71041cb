"""The model's figures from a set of blocks: spectrum, means, noise terms."""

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


def tone(n: int = N_FFT, bin_: int = BIN, level: float = LEVEL) -> np.ndarray:
    return level * np.sin(2 * np.pi * bin_ * np.arange(n) / n)


def spectrum_figures(b: Blocks, n: int = N_FFT, bin_: int = BIN, level: float = LEVEL,
                     seed: int = SEED) -> tuple[float, float]:
    v = run(tone(n, bin_, level), b, seed).v
    return (sndr(v, b.fclk, bin_, BAND_HZ), sfdr(v, b.fclk, bin_, BAND_HZ))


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
    s, f = spectrum_figures(b)
    out = {"sndr_db": s, "sfdr_db": f}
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
