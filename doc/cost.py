"""The README's cost table from a signoff run's folder (python3 -m doc.cost build/signoff/cayds).

Each run's time is the span of its folder's files, from the deck signoff wrote
to the last file its simulation or post script wrote: one ngspice a core, so
about its CPU. Units: the mean of the four dcmean corners' times in that run.
Faults: each planted fault's folder, the same way.
"""
import sys
from pathlib import Path

# cycles a run simulates (the decks' tstop), for the modulator and int1 benches
CYCLES = {"dcmean": 303, "dcmean_modes": 166, "overload": 123, "dcmean_kick": 38,
          "int1_offset": 30.5, "int1_cm": 42.5, "startup": 71}
# the CAYDS architecture's caps, units a run (Verification budget)
CAPS = {"int1_offset": 0.05, "model": 0.25, "startup": 0.1, "clkgen": 0.1, "clkgen_rst": 0.1,
        "overload": 0.35}
FAULT_CAP = 0.1
TOTAL_CAP = 12


def span(folder: Path) -> float:
    times = [f.stat().st_mtime for f in folder.rglob("*") if f.is_file()]
    if not times:
        raise SystemExit(f"cost: {folder} holds no file")
    return max(times) - min(times)


def main(root: str) -> int:
    base = Path(root)
    spec = base / "spec"
    if not spec.is_dir():
        raise SystemExit(f"cost: no {spec}")
    rows = {}
    for run in sorted(p for p in spec.glob("*/*") if p.is_dir()):
        corner = run.name.split("_sample_")[0]
        entry = rows.setdefault(run.parent.name, {"runs": 0, "corners": set(), "samples": 0, "s": 0.0})
        entry["runs"] += 1
        entry["corners"].add(corner)
        entry["samples"] += "_sample_" in run.name
        entry["s"] += span(run)
    dcmean = [span(p) for p in spec.glob("dcmean/*") if p.is_dir()]
    if len(dcmean) != 4:
        raise SystemExit(f"cost: {len(dcmean)} dcmean corners, the unit needs 4")
    unit = sum(dcmean) / 4
    faults = {p.name: span(p) for p in sorted((base / "faults").glob("*")) if p.is_dir()}
    print(f"unit: one dcmean corner, {unit / 60:.1f} min ({min(dcmean) / 60:.1f} to "
          f"{max(dcmean) / 60:.1f})\n")
    print("| bench | cycles a run | corners | samples | runs | CPU, units | a run | cap a run |")
    print("|---|---|---|---|---|---|---|---|")
    total = 0.0
    for name, e in sorted(rows.items(), key=lambda kv: -kv[1]["s"]):
        total += e["s"]
        print(f"| {name} | {CYCLES.get(name, '')} | {len(e['corners'])} | {e['samples']} | "
              f"{e['runs']} | {e['s'] / unit:.2f} | {e['s'] / e['runs'] / unit:.3f} | "
              f"{CAPS.get(name, '')} |")
    for name, s in faults.items():
        total += s
        print(f"| fault {name} | | | | 1 | {s / unit:.2f} | {s / unit:.3f} | {FAULT_CAP} |")
    print(f"| all | | | | | {total / unit:.2f} | | {TOTAL_CAP} |")
    print(f"\nCPU {total / 60:.0f} core-minutes, {total / unit:.2f} units")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m doc.cost BUILD/signoff/cayds")
    sys.exit(main(sys.argv[1]))
