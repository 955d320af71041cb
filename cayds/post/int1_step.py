"""Post script of int1_step: settling, step size and clock latency of int1."""
from pathlib import Path

import numpy as np

from cayds.post import env, run
from cayds.records import InputError, read_wrdata, sample_at, edges
from cayds.settle import settle_time, final_value

TOL = 0.4e-3          # V: 0.1 % of the 0.4 V step the specification names
FINAL_SPAN = 20e-9    # s: the final value is x1 averaged over this before P2 falls



def step_settling(t, x1, t_lead, t0, t_end):
    """Step of x1 from its value at t_lead (the end of phase 1, before P2 joins
    Cs1 to the summing node), and its times from t0 into +-TOL and into +-10 %
    of the step, judged in phase 2 alone (what P2's fall does is no settling)."""
    final = final_value(t, x1, t_end - 1e-9, FINAL_SPAN)
    step = final - sample_at(t, x1, [t_lead])[0]
    keep = t <= t_end - 1e-9
    return (step, settle_time(t[keep], x1[keep], t0, final, TOL),
            settle_time(t[keep], x1[keep], t0, final, 0.1 * abs(step)))


def clk_fall_before(t, clk, half: float, t0: float, source: str) -> float:
    """The last CLK fall before t0: the end of the phase 1 ahead of the step."""
    falls = edges(t, clk, half, rising=False)
    lead = falls[falls < t0]
    if lead.size == 0:
        raise InputError(f"{source}: no CLK fall before the measured P2D rise")
    return float(lead[-1])


def stretched_phase2(rec, half: float) -> tuple[float, float, float]:
    """(lead, t0, t_end): the stretched phase 2, the longest P2D pulse of the
    run, from P2D's rise to P2's fall, and the CLK fall before it; RSTI must
    fall once, before it."""
    t = rec["t"]
    rises = edges(t, rec["p2dv"], half, rising=True)
    falls_p2 = edges(t, rec["p2v"], half, rising=False)
    if rises.size == 0:
        raise InputError(f"{rec.source}: P2D never rises")
    widths = [(falls_p2[falls_p2 > r][0] - r) if np.any(falls_p2 > r) else -1 for r in rises]
    k = int(np.argmax(widths))
    if widths[k] < 1e-6:
        raise InputError(f"{rec.source}: no stretched phase 2 (longest P2 after P2D {widths[k]:g} s)")
    t0, t_end = rises[k], rises[k] + widths[k]
    released = edges(t, rec["rstiv"], half, rising=False)
    if released.size != 1 or released[0] > t0:
        raise InputError(f"{rec.source}: RSTI does not fall once before the stretched phase 2")
    return clk_fall_before(t, rec["clkv"], half, t0, rec.source), t0, t_end


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    rec = read_wrdata(folder / "int1_step.dat", ["clkv", "p2dv", "p2v", "x1", "rstiv"], env("SIGNOFF_CORNER"))
    lead, t0, t_end = stretched_phase2(rec, vdd / 2)
    step, settle, slew = step_settling(rec["t"], rec["x1"], lead, t0, t_end)
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"step_v = {step:.5f}")
    print(f"slew_ns = {slew * 1e9:.2f}")
    print(f"clk_to_p2d_ns = {(t0 - lead) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    run(main, "int1_step")
