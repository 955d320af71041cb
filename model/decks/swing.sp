CAYDS model swing: each OTA's incremental gain against its differential output
* outputs forced to +-VX by VX in each feedback path (as ota1_op, copy E)
* swing = largest |vod| where the gain is within 20 dB of its value at vod = 0
* output CM: the SC CMFB's steady-state law on CMC
VDD vdd 0 {vdd}
VX vx 0 0
IR vdd ib {ibias}
XB ib ib1 ib2 vdd 0 cayds_bias
* ---- OTA1
XA inpa inna outpa outna cmca vbca ib1 0 vdd vdd 0 cayds_ota1
BXA1 outpa fba1 V = v(vx)
BXA2 fba2 outna V = v(vx)
RA1 fba1 inna 1m
RA2 fba2 inpa 1m
BCA cmsa 0 V = max(V(vbca), 0.3) + 0.5*(V(outpa) + V(outna)) - {vcm}
RCA cmsa cmca 1m
* ---- OTA2
XC inpc innc outpc outnc cmcc vbcc ib2 vdd 0 cayds_ota2
BXC1 outpc fbc1 V = v(vx)
BXC2 fbc2 outnc V = v(vx)
RC1 fbc1 innc 1m
RC2 fbc2 inpc 1m
BCC cmsc 0 V = max(V(vbcc), 0.3) + 0.5*(V(outpc) + V(outnc)) - {vcm}
RCC cmsc cmcc 1m
.nodeset v(outpa)={vcm} v(outna)={vcm} v(outpc)={vcm} v(outnc)={vcm}
.control
set num_threads=1
dc VX 0 0.8 0.005
let voa = v(outpa) - v(outna)
let via = v(inpa) - v(inna)
let voc = v(outpc) - v(outnc)
let vic = v(inpc) - v(innc)
let ga = abs(deriv(voa)/deriv(via))
let gc = abs(deriv(voc)/deriv(vic))
let n = length(voa)
let sa = 0
let sc = 0
let k = 0
while k < n
  if ga[k] > ga[0]/10
    let sa = abs(voa[k])
  end
  if gc[k] > gc[0]/10
    let sc = abs(voc[k])
  end
  let k = k + 1
end
let gain1_0_db = db(ga[0])
let gain2_0_db = db(gc[0])
echo "swing1_v = $&sa"
echo "swing2_v = $&sc"
echo "gain1_0_db = $&gain1_0_db"
echo "gain2_0_db = $&gain2_0_db"
.endc
.end
