* The modulator on its board, shared by the modulator benches: supply,
* reference buffer, clock, D into 20 fF. The including deck sets ncyc
* (cycles from the start) and tmax (the largest step), and drives rsts
* (RST's driver; a release at 0.75 cycle lets RSTI fall at the CLK rise of
* cycle 2), chop, sw and vinps, vinns (the multiplexer's sources). The
* run writes mod.dat, and ch.dat from raw timepoints.
.include cells/cayds_mod.spice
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
* clock and reset drivers
VCLK clks 0 PULSE(0 {vdd} {t0} 1n 1n {tper/2-1n} {tper})
RCLK clks clk 100
RRST rsts rst 100
* sensor multiplexer output
RINP vinps vinp 1k
RINN vinns vinn 1k
XMOD vinp vinn vrefp vrefn vcm ibias clk rst chop sw d vdd 0 cayds_mod
* pad buffer input
CD d 0 20f
.param tstop={t0+(ncyc+0.5)*tper+20n}
.param tbeg={t0+2*tper}
.param tend={t0+ncyc*tper}
* Gear: trapezoidal misread the StrongARM here (design notes)
* default reltol: 1 mV of x1 moves a mean by 4.4e-5
* KLU: x1 within 3e-5 V of Sparse's over 20 cycles, a quarter faster
.options method=gear klu
.tran 1n {tstop} 0 {tmax}
* parameters for .control
VPTB ptb 0 {tbeg}
VPTE pte 0 {tend}
VPVDD pvdd 0 {vdd}
.control
set num_threads=1
save v(ptb) v(pte) v(pvdd) v(clk) v(d) v(sw) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(xmod.xdac.enh) v(xmod.xdac.enl) v(xmod.p2d) v(xmod.p1d) v(xmod.rsti) v(xmod.ch) v(chop) i(vdd) i(vrp) i(vrn) i(vcm) i(vinp) v(vinps) v(vinns)
run
let tb = v(ptb)[0]
let te = v(pte)[0]
meas tran idd_avg avg i(vdd) from=$&tb to=$&te
meas tran irp_avg avg i(vrp) from=$&tb to=$&te
meas tran irn_avg avg i(vrn) from=$&tb to=$&te
meas tran ivcm_avg avg i(vcm) from=$&tb to=$&te
meas tran iinp_avg avg i(vinp) from=$&tb to=$&te
let vddv = v(pvdd)[0]
let power_uw = -idd_avg*vddv*1e6
let iref_p_ua = -irp_avg*1e6
let iref_n_ua = -irn_avg*1e6
let ivcm_ua = -ivcm_avg*1e6
let iin_ua = -iinp_avg*1e6
let both = v(xmod.xdac.enh)*v(xmod.xdac.enl)/(vddv*vddv)
meas tran both_on_max max both from=$&tb to=$&te
echo "power_uw = $&power_uw"
echo "iref_p_ua = $&iref_p_ua"
echo "iref_n_ua = $&iref_n_ua"
echo "ivcm_ua = $&ivcm_ua"
echo "iin_p_ua = $&iin_ua"
echo "both_on_max = $&both_on_max"
let x1 = v(xmod.x1p) - v(xmod.x1n)
let x2 = v(xmod.x2p) - v(xmod.x2n)
let x1cm = (v(xmod.x1p) + v(xmod.x1n))/2
let x2cm = (v(xmod.x2p) + v(xmod.x2n))/2
let enh = v(xmod.xdac.enh)
let enl = v(xmod.xdac.enl)
let p2d = v(xmod.p2d)
let rsti = v(xmod.rsti)
let chv = v(xmod.ch)
let swv = v(sw)
let clkv = v(clk)
let dv = v(d)
let uv = v(vinps) - v(vinns)
let p1d = v(xmod.p1d)
let chopv = v(chop)
set wr_vecnames
* the toggle from its raw timepoints: linearize would drop a short pulse
wrdata ch.dat chv p2d p1d rsti chopv
linearize clkv dv x1 x2 enh enl p2d x1cm x2cm rsti chv swv uv
wrdata mod.dat clkv dv x1 x2 enh enl p2d x1cm x2cm rsti chv swv uv
.endc
