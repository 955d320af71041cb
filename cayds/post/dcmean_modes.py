"""Post script of dcmean_modes: corrected means chopped, swapped and unchopped,
one mismatch sample."""
from pathlib import Path

import numpy as np

from cayds.mean import windows
from cayds.post import env, run
from cayds.post.dcmean import CINT_OVER_CS, input_windows, read_parts
from cayds.records import InputError

# each part's inputs as the modulator converts them (swapped: -0.3)
CHOPPED = {"m05": -0.5, "p03": 0.3, "p05": 0.5, "swapped": -0.3}
UNCHOPPED = {"m05": -0.5, "p03": 0.3, "p05": 0.5}


def part_means(part, want: dict, chopped: bool, vref: float, half: float) -> tuple[dict, int]:
    """{name: corrected mean} of a part's windows, which must be want's inputs in
    order, of one length; and that length."""
    if part.chopped != chopped:
        raise InputError(f"{part.rec.source}: a part is {'un' * chopped}chopped")
    found = input_windows(part, vref, half)
    if [u for _, _, u in found] != list(want.values()) or len({n for _, n, _ in found}) != 1:
        raise InputError(f"{part.rec.source}: windows {found}, not {list(want.values())} "
                         f"of one length")
    means = windows(part.d[:-1], part.x1, [(a, n) for a, n, _ in found], CINT_OVER_CS, vref)
    return dict(zip(want, means)), found[0][1]


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    half = float(env("SIGNOFF_VDD")) / 2
    vref = float(env("SIGNOFF_VREF"))
    chop, nochop = read_parts(folder)
    mc, nc = part_means(chop, CHOPPED, True, vref, half)
    mu, nu = part_means(nochop, UNCHOPPED, False, vref, half)
    for name in UNCHOPPED:
        print(f"mean_{name} = {mc[name]:.6f}")
    print(f"mean_swapped = {mc['swapped']:.6f}")
    # the modulator negates in SWAP mode: half the difference holds u times its gain
    print(f"swap_half_diff = {(mc['p03'] - mc['swapped']) / 2:.6f}")
    print(f"swap_offset = {(mc['p03'] + mc['swapped']) / 2:.6f}")
    for name in UNCHOPPED:
        print(f"nochop_mean_{name} = {mu[name]:.6f}")
    print(f"window_chop = {nc}")
    print(f"window_nochop = {nu}")
    print(f"ch_wrong = {chop.ch_wrong}")
    return 0


if __name__ == "__main__":
    run(main, "dcmean_modes")
