"""The datasheet's plots in doc/: spectrum.png, sndr_level.png, int1_step.png.

    python3 -m doc.plots MODEL_RUNS INT1_STEP_RUNS

MODEL_RUNS and INT1_STEP_RUNS are --out folders of signoff sim signoff/cayds.toml
model and int1_step; the SNDR against level comes from doc/records/linearity.csv.
"""

import re
import sys
from pathlib import Path

import numpy as np

from cayds.post.int1_step import FINAL_SPAN, TOL, step_settling, stretched_phase2
from cayds.records import read_wrdata
from cayds.settle import final_value
from cayds.spectrum import sfdr, sndr
from model.records import (BIN, LEVEL, N_FFT, OUT, band_axes, blocks_at, dbfs, decisions,
                           figure, read_rows, save, worst_corner)
from model.report import BAND_HZ, dynamic_range

DOC = Path("doc")
STEP_CORNERS = ("tt", "ss_cold")


def spectrum(runs: Path) -> None:
    corner = worst_corner(runs)[0]
    b, _ = blocks_at(runs, corner)
    v = decisions(b, N_FFT, BIN, LEVEL)
    s, d = sndr(v, b.fclk, BIN, BAND_HZ), sfdr(v, b.fclk, BIN, BAND_HZ)
    f, p = dbfs(v, b.fclk, above=BAND_HZ)
    plt, fig, (ax,) = figure()
    ax.plot(f, p, lw=0.6, color="C0")
    band_axes(ax, N_FFT, smooth=True)
    ax.set_xlim(5, 5e5)
    ax.set_ylim(-160, 0)
    ax.set_title(f"spectrum at -6 dBFS, {corner} (worst corner): SNDR {s:.1f} dB, "
                 f"SFDR {d:.1f} dB; {N_FFT} decisions, 1 MHz", fontsize=10)
    ax.legend(fontsize=8, loc="upper left")
    save(plt, fig, DOC / "spectrum.png")


def sndr_level(table: Path) -> None:
    rows = read_rows(table)
    plt, fig, (ax,) = figure()
    both = "sndr_nochop_db" in rows[0]
    for n, corner in enumerate(dict.fromkeys(r["corner"] for r in rows)):
        lv = [float(r["level_dbfs"]) for r in rows if r["corner"] == corner]
        s = [float(r["sndr_db"]) for r in rows if r["corner"] == corner]
        k = int(np.argmax(s))
        dr = dynamic_range(lv, s)[0]
        ax.plot(lv, s, "o-", ms=3, lw=1, color=f"C{n}",
                label=f"{corner}{', chopped' if both else ''}: peak {s[k]:.1f} dB at {lv[k]:.0f} dBFS, DR {dr:.1f} dB")
        if both:
            s0 = [float(r["sndr_nochop_db"]) for r in rows if r["corner"] == corner]
            ax.plot(lv, s0, ":", lw=1, color=f"C{n}",
                    label=f"{corner}, unchopped: DR {dynamic_range(lv, s0)[0]:.1f} dB")
    ax.axhline(0, color="0.5", lw=0.5)
    ax.set_xlabel("input level (dBFS)")
    ax.set_ylabel("SNDR (dB)")
    ax.set_title(f"SNDR against level, model, {N_FFT} decisions; DR: peak level less the "
                 "0 dB level of a line over -80..-20 dBFS", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, loc="upper left")
    save(plt, fig, DOC / "sndr_level.png")


def step(steps: Path, corner: str):
    """Time from the P2D rise (ns), x1 (V), the step, its final value and settle time (ns),
    found as the int1_step post script finds them."""
    folder = steps / "spec" / "int1_step" / corner
    vdd = re.search(r"^\.param vdd=(\S+)", (folder / "run.sp").read_text(), re.M)
    rec = read_wrdata(folder / "int1_step.dat", ["clkv", "p2dv", "p2v", "x1", "rstiv"], corner)
    t, x1 = rec["t"], rec["x1"]
    lead, t0, t_end = stretched_phase2(rec, float(vdd.group(1)) / 2)
    size, settle, _ = step_settling(t, x1, lead, t0, t_end)
    final = final_value(t, x1, t_end - 1e-9, FINAL_SPAN)
    keep = (t >= lead) & (t <= t_end - 1e-9)
    return (t[keep] - t0) * 1e9, x1[keep], size, final, settle * 1e9


def int1_step(steps: Path) -> None:
    plt, fig, (ax1, ax2) = figure(2)
    for i, corner in enumerate(STEP_CORNERS):
        t, x1, size, final, settle = step(steps, corner)
        c = f"C{i}"
        ax1.plot(t, x1, lw=1, color=c, label=f"{corner}: step {size:.4f} V")
        ax2.plot(t, (x1 - final) * 1e3, lw=1, color=c, label=f"{corner}: settles in {settle:.0f} ns")
        for ax in (ax1, ax2):
            ax.axvline(settle, color=c, lw=0.8, ls="--")
    ax2.axhspan(-TOL * 1e3, TOL * 1e3, color="0.85", zorder=0, label="+-0.4 mV")
    ax1.set_ylabel("x1 (V, differential)")
    ax2.set_ylabel("x1 - final (mV)")
    ax2.set_ylim(-3, 3)
    ax2.set_xlabel("time from the P2D rise (ns)")
    ax1.set_title("first integrator, extracted core: 0.4 V step in a stretched phase 2", fontsize=10)
    for ax in (ax1, ax2):
        ax.set_xlim(-50, 450)
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=8, loc="lower right")
    save(plt, fig, DOC / "int1_step.png")


def main(argv) -> int:
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    runs, steps = map(Path, argv)
    spectrum(runs)
    sndr_level(OUT / "linearity.csv")
    int1_step(steps)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
