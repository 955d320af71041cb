"""Post script of int1_offset: int1's input-referred offset chopped straight,
chopped swapped and unchopped, with the bench's u0 taken out; its part reader
serves int1_cm."""
from pathlib import Path
from typing import NamedTuple

import numpy as np

from cayds.chop import ch_wrong
from cayds.post import env, run
from cayds.records import InputError, read_wrdata, sample_at, edges

A1 = 0.25            # Cs1 / Cint1
PATTERNS = ([0, 1, 1, 0], [1, 0, 0, 1])   # D from a part's start: x1's mean is zero
READ_BEFORE = 5e-9   # s: x1 read this long before phase 1 ends
COLUMNS = ["clkv", "dv", "x1", "rstiv", "chv", "p1dv", "p2dv", "chopv", "swv", "uv", "vincm"]
# the run's parts in order: (name, CHOP, SW)
PARTS = (("chop", 1, 0), ("swap", 1, 1), ("nochop", 0, 0))


class Part(NamedTuple):
    """x1's drift over a part's cycles / (a1 cycles) in V, the input's mean
    common mode there in V, and the CH misses: phase-1 ends at which CH did
    not toggle (chopped) or was high (unchopped), a figure, since a stuck
    chopper is a fault to measure."""

    drift: float
    vincm: float
    ch_miss: int


def read_int1(folder: Path) -> object:
    """int1.dat of a bench on benches/int1_board.inc."""
    return read_wrdata(folder / "int1.dat", COLUMNS, env("SIGNOFF_CORNER"))


def part_drifts(rec, half: float, parts=PARTS, settle: int = 0) -> dict[str, Part]:
    """{part: Part} of a run of one part a reset, in the order of parts.

    Each part runs from settle cycles after a reset's first free cycle, over
    the same whole number of 0, 1, 1, 0 patterns (the run's shortest part);
    D must follow the pattern or its half-turn 1, 0, 0, 1, and CHOP and SW
    must be the part's.
    """
    t = rec["t"]
    falls = edges(t, rec["clkv"], half, rising=False)
    released = edges(t, rec["rstiv"], half, rising=False)
    if released.size != len(parts):
        raise InputError(f"{rec.source}: RSTI falls {released.size} times, the run needs {len(parts)}")
    ends = falls - READ_BEFORE
    firsts = [int(np.sum(falls < r)) + settle for r in released]
    room = [np.sum(falls[f:] < (released[k + 1] if k + 1 < len(firsts) else np.inf)) - 1
            for k, f in enumerate(firsts)]
    size = len(PATTERNS[0])
    cycles = min(room) // size * size
    if cycles < 2 * size:
        raise InputError(f"{rec.source}: a part has fewer than {2 * size} free cycles")
    out = {}
    for (name, chop, sw), first in zip(parts, firsts):
        span = ends[first:first + cycles + 1]
        if np.any(sample_at(t, rec["rstiv"], span) > half):
            raise InputError(f"{rec.source}: {name}: RSTI high inside the part")
        for pin, want in (("chopv", chop), ("swv", sw)):
            if np.any((sample_at(t, rec[pin], span) > half) != bool(want)):
                raise InputError(f"{rec.source}: {name}: {pin[:-1].upper()} is not {want}")
        d = (sample_at(t, rec["dv"], span[:-1]) > half).astype(int)
        if not any(np.array_equal(d, np.resize(p, cycles)) for p in PATTERNS):
            raise InputError(f"{rec.source}: {name}: D reads {d.tolist()}, not a 0, 1, 1, 0 pattern")
        ch = sample_at(t, rec["chv"], span[:-1]) > half
        miss = np.sum(ch[1:] == ch[:-1]) if chop else np.sum(ch)
        x1 = sample_at(t, rec["x1"], span)
        out[name] = Part((x1[-1] - x1[0]) / (A1 * cycles),
                         float(np.mean(sample_at(t, rec["vincm"], span))), int(miss))
    return out


def run_ch_wrong(rec, half: float) -> int:
    """cayds.chop.ch_wrong over the whole run."""
    return ch_wrong(rec["t"], rec["chv"], rec["p2dv"], rec["p1dv"], rec["rstiv"], rec["chopv"],
                    half, rec.source)


def mode_offsets(drifts: dict[str, float], u0: float) -> dict[str, float]:
    """The figures in uV from each part's drift (V) and the bench's u0 (V):
    straight reads u0 + os_s, swapped -u0 + os_x (the modulator sees -u), so
    a dead swap reads -u0 in offset_swap_uv (review D6)."""
    chop, swap, nochop = drifts["chop"], drifts["swap"], drifts["nochop"]
    return {"offset_chop_uv": (chop - u0) * 1e6,
            "offset_swapped_uv": (swap + u0) * 1e6,
            "offset_swap_uv": ((chop - swap) / 2 - u0) * 1e6,
            "offset_nochop_uv": (nochop - u0) * 1e6}


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    half = float(env("SIGNOFF_VDD")) / 2
    rec = read_int1(folder)
    got = part_drifts(rec, half)
    u0 = float(np.median(rec["uv"]))
    for name, value in mode_offsets({k: p.drift for k, p in got.items()}, u0).items():
        print(f"{name} = {value:.2f}")
    for name, _, _ in PARTS:
        print(f"ch_miss_{name} = {got[name].ch_miss}")
    print(f"ch_wrong = {run_ch_wrong(rec, half)}")
    return 0


if __name__ == "__main__":
    run(main, "int1_offset")
