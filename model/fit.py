"""Block parameters of the loop, each from a block simulation at the corner."""

from __future__ import annotations

import os
from pathlib import Path

from .blocks import Blocks
from .sim import ROOT, SimError, run_deck

# deck, figures it must print (its post script's among them)
DECKS = {
    "ota1_ac": ("benches/ota1_ac.sp", ["gain_db", "beta", "ugf_p2_mhz_ch0", "ugf_p2_mhz_ch1"]),
    "ota1_op": ("benches/ota1_op.sp", ["slew_vus"]),
    "ota2_ac": ("benches/ota2_ac.sp", ["gain_db", "beta", "ugf_p2_mhz"]),
    "ota2_step": ("benches/ota2_step.sp", ["slew_vus"]),
    "latency": ("model/decks/latency.sp", ["clk_to_p2d_ns"]),
    "switch_ron": ("benches/switch_ron.sp", ["ron_max_kohm", "ron_sum_max_kohm"]),
    "dac": ("benches/dac.sp", ["ron_max_kohm"]),
    "comp": ("benches/comp.sp", ["hysteresis_mv"]),
    "comp_offset": ("benches/comp_offset.sp", ["offset_mv"]),
    "ota1_noise": ("benches/ota1_noise.sp", ["white_v2hz", "kf_v2", "flicker_exp"]),
    "caps": ("model/decks/caps.sp", ["cs1_ff", "ctop1_ff", "c2a_ff", "c2b_ff"]),
    "swing": ("model/decks/swing.sp", ["swing1_v", "swing2_v"]),
    "int1_offset": ("benches/int1_offset.sp",
                    ["offset_chop_uv", "offset_nochop_uv", "ch_miss_chop", "ch_miss_nochop"]),
}
SIGNED = {"comp_offset", "int1_offset_chop", "int1_offset_nochop"}
POSTS = {"int1_offset": "python3 -m cayds.post.int1_offset"}


def simulate(folder: Path, only=None) -> dict[str, dict[str, float]]:
    """Every block deck, one after another (one thread), in folder/NAME;
    SimError before any runs if a deck is missing."""
    names = [n for n in DECKS if only is None or n in only]
    missing = [DECKS[n][0] for n in names if not (ROOT / DECKS[n][0]).is_file()]
    if missing:
        raise SimError(f"no deck {', '.join(missing)}")
    return {n: run_deck(DECKS[n][0], folder / n, DECKS[n][1], POSTS.get(n)) for n in names}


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
    latency = get("latency", "clk_to_p2d_ns") * 1e-9
    for mode in ("chop", "nochop"):      # a chopper that missed a toggle measured no mode
        if get("int1_offset", f"ch_miss_{mode}") != 0:
            raise SimError(f"int1_offset: CH missed {get('int1_offset', f'ch_miss_{mode}'):g} "
                           f"phases ({mode}): its offset is no {mode} offset")
    values = dict(
        vref=(vref, "corner vref"),
        fclk=(fclk, "corner fclk"),
        temp_k=(temp_c + 273.15, "corner temperature"),
        gain1=(10 ** (get("ota1_ac", "gain_db") / 20), "ota1_ac.gain_db"),
        beta1=(get("ota1_ac", "beta"), "ota1_ac.beta"),
        ugf1_hz=(min(get("ota1_ac", "ugf_p2_mhz_ch0"), get("ota1_ac", "ugf_p2_mhz_ch1")) * 1e6,
                 "ota1_ac.ugf_p2_mhz_ch0, _ch1: the lower chopper state"),
        slew1=(get("ota1_op", "slew_vus") * 1e6, "ota1_op.slew_vus"),
        swing1=(get("swing", "swing1_v"), "model swing.swing1_v"),
        tau_rc1=((r_dac + r_top) * cs1, "dac.ron_max_kohm + switch_ron.ron_sum_max_kohm, caps.cs1_ff"),
        gain2=(10 ** (get("ota2_ac", "gain_db") / 20), "ota2_ac.gain_db"),
        beta2=(get("ota2_ac", "beta"), "ota2_ac.beta"),
        ugf2_hz=(get("ota2_ac", "ugf_p2_mhz") * 1e6, "ota2_ac.ugf_p2_mhz"),
        slew2=(get("ota2_step", "slew_vus") * 1e6, "ota2_step.slew_vus"),
        swing2=(get("swing", "swing2_v"), "model swing.swing2_v"),
        tau_rc2=((r_sw + r_top) * c2a, "switch_ron.ron_max_kohm + ron_sum_max_kohm, caps.c2a_ff"),
        t_settle=(0.5 / fclk - latency, "half period less model latency.clk_to_p2d_ns (clkgen's)"),
        cs1=(cs1, "model caps.cs1_ff"),
        ctop1=(get("caps", "ctop1_ff") * 1e-15, "model caps.ctop1_ff"),
        c2a=(c2a, "model caps.c2a_ff"),
        c2b=(get("caps", "c2b_ff") * 1e-15, "model caps.c2b_ff"),
        ota1_white=(get("ota1_noise", "white_v2hz"), "ota1_noise.white_v2hz"),
        ota1_kf=(get("ota1_noise", "kf_v2"), "ota1_noise.kf_v2"),
        ota1_fexp=(get("ota1_noise", "flicker_exp"), "ota1_noise.flicker_exp"),
        comp_offset=(get("comp_offset", "offset_mv") * 1e-3, "comp_offset.offset_mv"),
        comp_hyst=(get("comp", "hysteresis_mv") * 1e-3, "comp.hysteresis_mv (a bound)"),
        chop=(True, "CHOP = 1, the mode of every modulator bench"),
        int1_offset_chop=(get("int1_offset", "offset_chop_uv") * 1e-6,
                          "int1_offset.offset_chop_uv (no mismatch)"),
        int1_offset_nochop=(get("int1_offset", "offset_nochop_uv") * 1e-6,
                            "int1_offset.offset_nochop_uv (no mismatch)"),
    )
    for key, (value, _) in values.items():
        if not value == value or value < 0 and key not in SIGNED:
            raise SimError(f"fitted {key} = {value} is not a usable value")
    b = Blocks(**{k: v for k, (v, _) in values.items()})
    return b.with_(sources={k: s for k, (_, s) in values.items()})


def from_env(folder: Path, only=None) -> Blocks:
    e = os.environ
    fig = simulate(folder, only)
    return blocks(fig, float(e["SIGNOFF_VREF"]), float(e["SIGNOFF_FCLK"]), float(e["SIGNOFF_TEMP"]))
