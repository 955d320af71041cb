"""Post script of dcmean_kick: the first window's error without and with the kick."""
from pathlib import Path

import numpy as np

from cayds.mean import windows
from cayds.post import env, run
from cayds.post.dcmean import CINT_OVER_CS, part_inputs, read_parts


def window_error(part, vref: float, half: float) -> float:
    """Corrected mean of a part's decisions less the mean input it converted."""
    mean, = windows(part.d[:-1], part.x1, [(part.first, part.cycles)], CINT_OVER_CS, vref)
    return mean - float(np.mean(part_inputs(part, vref, half)))


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    vref = float(env("SIGNOFF_VREF"))
    half = float(env("SIGNOFF_VDD")) / 2
    plain, kicked = read_parts(folder)
    e0, e1 = window_error(plain, vref, half), window_error(kicked, vref, half)
    print(f"error_plain = {e0:.4e}")
    print(f"error_kicked = {e1:.4e}")
    print(f"kick_diff = {e1 - e0:.4e}")
    print(f"window = {min(plain.cycles, kicked.cycles)}")
    print(f"ch_wrong = {plain.ch_wrong}")
    return 0


if __name__ == "__main__":
    run(main, "dcmean_kick")
