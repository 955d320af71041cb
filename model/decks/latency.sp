CAYDS model latency: CLK fall to P2D rise of cayds_clkgen, chopping
* benches/clkgen.sp's first 7.6 us (its stimuli and loads to there, the same
* clk_to_p2d_ns: the worse of cycle 4, P1DS, and cycle 6, P1DX; 12.077 ns
* at tt, as the bench) in 10 s; RSTI falls at 3.5 us, CHOP = 1 taken in reset
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VCLK clk 0 PULSE(0 {vdd} 0.5u 1n 1n {0.5/fclk-1n} {1/fclk})
VRST rst 0 PWL(0 {vdd} 1.75u {vdd} 1.751u 0)
VCHOP chop 0 {vdd}
VSW sw 0 PWL(0 0 6.2u 0 6.201u {vdd} 7.505u {vdd} 7.506u 0)

XDUT clk rst chop sw p1 p1b p1d p1db p2 p2b p2d p2db p1ds p1dsb p1dx p1dxb ch chb rsti rstib vdd 0 cayds_clkgen

* loads: 0.3 pF a phase (switch gates), 20 fF comparator clock on P1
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
* int1's input switches, straight and crossed
XLS1 vcm vcm p1ds p1dsb vdd 0 cayds_tg wn=8 wp=16
XLS2 vcm vcm p1ds p1dsb vdd 0 cayds_tg wn=8 wp=16
XLX1 vcm vcm p1dx p1dxb vdd 0 cayds_tg wn=8 wp=16
XLX2 vcm vcm p1dx p1dxb vdd 0 cayds_tg wn=8 wp=16
CWS p1ds 0 50f
CWSB p1dsb 0 50f
CWX p1dx 0 50f
CWXB p1dxb 0 50f
* OTA1's choppers
XLCI vcm vcm vcm vcm ch chb vdd 0 cayds_chop wn=4 wp=8
XLCO vcm vcm vcm vcm ch chb vdd 0 cayds_chop wn=1 wp=4
CWC ch 0 50f
CWCB chb 0 50f

.control
set num_threads=1
save vdd clk p2d
* as benches/clkgen.sp: reltol 1e-4 at a 5 ns step, within 0.02 ns of a
* 0.05 ns step
option klu reltol=1e-4
tran 0.1n 7.6u 0 5n
let vh = 0.5*v(vdd)[0]
meas tran tck_f when v(clk)=$&vh fall=5
meas tran tp2d_r when v(p2d)=$&vh rise=1 from=4.5u
meas tran tck_f6 when v(clk)=$&vh fall=7
meas tran tp2d_r6 when v(p2d)=$&vh rise=1 from=6.5u
let clk_to_p2d_ns = max(tp2d_r - tck_f, tp2d_r6 - tck_f6)*1e9
echo "clk_to_p2d_ns = $&clk_to_p2d_ns"
.endc
.end
