CAYDS clkgen: phase timing, edges, current, reset release, gated P1D and CH of cayds_clkgen
* cycle k: CLK rises at 0.5 + k us (1 MHz, as every time below assumes)
* RST high to 1.75 us (RSTI falls at 3.5), 9.2..9.75 (11.5), 15.2..15.75 (17.5)
* CHOP 1, taken in the first reset; 0 from 7.3 (no reset), taken 0 in the
* second; 1 from 13.3 (no reset), taken 1 in the third
* SW taken high in cycles 6, 7, 8, 10, 12, 13, 16, 18, 19; its edges 4.5 ns
* to 0.4 us from a CLK rise, in both phases
* steady cycles: 4 (P1DS) and 6 (P1DX)
* loads: 0.3 pF a phase (switch gates), 20 fF comparator clock on P1; P1DS/X:
* two input switches (cayds_tg 8/16) and 50 fF wire a line; CH/CHB: OTA1's two
* choppers as in cells/cayds_ota1.spice and 50 fF wire

VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VCLK clk 0 PULSE(0 {vdd} 0.5u 1n 1n {0.5/fclk-1n} {1/fclk})
VRST rst 0 PWL(0 {vdd} 1.75u {vdd} 1.751u 0 9.2u 0 9.201u {vdd} 9.75u {vdd} 9.751u 0
+ 15.2u 0 15.201u {vdd} 15.75u {vdd} 15.751u 0)
VCHOP chop 0 PWL(0 {vdd} 7.3u {vdd} 7.301u 0 13.3u 0 13.301u {vdd})
VSW sw 0 PWL(0 0 6.2u 0 6.201u {vdd} 7.505u {vdd} 7.506u 0 8.48u 0 8.481u {vdd} 8.53u {vdd} 8.531u 0
+ 9.9u 0 9.901u {vdd} 10.8u {vdd} 10.801u 0 12.2u 0 12.201u {vdd} 13.9u {vdd} 13.901u 0
+ 16.1u 0 16.101u {vdd} 17.2u {vdd} 17.201u 0 18.45u 0 18.451u {vdd} 19.505u {vdd} 19.506u 0)

XDUT clk rst chop sw p1 p1b p1d p1db p2 p2b p2d p2db p1ds p1dsb p1dx p1dxb ch chb rsti rstib vdd 0 cayds_clkgen

CP1 p1 0 0.3p
CP1C p1 0 20f
CP1B p1b 0 0.3p
CP1D p1d 0 0.3p
CP1DB p1db 0 0.3p
CP2 p2 0 0.3p
CP2B p2b 0 0.3p
CP2D p2d 0 0.3p
CP2DB p2db 0 0.3p
CRI rsti 0 0.3p
CRIB rstib 0 0.3p
* int1's input switches, straight and crossed, as loads
XLS1 vcm vcm p1ds p1dsb vdd 0 cayds_tg wn=8 wp=16
XLS2 vcm vcm p1ds p1dsb vdd 0 cayds_tg wn=8 wp=16
XLX1 vcm vcm p1dx p1dxb vdd 0 cayds_tg wn=8 wp=16
XLX2 vcm vcm p1dx p1dxb vdd 0 cayds_tg wn=8 wp=16
CWS p1ds 0 50f
CWSB p1dsb 0 50f
CWX p1dx 0 50f
CWXB p1dxb 0 50f
* OTA1's choppers, as loads
XLCI vcm vcm vcm vcm ch chb vdd 0 cayds_chop wn=4 wp=8
XLCO vcm vcm vcm vcm ch chb vdd 0 cayds_chop wn=1 wp=4
CWC ch 0 50f
CWCB chb 0 50f

.control
set num_threads=1
save vdd clk rst chop sw p1 p1b p1d p1db p2 p2b p2d p2db p1ds p1dsb p1dx p1dxb ch chb rsti rstib i(vdd)
* reltol 1e-4, steps up to 5 ns between edges: times and edges within
* 0.02 ns of 0.05 ns steps (tt, ff_cold), in a quarter of the time of
* 0.2 ns steps at the default reltol (which read the gated edges 0.09 ns slow)
option klu reltol=1e-4
tran 0.1n 20.52u 0 5n
let vdd0 = v(vdd)[0]
let vh = 0.5*vdd0
let v10 = 0.1*vdd0
let v90 = 0.9*vdd0
* operating point at t = 0 (CLK low: phase 2, RST high: RSTI high, CH low)
let p1_t0_v = v(p1)[0]
let p2_t0_v = v(p2)[0]
let rsti_t0_v = v(rsti)[0]
let rstib_t0_v = v(rstib)[0]
let ch_t0_v = v(ch)[0]
let p1ds_t0_v = v(p1ds)[0]
let p1dx_t0_v = v(p1dx)[0]
print p1_t0_v p2_t0_v rsti_t0_v rstib_t0_v ch_t0_v p1ds_t0_v p1dx_t0_v
* steady cycle 4 (P1DS): CLK rises at 4.5 us, falls at 5.0 us
meas tran tck_r when v(clk)=$&vh rise=5
meas tran tck_f when v(clk)=$&vh fall=5
meas tran tp1_r when v(p1)=$&vh rise=1 from=4.5u
meas tran tp1_f when v(p1)=$&vh fall=1 from=4.5u
meas tran tp1d_r when v(p1d)=$&vh rise=1 from=4.5u
meas tran tp1d_f when v(p1d)=$&vh fall=1 from=4.5u
meas tran tp2_f when v(p2)=$&vh fall=1 from=4.5u
meas tran tp2_r when v(p2)=$&vh rise=1 from=4.5u
meas tran tp2d_f when v(p2d)=$&vh fall=1 from=4.5u
meas tran tp2d_r when v(p2d)=$&vh rise=1 from=4.5u
meas tran tp1ds_r when v(p1ds)=$&vh rise=1 from=4.5u
meas tran tp1ds_f when v(p1ds)=$&vh fall=1 from=4.5u
* steady cycle 6 (P1DX): CLK rises at 6.5 us, falls at 7.0 us
meas tran tck_r6 when v(clk)=$&vh rise=7
meas tran tck_f6 when v(clk)=$&vh fall=7
meas tran tp1_r6 when v(p1)=$&vh rise=1 from=6.5u
meas tran tp1_f6 when v(p1)=$&vh fall=1 from=6.5u
meas tran tp1d_f6 when v(p1d)=$&vh fall=1 from=6.5u
meas tran tp2_r6 when v(p2)=$&vh rise=1 from=6.5u
meas tran tp2d_r6 when v(p2d)=$&vh rise=1 from=6.5u
meas tran tp1dx_r when v(p1dx)=$&vh rise=1 from=6.5u
meas tran tp1dx_f when v(p1dx)=$&vh fall=1 from=6.5u
* complements, for the skew of each gate pair
meas tran tp1b_f when v(p1b)=$&vh fall=1 from=4.5u
meas tran tp1b_r when v(p1b)=$&vh rise=1 from=4.5u
meas tran tp1db_f when v(p1db)=$&vh fall=1 from=4.5u
meas tran tp1db_r when v(p1db)=$&vh rise=1 from=4.5u
meas tran tp2b_r when v(p2b)=$&vh rise=1 from=4.5u
meas tran tp2b_f when v(p2b)=$&vh fall=1 from=4.5u
meas tran tp2db_r when v(p2db)=$&vh rise=1 from=4.5u
meas tran tp2db_f when v(p2db)=$&vh fall=1 from=4.5u
meas tran tp1dsb_f when v(p1dsb)=$&vh fall=1 from=4.5u
meas tran tp1dsb_r when v(p1dsb)=$&vh rise=1 from=4.5u
meas tran tp1dxb_f when v(p1dxb)=$&vh fall=1 from=6.5u
meas tran tp1dxb_r when v(p1dxb)=$&vh rise=1 from=6.5u
* CH falls in cycle 4 and rises in cycle 5
meas tran tch_f when v(ch)=$&vh fall=1 from=4.5u
meas tran tchb_r when v(chb)=$&vh rise=1 from=4.5u
meas tran tch_r when v(ch)=$&vh rise=1 from=5.5u
meas tran tchb_f when v(chb)=$&vh fall=1 from=5.5u
let clk_to_p1_ns = max(tp1_r - tck_r, tp1_r6 - tck_r6)*1e9
let clk_to_p2d_ns = max(tp2d_r - tck_f, tp2d_r6 - tck_f6)*1e9
* late fall to P2 rise: P1D in both cycles, P1DS, P1DX
let n12 = vector(4)
let n12[0] = tp2_r - tp1d_f
let n12[1] = tp2_r - tp1ds_f
let n12[2] = tp2_r6 - tp1d_f6
let n12[3] = tp2_r6 - tp1dx_f
let nonoverlap_12_ns = vecmin(n12)*1e9
let nonoverlap_12_max_ns = vecmax(n12)*1e9
let nonoverlap_21_ns = (tp1_r - tp2d_f)*1e9
let el = vector(8)
let el[0] = tp1d_r - tp1_r
let el[1] = tp1d_f - tp1_f
let el[2] = tp2d_r - tp2_r
let el[3] = tp2d_f - tp2_f
let el[4] = tp1ds_r - tp1_r
let el[5] = tp1ds_f - tp1_f
let el[6] = tp1dx_r - tp1_r6
let el[7] = tp1dx_f - tp1_f6
let early_late_min_ns = vecmin(el)*1e9
let early_late_max_ns = vecmax(el)*1e9
let sk = vector(14)
let sk[0] = abs(tp1b_f - tp1_r)
let sk[1] = abs(tp1b_r - tp1_f)
let sk[2] = abs(tp1db_f - tp1d_r)
let sk[3] = abs(tp1db_r - tp1d_f)
let sk[4] = abs(tp2b_f - tp2_r)
let sk[5] = abs(tp2b_r - tp2_f)
let sk[6] = abs(tp2db_f - tp2d_r)
let sk[7] = abs(tp2db_r - tp2d_f)
let sk[8] = abs(tp1dsb_f - tp1ds_r)
let sk[9] = abs(tp1dsb_r - tp1ds_f)
let sk[10] = abs(tp1dxb_f - tp1dx_r)
let sk[11] = abs(tp1dxb_r - tp1dx_f)
let sk[12] = abs(tchb_r - tch_f)
let sk[13] = abs(tchb_f - tch_r)
let complement_skew_ns = vecmax(sk)*1e9
* the last complement edge that ends a phase to the first edge that starts
* the next one (P1DB, P1DSB, P1DXB rise to P2 rise, P2DB rise to P1 rise)
let ntg = vector(4)
let ntg[0] = tp2_r - tp1db_r
let ntg[1] = tp1_r - tp2db_r
let ntg[2] = tp2_r - tp1dsb_r
let ntg[3] = tp2_r6 - tp1dxb_r
let nonoverlap_tg_min_ns = vecmin(ntg)*1e9
* 10-90 % edges of all outputs, both directions, in the steady cycles
let ed = vector(28)
meas tran e0 trig v(p1) val=$&v10 rise=1 from=4.5u targ v(p1) val=$&v90 rise=1 from=4.5u
meas tran e1 trig v(p1) val=$&v90 fall=1 from=4.5u targ v(p1) val=$&v10 fall=1 from=4.5u
meas tran e2 trig v(p1b) val=$&v90 fall=1 from=4.5u targ v(p1b) val=$&v10 fall=1 from=4.5u
meas tran e3 trig v(p1b) val=$&v10 rise=1 from=4.5u targ v(p1b) val=$&v90 rise=1 from=4.5u
meas tran e4 trig v(p1d) val=$&v10 rise=1 from=4.5u targ v(p1d) val=$&v90 rise=1 from=4.5u
meas tran e5 trig v(p1d) val=$&v90 fall=1 from=4.5u targ v(p1d) val=$&v10 fall=1 from=4.5u
meas tran e6 trig v(p1db) val=$&v90 fall=1 from=4.5u targ v(p1db) val=$&v10 fall=1 from=4.5u
meas tran e7 trig v(p1db) val=$&v10 rise=1 from=4.5u targ v(p1db) val=$&v90 rise=1 from=4.5u
meas tran e8 trig v(p2) val=$&v10 rise=1 from=4.5u targ v(p2) val=$&v90 rise=1 from=4.5u
meas tran e9 trig v(p2) val=$&v90 fall=1 from=4.5u targ v(p2) val=$&v10 fall=1 from=4.5u
meas tran e10 trig v(p2b) val=$&v90 fall=1 from=4.5u targ v(p2b) val=$&v10 fall=1 from=4.5u
meas tran e11 trig v(p2b) val=$&v10 rise=1 from=4.5u targ v(p2b) val=$&v90 rise=1 from=4.5u
meas tran e12 trig v(p2d) val=$&v10 rise=1 from=4.5u targ v(p2d) val=$&v90 rise=1 from=4.5u
meas tran e13 trig v(p2d) val=$&v90 fall=1 from=4.5u targ v(p2d) val=$&v10 fall=1 from=4.5u
meas tran e14 trig v(p2db) val=$&v90 fall=1 from=4.5u targ v(p2db) val=$&v10 fall=1 from=4.5u
meas tran e15 trig v(p2db) val=$&v10 rise=1 from=4.5u targ v(p2db) val=$&v90 rise=1 from=4.5u
meas tran e16 trig v(p1ds) val=$&v10 rise=1 from=4.5u targ v(p1ds) val=$&v90 rise=1 from=4.5u
meas tran e17 trig v(p1ds) val=$&v90 fall=1 from=4.5u targ v(p1ds) val=$&v10 fall=1 from=4.5u
meas tran e18 trig v(p1dsb) val=$&v90 fall=1 from=4.5u targ v(p1dsb) val=$&v10 fall=1 from=4.5u
meas tran e19 trig v(p1dsb) val=$&v10 rise=1 from=4.5u targ v(p1dsb) val=$&v90 rise=1 from=4.5u
meas tran e20 trig v(p1dx) val=$&v10 rise=1 from=6.5u targ v(p1dx) val=$&v90 rise=1 from=6.5u
meas tran e21 trig v(p1dx) val=$&v90 fall=1 from=6.5u targ v(p1dx) val=$&v10 fall=1 from=6.5u
meas tran e22 trig v(p1dxb) val=$&v90 fall=1 from=6.5u targ v(p1dxb) val=$&v10 fall=1 from=6.5u
meas tran e23 trig v(p1dxb) val=$&v10 rise=1 from=6.5u targ v(p1dxb) val=$&v90 rise=1 from=6.5u
meas tran e24 trig v(ch) val=$&v90 fall=1 from=4.5u targ v(ch) val=$&v10 fall=1 from=4.5u
meas tran e25 trig v(chb) val=$&v10 rise=1 from=4.5u targ v(chb) val=$&v90 rise=1 from=4.5u
meas tran e26 trig v(ch) val=$&v10 rise=1 from=5.5u targ v(ch) val=$&v90 rise=1 from=5.5u
meas tran e27 trig v(chb) val=$&v90 fall=1 from=5.5u targ v(chb) val=$&v10 fall=1 from=5.5u
let ed[0] = e0
let ed[1] = e1
let ed[2] = e2
let ed[3] = e3
let ed[4] = e4
let ed[5] = e5
let ed[6] = e6
let ed[7] = e7
let ed[8] = e8
let ed[9] = e9
let ed[10] = e10
let ed[11] = e11
let ed[12] = e12
let ed[13] = e13
let ed[14] = e14
let ed[15] = e15
let ed[16] = e16
let ed[17] = e17
let ed[18] = e18
let ed[19] = e19
let ed[20] = e20
let ed[21] = e21
let ed[22] = e22
let ed[23] = e23
let ed[24] = e24
let ed[25] = e25
let ed[26] = e26
let ed[27] = e27
let edge_max_ns = vecmax(ed)*1e9
let edge_gated_max_ns = vecmax(ed[16,23])*1e9
let edge_ch_max_ns = vecmax(ed[24,27])*1e9
* reset: RSTI high until the 4th CLK rise (3.5 us), then falls before P1
meas tran tck_rel when v(clk)=$&vh rise=4
meas tran trsti_f when v(rsti)=$&vh fall=1
meas tran tp1_rel when v(p1)=$&vh rise=4
meas tran rsti_min_before_v min v(rsti) from=0 to=3.49u
let rsti_release_ns = (trsti_f - tck_rel)*1e9
let rsti_to_p1_ns = (tp1_rel - trsti_f)*1e9
meas tran trsti_e trig v(rsti) val=$&v90 fall=1 targ v(rsti) val=$&v10 fall=1
let rsti_edge_ns = trsti_e*1e9
* supply current, two steady cycles
meas tran iavg avg i(vdd) from=4.5u to=6.5u
let idd_avg_ua = -iavg*1e6

* -- every cycle k = 0..19, its window from its CLK rise t0 to the next
* crossings of a line inside a window: count of sample-to-sample changes
* of (line > VDD/2), a sum read as mean x length (compared within 0.5);
* windows are masks, so no measure can fail silently
let tm = time[1,length(time)-1]
let nt = length(time)
let bch = v(ch) gt vh
let bchb = v(chb) gt vh
let dch = abs(bch[1,nt-1] - bch[0,nt-2])
let dchb = abs(bchb[1,nt-1] - bchb[0,nt-2])
let ndch = length(dch)
let p1d_both_count = 0
let sw_miss_count = 0
let ch_toggle_miss = 0
let ch_chop_change_miss = 0
let ch_nochop_miss = 0
let ch_reset_miss = 0
let ch_cycles = 0
let ch_p2d_margin_ns = 1e3
let ch_p1d_margin_ns = 1e3
let k = 0
while k lt 20
  let t0 = 0.5u + k*1u
  * late phase 1s: each above VDD/2 anywhere in the cycle
  let w = (time ge t0) * (time lt t0 + 1u)
  let ds = vecmax(v(p1ds)*w) gt vh
  let dx = vecmax(v(p1dx)*w) gt vh
  let p1d_both_count = p1d_both_count + ds*dx
  * SW at the CLK rise (its edges stay 5 ns or more away)
  let wsw = (time ge t0 - 2n) * (time lt t0 + 1n)
  let swk = vecmax(v(sw)*wsw) gt vh
  let sw_miss_count = sw_miss_count + ((dx ne swk) + (ds ne 1 - swk) gt 0)
  * CH: crossings from 0.1 us before the CLK rise to 0.1 us into phase 2,
  * level through phase 1 from 0.1 us on
  let wx = (tm ge t0 - 0.1u) * (tm lt t0 + 0.6u)
  let nxc = mean(dch*wx)*ndch
  let nxcb = mean(dchb*wx)*ndch
  let wl = (time ge t0 + 0.1u) * (time lt t0 + 0.45u)
  let chhi = vecmin(v(ch)*wl + vdd0*(1 - wl)) gt vh
  let chlo = vecmax(v(ch)*wl) lt vh
  let cblo = vecmax(v(chb)*wl) lt vh
  let cbhi = vecmin(v(chb)*wl + vdd0*(1 - wl)) gt vh
  * expected: toggling from the release cycle (3, 17) on, high in cycle 3 + 2n
  let tog = ((k ge 3)*(k le 8) + (k ge 17)) gt 0
  let odd = (k - 3) - 2*floor((k - 3)/2)
  let hi = tog*(1 - odd)
  let nx = tog
  let bad = ((abs(nxc - nx) gt 0.5) + (abs(nxcb - nx) gt 0.5) + (chhi ne hi) + (chlo ne 1 - hi) + (cbhi ne 1 - hi) + (cblo ne hi)) gt 0
  let ch_toggle_miss = ch_toggle_miss + bad*((k ge 3)*(k le 6) + (k ge 17))
  let ch_chop_change_miss = ch_chop_change_miss + bad*((k ge 7)*(k le 8) + (k ge 13)*(k le 14))
  let ch_nochop_miss = ch_nochop_miss + bad*(k ge 11)*(k le 12)
  let ch_reset_miss = ch_reset_miss + bad*((k le 2) + (k ge 9)*(k le 10) + (k ge 15)*(k le 16))
  let ch_cycles = ch_cycles + 1
  * CH's edges against P2D's fall before them and P1D's fall after them
  if tog gt 0
    let tcx = -1
    let tcbx = -1
    let tq2 = -1
    let tq1 = -1
    let ta = t0 - 0.1u
    meas tran tcx when v(ch)=$&vh cross=1 from=$&ta
    meas tran tcbx when v(chb)=$&vh cross=1 from=$&ta
    meas tran tq2 when v(p2d)=$&vh fall=1 from=$&t0
    meas tran tq1 when v(p1d)=$&vh fall=1 from=$&t0
    if (tcx gt 0) * (tcbx gt 0) * (tq2 gt 0) * (tq1 gt 0) gt 0
      let ch_p2d_margin_ns = min(ch_p2d_margin_ns, (min(tcx, tcbx) - tq2)*1e9)
      let ch_p1d_margin_ns = min(ch_p1d_margin_ns, (tq1 - max(tcx, tcbx))*1e9)
    else
      let ch_toggle_miss = ch_toggle_miss + 1
    end
  end
  let k = k + 1
end
* CH while RSTI is high, from 15 ns after each RST rise (CH clears at once)
let wr = (v(rsti) gt vh) * ((time lt 9.2u) + (time ge 9.215u)*(time lt 15.2u) + (time ge 15.215u))
let ch_reset_max_v = vecmax(v(ch)*wr)
print nonoverlap_12_ns nonoverlap_12_max_ns nonoverlap_21_ns early_late_min_ns early_late_max_ns
print clk_to_p2d_ns clk_to_p1_ns edge_max_ns edge_gated_max_ns edge_ch_max_ns complement_skew_ns nonoverlap_tg_min_ns
print idd_avg_ua rsti_release_ns rsti_to_p1_ns rsti_edge_ns rsti_min_before_v
print ch_p2d_margin_ns ch_p1d_margin_ns ch_reset_max_v ch_reset_miss ch_toggle_miss ch_chop_change_miss ch_nochop_miss
print sw_miss_count p1d_both_count ch_cycles
.endc
.end
