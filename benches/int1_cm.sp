CAYDS int1_cm: int1's offset against the input's common mode
* The drawn core on its board (benches/int1_board.inc), OTA1 chopped, input
* straight; VINP and VINN both at 0.6, 0.9 and 1.2 V in three parts
* through resets (one run). Each part: one pattern for the summing nodes'
* common mode to settle (about 0.8 a cycle), then x1's drift over two
* patterns / (a1 8). RSTI falls at cycles 2, 16 and 30.
* part ends (phase 2 after the last state) and level moves (in reset)
.param te1={t0+14.75*tper}
.param te2={t0+28.75*tper}
.param tstop={t0+42.5*tper+20n}
.include benches/int1_board.inc
* reltol 3e-4: at the default the 1.2 V part read 23 uV off at tt (design notes)
.options reltol=3e-4
* RST high from each part's end for 0.15 cycle: RSTI high for 1.25
VRST rsts 0 PWL(0 {vdd} {0.75*tper} {vdd} {0.75*tper+1n} 0
+ {te1} 0 {te1+1n} {vdd} {te1+0.15*tper} {vdd} {te1+0.15*tper+1n} 0
+ {te2} 0 {te2+1n} {vdd} {te2+0.15*tper} {vdd} {te2+0.15*tper+1n} 0)
VCHOP chop 0 {vdd}
VSW sw 0 0
VINP vinps 0 PWL(0 0.6 {te1+0.5*tper} 0.6 {te1+0.5*tper+10n} 0.9
+ {te2+0.5*tper} 0.9 {te2+0.5*tper+10n} 1.2)
VINN vinns 0 PWL(0 0.6 {te1+0.5*tper} 0.6 {te1+0.5*tper+10n} 0.9
+ {te2+0.5*tper} 0.9 {te2+0.5*tper+10n} 1.2)
.end
