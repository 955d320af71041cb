CAYDS int2_dac: the second integrator with the DAC (design review R10)
* cayds_int2 with clock generator, DAC and bias; VX1 stands for int1 (x1 =
* +0.2 V), VD for the comparator (D = 1, 1, 0, 0 in cycles 2..5, moving
* inside phase 1). Each phase 2 moves x2 by 0.1 -+ 0.225 V; BP2 at VCM at
* each phase-1 end. References and clock as a board drives them.
.include cells/cayds_int2.spice
.param tper={1/fclk}
.param t0=10n
VDD vdd 0 {vdd}
* chopper off, input straight: the mode pins static
VCHOP chop 0 0
VSW sw 0 0
* reference buffer and bond wire
VCM vcms 0 {vcm}
RCM vcms vcm 100
VRP vrefps 0 {vcm+vref/2}
RRP vrefps vrefp 100
VRN vrefns 0 {vcm-vref/2}
RRN vrefns vrefn 100
IBIAS vdd ibias {ibias}
* clock and reset drivers; RSTI falls at cycle 2
VCLK clks 0 PULSE(0 {vdd} {t0} 1n 1n {tper/2-1n} {tper})
RCLK clks clk 100
VRST rsts 0 PWL(0 {vdd} {0.75*tper} {vdd} {0.75*tper+1n} 0)
RRST rsts rst 100
VX1P x1p 0 {vcm+0.1}
VX1N x1n 0 {vcm-0.1}
.param tc2={t0+2*tper}
.param tc4={t0+4*tper}
* D moves inside phase 1, as the latch does
VD d 0 PWL(0 0 {tc2+tper/4} 0 {tc2+tper/4+1n} {vdd} {tc4+tper/4} {vdd} {tc4+tper/4+1n} 0)
XCLK clk rst chop sw p1 p1b p1d p1db p2 p2b p2d p2db p1ds p1dsb p1dx p1dxb ch chb rsti rstib vdd 0 cayds_clkgen
XBIAS ibias ib1 ib2 vdd 0 cayds_bias
XI2 x1p x1n bp2p bp2n x2p x2n vcm ib2 p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib vdd 0 cayds_int2
XDAC d p2d p2db rsti vrefp vrefn bp1p bp1n bp2p bp2n vdd 0 cayds_dac
* Cs1's bottom plates on the DAC as in the modulator (0.53 pF each)
CBP1P bp1p 0 0.53p
CBP1N bp1n 0 0.53p
* the comparator's input
CX2P x2p 0 20f
CX2N x2n 0 20f
.param tstop={t0+6.5*tper}
* reltol 1e-4 and Gear, as int1_step
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear
.tran 1n {tstop} 0 2n
* parameters for .control
VPT0 pt0 0 {t0}
VPTP ptp 0 {tper}
VPCM pcm 0 {vcm}
VPRF pref 0 {vref}
.control
set num_threads=1
save v(pt0) v(ptp) v(pcm) v(pref) v(clk) v(x2p) v(x2n) v(bp2p) v(bp2n)
run
let t0v = v(pt0)[0]
let tpv = v(ptp)[0]
let vcmv = v(pcm)[0]
let vrefv = v(pref)[0]
let x2 = v(x2p) - v(x2n)
* the larger of the two plates' distances from VCM
let bpp = abs(v(bp2p) - vcmv)
let bpn = abs(v(bp2n) - vcmv)
let x2cm = (v(x2p) + v(x2n))/2 - vcmv
* the phase-1 ends of cycles 2..6, 5 ns before each CLK fall
let te = vector(5)
let dx = vector(4)
let k = 0
let s2 = 0
let bpmax = 0
repeat 5
  let tk = t0v + (2 + k + 0.5)*tpv - 5n
  meas tran xs find x2 at=$&tk
  meas tran bsp find bpp at=$&tk
  meas tran bsn find bpn at=$&tk
  let te[k] = xs
  if bsp gt bpmax
    let bpmax = bsp
  end
  if bsn gt bpmax
    let bpmax = bsn
  end
  let k = k + 1
end
let dx[0] = te[1] - te[0]
let dx[1] = te[2] - te[1]
let dx[2] = te[3] - te[2]
let dx[3] = te[4] - te[3]
let want1 = 0.5*0.2 - 0.25*vrefv
let want0 = 0.5*0.2 + 0.25*vrefv
let want = vector(4)
let want[0] = want1
let want[1] = want1
let want[2] = want0
let want[3] = want0
let err = vecmax(abs(dx - want))*1e3
let dx2_d1 = dx[0]
let dx2_d0 = dx[2]
let bp2_p1_mv = bpmax*1e3
let tl = t0v + 6.5*tpv - 5n
meas tran cml find x2cm at=$&tl
let x2_cm_mv = cml*1e3
echo "dx2_err_mv = $&err"
echo "dx2_d1 = $&dx2_d1"
echo "dx2_d0 = $&dx2_d0"
echo "bp2_p1_mv = $&bp2_p1_mv"
echo "x2_cm_mv = $&x2_cm_mv"
.endc
.end
