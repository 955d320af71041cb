"""The decimator bench: cayds_sinc3 in Icarus against its Python twin on the model's bitstream.

Prints mismatches = N and reset_unknowns = N (rtl/tb_cayds_sinc3.sv); a run
that cannot compile, simulate or be read exits non-zero and prints no figure.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cayds.sinc3 import sinc3  # noqa: E402
from model.loop import modulate  # noqa: E402

R, W = 500, 28
N = 1 << 17                   # sine record
BIN = 37                      # coherent tone bin
DC = 3000                     # clocks at +0.9, then at -0.9
FULL = 5 * R                  # forced ones, then zeros: +-R^3 exactly
B_START, B_LEN = 40000, 10 * R + 250    # after the mid-frame reset
KEYS = ("bits_a", "words_a", "bits_b", "words_b", "mismatches", "reset_unknowns", "done")


def bitstream() -> np.ndarray:
    """Decisions 0/1: the -6 dBFS sine, DC near +-0.9, full scale both ways."""
    n = np.arange(N)
    u = np.concatenate((0.5 * np.sin(2 * np.pi * BIN * n / N),
                        np.full(DC, 0.9), np.full(DC, -0.9)))
    d = (modulate(u) > 0).astype(np.int8)
    return np.concatenate((d, np.ones(FULL, np.int8), np.zeros(FULL, np.int8)))


def write(folder: Path, name: str, bits: np.ndarray) -> tuple[Path, Path, int]:
    words = sinc3(bits, R, W)
    pb, pw = folder / f"bits_{name}.txt", folder / f"words_{name}.txt"
    pb.write_text("".join(f"{b}\n" for b in bits.tolist()))
    pw.write_text("".join(f"{w & ((1 << W) - 1):07x}\n" for w in words))
    return pb, pw, len(words)


def fail(why: str) -> None:
    print(f"decimator: {why}", file=sys.stderr)
    sys.exit(1)


def main() -> None:
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")

    a = bitstream()
    b = a[B_START:B_START + B_LEN]
    if a.size % R == 0:
        fail("segment a must end mid-frame")
    pa, wa, na = write(folder, "a", a)
    pb, wb, nb = write(folder, "b", b)

    vvp_file = folder / "tb_cayds_sinc3.vvp"
    log = folder / "tb.log"
    compile_cmd = ["iverilog", "-g2012", "-o", str(vvp_file),
                   str(ROOT / "rtl" / "tb_cayds_sinc3.sv"), str(ROOT / "rtl" / "cayds_sinc3.sv")]
    run_cmd = ["vvp", "-n", str(vvp_file), f"+bits_a={pa}", f"+words_a={wa}",
               f"+bits_b={pb}", f"+words_b={wb}"]
    with log.open("w") as f:
        for cmd in (compile_cmd, run_cmd):
            f.write("$ " + " ".join(cmd) + "\n")
            f.flush()
            try:
                rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, timeout=900).returncode
            except (OSError, subprocess.TimeoutExpired) as err:
                fail(f"{cmd[0]} did not run: {err} (see {log})")
            if rc != 0:
                fail(f"{cmd[0]} exited with {rc} (see {log})")

    text = log.read_text()
    got = {k: int(v) for k, v in re.findall(r"^tb (\w+) = (-?\d+)\s*$", text, re.M)}
    missing = [k for k in KEYS if k not in got]
    if missing:
        fail(f"the testbench printed no {', '.join(missing)} (see {log})")
    wrote = {"bits_a": a.size, "words_a": na, "bits_b": b.size, "words_b": nb, "done": 1}
    for k, v in wrote.items():
        if got[k] != v:
            fail(f"the testbench read {k} = {got[k]}, the bench wrote {v} (see {log})")
    for line in text.splitlines():
        if line.startswith("tb: "):
            print(line, file=sys.stderr)
    print(f"mismatches = {got['mismatches']}")
    print(f"reset_unknowns = {got['reset_unknowns']}")


if __name__ == "__main__":
    main()
