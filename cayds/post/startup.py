"""Post script of startup: common modes at the release, the first 50 decisions."""
from pathlib import Path

import numpy as np

from cayds.post import env, run
from cayds.post.dcmean import first_free_cycle, READ_BEFORE, RESOLVE
from cayds.records import InputError, read_wrdata, sample_at, edges

CYCLES = 50           # decisions judged after the release


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    vcm = float(env("SIGNOFF_VCM"))
    rec = read_wrdata(folder / "startup.dat", ["clkv", "dv", "x2", "x1cm", "x2cm", "rstiv"],
                      env("SIGNOFF_CORNER"))
    t, half = rec["t"], vdd / 2
    falls = edges(t, rec["clkv"], half, rising=False)
    first = first_free_cycle(t, rec["rstiv"], falls, half, rec.source)
    release = edges(t, rec["rstiv"], half, rising=False)[-1]
    for name in ("x1cm", "x2cm"):
        cm = sample_at(t, rec[name], [release - 2e-9])[0]
        print(f"{name[:2]}_cm_release_mv = {(cm - vcm) * 1e3:.3f}")
    if falls.size < first + CYCLES + 1:
        raise InputError(f"{rec.source}: {falls.size - first} cycles after the release, need {CYCLES + 1}")
    # the forced first decision is skipped
    ends = falls[first + 1:first + CYCLES + 1] - READ_BEFORE
    d = sample_at(t, rec["dv"], ends) > half
    x2 = sample_at(t, rec["x2"], ends)
    # a decision on |x2| under the comparator's resolution may go either way
    clear = np.abs(x2) >= RESOLVE
    print(f"sign_miss = {int(np.sum((d != (x2 > 0)) & clear))}")
    print(f"near_zero = {int(np.sum(~clear))}")
    print(f"x2_max = {np.max(np.abs(x2)):.4f}")
    return 0


if __name__ == "__main__":
    run(main, "startup")
