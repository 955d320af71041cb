CAYDS int1_offset: int1's input-referred offset, chopped straight, chopped swapped and unchopped
* The drawn core on its board (benches/int1_board.inc); u0 = 2 mV
* differential from the multiplexer, about VCM. Offset = x1's drift over
* ncp cycles / (a1 ncp), less u0. Three parts through resets, one mismatch
* sample: CHOP = 1, SW = 0; CHOP = 1, SW = 1; CHOP = 0, SW = 0. RSTI falls
* at cycles 2, 4 + ncp and 6 + 2 ncp: each part starts on D = 0 or, after
* an odd pair of patterns, D = 1 (1, 0, 0, 1: x1's mean is zero too).
* cycles a part: two 0, 1, 1, 0 patterns
.param ncp=8
.param u0=2m
* part ends (phase 2 after the last state) and mode changes (in reset)
.param te1={t0+(2+ncp+0.75)*tper}
.param te2={te1+(ncp+2)*tper}
.param tm1={te1+0.5*tper}
.param tm2={te2+0.5*tper}
.param tstop={te2+(ncp+2)*tper-0.25*tper+20n}
.include benches/int1_board.inc
* RST high from each part's end for 0.15 cycle: RSTI high for 1.25
VRST rsts 0 PWL(0 {vdd} {0.75*tper} {vdd} {0.75*tper+1n} 0
+ {te1} 0 {te1+1n} {vdd} {te1+0.15*tper} {vdd} {te1+0.15*tper+1n} 0
+ {te2} 0 {te2+1n} {vdd} {te2+0.15*tper} {vdd} {te2+0.15*tper+1n} 0)
* modes move inside the resets
VCHOP chop 0 PWL(0 {vdd} {tm2} {vdd} {tm2+1n} 0)
VSW sw 0 PWL(0 0 {tm1} 0 {tm1+1n} {vdd} {tm2} {vdd} {tm2+1n} 0)
VINP vinps 0 {vcm+u0/2}
VINN vinns 0 {vcm-u0/2}
.end
