CAYDS ota2_ac: OTA2 loop gain in its real network, both phases held static
* int1 (OTA1 + sc1) drives x1 into sc2; int2 = OTA2 + sc2 + its wire estimates
* comparator on x2; Tian's double injection at OTA2's input pins
* copy E: gain at full swing
* DC: 1 GH from outputs to summing nodes; CMFB steady-state law on CMC
* (VBC clamped at 0.3 V: no false op with VBC < 0, as in ota1_ac)
.include benches/int1_wires.inc
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VRP vrefp 0 {vcm+vref/2}
VRN vrefn 0 {vcm-vref/2}
VRST rsti 0 0
VRSTB rstib 0 {vdd}
* ---- copy 2: phase 2 held, D = 1
Vp12 p12 0 0
Vp1b2 p1b2 0 {vdd}
Vp1d2 p1d2 0 0
Vp1db2 p1db2 0 {vdd}
Vp22 p22 0 {vdd}
Vp2b2 p2b2 0 0
Vp2d2 p2d2 0 {vdd}
Vp2db2 p2db2 0 0
IB2 vdd ibias2 {ibias}
XB2 ibias2 ib12 ib22 vdd 0 cayds_bias
* int1
XA2 ainp2 ainn2 x1p2 x1n2 acmc2 avbc2 ib12 0 vdd vdd 0 cayds_ota1
XAS2 vcm vcm bpp2 bpn2 asump2 asumn2 x1p2 x1n2 acmc2 avbc2 vcm
+ p12 p1b2 p1d2 p1db2 0 vdd p22 p2b2 p2d2 p2db2 rsti rstib vdd 0 cayds_sc1
XAW2 asump2 asumn2 x1p2 x1n2 acmc2 avbc2 0 cayds_int1_wires
VAP2 ainn2 asump2 0
VAN2 ainp2 asumn2 0
LAP2 x1p2 asump2 1G
LAN2 x1n2 asumn2 1G
BACM2 nacm2 0 V = max(V(avbc2), 0.3) + (V(x1p2) + V(x1n2))/2 - {vcm}
LACM2 nacm2 acmc2 1G
XD2 vdd p2d2 p2db2 rsti vrefp vrefn bpp2 bpn2 bp2p2 bp2n2 vdd 0 cayds_dac
* int2, OTA2 on its own supply
VDDO2 vddo2 0 {vdd}
XO2 inpo2 inno2 outp2 outn2 cmc2 vbc2 ib22 vddo2 0 cayds_ota2
XS2 x1p2 x1n2 bp2p2 bp2n2 sump2 sumn2 outp2 outn2 cmc2 vbc2 vcm
+ p12 p1b2 p1d2 p1db2 p22 p2b2 p2d2 p2db2 rsti rstib vdd 0 cayds_sc2
* int2's joining wires, as in cayds_int2
CWSP2 sump2 0 5f
CWSN2 sumn2 0 5f
CWOP2 outp2 0 15f
CWON2 outn2 0 15f
CWCM2 cmc2 0 3f
* comparator held in reset: precharged, D = 0
XC2 outp2 outn2 p12 vdd cd2 cdb2 vdd 0 cayds_comp
* injection at OTA2's pins: x = pin side, y = network side
VIP2 inno2 sump2 dc 0 ac 0.5
VIN2 inpo2 sumn2 dc 0 ac -0.5
IIP2 0 inno2 dc 0 ac 0
IIN2 0 inpo2 dc 0 ac 0
* DC paths only
LDP2 outp2 sump2 1G
LDN2 outn2 sumn2 1G
BCM2 ncm2 0 V = max(V(vbc2), 0.3) + (V(outp2) + V(outn2))/2 - {vcm}
LCM2 ncm2 cmc2 1G
* ---- copy 1: phase 1 held
Vp11 p11 0 {vdd}
Vp1b1 p1b1 0 0
Vp1d1 p1d1 0 {vdd}
Vp1db1 p1db1 0 0
Vp21 p21 0 0
Vp2b1 p2b1 0 {vdd}
Vp2d1 p2d1 0 0
Vp2db1 p2db1 0 {vdd}
IB1 vdd ibias1 {ibias}
XB1 ibias1 ib11 ib21 vdd 0 cayds_bias
* int1
XA1 ainp1 ainn1 x1p1 x1n1 acmc1 avbc1 ib11 0 vdd vdd 0 cayds_ota1
XAS1 vcm vcm bpp1 bpn1 asump1 asumn1 x1p1 x1n1 acmc1 avbc1 vcm
+ p11 p1b1 p1d1 p1db1 0 vdd p21 p2b1 p2d1 p2db1 rsti rstib vdd 0 cayds_sc1
XAW1 asump1 asumn1 x1p1 x1n1 acmc1 avbc1 0 cayds_int1_wires
VAP1 ainn1 asump1 0
VAN1 ainp1 asumn1 0
LAP1 x1p1 asump1 1G
LAN1 x1n1 asumn1 1G
BACM1 nacm1 0 V = max(V(avbc1), 0.3) + (V(x1p1) + V(x1n1))/2 - {vcm}
LACM1 nacm1 acmc1 1G
XD1 vdd p2d1 p2db1 rsti vrefp vrefn bpp1 bpn1 bp2p1 bp2n1 vdd 0 cayds_dac
* int2
XO1 inpo1 inno1 outp1 outn1 cmc1 vbc1 ib21 vdd 0 cayds_ota2
XS1 x1p1 x1n1 bp2p1 bp2n1 sump1 sumn1 outp1 outn1 cmc1 vbc1 vcm
+ p11 p1b1 p1d1 p1db1 p21 p2b1 p2d1 p2db1 rsti rstib vdd 0 cayds_sc2
CWSP1 sump1 0 5f
CWSN1 sumn1 0 5f
CWOP1 outp1 0 15f
CWON1 outn1 0 15f
CWCM1 cmc1 0 3f
* comparator held in reset (a latched one is a false op at x2 = 0)
XC1 outp1 outn1 p21 vdd cd1 cdb1 vdd 0 cayds_comp
VIP1 inno1 sump1 dc 0 ac 0.5
VIN1 inpo1 sumn1 dc 0 ac -0.5
IIP1 0 inno1 dc 0 ac 0
IIN1 0 inpo1 dc 0 ac 0
LDP1 outp1 sump1 1G
LDN1 outn1 sumn1 1G
BCM1 ncm1 0 V = max(V(vbc1), 0.3) + (V(outp1) + V(outn1))/2 - {vcm}
LCM1 ncm1 cmc1 1G
.param cm025p=11.18 cm25f=3.54
* ---- copy E: outputs held at 0.9 +- 0.4 V, open-loop gain there
IRE vdd ibe {ibias}
XBE ibe ib1e ib2e vdd 0 cayds_bias
XQE ib1e ib1e vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XE inpe inne outpe outne cmce vbce ib2e vdd 0 cayds_ota2
VOE1 outpe fbe1 dc 0.4
VOE2 fbe2 outne dc 0.4
LE1 fbe1 inne 1G
LE2 fbe2 inpe 1G
VSE se 0 dc 0 ac 1
ESP sp 0 se 0 0.5
ESN sn 0 se 0 -0.5
CE1 sp inpe 10n
CE2 sn inne 10n
XCLE1 outpe 0 sky130_fd_pr__cap_mim_m3_1 w={cm025p} l={cm025p}
XCLE2 outne 0 sky130_fd_pr__cap_mim_m3_1 w={cm025p} l={cm025p}
XCME1 cmce outpe sky130_fd_pr__cap_mim_m3_1 w={cm25f} l={cm25f}
XCME2 cmce outne sky130_fd_pr__cap_mim_m3_1 w={cm25f} l={cm25f}
BCE cmse 0 V = max(V(vbce), 0.3) + 0.5*(V(outpe) + V(outne)) - {vcm}
LCE cmse cmce 1G
* starting guess: x1, x2 and summing nodes at VCM; OTA1's gates and
* drains inside its choppers (ss_cold found no op without); OTA2's
* clamp midpoints
.nodeset v(x1p2)={vcm} v(x1n2)={vcm} v(asump2)={vcm} v(asumn2)={vcm} v(ainp2)={vcm} v(ainn2)={vcm}
+ v(outp2)={vcm} v(outn2)={vcm} v(sump2)={vcm} v(sumn2)={vcm} v(inpo2)={vcm} v(inno2)={vcm}
+ v(avbc2)=0.7 v(acmc2)=0.7 v(vbc2)=0.7 v(cmc2)=0.7
+ v(x1p1)={vcm} v(x1n1)={vcm} v(asump1)={vcm} v(asumn1)={vcm} v(ainp1)={vcm} v(ainn1)={vcm}
+ v(outp1)={vcm} v(outn1)={vcm} v(sump1)={vcm} v(sumn1)={vcm} v(inpo1)={vcm} v(inno1)={vcm}
+ v(avbc1)=0.7 v(acmc1)=0.7 v(vbc1)=0.7 v(cmc1)=0.7
+ v(vbce)=0.7 v(cmce)=0.7
+ v(xa1.gp)={vcm} v(xa1.gn)={vcm} v(xa2.gp)={vcm} v(xa2.gn)={vcm}
+ v(xa1.d1p)={vdd-0.75} v(xa1.d1n)={vdd-0.75} v(xa2.d1p)={vdd-0.75} v(xa2.d1n)={vdd-0.75}
+ v(xo1.clp)={vcm} v(xo1.cln)={vcm} v(xo2.clp)={vcm} v(xo2.cln)={vcm} v(xe.clp)={vcm} v(xe.cln)={vcm}
* 1 TOhm from each node: the op converges at every corner (gmin, source
* and transient steps failed at tt and ss_hot once int1's top-plate
* switches shrank; the clamp's midpoints float at DC)
.options rshunt=1e12
.control
set num_threads=1
op
let ocm = (v(outp2) + v(outn2))/2
let ocm1 = (v(outp1) + v(outn1))/2
let idd_ua = -i(vddo2)*1e6
echo "out_cm = $&ocm"
echo "out_cm_p1 = $&ocm1"
let out_swing_p = v(outpe)
let out_swing_n = v(outne)
echo "out_swing_p = $&out_swing_p"
echo "out_swing_n = $&out_swing_n"
echo "idd_ua = $&idd_ua"
ac dec 40 1 1e9
let ave = (v(outpe) - v(outne))/(v(inpe) - v(inne))
let gain_swing_db = db(ave[0])
echo "gain_swing_db = $&gain_swing_db"
alter vse ac = 0
alter vip2 ac = 0
alter vin2 ac = 0
alter iip2 ac = 0.5
alter iin2 ac = -0.5
alter vip1 ac = 0
alter vin1 ac = 0
alter iip1 ac = 0.5
alter iin1 ac = -0.5
ac dec 40 1 1e9
* Tian: T = -1/(1 - 1/(2 (I1 V2 - V1 I2) + V1 + I2)), differential
let v1a = ac1.v(inno2) - ac1.v(inpo2)
let i1a = ac1.i(vip2) - ac1.i(vin2)
let v2a = v(inno2) - v(inpo2)
let i2a = i(vip2) - i(vin2)
let t2 = -1/(1 - 1/(2*(i1a*v2a - v1a*i2a) + v1a + i2a))
let v1b = ac1.v(inno1) - ac1.v(inpo1)
let i1b = ac1.i(vip1) - ac1.i(vin1)
let v2b = v(inno1) - v(inpo1)
let i2b = i(vip1) - i(vin1)
let t1 = -1/(1 - 1/(2*(i1b*v2b - v1b*i2b) + v1b + i2b))
* OTA2's own gain with its phase-2 load
let a2 = (ac1.v(outp2) - ac1.v(outn2))/(ac1.v(inpo2) - ac1.v(inno2))
let t2db = db(t2)
let t1db = db(t1)
let t2ph = 180/pi*cph(t2)
let t1ph = 180/pi*cph(t1)
let a2db = db(a2)
let a2mag = abs(a2)
let t2mag = abs(t2)
let t1mag = abs(t1)
meas ac a0db find a2db at=1
meas ac gbw when a2db=0 fall=1
meas ac ugf2 when t2db=0 fall=1
meas ac ugf1 when t1db=0 fall=1
meas ac ph2 find t2ph at=ugf2
meas ac ph1 find t1ph at=ugf1
meas ac am find a2mag at=1e5
meas ac tm find t2mag at=1e5
let gbw_mhz = gbw/1e6
let ugf_p2_mhz = ugf2/1e6
let ugf_p1_mhz = ugf1/1e6
let pm_p2_deg = 180 + ph2
let pm_p1_deg = 180 + ph1
let beta = tm/am
let pm_deg = pm_p2_deg
if pm_p1_deg lt pm_p2_deg
  let pm_deg = pm_p1_deg
end
echo "gain_db = $&a0db"
echo "gbw_mhz = $&gbw_mhz"
echo "beta = $&beta"
echo "ugf_p2_mhz = $&ugf_p2_mhz"
echo "ugf_p1_mhz = $&ugf_p1_mhz"
echo "pm_p2_deg = $&pm_p2_deg"
echo "pm_p1_deg = $&pm_p1_deg"
echo "pm_deg = $&pm_deg"
.endc
.end
