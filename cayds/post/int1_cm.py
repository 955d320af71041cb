"""Post script of int1_cm: int1's input-referred offset at three input common modes."""
from pathlib import Path

from cayds.post import env, run
from cayds.post.int1_offset import part_drifts, read_int1, run_ch_wrong
from cayds.records import InputError

SETTLE = 4           # cycles after each reset left out: the summing nodes' common mode
LEVELS = (0.6, 0.9, 1.2)   # V: the input common mode of each part, in run order
LEVEL_TOL = 5e-3     # V: the input's common mode against its level


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    half = float(env("SIGNOFF_VDD")) / 2
    rec = read_int1(folder)
    parts = [(f"cm{level * 10:02.0f}", 1, 0) for level in LEVELS]
    got = part_drifts(rec, half, parts, SETTLE)
    for level, (name, _, _) in zip(LEVELS, parts):
        if abs(got[name].vincm - level) > LEVEL_TOL:
            raise InputError(f"{rec.source}: the input's common mode reads "
                             f"{got[name].vincm:.4f} V, not {level} V")
        print(f"offset_{name}_uv = {got[name].drift * 1e6:.2f}")
        print(f"ch_miss_{name} = {got[name].ch_miss}")
    drifts = [p.drift for p in got.values()]
    print(f"cm_move_uv = {(max(drifts) - min(drifts)) * 1e6:.2f}")
    print(f"ch_wrong = {run_ch_wrong(rec, half)}")
    return 0


if __name__ == "__main__":
    run(main, "int1_cm")
