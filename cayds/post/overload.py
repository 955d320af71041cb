"""Post script of overload: cycles to recover from +1.25, and the mean after."""
from pathlib import Path

import numpy as np

from cayds.mean import windows
from cayds.post import env, run
from cayds.post.dcmean import CINT_OVER_CS, read_run

BEFORE, OVER, AFTER = 10, 40, 70    # cycles at +0.5, +1.25, +0.5
TAIL = 40                           # the mean's window: the last cycles
X1_MAX, X2_MAX = 0.69, 0.53         # the loop's state bounds, Vref (the CAYDS architecture, Loop)


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    vref = float(env("SIGNOFF_VREF"))
    rec, first, ends, d, x1, x2, _, wrong, _ = read_run(folder, BEFORE + OVER + AFTER)
    back = first + BEFORE + OVER          # the first cycle that samples +0.5 again
    inside = (np.abs(x1[back:]) <= X1_MAX * vref) & (np.abs(x2[back:]) <= X2_MAX * vref)
    out = np.flatnonzero(~inside)
    # states from back on; recovered at the first state after the last one outside
    print(f"recover_cycles = {int(out[-1]) + 1 if out.size else 0}")
    start = back + AFTER - TAIL
    mean, = windows(d[:-1], x1, [(start, TAIL)], CINT_OVER_CS, vref)
    print(f"mean_tail = {mean:.6f}")
    print(f"ch_wrong = {wrong}")
    print(f"x1_max_over = {np.max(np.abs(x1[first:back])) / vref:.4f}")
    print(f"x2_max_over = {np.max(np.abs(x2[first:back])) / vref:.4f}")
    return 0


if __name__ == "__main__":
    run(main, "overload")
