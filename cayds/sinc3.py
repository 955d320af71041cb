"""Bit-exact twin of rtl/cayds_sinc3.sv: sinc3 decimation by R in W-bit words.

With x[n] = +-1 the decision taken at clock n = 1, 2, ... after reset, and
every register zero at reset, all sums modulo 2^W:

    i1[n] = i1[n-1] + x[n]
    i2[n] = i2[n-1] + i1[n-1]
    i3[n] = i3[n-1] + i2[n-1]

and at each last count, n = mR, on the old values s[m] = i3[mR - 1]:

    y1[m] = s[m]  - s[m-1]       (c1)
    y2[m] = y1[m] - y1[m-1]      (c2)
    y3[m] = y2[m] - y2[m-1]      (c3),   word m = y3[m] as two's complement

so word m = sum of h[j] x[mR - 3 - j], h the length 3R-2 sinc3 kernel and
x[n] = 0 before reset: the first two words are partial.
"""

from __future__ import annotations

import numpy as np

from .records import InputError


def _delayed(a: np.ndarray) -> np.ndarray:
    """a[k-1], zero at k = 0 (the reset value)."""
    return np.concatenate(([0], a[:-1]))


def _decisions(d) -> np.ndarray:
    """d as x = +-1 (int64); d holds 0/1 or -1/+1, one per clock."""
    try:
        a = np.asarray(d)
    except (TypeError, ValueError) as err:
        raise InputError(f"sinc3: decisions are not an array ({err})") from None
    if a.ndim != 1 or a.size == 0:
        raise InputError(f"sinc3: need a non-empty 1-D array of decisions, got shape {a.shape}")
    if a.dtype.kind not in "biuf":
        raise InputError(f"sinc3: decisions must be numbers, got dtype {a.dtype}")
    levels = set(np.unique(a).tolist())
    if levels <= {0, 1} or levels <= {-1, 1}:
        return np.where(a == 1, 1, -1).astype(np.int64)
    bad = sorted(levels - {0, 1, -1}, key=str) or sorted(levels)
    raise InputError(f"sinc3: decisions must be all 0/1 or all -1/+1, got {bad[:4]}")


def sinc3(d, R: int = 500, W: int = 28) -> list[int]:
    """Words of cayds_sinc3 (two's complement ints) for the decisions d after reset."""
    if not (isinstance(R, int) and R >= 4 and isinstance(W, int) and 2 <= W <= 32):
        raise InputError(f"sinc3: need integer R >= 4 and 2 <= W <= 32, got R={R}, W={W}")
    x = _decisions(d)
    M = 1 << W                                # wrap-around of every register
    i1 = np.cumsum(x) % M                     # i1[n] = i1[n-1] + x[n]
    i2 = np.cumsum(_delayed(i1)) % M          # i2[n] = i2[n-1] + i1[n-1]
    i3 = np.cumsum(_delayed(i2)) % M          # i3[n] = i3[n-1] + i2[n-1]
    s = i3[R - 2::R][: x.size // R]           # i3[mR-1], index n-1 from 0
    y1 = (s - _delayed(s)) % M                # combs at fclk/R
    y2 = (y1 - _delayed(y1)) % M
    y3 = (y2 - _delayed(y2)) % M
    return [w - M if w >= M // 2 else w for w in y3.tolist()]

