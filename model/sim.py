"""Block simulations of the model at the corner signoff gives.

Each deck is a project bench (or one of model/decks) run again here, with
$SIGNOFF_HEADER (models, temperature, corner parameters) and $SIGNOFF_NETLIST
(the listed leaf cells, the drawn ones extracted) in place of signoff's own
preparation, and its post script after it as signoff runs it (from the
project's root, SIGNOFF_DIR the deck's folder): benches share no results.
"""

from __future__ import annotations

import os
import re
import shlex
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


class SimError(RuntimeError):
    """A block simulation that did not run or printed no usable figure."""


def listed_cells(netlist: Path) -> set[str]:
    names = set()
    for line in netlist.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            names.add(line.split()[1].lower())
    return names


def deck_text(deck: Path, header: Path, netlist: Path) -> str:
    """The deck with header and netlist in front; its own copies of listed cells dropped."""
    lines = deck.read_text().splitlines()
    cells = listed_cells(netlist)
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        m = INCLUDE.match(line)
        if m:
            path = Path(m.group(1).strip('"'))
            if path.parts[0] == "cells" and path.stem.lower() in cells:
                continue
            line = f".include {(ROOT / path) if not path.is_absolute() else path}"
        out.append(line)
    return "\n".join(out) + "\n"


def figures(log: str) -> dict[str, float]:
    found = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                found[m.group(1).lower()] = float(m.group(2))
            except ValueError:      # '1.2.3', 'e': no figure
                pass
    return found


def run_post(post: str, folder: Path, log: Path) -> str:
    """The post script's output (appended to log); SimError if it fails."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()))
    done = subprocess.run(shlex.split(post), cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=600)
    with open(log, "a") as out:
        out.write(f"\n* post: {post}\n{done.stdout}{done.stderr}")
    if done.returncode != 0:
        why = (done.stderr.strip().splitlines() or [""])[-1]
        raise SimError(f"post {post}: exited {done.returncode}: {why} (see {log})")
    return done.stdout


def run_deck(deck: str, folder: Path, need: list[str], post: str | None = None) -> dict[str, float]:
    """Run ROOT/deck in folder, then its post script if any; return the figures,
    every name in need present."""
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    path = ROOT / deck
    name = path.stem
    folder.mkdir(parents=True, exist_ok=True)
    sp = folder / f"{name}.sp"
    sp.write_text(deck_text(path, header, netlist))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", sp.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimError(f"{deck}: ngspice exited {done.returncode} (see {log})")
    bad = [l for l in text.splitlines() if re.match(r"^\s*error", l, re.IGNORECASE)]
    if bad:
        raise SimError(f"{deck}: {bad[0].strip()} (see {log})")
    if post:
        text += run_post(post, folder, log)
    got = figures(text)
    missing = [n for n in need if n not in got]
    if missing:
        raise SimError(f"{deck}: no figure {', '.join(missing)} (see {log})")
    for n in need:
        if got[n] != got[n] or abs(got[n]) == float("inf"):
            raise SimError(f"{deck}: figure {n} is not a number (see {log})")
    return got
