CAYDS int1_offset: int1's input-referred offset, chopped and unchopped
* The drawn core with clock generator, DAC, bias and int2's network; VINP
* and VINN on VCM through 1 kOhm; VD stands for the comparator: D = 0, 1,
* 1, 0 repeated from the first free cycle (x1 visits 0, +0.225, 0, -0.225 V:
* mean zero, orthogonal to the chop). Offset = x1's drift over 16 cycles
* / (a1 16). Chopped first (CHOP = 1), then a reset takes CHOP = 0: one
* run, one mismatch sample, both modes. RSTI falls at cycles 2 and 22.
.include cells/cayds_int1.spice
* the rest of the loop; signoff drops those that a configuration lists
.include cells/cayds_tg.spice
.include cells/cayds_inv.spice
.include cells/cayds_nor2.spice
.include cells/cayds_nand2.spice
.include cells/cayds_nand3.spice
.include cells/cayds_clkgen.spice
.include cells/cayds_bias.spice
.include cells/cayds_dac.spice
.include cells/cayds_sc2.spice
.param tper={1/fclk}
.param t0=10n
VDD vdd 0 {vdd}
* reference buffer and bond wire
VCM vcms 0 {vcm}
RCM vcms vcm 100
VRP vrefps 0 {vcm+vref/2}
RRP vrefps vrefp 100
VRN vrefns 0 {vcm-vref/2}
RRN vrefns vrefn 100
IBIAS vdd ibias {ibias}
* clock; RST released at 0.75 and 20.75 cycles
VCLK clks 0 PULSE(0 {vdd} {t0} 1n 1n {tper/2-1n} {tper})
RCLK clks clk 100
VRST rsts 0 PWL(0 {vdd} {0.75*tper} {vdd} {0.75*tper+1n} 0
+ {t0+18.75*tper} 0 {t0+18.75*tper+1n} {vdd} {t0+20.75*tper} {vdd} {t0+20.75*tper+1n} 0)
RRST rsts rst 100
* CHOP moves inside the second reset
VCHOP chop 0 PWL(0 {vdd} {t0+19.5*tper} {vdd} {t0+19.5*tper+1n} 0)
VSW sw 0 0
* sensor multiplexer output, both on VCM
RINP vcm vinp 1k
RINN vcm vinn 1k
* D high in cycles 3, 4 (mod 4), set a quarter cycle into phase 1
VD d 0 PULSE(0 {vdd} {t0+3.25*tper} 1n 1n {2*tper-1n} {4*tper})
XCLK clk rst chop sw p1 p1b p1d p1db p2 p2b p2d p2db p1ds p1dsb p1dx p1dxb ch chb rsti rstib vdd 0 cayds_clkgen
XBIAS ibias ib1 ib2 vdd 0 cayds_bias
XI1 vinp vinn bp1p bp1n x1p x1n vcm ib1 p1 p1b p1ds p1dsb p1dx p1dxb p2 p2b p2d p2db ch chb rsti rstib vdd 0 cayds_int1
XDAC d p2d p2db rsti vrefp vrefn bp1p bp1n bp2p bp2n vdd 0 cayds_dac
* int2's C2a on x1 and C2b on the DAC, as in the modulator
XS2 x1p x1n bp2p bp2n vcm vcm vcm vcm vcm vcm vcm p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib vdd 0 cayds_sc2
.param tstop={t0+38.5*tper+20n}
* Gear at reltol 3e-4: within 1 uV of 1e-4 (tt, schematic), within 2 uV
* of tighter abstol and chgtol (tt, extracted) in half the time; the
* default reltol loses CH toggles in the flip-flop
.options reltol=3e-4 method=gear klu
.tran 1n {tstop} 0 10n
.control
set num_threads=1
save v(clk) v(d) v(x1p) v(x1n) v(rsti) v(ch)
run
let x1 = v(x1p) - v(x1n)
let clkv = v(clk)
let dv = v(d)
let rstiv = v(rsti)
let chv = v(ch)
set wr_vecnames
wrdata int1_offset.dat clkv dv x1 rstiv chv
.endc
.end
