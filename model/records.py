"""The model's long records in doc/records: spectra at every corner, SNDR
against level and the corrected mean against DC input.

    python3 -m model.records spectra RUNS      (RUNS: a signoff sim model --out folder)
    python3 -m model.records linearity RUNS

Both read the blocks that RUNS fitted at each corner (RUNS/spec/model/CORNER/
blocks.json), run the loop seeded (report.SEED) and write CSV and PNG into
doc/records; a corner without blocks is a failed row and a non-zero exit.
"""

from __future__ import annotations

import csv
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from cayds.mean import windows
from cayds.records import InputError
from cayds.spectrum import hann_spectrum, sfdr, sndr

from .blocks import Blocks
from .loop import run
from .report import (BAND_HZ, BIN, CINT_OVER_CS, FIT_DBFS, LEVEL, LEVELS_DBFS, N_FFT, SEED,
                     blocks_from_json, dynamic_range, level_sweep, spectrum_figures, tone)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
OUT = Path("doc/records")
N_LONG = 2 ** 20
BIN_LONG = BIN * N_LONG // N_FFT                 # 296: still 282 Hz
FIRST_23HZ = 3 * N_LONG // N_FFT                 # 24: 22.9 Hz
DC_N = 500                                       # decisions a window
DC_INPUTS = np.round(np.arange(-18, 19) * 0.05, 2)
DPI = 100
SIZE = (8, 5)                                    # in: 800 x 500 px


class RunMissing(Exception):
    """A corner whose model run left no blocks."""


def blocks_at(runs: Path, corner: str) -> tuple[Blocks, Path]:
    """The blocks the model run fitted at corner, and its folder: the run must have
    left blocks.json and its sndr row in RUNS/spec/values.csv."""
    folder = runs / "spec" / "model" / corner
    path = folder / "blocks.json"
    values = runs / "spec" / "values.csv"
    rows = read_rows(values) if values.is_file() else []
    done = any(r.get("row") == "sndr" and r.get("where") == corner and _number(r.get("value"))
               for r in rows)
    if not (path.is_file() and done):
        raise RunMissing(f"the model run at {corner} failed: no blocks.json or no sndr in "
                         f"{values} (see command.log)")
    return blocks_from_json(path.read_text()), folder


def _number(text) -> bool:
    try:
        return math.isfinite(float(text))
    except (TypeError, ValueError):
        return False


def read_rows(path: Path) -> list[dict]:
    """A CSV's rows as dicts, comment lines (#) skipped."""
    with path.open() as f:
        return list(csv.DictReader(line for line in f if not line.startswith("#")))


def decisions(b: Blocks, n: int, bin_: int, amplitude: float) -> np.ndarray:
    return run(tone(n, bin_, amplitude), b, SEED).v


def dbfs(v, fclk: float, above: float = math.inf, per_decade: int = 100):
    """Frequencies and the Hann spectrum in dBFS (a full-scale sine's centre bin reads 0),
    bins above the frequency above averaged in log-spaced groups for the eye."""
    p = hann_spectrum(v)[1:]
    f = np.arange(1, p.size + 1) * fclk / v.size
    if above < f[-1]:
        edges = np.unique(np.searchsorted(f, above * 10 ** (np.arange(
            0, per_decade * math.log10(f[-1] / above) + 1) / per_decade)))
        groups = np.split(np.arange(edges[0], p.size), edges[1:] - edges[0])
        f = np.concatenate([f[:edges[0]], [f[g].mean() for g in groups if g.size]])
        p = np.concatenate([p[:edges[0]], [p[g].mean() for g in groups if g.size]])
    return f, 10 * np.log10(np.maximum(p, 1e-30) / (0.5 * 2 / 3))


def worst_corner(runs: Path) -> tuple[str, float, list[str]]:
    """The corner of lowest SNDR as the sndr row measures it (2^17, -6 dBFS, bin 37),
    its SNDR, and the corners whose model run failed."""
    sndrs, failed = {}, []
    for corner in CORNERS:
        try:
            b, _ = blocks_at(runs, corner)
        except RunMissing:
            failed.append(corner)
            continue
        sndrs[corner] = spectrum_figures(b, N_FFT, BIN, LEVEL, SEED)[0]
    if not sndrs:
        raise RunMissing(f"no model run in {runs} left blocks")
    corner = min(sndrs, key=sndrs.get)
    return corner, sndrs[corner], failed


def utc_date() -> str:
    return time.strftime("%a %b %e %H:%M:%S UTC %Y", time.gmtime())


def header(target: str, lines=()) -> list[str]:
    cmd = " ".join(["python3 -m model.records"] + sys.argv[1:])
    if "MAKELEVEL" in os.environ:
        cmd = f"make {target} (ran: {cmd})"
    return ["# generated file: made by model/records.py; do not edit",
            f"# command: {cmd}",
            f"# date: {utc_date()}"] + [f"# {line}" for line in lines]


def write_csv(path: Path, head: list[str], columns: list[str], rows) -> None:
    with path.open("w", newline="") as f:
        f.write("\n".join(head) + "\n")
        w = csv.writer(f, lineterminator="\n")
        w.writerow(columns)
        w.writerows(rows)
    print(f"wrote {path}")


def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, squeeze=False)
    return plt, fig, axes[:, 0]


def save(plt, fig, path: Path) -> None:
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def band_axes(ax, n: int, smooth: bool = False) -> None:
    lo = 3 * 1e6 / n
    ax.axvspan(lo, BAND_HZ, color="0.9", zorder=0, label=f"band, bin 3 ({lo:.1f} Hz) to 1 kHz")
    ax.set_xscale("log")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS (Hann, a bin)")
    if smooth:
        ax.text(0.99, 0.02, "past the band: bins averaged, 100 groups a decade", fontsize=8,
                ha="right", transform=ax.transAxes)
    ax.grid(True, which="major", lw=0.3)


def spectra(runs: Path) -> int:
    rows, curves = [], {}
    for corner in CORNERS:
        try:
            b, folder = blocks_at(runs, corner)
        except RunMissing as err:
            rows.append([corner, N_LONG, "", "", "", "", "failed: no blocks.json or no sndr row",
                         str(runs / "spec/model" / corner)])
            print(err, file=sys.stderr)
            continue
        v = decisions(b, N_LONG, BIN_LONG, LEVEL)
        s, d = sndr(v, b.fclk, BIN_LONG, BAND_HZ), sfdr(v, b.fclk, BIN_LONG, BAND_HZ)
        s23 = sndr(v, b.fclk, BIN_LONG, BAND_HZ, first_bin=FIRST_23HZ)
        d23 = sfdr(v, b.fclk, BIN_LONG, BAND_HZ, first_bin=FIRST_23HZ)
        rows.append([corner, N_LONG, f"{s:.2f}", f"{d:.2f}", f"{s23:.2f}", f"{d23:.2f}", "ok",
                     str(folder)])
        curves[corner] = dbfs(v, b.fclk, above=BAND_HZ)
        print(f"{corner}: sndr {s:.2f} dB, sfdr {d:.2f} dB; from 23 Hz {s23:.2f}, {d23:.2f} dB")
    head = header("spectra", [
        f"{N_LONG} decisions from reset, -6 dBFS sine (0.5 Vref) coherent in bin {BIN_LONG} "
        f"({BIN_LONG * 1e6 / N_LONG:.1f} Hz), seed {SEED}",
        f"periodic Hann; band bins 3 ({3e6 / N_LONG:.2f} Hz) to 1 kHz; signal bins tone +-2; "
        "sfdr: largest in-band spur +-1 bin",
        f"sndr_23hz_db, sfdr_23hz_db: the band from bin {FIRST_23HZ} "
        f"({FIRST_23HZ * 1e6 / N_LONG:.1f} Hz), the 2^17 record's bin 3, without OTA1's flicker below it",
        "blocks: model_run/blocks.json, fitted by a fresh signoff sim signoff/cayds.toml model run"])
    OUT.mkdir(parents=True, exist_ok=True)
    write_csv(OUT / "spectra.csv", head,
              ["corner", "samples", "sndr_db", "sfdr_db", "sndr_23hz_db", "sfdr_23hz_db", "status",
               "model_run"], rows)
    plt, fig, (ax,) = figure()
    for corner, (f, p) in curves.items():
        ax.plot(f, p, lw=0.5, label=corner)
    band_axes(ax, N_LONG, smooth=True)
    ax.set_xlim(1, 5e5)
    ax.set_ylim(-170, 0)
    ax.set_title(f"model spectra at -6 dBFS, {N_LONG} decisions (2^20)", fontsize=10)
    ax.legend(fontsize=8, loc="upper left")
    save(plt, fig, OUT / "spectra.png")
    return 0 if len(curves) == len(CORNERS) else 1


def mode(b: Blocks) -> str:
    return "chopped" if b.chop else "unchopped"


def dc_errors(b: Blocks) -> list[float]:
    """Corrected mean of one window of DC_N decisions from reset, less the input."""
    out = []
    for u in DC_INPUTS:
        r = run(np.full(DC_N, u), b, SEED)
        m = windows(r.v, r.x1 * b.vref, [(0, DC_N)], CINT_OVER_CS, b.vref)[0]
        out.append(m - u)
    return out


def linearity(runs: Path) -> int:
    try:
        worst, worst_sndr, failed = worst_corner(runs)
        corners = ["tt"] + ([worst] if worst != "tt" else [])
        found = {c: blocks_at(runs, c) for c in corners}
    except RunMissing as err:
        print(f"linearity: {err}", file=sys.stderr)
        return 1
    levels = [float(x) for x in LEVELS_DBFS]
    rows, dc_rows, summary, sweeps, errors = [], [], [], {}, {}
    for corner, (b, folder) in found.items():
        s, s0 = level_sweep(b), level_sweep(b.with_(chop=False))
        dr, peak, l0 = dynamic_range(levels, s)
        dr0 = dynamic_range(levels, s0)[0]
        summary.append(f"{corner}: dynamic range {dr:.1f} dB ({mode(b)}; unchopped {dr0:.1f} dB); "
                       f"peak sndr {max(s):.2f} dB at {peak:.0f} dBFS; 0 dB at {l0:.1f} dBFS; "
                       f"blocks {folder}")
        rows += [[corner, f"{lv:.0f}", f"{x:.2f}", f"{y:.2f}"] for lv, x, y in zip(levels, s, s0)]
        e = dc_errors(b)
        dc_rows += [[corner, f"{u:.2f}", f"{u + x:.6f}", f"{x:.6f}"] for u, x in zip(DC_INPUTS, e)]
        worst_dc = int(np.argmax(np.abs(e)))
        summary.append(f"{corner}: worst corrected-mean error {e[worst_dc]:+.6f} at u = "
                       f"{DC_INPUTS[worst_dc]:+.2f} (-0.9 to +0.9)")
        sweeps[corner], errors[corner] = (s, s0), e
        print("\n".join(summary[-2:]))
    which = (f"tt and {worst}, the worst corner by sndr" if worst != "tt"
             else "tt, also the worst corner by sndr")
    if failed:
        which += f" of those whose model run did not fail; failed: {', '.join(failed)}"
    head = header("linearity", [
        f"corners: {which}; sndr at 2^17, -6 dBFS, of {worst}: {worst_sndr:.2f} dB",
        f"sndr: {N_FFT} decisions from reset, sine coherent in bin {BIN}, amplitude 10^(level/20) Vref, "
        f"seed {SEED}; past full scale the loop overloads and the points stay as they came",
        "sndr_db in the blocks' mode (chopped: OTA1's flicker times (-1)^n, an estimate), "
        "sndr_nochop_db the same blocks unchopped",
        "dynamic range = peak level - zero level (model.report.dynamic_range): peak level, the level "
        f"of the largest sndr; zero level, where a line fitted to sndr over {FIT_DBFS[0]}..{FIT_DBFS[1]} "
        "dBFS crosses 0 dB"] + summary)
    OUT.mkdir(parents=True, exist_ok=True)
    write_csv(OUT / "linearity.csv", head, ["corner", "level_dbfs", "sndr_db", "sndr_nochop_db"],
              rows)
    dc_head = header("linearity", [
        f"corners: {which}",
        f"corrected mean (cayds.mean.windows, Cint1/Cs1 = {CINT_OVER_CS:g}) of one window of {DC_N} "
        f"decisions from reset with the model's x1, DC input u (Vref) in 0.05 steps; error = mean - u",
        f"seed {SEED}"] + [x for x in summary if "corrected" in x])
    write_csv(OUT / "linearity_dc.csv", dc_head, ["corner", "u", "corrected_mean", "error"], dc_rows)
    plt, fig, (ax1, ax2) = figure(2)
    for k, (corner, (b, _)) in enumerate(found.items()):
        ax1.plot(levels, sweeps[corner][0], "o-", ms=3, lw=1, color=f"C{k}", label=f"{corner}, {mode(b)}")
        if b.chop:
            ax1.plot(levels, sweeps[corner][1], ":", lw=1, color=f"C{k}", label=f"{corner}, unchopped")
        ax2.plot(DC_INPUTS, np.array(errors[corner]) * 1e3, "o-", ms=3, lw=1, label=corner)
    ax1.axhline(0, color="0.5", lw=0.5)
    ax1.set_xlabel("input level (dBFS)")
    ax1.set_ylabel("SNDR (dB)")
    ax1.set_title(f"model SNDR against level ({N_FFT} decisions) and corrected mean "
                  f"({DC_N} decisions)", fontsize=10)
    ax2.set_xlabel("DC input u (Vref)")
    ax2.set_ylabel("corrected mean - u (1e-3 Vref)")
    for ax in (ax1, ax2):
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=8)
    save(plt, fig, OUT / "linearity.png")
    if failed:
        print(f"linearity: the model run failed at {', '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


def main(argv) -> int:
    jobs = {"spectra": spectra, "linearity": linearity}
    if len(argv) != 2 or argv[0] not in jobs:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        return jobs[argv[0]](Path(argv[1]))
    except InputError as err:
        print(f"model.records: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
