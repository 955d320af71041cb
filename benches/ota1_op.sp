CAYDS ota1_op: OTA1 supply current, slew from a step, gain at full swing
* each copy on its own bias block; IB2 loaded by OTA2's diode
* output CM: the SC CMFB's steady-state law on CMC through 1 GH
.param cmim_l2p=31.6 cmim_l05p=15.8 cmim_l075p=19.36 cmim_l015p=8.66 cmim_l50f=5
VDDA vdda 0 {vdd}
VDDX vddx 0 {vdd}
* A and E on supplies of their own, off for the step
VDDB vddb 0 {vdd}
VDDE vdde 0 {vdd}
* ---- copy A: unity gain at DC, OTA1 alone on VDDA
IRA vddb iba {ibias}
XBA iba ib1a ib2a vddb 0 cayds_bias
XQA ib2a ib2a vddb vddb sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XA inpa inna outpa outna cmca vbca ib1a 0 vdda vdda 0 cayds_ota1
LA1 outpa inna 1G
LA2 outna inpa 1G
XCLA1 outpa 0 sky130_fd_pr__cap_mim_m3_1 w={cmim_l075p} l={cmim_l075p}
XCLA2 outna 0 sky130_fd_pr__cap_mim_m3_1 w={cmim_l075p} l={cmim_l075p}
XCMA1 cmca outpa sky130_fd_pr__cap_mim_m3_1 w={cmim_l50f} l={cmim_l50f}
XCMA2 cmca outna sky130_fd_pr__cap_mim_m3_1 w={cmim_l50f} l={cmim_l50f}
BCA cmsa 0 V = max(V(vbca), 0.3) + 0.5*(V(outpa) + V(outna)) - {vcm}
LCA cmsa cmca 1G
* ---- copy D: 0.4 V output step, phase-2 network
* Cint1 2 pF, Cs1 0.5 pF, 0.15 pF wiring; Cs1 bottoms step 0.8 V each way, 4 ns
IRD vddx ibd {ibias}
XBD ibd ib1d ib2d vddx 0 cayds_bias
XQD ib2d ib2d vddx vddx sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD inpd innd outpd outnd cmcd vbcd ib1d 0 vddx vddx 0 cayds_ota1
XCID1 innd outpd sky130_fd_pr__cap_mim_m3_1 w={cmim_l2p} l={cmim_l2p}
XCID2 inpd outnd sky130_fd_pr__cap_mim_m3_1 w={cmim_l2p} l={cmim_l2p}
XCSD1 innd bpn sky130_fd_pr__cap_mim_m3_1 w={cmim_l05p} l={cmim_l05p}
XCSD2 inpd bpp sky130_fd_pr__cap_mim_m3_1 w={cmim_l05p} l={cmim_l05p}
* DC paths: 1 GOhm, open for the step (R C ~ 2 ms); 1 GH stalls at ss_hot
RD1 outpd innd 1G
RD2 outnd inpd 1G
VBN bpn 0 dc {vcm} pulse({vcm} {vcm+0.8} 20n 4n 4n 1 2)
VBP bpp 0 dc {vcm} pulse({vcm} {vcm-0.8} 20n 4n 4n 1 2)
XCLD1 outpd 0 sky130_fd_pr__cap_mim_m3_1 w={cmim_l015p} l={cmim_l015p}
XCLD2 outnd 0 sky130_fd_pr__cap_mim_m3_1 w={cmim_l015p} l={cmim_l015p}
XCMD1 cmcd outpd sky130_fd_pr__cap_mim_m3_1 w={cmim_l50f} l={cmim_l50f}
XCMD2 cmcd outnd sky130_fd_pr__cap_mim_m3_1 w={cmim_l50f} l={cmim_l50f}
BCD cmsd 0 V = max(V(vbcd), 0.3) + 0.5*(V(outpd) + V(outnd)) - {vcm}
RCD cmsd cmcd 1G
* ---- copy E: outputs held at 0.9 +- 0.4 V by 0.4 V in the feedback
IRE vdde ibe {ibias}
XBE ibe ib1e ib2e vdde 0 cayds_bias
XQE ib2e ib2e vdde vdde sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XE inpe inne outpe outne cmce vbce ib1e 0 vdde vdde 0 cayds_ota1
VOE1 outpe fbe1 dc 0.4
VOE2 fbe2 outne dc 0.4
LE1 fbe1 inne 1G
LE2 fbe2 inpe 1G
VSE se 0 dc 0 ac 1
ESP sp 0 se 0 0.5
ESN sn 0 se 0 -0.5
CE1 sp inpe 10n
CE2 sn inne 10n
XCLE1 outpe 0 sky130_fd_pr__cap_mim_m3_1 w={cmim_l075p} l={cmim_l075p}
XCLE2 outne 0 sky130_fd_pr__cap_mim_m3_1 w={cmim_l075p} l={cmim_l075p}
* no sense caps on CMC here: with them the transient stalls at VOE1
BCE cmse 0 V = max(V(vbce), 0.3) + 0.5*(V(outpe) + V(outne)) - {vcm}
LCE cmse cmce 1G
.nodeset v(outpa)={vcm} v(outna)={vcm} v(vbca)=0.7 v(cmca)=0.7 v(outpd)={vcm} v(outnd)={vcm} v(vbcd)=0.7 v(cmcd)=0.7 v(vbce)=0.7 v(cmce)=0.7
.control
set num_threads=1
op
* ---- copy A: supply current (IB1's 10 uA included), CM
let idd_ua = -i(vdda)*1e6
let out_cm = 0.5*(v(outpa) + v(outna))
let cmc_vbc_mv = (v(cmca) - v(vbca))*1000
echo "idd_ua = $&idd_ua"
echo "out_cm = $&out_cm"
echo "cmc_vbc_mv = $&cmc_vbc_mv"
* ---- copy E: swing reached, gain there
let out_swing_p = v(outpe)
let out_swing_n = v(outne)
echo "out_swing_p = $&out_swing_p"
echo "out_swing_n = $&out_swing_n"
ac dec 20 1 1k
let ave = (v(outpe) - v(outne))/(v(inpe) - v(inne))
let gain_swing_db = db(ave[0])
echo "gain_swing_db = $&gain_swing_db"
* ---- copy D: step; slew 20..80 %
* A and E unpowered, their 1 GH paths wires: held live, their
* chatter set the step; 1 GH stalled tran (design notes)
alter la1 = 1e-12
alter la2 = 1e-12
alter lca = 1e-12
alter le1 = 1e-12
alter le2 = 1e-12
alter lce = 1e-12
alter vdda dc = 0
alter vddb dc = 0
alter vdde dc = 0
alter ira dc = 0
alter ire dc = 0
option method=gear
tran 0.2n 1u 0 0.5n
let vod = v(outpd) - v(outnd)
meas tran v0 find vod at=19n
meas tran vf find vod at=990n
let l20 = v0 + 0.2*(vf - v0)
let l80 = v0 + 0.8*(vf - v0)
meas tran t20 when vod=l20 cross=1
meas tran t80 when vod=l80 cross=1
let slew_vus = abs(0.6*(vf - v0)/(t80 - t20))/1e6
let step_v = vf - v0
echo "step_v = $&step_v"
echo "slew_vus = $&slew_vus"
.endc
.end
