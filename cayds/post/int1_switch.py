"""Post script of int1_switch: int1's settling with real against ideal switches (R3)."""
from pathlib import Path

from cayds.post import env, run
from cayds.post.int1_step import clk_fall_before, step_settling
from cayds.records import InputError, read_wrdata, edges


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    half = float(env("SIGNOFF_VDD")) / 2
    rec = read_wrdata(folder / "int1_switch.dat", ["clkv", "p2dv", "p2v", "x1a", "x1b"],
                      env("SIGNOFF_CORNER"))
    t = rec["t"]
    # the deck's one P2D rise opens the stretched phase 2
    rises = edges(t, rec["p2dv"], half, rising=True)
    if rises.size != 1:
        raise InputError(f"{rec.source}: P2D rises {rises.size} times, expected once")
    t0 = rises[0]
    falls_p2 = edges(t, rec["p2v"], half, rising=False)
    falls_p2 = falls_p2[falls_p2 > t0]
    if falls_p2.size == 0 or falls_p2[0] - t0 < 1e-6:
        raise InputError(f"{rec.source}: no stretched phase 2 after P2D's rise at {t0:g} s")
    t_end = falls_p2[0]
    lead = clk_fall_before(t, rec["clkv"], half, t0, rec.source)
    step_a, settle_a, slew_a = step_settling(t, rec["x1a"], lead, t0, t_end)
    step_b, settle_b, slew_b = step_settling(t, rec["x1b"], lead, t0, t_end)
    print(f"settle_real_ns = {settle_a * 1e9:.2f}")
    print(f"settle_ideal_ns = {settle_b * 1e9:.2f}")
    # R3 bounds the difference either way
    print(f"switch_delta_ns = {(settle_a - settle_b) * 1e9:.2f}")
    print(f"switch_share_ns = {abs(settle_a - settle_b) * 1e9:.2f}")
    print(f"switch_share_10pct_ns = {(slew_a - slew_b) * 1e9:.2f}")
    print(f"step_real_v = {step_a:.5f}")
    print(f"step_ideal_v = {step_b:.5f}")
    return 0


if __name__ == "__main__":
    run(main, "int1_switch")
