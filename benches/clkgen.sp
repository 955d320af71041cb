CAYDS clkgen: phase timing, edges, current and reset release of cayds_clkgen
* RST falls at 1.75 us; RSTI falls at the second CLK rise after, 3.5 us
* loads: 0.3 pF a phase (switch gates), 20 fF comparator clock on P1
* steady cycle from 4.5 us

VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 0.5u 1n 1n {0.5/fclk-1n} {1/fclk})
VRST rst 0 PWL(0 {vdd} 1.75u {vdd} 1.751u 0)

XDUT clk rst p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib vdd 0 cayds_clkgen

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

.control
set num_threads=1
save vdd clk rst p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib i(vdd)
tran 0.1n 6.6u
let vdd0 = v(vdd)[0]
let vh = 0.5*vdd0
let v10 = 0.1*vdd0
let v90 = 0.9*vdd0
* operating point at t = 0 (CLK low: phase 2, RST high: RSTI high)
let p1_t0_v = v(p1)[0]
let p2_t0_v = v(p2)[0]
let rsti_t0_v = v(rsti)[0]
let rstib_t0_v = v(rstib)[0]
print p1_t0_v p2_t0_v rsti_t0_v rstib_t0_v
* steady cycle: CLK rises at 4.5 us, falls at 5.0 us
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
* complements, for the skew of each gate pair
meas tran tp1b_f when v(p1b)=$&vh fall=1 from=4.5u
meas tran tp1b_r when v(p1b)=$&vh rise=1 from=4.5u
meas tran tp1db_f when v(p1db)=$&vh fall=1 from=4.5u
meas tran tp1db_r when v(p1db)=$&vh rise=1 from=4.5u
meas tran tp2b_r when v(p2b)=$&vh rise=1 from=4.5u
meas tran tp2b_f when v(p2b)=$&vh fall=1 from=4.5u
meas tran tp2db_r when v(p2db)=$&vh rise=1 from=4.5u
meas tran tp2db_f when v(p2db)=$&vh fall=1 from=4.5u
let clk_to_p1_ns = (tp1_r - tck_r)*1e9
let clk_to_p2d_ns = (tp2d_r - tck_f)*1e9
let nonoverlap_12_ns = (tp2_r - tp1d_f)*1e9
let nonoverlap_21_ns = (tp1_r - tp2d_f)*1e9
let el = vector(4)
let el[0] = tp1d_r - tp1_r
let el[1] = tp1d_f - tp1_f
let el[2] = tp2d_r - tp2_r
let el[3] = tp2d_f - tp2_f
let early_late_min_ns = vecmin(el)*1e9
let early_late_max_ns = vecmax(el)*1e9
let sk = vector(8)
let sk[0] = abs(tp1b_f - tp1_r)
let sk[1] = abs(tp1b_r - tp1_f)
let sk[2] = abs(tp1db_f - tp1d_r)
let sk[3] = abs(tp1db_r - tp1d_f)
let sk[4] = abs(tp2b_f - tp2_r)
let sk[5] = abs(tp2b_r - tp2_f)
let sk[6] = abs(tp2db_f - tp2d_r)
let sk[7] = abs(tp2db_r - tp2d_f)
let complement_skew_ns = vecmax(sk)*1e9
* the last complement edge that ends a phase to the first edge that starts
* the next one (P1DB rise to P2 rise, P2DB rise to P1 rise)
let ntg = vector(2)
let ntg[0] = tp2_r - tp1db_r
let ntg[1] = tp1_r - tp2db_r
let nonoverlap_tg_min_ns = vecmin(ntg)*1e9
* 10-90 % edges of all eight outputs, both directions, in the steady cycle
let ed = vector(16)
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
let edge_max_ns = vecmax(ed)*1e9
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
print nonoverlap_12_ns nonoverlap_21_ns early_late_min_ns early_late_max_ns
print clk_to_p2d_ns clk_to_p1_ns edge_max_ns complement_skew_ns nonoverlap_tg_min_ns
print idd_avg_ua rsti_release_ns rsti_to_p1_ns rsti_edge_ns rsti_min_before_v
.endc
.end
