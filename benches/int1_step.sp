CAYDS int1_step: first-integrator settling of a 0.4 V differential step
* cayds_int1 with clock generator, DAC, bias and int2's network. RSTI falls
* at the CLK rise of cycle 2; D = 0 (v = -1), u = 0.7/0.9: the phase 2 of
* cycle 2, stretched to 2 us, steps x1 by 0.25 (0.778 + 1) 0.9 = 0.400 V.
* Board sources as in dcmean; D from the bench stands for the comparator.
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
* CHOP = 1, input straight
VCHOP chop 0 {vdd}
VSW sw 0 0
* reference buffer and bond wire
VCM vcms 0 {vcm}
RCM vcms vcm 100
VRP vrefps 0 {vcm+vref/2}
RRP vrefps vrefp 100
VRN vrefns 0 {vcm-vref/2}
RRN vrefns vrefn 100
IBIAS vdd ibias {ibias}
.param tc2={t0+2*tper}
* cycles 0, 1 at 1 MHz, cycle 2 with a 2 us phase 2, then one more rise
VCLK clks 0 PWL(0 0 {t0} 0 {t0+1n} {vdd} {t0+tper/2} {vdd} {t0+tper/2+1n} 0
+ {t0+tper} 0 {t0+tper+1n} {vdd} {t0+1.5*tper} {vdd} {t0+1.5*tper+1n} 0
+ {tc2} 0 {tc2+1n} {vdd} {tc2+tper/2} {vdd} {tc2+tper/2+1n} 0
+ {tc2+tper/2+2u} 0 {tc2+tper/2+2u+1n} {vdd})
RCLK clks clk 100
VRST rsts 0 PWL(0 {vdd} {0.75*tper} {vdd} {0.75*tper+1n} 0)
RRST rsts rst 100
* sensor multiplexer output
VINP vinps 0 {vcm+0.35}
RINP vinps vinp 1k
VINN vinns 0 {vcm-0.35}
RINN vinns vinn 1k
VD d 0 0
XCLK clk rst chop sw p1 p1b p1d p1db p2 p2b p2d p2db p1ds p1dsb p1dx p1dxb ch chb rsti rstib vdd 0 cayds_clkgen
XBIAS ibias ib1 ib2 vdd 0 cayds_bias
XI1 vinp vinn bp1p bp1n x1p x1n vcm ib1 p1 p1b p1ds p1dsb p1dx p1dxb p2 p2b p2d p2db ch chb rsti rstib vdd 0 cayds_int1
XDAC d p2d p2db rsti vrefp vrefn bp1p bp1n bp2p bp2n vdd 0 cayds_dac
* int2's C2a on x1 and C2b on the DAC, as in the modulator
XS2 x1p x1n bp2p bp2n vcm vcm vcm vcm vcm vcm vcm p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib vdd 0 cayds_sc2
.param tstop={tc2+tper/2+2u+20n}
* reltol 1e-4 and Gear: the default wanders by the 0.4 mV band (design notes)
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear
.tran 0.1n {tstop} 0 1n
.control
set num_threads=1
save v(clk) v(p2d) v(p2) v(x1p) v(x1n) v(rsti)
run
let x1 = v(x1p) - v(x1n)
let clkv = v(clk)
let p2dv = v(p2d)
let p2v = v(p2)
let rstiv = v(rsti)
set wr_vecnames
wrdata int1_step.dat clkv p2dv p2v x1 rstiv
.endc
.end
