"""Post script of dcmean_swap: +0.3 straight, then swapped; half their difference."""
from pathlib import Path

from cayds.mean import windows
from cayds.post import env, run
from cayds.post.dcmean import CINT_OVER_CS, N, read_run
from cayds.records import InputError, sample_at


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    half = float(env("SIGNOFF_VDD")) / 2
    vref = float(env("SIGNOFF_VREF"))
    rec, first, ends, d, x1, _, _, _ = read_run(folder, 2 * N)
    # SW as the clock generator takes it: low through the first window, high through the second
    sw = sample_at(rec["t"], rec["swv"], ends[first:first + 2 * N]) > half
    if sw[:N].any() or not sw[N:].all():
        raise InputError(f"{rec.source}: SW is not low for the first window and high for the second")
    straight, swapped = windows(d[:-1], x1, [(first, N), (first + N, N)], CINT_OVER_CS, vref)
    print(f"mean_straight = {straight:.6f}")
    print(f"mean_swapped = {swapped:.6f}")
    print(f"swap_half_diff = {(straight - swapped) / 2:.6f}")
    print(f"swap_offset = {(straight + swapped) / 2:.6f}")
    return 0


if __name__ == "__main__":
    run(main, "dcmean_swap")
