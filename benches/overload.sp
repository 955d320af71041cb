CAYDS overload: recovery from an input past full scale
* OTA1 chopped; u = +0.5 for 10 cycles from cycle 2, +1.25 for 40 (the
* integrators clip), then +0.5 for 70 and one cycle more.
.param ncyc=122
* 20 ns step: x1 within 8.7 uV of 5 ns, a mean within 1.3e-7, 0.78 of the time
.param tmax=20n
.include benches/mod_board.inc
.param to1={t0+11.75*tper}
.param to2={t0+51.75*tper}
VINP vinps 0 PWL(0 {vcm+0.25*vref} {to1} {vcm+0.25*vref} {to1+5n} {vcm+0.625*vref}
+ {to2} {vcm+0.625*vref} {to2+5n} {vcm+0.25*vref})
VINN vinns 0 PWL(0 {vcm-0.25*vref} {to1} {vcm-0.25*vref} {to1+5n} {vcm-0.625*vref}
+ {to2} {vcm-0.625*vref} {to2+5n} {vcm-0.25*vref})
VRST rsts 0 PWL(0 {vdd} {0.75*tper} {vdd} {0.75*tper+1n} 0)
VCHOP chop 0 {vdd}
VSW sw 0 0
.end
