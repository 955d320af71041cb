CAYDS comp: decisions, resolve time, hysteresis, current, reset hold and kickback
* CLK as P1, rising at 0.5 us + k us; RSTI falls at 1.49 us, before cycle 1's P1
* input vd changes in phase 2 (k + 0.25 us), held through the next P1:
*   k = 0, 1: +1 mV, reset then the held first P1: D = 0
*   k = 2, 3: +1 mV, -1 mV: d_plus, d_minus, resolve_ns
*   k = 4..15: -500 mV, +x, +500 mV, -x for x = 1, 0.3, 0.1 mV: hysteresis
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 0.5u 0.5n 0.5n 480n {1/fclk})
VRSTI rsti 0 PWL(0 {vdd} 1.49u {vdd} 1.4905u 0)
VD vd 0 PWL(0 0.001 1.25u 0.001 1.26u 0.001 2.25u 0.001 2.26u 0.001 3.25u 0.001 3.26u -0.001
+ 4.25u -0.001 4.26u -0.5 5.25u -0.5 5.26u 0.001 6.25u 0.001 6.26u 0.5 7.25u 0.5 7.26u -0.001
+ 8.25u -0.001 8.26u -0.5 9.25u -0.5 9.26u 0.0003 10.25u 0.0003 10.26u 0.5 11.25u 0.5 11.26u -0.0003
+ 12.25u -0.0003 12.26u -0.5 13.25u -0.5 13.26u 0.0001 14.25u 0.0001 14.26u 0.5 15.25u 0.5 15.26u -0.0001)
BSP sp 0 V={vcm}+0.5*v(vd)
BSN sn 0 V={vcm}-0.5*v(vd)
* int2's output: 5 kOhm, 0.5 pF
RSP sp inp 5k
RSN sn inn 5k
CINP inp 0 0.5p
CINN inn 0 0.5p

XDUT inp inn clk rsti d db vdd 0 cayds_comp
* the DAC's decoder and the output pin
CD d 0 20f
CDB db 0 20f

.control
set num_threads=1
save vdd clk rsti i(vclk) vd inp inn sp sn d db xdut.o1 xdut.o2 i(vdd)
tran 0.2n 16.2u
let vdd0 = v(vdd)[0]
let vh = 0.5*vdd0
let v10 = 0.1*vdd0
let v90 = 0.9*vdd0
* operating point at t = 0 (RSTI high): D = 0, DB = 1, StrongARM precharged
let d_t0_v = v(d)[0]
let db_t0_v = v(db)[0]
let o1_t0_v = v(xdut.o1)[0]
let o2_t0_v = v(xdut.o2)[0]
print d_t0_v db_t0_v o1_t0_v o2_t0_v
* reset and the first P1 after RSTI falls (1.5 us) hold D = 0 though INP gt INN
meas tran dmax_reset max v(d) from=0 to=2.49u
let first_d_after_reset = dmax_reset gt vh
* +1 mV at 2.5 us (D 0 -> 1), -1 mV at 3.5 us (D 1 -> 0)
meas tran dp find v(d) at=2.9u
meas tran dm find v(d) at=3.9u
let d_plus = dp gt vh
let d_minus = dm gt vh
meas tran tcp when v(clk)=$&vh rise=3
meas tran tdp when v(d)=$&v90 rise=1 from=2.5u
meas tran tcm when v(clk)=$&vh rise=4
meas tran tdm when v(d)=$&v10 fall=1 from=3.5u
let rs = vector(2)
let rs[0] = tdp - tcp
let rs[1] = tdm - tcm
let resolve_ns = vecmax(rs)*1e9
* hysteresis: +x after -500 mV must give D = 1, -x after +500 mV D = 0;
* hysteresis_mv is the smallest x for which both hold (a bound at the
* resolution of the test; 1000 if none holds)
let hysteresis_mv = 1000
meas tran h1a find v(d) at=5.9u
meas tran h1b find v(d) at=7.9u
meas tran h2a find v(d) at=9.9u
meas tran h2b find v(d) at=11.9u
meas tran h3a find v(d) at=13.9u
meas tran h3b find v(d) at=15.9u
if ((h1a gt vh) and (h1b lt vh))
  let hysteresis_mv = 1
end
if ((h2a gt vh) and (h2b lt vh))
  let hysteresis_mv = 0.3
end
if ((h3a gt vh) and (h3b lt vh))
  let hysteresis_mv = 0.1
end
* D and DB never both high: samples with both above VDD/2, whole run
let bh = (v(d) gt vh) * (v(db) gt vh)
let both_high_count = mean(bh)*length(bh)
* kickback in the +-1 mV cycles: the pin's differential error against its
* source, its peak in phase 1 and what is left at 480 ns (P1's end, before phase 2)
let ekb = (v(inp) - v(inn)) - (v(sp) - v(sn))
let akb = abs(ekb)
meas tran kbpk max akb from=2.5u to=3.98u
meas tran kb1 find akb at=2.98u
meas tran kb2 find akb at=3.98u
let kick_peak_mv = kbpk*1e3
let kick_settled_uv = 1e6*(kb1 gt kb2)*kb1 + 1e6*(kb1 le kb2)*kb2
* supply current over ten steady cycles of decisions
meas tran iavg avg i(vdd) from=4.5u to=14.5u
let idd_avg_ua = -iavg*1e6
print resolve_ns d_plus d_minus hysteresis_mv idd_avg_ua first_d_after_reset both_high_count
* the load that the comparator's clock pin puts on P1: charge of one rise over VDD
meas tran qclk integ i(vclk) from=2.49u to=2.53u
let clk_pin_ff = abs(qclk)/vdd0*1e15
print kick_peak_mv kick_settled_uv clk_pin_ff
.endc
.end
