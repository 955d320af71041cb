CAYDS dcmean_swap: corrected means at +0.3, straight then swapped (SWAP)
* OTA1 chopped; u = +0.3 for 100 cycles from cycle 2 straight, then SW
* high for 100 (the modulator converts -0.3), one cycle more; SW moves in
* phase 2 of cycle 101 and is taken at the start of cycle 102.
.param chop=1
.param ncyc=202
.include benches/mod_board.inc
.param tsw={t0+101.75*tper}
VINP vinps 0 {vcm+0.15*vref}
VINN vinns 0 {vcm-0.15*vref}
VSW sw 0 PWL(0 0 {tsw} 0 {tsw+5n} {vdd})
.end
