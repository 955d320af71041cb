"""Post script of the dcmean benches: corrected means, loop checks, common modes;
its run reader serves the other modulator benches (dcmean_swap, overload)."""
from pathlib import Path
from typing import NamedTuple

import numpy as np

from cayds.mean import windows, raw_mean, ideal_loop
from cayds.post import env, run
from cayds.chop import ch_wrong, releases
from cayds.records import InputError, read_wrdata, sample_at, edges

# The loop's capacitor ratio Cint1/Cs1 (40 units over 10, the CAYDS architecture, Loop)
CINT_OVER_CS = 4.0
A1, A2, B2 = 0.25, 0.5, 0.5   # the loop's coefficients
N = 100              # decisions a window
WINDOWS = {"m05": -0.5, "p03": 0.3, "p05": 0.5}
COLUMNS = ["clkv", "dv", "x1", "x2", "enh", "enl", "p2d", "x1cm", "x2cm", "rsti", "chv", "swv", "uv"]
CH_COLUMNS = ["chv", "p2d", "p1d", "rsti", "chopv"]   # raw timepoints
READ_BEFORE = 5e-9   # s: states read this long before a phase ends
RESOLVE = 1e-3       # V: the comparator's specified resolution (row comp_resolve)


def first_free_cycle(t, rsti, clk_falls, half: float, source: str) -> int:
    """The first cycle whose decision is free after the run's last reset:
    phase-1 ends before RSTI's last release (cayds.chop.releases)."""
    return int(np.sum(clk_falls < releases(t, rsti, half, source)[-1]))


class Run(NamedTuple):
    """One part of a modulator run, from a reset's first free cycle: decisions
    d (0/1) and states x1, x2 (V) at every phase-1 end of the run, those ends'
    times, whether OTA1 was chopped (CHOP taken at the release) and ch_wrong,
    the cycles of the whole run in which CH did not turn as it must
    (cayds.chop.ch_wrong)."""

    rec: object
    first: int
    ends: np.ndarray
    d: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    chopped: bool
    ch_wrong: int
    cycles: int


def read_parts(folder: Path, cycles: list[int] | None = None) -> list[Run]:
    """mod.dat and ch.dat of a modulator bench whose run holds one part a reset:
    cycles[k] decisions from the k-th release's first free cycle, and one
    state more (R9), every state before the next reset; without cycles, each
    part's every decision whose next state comes before the next reset."""
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    rec = read_wrdata(folder / "mod.dat", COLUMNS, corner)
    raw = read_wrdata(folder / "ch.dat", CH_COLUMNS, corner)
    half = vdd / 2
    rt = raw["t"]
    released = releases(rt, raw["rsti"], half, raw.source)
    if cycles is not None and released.size != len(cycles):
        raise InputError(f"{raw.source}: {released.size} resets released, the run has "
                         f"{len(cycles)} parts")
    wrong = ch_wrong(rt, raw["chv"], raw["p2d"], raw["p1d"], raw["rsti"], raw["chopv"], half,
                     raw.source)
    t = rec["t"]
    # phase 1 is CLK high: its end is the CLK fall; read just before it,
    # while int1 holds x1 and the latch holds D
    falls = edges(t, rec["clkv"], half, rising=False)
    ends = falls - READ_BEFORE
    d = (sample_at(t, rec["dv"], ends) > half).astype(int)
    x1, x2 = sample_at(t, rec["x1"], ends), sample_at(t, rec["x2"], ends)
    rises = edges(rt, raw["rsti"], half, rising=True)
    runs = []
    for k, release in enumerate(released):
        first = int(np.sum(falls < release))
        back = rises[rises > release]
        free = int(np.sum((falls > release) & (falls < (back[0] if back.size else np.inf)))) - 1
        n = free if cycles is None else cycles[k]
        if n < 1 or free < n:
            raise InputError(f"{rec.source}: part {k + 1} has {free + 1} free phase-1 ends, "
                             f"its windows need {n + 1}")
        chopped = bool(np.interp(release, rt, raw["chopv"]) > half)
        runs.append(Run(rec, first, ends, d, x1, x2, chopped, wrong, n))
    return runs


def part_inputs(run: Run, vref: float, half: float) -> np.ndarray:
    """The input the modulator converts at each of a part's decisions: the
    multiplexer's differential input at each phase-1 end over Vref, negated
    while SW is high (the benches move SW in phase 2)."""
    t = run.rec["t"]
    span = run.ends[run.first:run.first + run.cycles]
    u = sample_at(t, run.rec["uv"], span) / vref
    return np.where(sample_at(t, run.rec["swv"], span) > half, -u, u)


def input_windows(run: Run, vref: float, half: float) -> list[tuple[int, int, float]]:
    """A part's windows: (first cycle, decisions, u) for each stretch of its
    decisions over which part_inputs stays the same."""
    u = part_inputs(run, vref, half)
    cuts = np.flatnonzero(np.abs(np.diff(u)) > 1e-6) + 1
    bounds = np.concatenate([[0], cuts, [u.size]])
    return [(run.first + int(a), int(b - a), float(np.round(u[a], 6)))
            for a, b in zip(bounds[:-1], bounds[1:])]


def read_run(folder: Path, cycles: int) -> Run:
    """A modulator bench of one part: `cycles` decisions from the first free
    cycle, and one state more."""
    return read_parts(folder, [cycles])[0]


def x1_residual(x1v, v, u, chopped: bool) -> np.ndarray:
    """x1's residual from x1[n+1] = x1[n] + a1 (u[n] - v[n]), in Vref; chopped,
    over pairs of cycles, so that the square wave at fs/2 does not count
    (review C4): x1[n+2] - x1[n] - a1 (u[n] + u[n+1] - v[n] - v[n+1])."""
    k = 2 if chopped else 1
    n = v.size - k + 1
    step = sum(u[j:j + n] - v[j:j + n] for j in range(k))
    return x1v[k:k + n] - x1v[:n] - A1 * step


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    half = float(env("SIGNOFF_VDD")) / 2
    vref = float(env("SIGNOFF_VREF"))
    vcm = float(env("SIGNOFF_VCM"))
    rec, first, ends, d, x1, x2, chopped, wrong, _ = read_run(folder, 3 * N)
    t = rec["t"]
    need = ends.size
    bounds = [(first + k * N, N) for k in range(3)]
    # decisions of cycles 0..301 and states of cycles 0..302: N + 1 states a window
    means = windows(d[:-1], x1, bounds, CINT_OVER_CS, vref)
    for (name, _), m, (start, n) in zip(WINDOWS.items(), means, bounds):
        print(f"mean_{name} = {m:.6f}")
        print(f"raw_{name} = {raw_mean(d[start:start + n]):.6f}")
    # both reference switches on: count P2D phases in which enh and enl are
    # ever above half the supply together
    rises = edges(t, rec["p2d"], half, rising=True)
    p2d_falls = edges(t, rec["p2d"], half, rising=False)
    both = np.minimum(rec["enh"], rec["enl"]) > half
    count = 0
    for r in rises:
        f = p2d_falls[p2d_falls > r]
        stop = f[0] if f.size else t[-1]
        if np.any(both[(t >= r - 5e-9) & (t <= stop + 5e-9)]):
            count += 1
    print(f"both_on_count = {count}")
    v = 2 * d - 1
    for (name, u), (start, n) in zip(WINDOWS.items(), bounds):
        if start == first:    # the forced first decision is no loop decision
            start, n = start + 1, n - 1
        ideal = ideal_loop(u, n, x1_0=x1[start] / vref, x2_0=x2[start] / vref)
        miss = ideal.v != v[start:start + n]
        print(f"ideal_miss_{name} = {int(np.sum(miss))}")
        if name == "p05":
            print(f"ideal_first_miss_p05 = {int(np.argmax(miss)) if miss.any() else n}")
    # the loop cycle by cycle, over the three windows
    span = slice(first, first + 3 * N)
    u = np.concatenate([np.full(N, x) for x in WINDOWS.values()])
    vs, x1v, x2v = v[span], x1 / vref, x2 / vref
    e1 = x1_residual(x1v[first:first + 3 * N + 1], vs, u, chopped)
    e2 = x2v[first + 1:first + 3 * N + 1] - x2v[span] - A2 * (x1v[span] - B2 * vs)
    # the first decision after reset is forced to -1 in the comparator, whatever x2 is
    free = slice(first + 1, first + 3 * N)
    # decisions on x2 inside the comparator's 1 mV resolution are free (as in startup)
    clear = np.abs(x2[free]) >= RESOLVE
    print(f"sign_miss = {int(np.sum((v[free] != np.where(x2v[free] > 0, 1, -1)) & clear))}")
    print(f"near_zero = {int(np.sum(~clear))}")
    print(f"x1_step_err = {np.max(np.abs(e1)):.5f}")
    print(f"x2_step_err = {np.max(np.abs(e2)):.5f}")
    start = ends[first]
    x1cm = sample_at(t, rec["x1cm"], [start])[0]
    x2cm = sample_at(t, rec["x2cm"], [start])[0]
    print(f"x1_cm_start_mv = {(x1cm - vcm) * 1e3:.3f}")
    print(f"x2_cm_start_mv = {(x2cm - vcm) * 1e3:.3f}")
    # common modes at the end of every phase from the first window on (R7)
    rises = edges(t, rec["clkv"], half, rising=True)
    phase_ends = np.concatenate([ends[first:], rises[(rises > ends[first]) & (rises < ends[-1])] - READ_BEFORE])
    for name in ("x1cm", "x2cm"):
        dev = np.abs(sample_at(t, rec[name], phase_ends) - vcm)
        print(f"{name[:2]}_cm_max_mv = {np.max(dev) * 1e3:.3f}")
    print(f"first_d = {d[first]}")
    print(f"chopped = {int(chopped)}")
    print(f"ch_wrong = {wrong}")
    print(f"first_cycle = {first}")
    print(f"x1_max = {np.max(np.abs(x1[first:])):.4f}")
    print(f"x2_max = {np.max(np.abs(x2[first:])):.4f}")
    np.savetxt(folder / "dcmean_states.txt", np.column_stack([np.arange(need), d, x1, x2]),
               header=f"corner = {corner}\ncolumns: cycle d x1 x2", fmt="%.8g")
    return 0


if __name__ == "__main__":
    run(main, "dcmean")
