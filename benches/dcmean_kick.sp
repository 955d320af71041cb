CAYDS dcmean_kick: the first window after reset, without and with x2 moved by 1 mV (design review R8)
* OTA1 chopped, u = -0.5; two parts through a reset, nk decisions each
* from the first free cycle: as is, then with u + 0.0088889 in the first
* free cycle only (x1 one cycle later by 2 mV, x2 two cycles later by
* 1 mV). RST rises in phase 1 after the first part's last state (in
* phase 2 the latch's reset would move D under P2D); RSTI falls at cycles
* 2 and r2.
.param nk=16
.param ukick=0.0088889
.param r2={5+nk}
.param ncyc={r2+nk}
* 20 ns step: x1 within 8.7 uV of 5 ns, a mean within 1.3e-7, 0.78 of the time
.param tmax=20n
.include benches/mod_board.inc
.param te1={t0+(3+nk+0.2)*tper}
* the kick: sampled in phase 1 of the second part's first free cycle
.param tk1={t0+(r2-0.25)*tper}
.param tk2={t0+(r2+0.75)*tper}
VINP vinps 0 PWL(0 {vcm-0.25*vref} {tk1} {vcm-0.25*vref} {tk1+5n} {vcm+(ukick-0.5)*vref/2}
+ {tk2} {vcm+(ukick-0.5)*vref/2} {tk2+5n} {vcm-0.25*vref})
VINN vinns 0 PWL(0 {vcm+0.25*vref} {tk1} {vcm+0.25*vref} {tk1+5n} {vcm-(ukick-0.5)*vref/2}
+ {tk2} {vcm-(ukick-0.5)*vref/2} {tk2+5n} {vcm+0.25*vref})
VRST rsts 0 PWL(0 {vdd} {0.75*tper} {vdd} {0.75*tper+1n} 0
+ {te1} 0 {te1+1n} {vdd} {te1+0.25*tper} {vdd} {te1+0.25*tper+1n} 0)
VCHOP chop 0 {vdd}
VSW sw 0 0
.end
