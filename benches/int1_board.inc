* The drawn first integrator on its board, shared by int1_offset and
* int1_cm: clock generator, DAC, bias and int2's network, supply, reference
* buffer, clock, the multiplexer's 1 kOhm outputs; VD stands for the
* comparator: D = 0, 1, 1, 0 repeated, high in cycles 3 and 4 (mod 4), set a
* quarter cycle into phase 1 (x1 visits 0, +0.225, 0, -0.225 V: mean zero,
* orthogonal to the chop). The including deck sets tstop and drives rsts,
* chop, sw and vinps, vinns. The run writes int1.dat from raw timepoints.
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
VCLK clks 0 PULSE(0 {vdd} {t0} 1n 1n {tper/2-1n} {tper})
RCLK clks clk 100
RRST rsts rst 100
* sensor multiplexer output
RINP vinps vinp 1k
RINN vinns vinn 1k
VD d 0 PULSE(0 {vdd} {t0+3.25*tper} 1n 1n {2*tper-1n} {4*tper})
XCLK clk rst chop sw p1 p1b p1d p1db p2 p2b p2d p2db p1ds p1dsb p1dx p1dxb ch chb rsti rstib vdd 0 cayds_clkgen
XBIAS ibias ib1 ib2 vdd 0 cayds_bias
XI1 vinp vinn bp1p bp1n x1p x1n vcm ib1 p1 p1b p1ds p1dsb p1dx p1dxb p2 p2b p2d p2db ch chb rsti rstib vdd 0 cayds_int1
XDAC d p2d p2db rsti vrefp vrefn bp1p bp1n bp2p bp2n vdd 0 cayds_dac
* int2's C2a on x1 and C2b on the DAC, as in the modulator
XS2 x1p x1n bp2p bp2n vcm vcm vcm vcm vcm vcm vcm p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib vdd 0 cayds_sc2
* Gear at the default reltol: int1_offset's figures within 2.3 (chop), 3.2
* (nochop) and 1.3 uV (swap) of reltol 3e-4 at tt, in 0.7 of its time
.options method=gear klu
.tran 1n {tstop} 0 10n
.control
set num_threads=1
save v(clk) v(d) v(x1p) v(x1n) v(rsti) v(ch) v(p1d) v(p2d) v(chop) v(sw) v(vinps) v(vinns)
run
let x1 = v(x1p) - v(x1n)
let uv = v(vinps) - v(vinns)
let vincm = (v(vinps) + v(vinns)) / 2
let clkv = v(clk)
let dv = v(d)
let rstiv = v(rsti)
let chv = v(ch)
let p1dv = v(p1d)
let p2dv = v(p2d)
let chopv = v(chop)
let swv = v(sw)
set wr_vecnames
wrdata int1.dat clkv dv x1 rstiv chv p1dv p2dv chopv swv uv vincm
.endc
