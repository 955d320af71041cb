CAYDS int1_switch: int1's 0.4 V step with real against ideal switches (R3)
* Two copies of phase 2, equal but for the switches in series with Cs1:
* (a) top-plate and DAC transmission gates, (b) 1 Ohm ideal switches.
* One phase 1 pre-charges Cs1; phase 2, stretched to 2 us, steps x1 by 0.400 V.
.include cells/cayds_ota1.spice
.include cells/cayds_tg.spice
.include cells/cayds_inv.spice
.include cells/cayds_nor2.spice
.include cells/cayds_nand2.spice
.include cells/cayds_nand3.spice
.include cells/cayds_clkgen.spice
.include cells/cayds_bias.spice
.include benches/int1_wires.inc
.param tper={1/fclk}
.param t0=10n
VDD vdd 0 {vdd}
* chopper off, input straight: the mode pins static
VCHOP chop 0 0
VSW sw 0 0
* reference buffer, bond wire a copy
VCM vcms 0 {vcm}
RCMA vcms vcma 100
RCMB vcms vcmb 100
VRP vrefps 0 {vcm+vref/2}
RRPA vrefps vrefpa 100
RRPB vrefps vrefpb 100
VRN vrefns 0 {vcm-vref/2}
RRNA vrefns vrefna 100
RRNB vrefns vrefnb 100
* u = 0.7/0.9 through the multiplexer's 1k
VINP vinps 0 {vcm+0.35}
RINPA vinps vinpa 1k
RINPB vinps vinpb 1k
VINN vinns 0 {vcm-0.35}
RINNA vinns vinna 1k
RINNB vinns vinnb 1k
* phase 2 at the op, phase 1 for 0.5 us, phase 2 for 2 us
VCLK clks 0 PWL(0 0 {t0} 0 {t0+1n} {vdd} {t0+tper/2} {vdd} {t0+tper/2+1n} 0
+ {t0+tper/2+2u} 0 {t0+tper/2+2u+1n} {vdd})
RCLK clks clk 100
* RSTI unused: the CM law needs no reset
XCLK clk vdd chop sw p1 p1b p1d p1db p2 p2b p2d p2db p1ds p1dsb p1dx p1dxb ch chb rsti rstib vdd 0 cayds_clkgen
* ideal switch: 1 Ohm, at half the supply
.model swi sw vt={vdd/2} vh=0.01 ron=1 roff=1e12

* ---- copy a: real switches
IBA vdd ibiasa {ibias}
XBA ibiasa ib1a ib2a vdd 0 cayds_bias
XOA sumna sumpa outpa outna cmca vbca ib1a 0 vdd vdd 0 cayds_ota1
XWA sumpa sumna outpa outna cmca vbca 0 cayds_int1_wires
* Cs1 10 units, Cint1 40 a side
XCSPA topa bppa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=10
XCSNA topna bpna sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=10
XCIPA sumpa outpa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=40
XCINA sumna outna sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=40
* CMFB sense caps Cc, 2 units
XCCPA cmca outpa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
XCCNA cmca outna sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
* phase 1, ideal in both copies
S1PA topa vcma p1 0 swi
S1NA topna vcma p1 0 swi
SIPA vinpa bppa p1d 0 swi
SINA vinna bpna p1d 0 swi
* phase 2: top plate to SUM, as cayds_sc1
XTPA topa sumpa p2 p2b vdd 0 cayds_tg wn=12 wp=24 lp=1
XTNA topna sumna p2 p2b vdd 0 cayds_tg wn=12 wp=24 lp=1
* DAC at D = 0, as cayds_dac
XDPA vrefna bppa p2d p2db vdd 0 cayds_tg wn=4 wp=8
XDNA vrefpa bpna p2d p2db vdd 0 cayds_tg wn=4 wp=8
* DC only: unity feedback, CMFB law
LDPA outpa sumpa 1G
LDNA outna sumna 1G
BCMA ncma 0 V = max(V(vbca), 0.3) + (V(outpa) + V(outna))/2 - {vcm}
LCMA ncma cmca 1G

* ---- copy b: ideal switches
IBB vdd ibiasb {ibias}
XBB ibiasb ib1b ib2b vdd 0 cayds_bias
XOB sumnb sumpb outpb outnb cmcb vbcb ib1b 0 vdd vdd 0 cayds_ota1
XWB sumpb sumnb outpb outnb cmcb vbcb 0 cayds_int1_wires
XCSPB topb bppb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=10
XCSNB topnb bpnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=10
XCIPB sumpb outpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=40
XCINB sumnb outnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=40
XCCPB cmcb outpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
XCCNB cmcb outnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
S1PB topb vcmb p1 0 swi
S1NB topnb vcmb p1 0 swi
SIPB vinpb bppb p1d 0 swi
SINB vinnb bpnb p1d 0 swi
STPB topb sumpb p2 0 swi
STNB topnb sumnb p2 0 swi
SDPB vrefnb bppb p2d 0 swi
SDNB vrefpb bpnb p2d 0 swi
LDPB outpb sumpb 1G
LDNB outnb sumnb 1G
BCMB ncmb 0 V = max(V(vbcb), 0.3) + (V(outpb) + V(outnb))/2 - {vcm}
LCMB ncmb cmcb 1G

* op guess, as ota1_ac
.nodeset v(outpa)={vcm} v(outna)={vcm} v(sumpa)={vcm} v(sumna)={vcm} v(vbca)=0.7 v(cmca)=0.7
+ v(outpb)={vcm} v(outnb)={vcm} v(sumpb)={vcm} v(sumnb)={vcm} v(vbcb)=0.7 v(cmcb)=0.7
.param tstop={t0+tper/2+2u+20n}
* as int1_step: reltol 1e-4, Gear
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear
.tran 0.1n {tstop} 0 1n
.control
set num_threads=1
save v(clk) v(p2d) v(p2) v(outpa) v(outna) v(outpb) v(outnb)
run
let clkv = v(clk)
let p2dv = v(p2d)
let p2v = v(p2)
let x1a = v(outpa) - v(outna)
let x1b = v(outpb) - v(outnb)
set wr_vecnames
wrdata int1_switch.dat clkv p2dv p2v x1a x1b
.endc
.end
