CAYDS dcmean: corrected bitstream mean at DC inputs, and supply power
* OTA1 chopped, input straight; u = -0.5, +0.3, +0.5 for 100 cycles each
* from cycle 2, one cycle more for N + 1 states (R9); the board is
* benches/mod_board.inc.
.param ncyc=302
* the specification's run at a 5 ns step, as measured (a unit of CI's budget)
.param tmax=5n
.include benches/mod_board.inc
* u steps in phase 2 of cycles 101 and 201 (3/4 cycle)
.param tw1={t0+101.75*tper}
.param tw2={t0+201.75*tper}
VINP vinps 0 PWL(0 {vcm-0.25*vref} {tw1} {vcm-0.25*vref} {tw1+5n} {vcm+0.15*vref}
+ {tw2} {vcm+0.15*vref} {tw2+5n} {vcm+0.25*vref})
VINN vinns 0 PWL(0 {vcm+0.25*vref} {tw1} {vcm+0.25*vref} {tw1+5n} {vcm-0.15*vref}
+ {tw2} {vcm-0.15*vref} {tw2+5n} {vcm-0.25*vref})
VRST rsts 0 PWL(0 {vdd} {0.75*tper} {vdd} {0.75*tper+1n} 0)
VCHOP chop 0 {vdd}
VSW sw 0 0
.end
