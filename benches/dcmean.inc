* Body of dcmean and dcmean_kick, which set ukick. RST released at 0.75
* cycle: RSTI falls at the CLK rise of cycle 2 (two flip-flops). u = -0.5,
* +0.3, +0.5 for 100 cycles each from cycle 2, one cycle more for N + 1
* states (R9). Board sources: inputs 1 kOhm, references and VCM 100 Ohm,
* CLK and RST 1 ns edges through 100 Ohm, D into 20 fF.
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
VRST rsts 0 PWL(0 {vdd} {0.75*tper} {vdd} {0.75*tper+1n} 0)
RRST rsts rst 100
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
* sensor multiplexer output
RINP vinps vinp 1k
RINN vinns vinn 1k
XMOD vinp vinn vrefp vrefn vcm ibias clk rst d vdd 0 cayds_mod
* pad buffer input
CD d 0 20f
.param tstop={t0+302.5*tper+20n}
.param tbeg={t0+2*tper}
.param tend={t0+302*tper}
* Gear: trapezoidal misread the StrongARM here (design notes)
* default reltol: 1 mV of x1 moves a mean by 4.4e-5
.options method=gear
.tran 1n {tstop} 0 5n
* parameters for .control
VPTB ptb 0 {tbeg}
VPTE pte 0 {tend}
VPVDD pvdd 0 {vdd}
.control
set num_threads=1
save v(ptb) v(pte) v(pvdd) v(clk) v(d) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(xmod.xdac.enh) v(xmod.xdac.enl) v(xmod.p2d) v(xmod.rsti) i(vdd) i(vrp) i(vrn) i(vcm) i(vinp) i(vinn)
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
let clkv = v(clk)
let dv = v(d)
linearize clkv dv x1 x2 enh enl p2d x1cm x2cm rsti
set wr_vecnames
wrdata dcmean.dat clkv dv x1 x2 enh enl p2d x1cm x2cm rsti
.endc
