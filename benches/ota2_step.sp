CAYDS ota2_step: OTA2 settling and slew, the largest x2 step
* int2 in phase 2 as MIM caps: Cint2 0.4 pF, C2a 0.2 pF, C2b 0.1 pF
* C2a bottoms step 0.31 V each way (x1 = 0.62 V), C2b's 0.45 V, 4 ns edges:
* x2 steps (0.2 x 0.62 + 0.1 x 0.9)/0.4 = 0.535 V differential
.param cm04p=14.14 cm02p=10 cm01p=7.07 cm50f=5 cm25f=3.54
VDD vdd 0 {vdd}
IR vdd ib {ibias}
XB ib ib1 ib2 vdd 0 cayds_bias
* OTA1's diode on IB1
XQ ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDUT inp inn outp outn cmc vbc ib2 vdd 0 cayds_ota2
XCI1 inn outp sky130_fd_pr__cap_mim_m3_1 w={cm04p} l={cm04p}
XCI2 inp outn sky130_fd_pr__cap_mim_m3_1 w={cm04p} l={cm04p}
XCA1 inn bpan sky130_fd_pr__cap_mim_m3_1 w={cm02p} l={cm02p}
XCA2 inp bpap sky130_fd_pr__cap_mim_m3_1 w={cm02p} l={cm02p}
XCB1 inn bpbn sky130_fd_pr__cap_mim_m3_1 w={cm01p} l={cm01p}
XCB2 inp bpbp sky130_fd_pr__cap_mim_m3_1 w={cm01p} l={cm01p}
VBAN bpan 0 dc {vcm} pulse({vcm} {vcm+0.31} 20n 4n 4n 1 2)
VBAP bpap 0 dc {vcm} pulse({vcm} {vcm-0.31} 20n 4n 4n 1 2)
VBBN bpbn 0 dc {vcm} pulse({vcm} {vcm+0.45} 20n 4n 4n 1 2)
VBBP bpbp 0 dc {vcm} pulse({vcm} {vcm-0.45} 20n 4n 4n 1 2)
* comparator 20 fF, wiring 30 fF
XCL1 outp 0 sky130_fd_pr__cap_mim_m3_1 w={cm50f} l={cm50f}
XCL2 outn 0 sky130_fd_pr__cap_mim_m3_1 w={cm50f} l={cm50f}
* CMFB sense, 25 fF a side
XCM1 cmc outp sky130_fd_pr__cap_mim_m3_1 w={cm25f} l={cm25f}
XCM2 cmc outn sky130_fd_pr__cap_mim_m3_1 w={cm25f} l={cm25f}
* DC paths: 1 GOhm, open for the step (R C ~ 1 ms)
RD1 outp inn 1G
RD2 outn inp 1G
BCM cms 0 V = max(V(vbc), 0.3) + 0.5*(V(outp) + V(outn)) - {vcm}
RCM cms cmc 1G
.nodeset v(outp)={vcm} v(outn)={vcm} v(vbc)=0.7 v(cmc)=0.7
.control
set num_threads=1
option method=gear
tran 0.2n 1u 0 0.5n
let vod = v(outp) - v(outn)
meas tran v0 find vod at=19n
meas tran vf find vod at=990n
let l20 = v0 + 0.2*(vf - v0)
let l80 = v0 + 0.8*(vf - v0)
meas tran t20 when vod=l20 cross=1
meas tran t80 when vod=l80 cross=1
let slew_vus = abs(0.6*(vf - v0)/(t80 - t20))/1e6
let step_v = vf - v0
let err = abs(vod - vf)
let tol = 0.01*abs(vf - v0)
meas tran ts when err=tol cross=last
let settle_ns = (ts - 20n)*1e9
echo "step_v = $&step_v"
echo "slew_vus = $&slew_vus"
echo "settle_ns = $&settle_ns"
.endc
.end
