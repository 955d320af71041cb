CAYDS startup: supply ramp, reset release, the first 50 decisions
* VDD, references and VCM ramp from 0 in 10 us, IBIAS on, RST high until
* 20 us; RSTI falls at the CLK rise of 21.01 us; u = 0 through
* the board's 1 kOhm. The modulator's blocks joined as in cayds_mod, with
* ammeters on IB1 and IB2.
.include cells/cayds_int1.spice
.include cells/cayds_int2.spice
.param tper={1/fclk}
.param t0=10n
.param tramp=10u
VDD vdd 0 PWL(0 0 {tramp} {vdd})
* reference buffer on the same supply, and bond wire
VCM vcms 0 PWL(0 0 {tramp} {vcm})
RCM vcms vcm 100
VRP vrefps 0 PWL(0 0 {tramp} {vcm+vref/2})
RRP vrefps vrefp 100
VRN vrefns 0 PWL(0 0 {tramp} {vcm-vref/2})
RRN vrefns vrefn 100
IBIAS vdd ibias {ibias}
VCLK clks 0 PULSE(0 {vdd} {t0} 1n 1n {tper/2-1n} {tper})
RCLK clks clk 100
VRST rsts 0 PWL(0 {vdd} 20u {vdd} 20.001u 0)
RRST rsts rst 100
RINP vcm vinp 1k
RINN vcm vinn 1k
* cayds_mod's blocks, IB1 and IB2 through ammeters
* CHOP on the ramping supply (= 1), input straight
XCLK clk rst vdd 0 p1 p1b p1d p1db p2 p2b p2d p2db p1ds p1dsb p1dx p1dxb ch chb rsti rstib vdd 0 cayds_clkgen
XBIAS ibias ib1b ib2b vdd 0 cayds_bias
VIB1 ib1 ib1b 0
VIB2 ib2 ib2b 0
XI1 vinp vinn bp1p bp1n x1p x1n vcm ib1 p1 p1b p1ds p1dsb p1dx p1dxb p2 p2b p2d p2db ch chb rsti rstib vdd 0 cayds_int1
XI2 x1p x1n bp2p bp2n x2p x2n vcm ib2 p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib vdd 0 cayds_int2
XCMP x2p x2n p1 rsti d db vdd 0 cayds_comp
XDAC d p2d p2db rsti vrefp vrefn bp1p bp1n bp2p bp2n vdd 0 cayds_dac
CD d 0 20f
.param tstop={t0+72*tper}
* Gear, as dcmean; steps of at most 20 ns between edges (5 ns moved
* the common modes by under 10 uV)
.options method=gear klu
.tran 1n {tstop} 0 20n
VPTV pvdd 0 {vdd}
.control
set num_threads=1
save v(pvdd) v(clk) v(d) v(rsti) v(x1p) v(x1n) v(x2p) v(x2n) i(vdd) i(vib1) i(vib2)
run
let vddv = v(pvdd)[0]
meas tran ib1_a find i(vib1) at=15u
meas tran ib2_a find i(vib2) at=15u
meas tran idd_a avg i(vdd) from=17u to=19u
let ib1_ua = ib1_a*1e6
let ib2_ua = ib2_a*1e6
let idle_ua = -idd_a*1e6
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "idle_ua = $&idle_ua"
let x2 = v(x2p) - v(x2n)
let x1cm = (v(x1p) + v(x1n))/2
let x2cm = (v(x2p) + v(x2n))/2
let clkv = v(clk)
let dv = v(d)
let rstiv = v(rsti)
linearize clkv dv x2 x1cm x2cm rstiv
set wr_vecnames
wrdata startup.dat clkv dv x2 x1cm x2cm rstiv
.endc
.end
