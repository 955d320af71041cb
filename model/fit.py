"""Block parameters of the loop, each from a block simulation at the corner."""

from __future__ import annotations

import os
from pathlib import Path

from .blocks import Blocks
from .sim import SimError, run_deck

# deck, figures it must print
DECKS = {
    "ota1_ac": ("benches/ota1_ac.sp", ["gain_db", "beta", "ugf_p2_mhz"]),
    "ota1_op": ("benches/ota1_op.sp", ["slew_vus"]),
    "ota2_ac": ("benches/ota2_ac.sp", ["gain_db", "beta", "ugf_p2_mhz"]),
    "ota2_step": ("benches/ota2_step.sp", ["slew_vus"]),
    "clkgen": ("benches/clkgen.sp", ["clk_to_p2d_ns"]),
    "switch_ron": ("benches/switch_ron.sp", ["ron_max_kohm", "ron_sum_max_kohm"]),
    "dac": ("benches/dac.sp", ["ron_max_kohm"]),
    "comp": ("benches/comp.sp", ["hysteresis_mv"]),
    "comp_offset": ("benches/comp_offset.sp", ["offset_mv"]),
    "ota1_noise": ("benches/ota1_noise.sp", ["white_v2hz", "kf_v2", "flicker_exp"]),
    "caps": ("model/decks/caps.sp", ["cs1_ff", "ctop1_ff", "c2a_ff", "c2b_ff"]),
    "swing": ("model/decks/swing.sp", ["swing1_v", "swing2_v"]),
}


def simulate(folder: Path, only=None) -> dict[str, dict[str, float]]:
    """Every block deck, one after another (one thread), in folder/NAME."""
    return {name: run_deck(deck, folder / name, need)
            for name, (deck, need) in DECKS.items() if only is None or name in only}


def blocks(fig: dict[str, dict[str, float]], vref: float, fclk: float, temp_c: float) -> Blocks:
    """The loop's parameters from the block figures; sources name bench.figure."""
    def get(bench, name):
        try:
            return fig[bench][name]
        except KeyError:
            raise SimError(f"no figure {bench}.{name}") from None

    cs1 = get("caps", "cs1_ff") * 1e-15
    c2a = get("caps", "c2a_ff") * 1e-15
    r_top = get("switch_ron", "ron_sum_max_kohm") * 1e3
    r_sw = get("switch_ron", "ron_max_kohm") * 1e3
    r_dac = get("dac", "ron_max_kohm") * 1e3
    latency = get("clkgen", "clk_to_p2d_ns") * 1e-9
    values = dict(
        vref=(vref, "corner vref"),
        fclk=(fclk, "corner fclk"),
        temp_k=(temp_c + 273.15, "corner temperature"),
        gain1=(10 ** (get("ota1_ac", "gain_db") / 20), "ota1_ac.gain_db"),
        beta1=(get("ota1_ac", "beta"), "ota1_ac.beta"),
        ugf1_hz=(get("ota1_ac", "ugf_p2_mhz") * 1e6, "ota1_ac.ugf_p2_mhz"),
        slew1=(get("ota1_op", "slew_vus") * 1e6, "ota1_op.slew_vus"),
        swing1=(get("swing", "swing1_v"), "model swing.swing1_v"),
        tau_rc1=((r_dac + r_top) * cs1, "dac.ron_max_kohm + switch_ron.ron_sum_max_kohm, caps.cs1_ff"),
        gain2=(10 ** (get("ota2_ac", "gain_db") / 20), "ota2_ac.gain_db"),
        beta2=(get("ota2_ac", "beta"), "ota2_ac.beta"),
        ugf2_hz=(get("ota2_ac", "ugf_p2_mhz") * 1e6, "ota2_ac.ugf_p2_mhz"),
        slew2=(get("ota2_step", "slew_vus") * 1e6, "ota2_step.slew_vus"),
        swing2=(get("swing", "swing2_v"), "model swing.swing2_v"),
        tau_rc2=((r_sw + r_top) * c2a, "switch_ron.ron_max_kohm + ron_sum_max_kohm, caps.c2a_ff"),
        t_settle=(0.5 / fclk - latency, "half period less clkgen.clk_to_p2d_ns"),
        cs1=(cs1, "model caps.cs1_ff"),
        ctop1=(get("caps", "ctop1_ff") * 1e-15, "model caps.ctop1_ff"),
        c2a=(c2a, "model caps.c2a_ff"),
        c2b=(get("caps", "c2b_ff") * 1e-15, "model caps.c2b_ff"),
        ota1_white=(get("ota1_noise", "white_v2hz"), "ota1_noise.white_v2hz"),
        ota1_kf=(get("ota1_noise", "kf_v2"), "ota1_noise.kf_v2"),
        ota1_fexp=(get("ota1_noise", "flicker_exp"), "ota1_noise.flicker_exp"),
        comp_offset=(get("comp_offset", "offset_mv") * 1e-3, "comp_offset.offset_mv"),
        comp_hyst=(get("comp", "hysteresis_mv") * 1e-3, "comp.hysteresis_mv (a bound)"),
    )
    for key, (value, _) in values.items():
        if not value == value or value < 0 and key != "comp_offset":
            raise SimError(f"fitted {key} = {value} is not a usable value")
    b = Blocks(**{k: v for k, (v, _) in values.items()})
    return b.with_(sources={k: s for k, (_, s) in values.items()})


def from_env(folder: Path, only=None) -> Blocks:
    e = os.environ
    fig = simulate(folder, only)
    return blocks(fig, float(e["SIGNOFF_VREF"]), float(e["SIGNOFF_FCLK"]), float(e["SIGNOFF_TEMP"]))
