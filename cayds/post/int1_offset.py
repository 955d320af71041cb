"""Post script of int1_offset: int1's input-referred offset in both chopper modes."""
from pathlib import Path

import numpy as np

from cayds.post import env, run
from cayds.records import InputError, read_wrdata, sample_at, edges

A1 = 0.25            # Cs1 / Cint1
CYCLES = 16          # the drift's span, even: the chop's square wave cancels
PATTERN = [0, 1, 1, 0]
READ_BEFORE = 5e-9   # s: x1 read this long before phase 1 ends
COLUMNS = ["clkv", "dv", "x1", "rstiv", "chv"]
MODES = ("chop", "nochop")   # in the order of the run's two resets


def drift_offsets(rec, half: float) -> dict[str, tuple[float, int]]:
    """{mode: (offset in V, CH misses)}: x1's drift over CYCLES from each
    reset's first free cycle, over a1 CYCLES; D must follow PATTERN. CH
    misses: phase-1 ends where CH did not toggle (chopped) or was high
    (unchopped); a figure, since a stuck chopper is a fault to measure."""
    t = rec["t"]
    falls = edges(t, rec["clkv"], half, rising=False)
    released = edges(t, rec["rstiv"], half, rising=False)
    if released.size != len(MODES):
        raise InputError(f"{rec.source}: RSTI falls {released.size} times, the run needs {len(MODES)}")
    ends = falls - READ_BEFORE
    out = {}
    for mode, release in zip(MODES, released):
        first = int(np.sum(falls < release))
        span = ends[first:first + CYCLES + 1]
        if span.size < CYCLES + 1 or np.any(sample_at(t, rec["rstiv"], span) > half):
            raise InputError(f"{rec.source}: {mode}: fewer than {CYCLES + 1} free phase-1 ends")
        d = (sample_at(t, rec["dv"], span[:-1]) > half).astype(int)
        want = np.resize(PATTERN, CYCLES)
        if np.any(d != want):
            raise InputError(f"{rec.source}: {mode}: D reads {d.tolist()}, not {want.tolist()}")
        ch = sample_at(t, rec["chv"], span[:-1]) > half
        miss = np.sum(ch[1:] == ch[:-1]) if mode == "chop" else np.sum(ch)
        x1 = sample_at(t, rec["x1"], span)
        out[mode] = ((x1[-1] - x1[0]) / (A1 * CYCLES), int(miss))
    return out


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    rec = read_wrdata(folder / "int1_offset.dat", COLUMNS, env("SIGNOFF_CORNER"))
    for mode, (vos, miss) in drift_offsets(rec, vdd / 2).items():
        print(f"offset_{mode}_uv = {vos * 1e6:.2f}")
        print(f"ch_miss_{mode} = {miss}")
    return 0


if __name__ == "__main__":
    run(main, "int1_offset")
