"""The model bench: fit the blocks at the corner, run the loop, print the figures.

    python3 -m model            (in a signoff run: SIGNOFF_DIR, _HEADER, _NETLIST)

Prints sndr_db and sfdr_db (2^17 clocks, -6 dBFS tone coherent in bin 37,
periodic Hann, band bins 3 to 1 kHz), dr_db (the peak-SNDR level less the
0 dB level of a line fitted over -80..-20 dBFS, levels 5 dB apart), mean_m05,
mean_p03 and mean_p05 (the dcmean sequence from reset, its window code), all
in chop mode; sndr_nochop_db and dr_nochop_db from the same blocks
unchopped, chop_gain_db = sndr_db - sndr_nochop_db; and each fitted parameter
with the bench it came from.  Writes blocks.json into the run folder.
"""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

from .fit import from_env
from .sim import SimError
from .report import figures, blocks_json

SHOWN = {  # parameter: (printed name, scale)
    "gain1": ("ota1_gain_db", None), "beta1": ("ota1_beta", 1), "ugf1_hz": ("ota1_ugf_mhz", 1e-6),
    "slew1": ("ota1_slew_vus", 1e-6), "swing1": ("ota1_swing_v", 1), "tau_rc1": ("int1_rc_ns", 1e9),
    "gain2": ("ota2_gain_db", None), "beta2": ("ota2_beta", 1), "ugf2_hz": ("ota2_ugf_mhz", 1e-6),
    "slew2": ("ota2_slew_vus", 1e-6), "swing2": ("ota2_swing_v", 1), "tau_rc2": ("int2_rc_ns", 1e9),
    "t_settle": ("settle_time_ns", 1e9), "cs1": ("cs1_ff", 1e15), "ctop1": ("ctop1_ff", 1e15),
    "c2a": ("c2a_ff", 1e15), "c2b": ("c2b_ff", 1e15), "ota1_white": ("ota1_white_v2hz", 1),
    "ota1_kf": ("ota1_kf_v2", 1), "ota1_fexp": ("ota1_flicker_exp", 1),
    "comp_offset": ("comp_offset_mv", 1e3), "comp_hyst": ("comp_hyst_mv", 1e3),
    "int1_offset_chop": ("int1_offset_chop_uv", 1e6),
    "int1_offset_nochop": ("int1_offset_nochop_uv", 1e6),
}
CHOP_NOTE = ("# chop mode: OTA1's flicker sequence times (-1)^n, an estimate (no transistor "
             "bench can show chopped flicker); int1's offset of its mode from int1_offset")


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    try:
        b = from_env(folder / "blocks")
    except (SimError, KeyError, OSError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    for key, (name, scale) in SHOWN.items():
        value = getattr(b, key)
        value = 20 * math.log10(value) if scale is None else value * scale
        print(f"# {name}: from {b.sources[key]}")
        print(f"{name} = {value:.6g}")
    (folder / "blocks.json").write_text(blocks_json(b))
    print(CHOP_NOTE)
    for name, value in figures(b).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
