"""The block parameters of the CAYDS loop, and the ideal set."""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

INF = math.inf
K_BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Blocks:
    """What the loop needs from each block; volts are differential.

    The defaults are the ideal loop: infinite gain and bandwidth, no noise,
    no swing limit, an ideal comparator, no offset, unchopped.
    """

    vref: float = 0.9            # V, VREFP - VREFN
    fclk: float = 1e6            # Hz
    a1: float = 0.25             # Cs1/Cint1
    a2: float = 0.5              # C2a/Cint2
    b2: float = 0.5              # C2b/C2a
    # first integrator
    gain1: float = INF           # OTA1 DC gain, V/V
    beta1: float = 1.0           # phase-2 feedback factor
    ugf1_hz: float = INF         # loop-gain crossover in phase 2, beta GBW
    slew1: float = INF           # V/s at the output, differential
    swing1: float = INF          # V, largest differential output
    tau_rc1: float = 0.0         # s, (R_DAC + R_top) Cs1
    # second integrator
    gain2: float = INF
    beta2: float = 1.0
    ugf2_hz: float = INF
    slew2: float = INF
    swing2: float = INF
    tau_rc2: float = 0.0
    # phase 2 after the clock latency
    t_settle: float = INF        # s
    # noise
    temp_k: float = 300.15
    cs1: float = INF             # F, one side: charge into Cint per volt
    ctop1: float = INF           # F, Cs1's top node as the P1 switch opens
    c2a: float = INF
    c2b: float = INF
    ota1_white: float = 0.0      # V^2/Hz, input-referred, differential
    ota1_kf: float = 0.0         # V^2: flicker PSD kf/f at 100 Hz
    ota1_fexp: float = 1.0       # flicker slope: kf/f (100 Hz/f)^(fexp - 1)
    # comparator
    comp_offset: float = 0.0     # V, at x2
    comp_hyst: float = 0.0       # V, full width
    # mode, and int1's input-referred offset in each (positive: reads high)
    chop: bool = False           # OTA1 chopped at fs/2 (CHOP = 1)
    int1_offset_chop: float = 0.0    # V, CHOP = 1
    int1_offset_nochop: float = 0.0  # V, CHOP = 0
    sources: dict = field(default_factory=dict, compare=False)

    @property
    def int1_offset(self) -> float:
        """int1's input-referred offset (V) in this mode."""
        return self.int1_offset_chop if self.chop else self.int1_offset_nochop

    def with_(self, **changes) -> "Blocks":
        return replace(self, **changes)


IDEAL = Blocks()
