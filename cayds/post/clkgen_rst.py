"""Post script of clkgen_rst: is RSTI clean at every RST release time."""
from pathlib import Path

import numpy as np

from cayds.post import env, run
from cayds.records import InputError, read_wrdata_runs, edges

RUNS = 15                 # RST release times the deck steps through
RELEASE_NS = 3.0          # RSTI must fall within this of a CLK rise


def judge(rec, vdd: float):
    """(clean, release delay, P1 margin) of one run; clean is False on any glitch."""
    t, rsti = rec["t"], rec["rstiv"]
    half = vdd / 2
    falls = edges(t, rsti, half, rising=False)
    rises = edges(t, rsti, half, rising=True)
    t_rst = edges(t, rec["rstv"], half, rising=False)
    if falls.size != 1 or rises.size or t_rst.size != 1:
        return False, np.nan, np.nan
    tf = falls[0]
    held = rsti[t < tf - 2e-9]
    freed = rsti[t > tf + 3e-9]
    clean = bool(held.size and freed.size and held.min() > 0.9 * vdd and freed.max() < 0.1 * vdd)
    clk = edges(t, rec["clkv"], half, rising=True)
    clk = clk[clk <= tf]
    p1 = edges(t, rec["p1v"], half, rising=True)
    p1 = p1[p1 > tf]
    if not clk.size or not p1.size:
        return False, np.nan, np.nan
    delay, margin = tf - clk[-1], p1[0] - tf
    # released on a CLK rise at least one full edge after RST: the second
    # rise after its fall, or one sooner or later where RST falls inside the
    # first stage's aperture (within ns of an edge); before that cycle's P1
    after_rst = np.sum((clk > t_rst[0]))
    ok = clean and delay < RELEASE_NS * 1e-9 and margin > 0 and 1 <= after_rst <= 3
    return ok, delay, margin


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    recs = read_wrdata_runs(folder / "clkgen_rst.dat", ["rstv", "clkv", "p1v", "rstiv"],
                            env("SIGNOFF_CORNER"))
    if len(recs) != RUNS:
        raise InputError(f"{folder / 'clkgen_rst.dat'}: {len(recs)} runs, the deck makes {RUNS}")
    results = [judge(r, vdd) for r in recs]
    bad = sum(1 for ok, _, _ in results if not ok)
    delays = [d for _, d, _ in results if np.isfinite(d)]
    margins = [m for _, _, m in results if np.isfinite(m)]
    print(f"rst_sweep_bad = {bad}")
    if delays:
        print(f"rsti_release_max_ns = {max(delays) * 1e9:.3f}")
        print(f"rsti_p1_margin_min_ns = {min(margins) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    run(main, "clkgen_rst")
