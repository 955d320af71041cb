CAYDS ota1_ac: OTA1 loop gain in its real network, phases held static
* OTA1 + sc1 + joining-wire estimates; phase 2 (DAC on Cs1), phase 1 (int2's C2a)
* Tian's double injection at the OTA's pins: T with every capacitance in place
* DC: 1 GH from outputs to summing nodes; CMFB steady-state law on CMC
* VBC clamped at 0.3 V: unclamped, ss_cold found a false op at VBC = -0.9 V
* both static chopper states (chst 0: CH low, 1: CH high); each figure the worse
.include benches/int1_wires.inc
.param chst=0
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VRP vrefp 0 {vcm+vref/2}
VRN vrefn 0 {vcm-vref/2}
VRST rsti 0 0
VRSTB rstib 0 {vdd}
VCH ch 0 {chst*vdd}
VCHB chb 0 {(1-chst)*vdd}
* ---- copy 2: phase 2 held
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
XO2 inpo2 inno2 outp2 outn2 cmc2 vbc2 ib12 ch chb vdd 0 cayds_ota1
XS2 vcm vcm bpp2 bpn2 sump2 sumn2 outp2 outn2 cmc2 vbc2 vcm
+ p12 p1b2 p1d2 p1db2 0 vdd p22 p2b2 p2d2 p2db2 rsti rstib vdd 0 cayds_sc1
* the DAC in phase 2 (D = 1): its switch resistance is in series with Cs1 (R3)
XD2 vdd p2d2 p2db2 rsti vrefp vrefn bpp2 bpn2 bp2p2 bp2n2 vdd 0 cayds_dac
XW2 sump2 sumn2 outp2 outn2 cmc2 vbc2 0 cayds_int1_wires
* injection at the OTA's input pins: x = pin side, y = network side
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
XO1 inpo1 inno1 outp1 outn1 cmc1 vbc1 ib11 ch chb vdd 0 cayds_ota1
XS1 vcm vcm bpp1 bpn1 sump1 sumn1 outp1 outn1 cmc1 vbc1 vcm
+ p11 p1b1 p1d1 p1db1 0 vdd p21 p2b1 p2d1 p2db1 rsti rstib vdd 0 cayds_sc1
XW1 sump1 sumn1 outp1 outn1 cmc1 vbc1 0 cayds_int1_wires
* int2's sampling network on x1 (C2a and its P1D switch); its own nodes on VCM
XS21 outp1 outn1 vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ p11 p1b1 p1d1 p1db1 p21 p2b1 p2d1 p2db1 rsti rstib vdd 0 cayds_sc2
* injection at the OTA's input pins: x = pin side, y = network side
VIP1 inno1 sump1 dc 0 ac 0.5
VIN1 inpo1 sumn1 dc 0 ac -0.5
IIP1 0 inno1 dc 0 ac 0
IIN1 0 inpo1 dc 0 ac 0
* DC paths only
LDP1 outp1 sump1 1G
LDN1 outn1 sumn1 1G
BCM1 ncm1 0 V = max(V(vbc1), 0.3) + (V(outp1) + V(outn1))/2 - {vcm}
LCM1 ncm1 cmc1 1G
* starting guess: outputs, summing nodes at VCM (ss_hot found no op without)
.nodeset v(outp1)={vcm} v(outn1)={vcm} v(sump1)={vcm} v(sumn1)={vcm} v(inpo1)={vcm} v(inno1)={vcm} v(outp2)={vcm} v(outn2)={vcm} v(sump2)={vcm} v(sumn2)={vcm} v(inpo2)={vcm} v(inno2)={vcm} v(vbc1)=0.7 v(cmc1)=0.7 v(vbc2)=0.7 v(cmc2)=0.7
.control
set num_threads=1
* ---- chst = 0: CH low (op1, ac1 voltage and ac2 current injection)
op
let ocm = (v(outp2) + v(outn2))/2
let ocm1 = (v(outp1) + v(outn1))/2
let vcmv = v(vcm)
echo "out_cm_ch0 = $&ocm"
echo "out_cm_p1_ch0 = $&ocm1"
alter vip2 ac = 0.5
alter vin2 ac = -0.5
alter iip2 ac = 0
alter iin2 ac = 0
alter vip1 ac = 0.5
alter vin1 ac = -0.5
alter iip1 ac = 0
alter iin1 ac = 0
ac dec 40 1 1e9
alter vip2 ac = 0
alter vin2 ac = 0
alter iip2 ac = 0.5
alter iin2 ac = -0.5
alter vip1 ac = 0
alter vin1 ac = 0
alter iip1 ac = 0.5
alter iin1 ac = -0.5
ac dec 40 1 1e9
* Tian: T = -1/(1 - 1/(2 (I1 V2 - V1 I2) + V1 + I2)), differential quantities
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
* the OTA's own gain, with its real load, from the voltage-injection run
let a2 = (ac1.v(outp2) - ac1.v(outn2))/(ac1.v(inpo2) - ac1.v(inno2))
let t2db = db(t2)
let t1db = db(t1)
let t2ph = 180/pi*cph(t2)
let t1ph = 180/pi*cph(t1)
let a2db = db(a2)
let a2mag = abs(a2)
let t2mag = abs(t2)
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
* cph unwraps from T's phase at 1 Hz, -180 or +180 by rounding: margins into -180..180
while pm_p2_deg gt 180
  let pm_p2_deg = pm_p2_deg - 360
end
while pm_p1_deg gt 180
  let pm_p1_deg = pm_p1_deg - 360
end
while pm_p2_deg le -180
  let pm_p2_deg = pm_p2_deg + 360
end
while pm_p1_deg le -180
  let pm_p1_deg = pm_p1_deg + 360
end
let beta = tm/am
echo "gain_db_ch0 = $&a0db"
echo "gbw_mhz_ch0 = $&gbw_mhz"
echo "beta_ch0 = $&beta"
echo "ugf_p2_mhz_ch0 = $&ugf_p2_mhz"
echo "ugf_p1_mhz_ch0 = $&ugf_p1_mhz"
echo "pm_p2_deg_ch0 = $&pm_p2_deg"
echo "pm_p1_deg_ch0 = $&pm_p1_deg"
* ---- chst = 1: CH high (op2, ac3, ac4)
alterparam chst=1
reset
op
let ocm = (v(outp2) + v(outn2))/2
let ocm1 = (v(outp1) + v(outn1))/2
let vcmv = v(vcm)
echo "out_cm_ch1 = $&ocm"
echo "out_cm_p1_ch1 = $&ocm1"
alter vip2 ac = 0.5
alter vin2 ac = -0.5
alter iip2 ac = 0
alter iin2 ac = 0
alter vip1 ac = 0.5
alter vin1 ac = -0.5
alter iip1 ac = 0
alter iin1 ac = 0
ac dec 40 1 1e9
alter vip2 ac = 0
alter vin2 ac = 0
alter iip2 ac = 0.5
alter iin2 ac = -0.5
alter vip1 ac = 0
alter vin1 ac = 0
alter iip1 ac = 0.5
alter iin1 ac = -0.5
ac dec 40 1 1e9
* Tian: T = -1/(1 - 1/(2 (I1 V2 - V1 I2) + V1 + I2)), differential quantities
let v1a = ac3.v(inno2) - ac3.v(inpo2)
let i1a = ac3.i(vip2) - ac3.i(vin2)
let v2a = v(inno2) - v(inpo2)
let i2a = i(vip2) - i(vin2)
let t2 = -1/(1 - 1/(2*(i1a*v2a - v1a*i2a) + v1a + i2a))
let v1b = ac3.v(inno1) - ac3.v(inpo1)
let i1b = ac3.i(vip1) - ac3.i(vin1)
let v2b = v(inno1) - v(inpo1)
let i2b = i(vip1) - i(vin1)
let t1 = -1/(1 - 1/(2*(i1b*v2b - v1b*i2b) + v1b + i2b))
* the OTA's own gain, with its real load, from the voltage-injection run
let a2 = (ac3.v(outp2) - ac3.v(outn2))/(ac3.v(inpo2) - ac3.v(inno2))
let t2db = db(t2)
let t1db = db(t1)
let t2ph = 180/pi*cph(t2)
let t1ph = 180/pi*cph(t1)
let a2db = db(a2)
let a2mag = abs(a2)
let t2mag = abs(t2)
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
* cph unwraps from T's phase at 1 Hz, -180 or +180 by rounding: margins into -180..180
while pm_p2_deg gt 180
  let pm_p2_deg = pm_p2_deg - 360
end
while pm_p1_deg gt 180
  let pm_p1_deg = pm_p1_deg - 360
end
while pm_p2_deg le -180
  let pm_p2_deg = pm_p2_deg + 360
end
while pm_p1_deg le -180
  let pm_p1_deg = pm_p1_deg + 360
end
let beta = tm/am
echo "gain_db_ch1 = $&a0db"
echo "gbw_mhz_ch1 = $&gbw_mhz"
echo "beta_ch1 = $&beta"
echo "ugf_p2_mhz_ch1 = $&ugf_p2_mhz"
echo "ugf_p1_mhz_ch1 = $&ugf_p1_mhz"
echo "pm_p2_deg_ch1 = $&pm_p2_deg"
echo "pm_p1_deg_ch1 = $&pm_p1_deg"
* ---- the worse of the two states (ac2: CH low, this plot ac4: CH high)
let gain_db = a0db
if ac2.a0db lt gain_db
  let gain_db = ac2.a0db
end
if ac2.gbw_mhz lt gbw_mhz
  let gbw_mhz = ac2.gbw_mhz
end
if ac2.beta lt beta
  let beta = ac2.beta
end
if ac2.pm_p2_deg lt pm_p2_deg
  let pm_p2_deg = ac2.pm_p2_deg
end
if ac2.pm_p1_deg lt pm_p1_deg
  let pm_p1_deg = ac2.pm_p1_deg
end
let pm_deg = pm_p2_deg
if pm_p1_deg lt pm_p2_deg
  let pm_deg = pm_p1_deg
end
let out_cm = op2.ocm
if abs(op1.ocm - op1.vcmv) gt abs(op2.ocm - op2.vcmv)
  let out_cm = op1.ocm
end
let out_cm_p1 = op2.ocm1
if abs(op1.ocm1 - op1.vcmv) gt abs(op2.ocm1 - op2.vcmv)
  let out_cm_p1 = op1.ocm1
end
echo "out_cm = $&out_cm"
echo "out_cm_p1 = $&out_cm_p1"
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "beta = $&beta"
echo "pm_p2_deg = $&pm_p2_deg"
echo "pm_p1_deg = $&pm_p1_deg"
echo "pm_deg = $&pm_deg"
.endc
.end
