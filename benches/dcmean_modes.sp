CAYDS dcmean_modes: corrected means chopped, swapped and unchopped, one mismatch sample
* Two parts through a reset. OTA1 chopped: u = -0.5, +0.3, +0.5, then +0.3
* with SW high (the modulator converts -0.3), nc decisions each; then OTA1
* unchopped (CHOP = 0): u = -0.5, +0.3, +0.5, nu each (the gain trim's
* windows). Inputs and SW move in phase 2 of a window's last cycle; RST
* rises in phase 1 after the first part's last state (in phase 2 the
* latch's reset would move D under P2D); RSTI falls at cycles 2 and r2.
* Window lengths: the bench's header in signoff/cayds.toml.
.param nc=16
.param nu=32
.param r2={5+4*nc}
.param ncyc={r2+3*nu}
* 20 ns step: x1 within 8.7 uV of 5 ns, a mean within 1.3e-7, 0.78 of the time
.param tmax=20n
.include benches/mod_board.inc
* chopped windows' ends, the part's end (RST rises), the modes' move
.param ta1={t0+(1+nc+0.75)*tper}
.param ta2={ta1+nc*tper}
.param ta3={ta2+nc*tper}
.param te1={t0+(3+4*nc+0.2)*tper}
.param tm1={te1+0.3*tper}
* unchopped windows' ends
.param tb1={t0+(r2-1+nu+0.75)*tper}
.param tb2={tb1+nu*tper}
VINP vinps 0 PWL(0 {vcm-0.25*vref} {ta1} {vcm-0.25*vref} {ta1+5n} {vcm+0.15*vref}
+ {ta2} {vcm+0.15*vref} {ta2+5n} {vcm+0.25*vref} {ta3} {vcm+0.25*vref} {ta3+5n} {vcm+0.15*vref}
+ {te1} {vcm+0.15*vref} {te1+5n} {vcm-0.25*vref}
+ {tb1} {vcm-0.25*vref} {tb1+5n} {vcm+0.15*vref} {tb2} {vcm+0.15*vref} {tb2+5n} {vcm+0.25*vref})
VINN vinns 0 PWL(0 {vcm+0.25*vref} {ta1} {vcm+0.25*vref} {ta1+5n} {vcm-0.15*vref}
+ {ta2} {vcm-0.15*vref} {ta2+5n} {vcm-0.25*vref} {ta3} {vcm-0.25*vref} {ta3+5n} {vcm-0.15*vref}
+ {te1} {vcm-0.15*vref} {te1+5n} {vcm+0.25*vref}
+ {tb1} {vcm+0.25*vref} {tb1+5n} {vcm-0.15*vref} {tb2} {vcm-0.15*vref} {tb2+5n} {vcm-0.25*vref})
VRST rsts 0 PWL(0 {vdd} {0.75*tper} {vdd} {0.75*tper+1n} 0
+ {te1} 0 {te1+1n} {vdd} {te1+0.25*tper} {vdd} {te1+0.25*tper+1n} 0)
VCHOP chop 0 PWL(0 {vdd} {tm1} {vdd} {tm1+1n} 0)
VSW sw 0 PWL(0 0 {ta3} 0 {ta3+5n} {vdd} {tm1} {vdd} {tm1+1n} 0)
.end
