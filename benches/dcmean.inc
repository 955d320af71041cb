* The dcmean input sequence, shared by dcmean, dcmean_kick and
* dcmean_nochop (which set ukick and chop): u = -0.5, +0.3, +0.5 for 100
* cycles each from cycle 2, one cycle more for N + 1 states (R9); input
* straight.
.param ncyc=302
.include benches/mod_board.inc
* u steps in phase 2 of cycles 101 and 201 (3/4 cycle)
.param tw1={t0+101.75*tper}
.param tw2={t0+201.75*tper}
* ukick: extra input in cycle 2 only
.param tk1={t0+1.75*tper}
.param tk2={t0+2.75*tper}
VINP vinps 0 PWL(0 {vcm-0.25*vref} {tk1} {vcm-0.25*vref} {tk1+5n} {vcm+(ukick-0.5)*vref/2}
+ {tk2} {vcm+(ukick-0.5)*vref/2} {tk2+5n} {vcm-0.25*vref}
+ {tw1} {vcm-0.25*vref} {tw1+5n} {vcm+0.15*vref}
+ {tw2} {vcm+0.15*vref} {tw2+5n} {vcm+0.25*vref})
VINN vinns 0 PWL(0 {vcm+0.25*vref} {tk1} {vcm+0.25*vref} {tk1+5n} {vcm-(ukick-0.5)*vref/2}
+ {tk2} {vcm-(ukick-0.5)*vref/2} {tk2+5n} {vcm+0.25*vref}
+ {tw1} {vcm+0.25*vref} {tw1+5n} {vcm-0.15*vref}
+ {tw2} {vcm-0.15*vref} {tw2+5n} {vcm-0.25*vref})
VSW sw 0 0

