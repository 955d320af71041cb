"""The chopper toggle judged from CH's raw vector (design review D7)."""
import numpy as np

from cayds.records import InputError, edges


def releases(t, rsti, half: float, source: str) -> np.ndarray:
    """Times at which the inner reset ends: falls of RSTI held high for the
    cycle (1 us) before and low for a cycle after, or to the record's end; a
    dip while held, or a release that comes back within a cycle, is none."""
    falls = edges(t, rsti, half, rising=False)
    rises = edges(t, rsti, half, rising=True)
    out = []
    for f in falls:
        held = rsti[(t > f - 1e-6) & (t < f - 5e-9)]
        back = rises[rises > f]
        if held.size and held.min() > half and (not back.size or back[0] - f >= 1e-6):
            out.append(f)
    if not out:
        raise InputError(f"{source}: RSTI is never held high for a cycle and then released "
                         f"for a cycle")
    return np.array(out)


def ch_wrong(t, ch, p2d, p1d, rsti, chop, half: float, source: str) -> int:
    """Cycles in which CH does not turn as the toggle must.

    A cycle runs from a rise of P1D to the next; its turn window from the fall
    of P2D inside it to its end. In a free cycle (RSTI low at that fall)
    taken with CHOP high, CH must cross half the supply exactly once, inside
    the turn window, and nowhere else in the cycle; with CHOP low, and in a
    cycle in reset (RSTI high at that fall), never. A cycle in which RSTI
    rises may drop CH once and is not judged. CHOP counts as taken at the
    release before the cycle. Every crossing of the raw vectors counts, so a
    pair of turns inside one window is wrong.
    """
    cross = np.sort(np.concatenate([edges(t, ch, half, True), edges(t, ch, half, False)]))
    starts = edges(t, p1d, half, rising=True)
    p2d_falls = edges(t, p2d, half, rising=False)
    rst_rises = edges(t, rsti, half, rising=True)
    free_from = releases(t, rsti, half, source)
    if starts.size < 2:
        raise InputError(f"{source}: fewer than two rises of P1D")
    wrong = 0
    for a, b in zip(starts[:-1], starts[1:]):
        f = p2d_falls[(p2d_falls > a) & (p2d_falls < b)]
        if f.size != 1:
            raise InputError(f"{source}: {f.size} falls of P2D between P1D rises at {a:g} s")
        if np.any((rst_rises > a) & (rst_rises < b)):
            continue
        if np.interp(f[0], t, rsti) > half:
            want = 0
        else:
            rel = free_from[free_from < f[0]]
            if not rel.size:
                raise InputError(f"{source}: RSTI low at {f[0]:g} s before any release")
            want = int(np.interp(rel[-1], t, chop) > half)
        inside = int(np.sum((cross > f[0]) & (cross <= b)))
        before = int(np.sum((cross > a) & (cross <= f[0])))
        if before or inside != want:
            wrong += 1
    return wrong
